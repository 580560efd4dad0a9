# Pepcap

Pepcap is a hard-macro charge preamplifier for a 1.2 pF capacitive MEMS
microphone on SKY130, made for industrial acoustic condition monitoring
(bearings, pumps, compressed-air leaks). The microphone drives the virtual
ground MIC of a two-stage Miller OTA whose large-area lvt PMOS input pair is
sized against the microphone, feedback and parasitic capacitance for minimum
white plus 1/f noise. A cap_mim_m3_1 feedback array with a 4-bit trim sets
the gain to Cmic/Cf, about 6 dB, and drives a 2 pF ADC sampling load. A
back-to-back pfet_01v8 pseudo-resistor, driven by a slow servo integrator,
holds OUT at mid-supply. The OTA's tail and load bias (IBF) and its
reference input (INPF, from VREF at 0.35 VDD) are filtered by stacks of
subthreshold nfets whose resistance a replica current bounds to tens of
GOhm, so no bias node outside a loop depends on a leakage-set resistance.

```
           Cmic 1.2p (outside)      +-- Cf: 32 Cu + 1/2/4/8 Cu trim, Cz 0.3p (pepcap_fbarray) --+
  Vmic ----||---------- MIC ---+----+---------------------------------------------------------+
                               |                                                              |
                               +--[pepcap_pseudor]--- SERVO <--[pepcap_servo]<-- OUT, VMID    |
                               |   (bypass on SETTLE)                                         |
                               +--(-)[pepcap_ota]---------------------------------------------+--- OUT (2 pF)
                  VREF --[filter]--(+)   IB --[filter]-- tail, load
   [pepcap_ref] VMID = VDD/2, VREF = 0.35 VDD      [pepcap_bias] beta multiplier, start-up, SETTLE, HOLD
```

## 1 Pins

The macro's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| MIC | analog in | virtual-ground input, one microphone terminal |
| OUT | analog out | output at VDD/2, drives 2 pF |
| T3 T2 T1 T0 | digital in | gain trim, binary, static, set at power-up; code 7 is nominal |
| HOLD | digital in | high holds the settle pulse and its fall restarts it. Tie it to the chip's power-on reset, which is high until VDD is good, and never to an active-high power-good. Tie it to VSS where VDD ramps in under 1 ms. |
| VDD VSS | supply | 1.62 V to 1.98 V |

## 2 Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its conditions, the typical curves, the trim table, power-up and HOLD, the model and the verification summary. The main figures are repeated in the following table. They come from `signoff run signoff/pepcap.toml`, with the OTA, the feedback array and the pseudo-resistor simulated from their extracted layout (capacitance only) and the bias, reference and servo from their schematics with estimated route loads between blocks. Min and max are taken over tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 85 C, passives low), and the noise rows over 1.62 V to 1.98 V at each corner.

| Figure | Limit | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Gain at 1 kHz, code 7, before trim | 5.7 to 6.3 at tt | 4.42 | 5.92 | 7.50 | dB |
| Gain error after trim, code held over supply and temperature | -0.2 to 0.2 | -0.122 | | 0.060 | dB |
| Input noise, 20 Hz to 20 kHz, -40 and 27 C | 10 | 5.33 | 6.45 | 6.84 | uV rms |
| Input noise, 20 Hz to 20 kHz, 85 C | 15 | 12.46 | 12.52 | 12.90 | uV rms |
| THD, 212 mV peak, 1 kHz, code 0 | 1 | 0.017 | 0.021 | 0.076 | % |
| Low and high -3 dB frequencies, code 0 | 15 Hz, 40 kHz | 4.2 Hz, 621 kHz | 5.2 Hz, 649 kHz | 5.2 Hz, 689 kHz | |
| Phase margin, OTA loop, code 15 | 55 | 89.6 | 90.1 | 90.1 | deg |
| PSRR at 1 kHz, referred to the input | 40 | 46.8 | 47.7 | 47.7 | dB |
| Supply current | 75 at tt | 41.4 | 57.8 | 78.3 | uA |
| Trim step, largest | 0.3 | | 0.268 | 0.268 | dB |
| Model gain against the transistors, 1 kHz, code 7 | -0.2 to 0.2 | -0.026 | -0.019 | -0.014 | dB |

Every row of the specification is met at every corner, and the planted circuit faults (three fault entries of two patches) are caught. The channel was also run once at the 32 crossings of process, supply, temperature and passives (`make crossings`, doc/crossings.rst), where every row held. Open items are listed in signoff/pending, which CI prints.

## 3 Layout

The OTA, the feedback array and the pseudo-resistor are drawn by short gdstk scripts (layout/), and each has its own configuration of kind analog in signoff/. The bias, reference and servo are not drawn. The drawn blocks are listed in the following table, with the results of `signoff run` on their configurations.

| Block | Area (um2) | DRC, LVS, extraction | Own row | Figure |
|---|---|---|---|---|
| pepcap_ota | 105840 | pass | ota_ugf, unity-gain frequency with 2 pF, at least 2 MHz | 3.89 MHz at ff_hot, 4.73 MHz at tt, 8.20 MHz at ss_cold |
| pepcap_fbarray | 3159 | pass | fbarray_span, C(code 15)/C(code 0), 1.45 to 1.49 | 1.469 at every corner |
| pepcap_pseudor | 91 | pass | pseudor_conductance at most 40 pS; pseudor_settle at least 1 uS | 4.5 pS at ff_hot; 50 uS to 104 uS |

The OTA's input pair is two rows of finger pairs around shared drains, ABBA in the first row and BAAB in the second, with end dummies, in one n-well whose tap is joined to TAIL by a short jumper at the OTA's top level. The mirror lies above it as two rows of the same order with its diffusion broken between the two sources, and the interleaved degeneration resistors above that. INN leaves at the bottom edge, and its gate buses run between TAIL metal on both sides. Above the core sit the two filter stacks (two isolated p-wells in one deep n-well) and the stage block (tail, XOUTP, XREF, the replicas, XOUTN and Rz), and the 104 MIM units on top: 32 on INPF, 64 on IBF and the 8 Miller units. The extracted OTA gives 76.3 dB to 80.2 dB of open-loop gain and 73 to 101 degrees of phase margin alone with 2 pF (benches/ota.sp, signoff/pepcap_ota.toml). The OTA's well junctions stand as diodes in pepcap_ota_wells, because Magic extracts none, and the OTA has a port TAIL for the pair's n-well for that reason.

The array holds 47 units of 2.60 um (32 fixed and 1, 2, 4 and 8 trim units in common centroid, two spare units on VSS) inside a ring of 40 dummy units, with Cz beside it and the bit switches and drivers below. IN runs on narrow met4 lines over the top plates. The pseudo-resistor's devices on MIC are two fingers beside one source strip each, because the kit's rules forbid the planned closed gate rings. Its three well junctions stand in pepcap_top, sized from the drawn wells.

The coupling bench (pepcap/coupling.py, run by `signoff run`) sums the extracted capacitance from MIC to the supplies inside the three drawn blocks, as in the following table. The routes between blocks are not drawn, so their part is the estimate in pepcap_top.

| MIC to | OTA (INN) | Array (IN) | Pseudo-resistor (A) | Inside the drawn blocks | Top-level routes, estimated |
|---|---|---|---|---|---|
| VDD (fF) | 0 | 0 | 0.06 | 0.06 | 0.2 |
| VSS (fF) | 1.49 | 7.06 | 0.19 | 8.74 | 14 |

`make layout` writes the GDS into build/gds, and `make layout-png` draws doc/plots/pepcap_ota.png, doc/plots/pepcap_fbarray.png and doc/plots/pepcap_pseudor.png from it (layout/png.py).

![pepcap_ota](doc/plots/pepcap_ota.png)
![pepcap_fbarray](doc/plots/pepcap_fbarray.png)
![pepcap_pseudor](doc/plots/pepcap_pseudor.png)

## 4 Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make` | simulates the typical channel (`signoff sim signoff/pepcap.toml channel --corner tt`) and prints its figures |
| `make test` | what CI runs: the unit tests (`python3 -m pytest -q tests`), `make layout`, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets are `make sim BENCH=noise CORNER=ff_hot` (one bench at one corner), `make crossings BENCHES="headroom noise"` (benches at the 32 crossings), `make spectra` and `make spl-sweep` (the model's noise spectra and level sweep, written to doc/spectra.rst and doc/spl_sweep.rst), `make layout-png`, `make sizing` (the input pair and mirror sizing run), `make plots` and `make lock` (compares the locked specification table). These targets run outside CI.

The sign-off tool `signoff` is required; it is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints. ngspice 45, OpenVAF, Magic, Netgen and KLayout are required too, and Python 3 with numpy, scipy, matplotlib, gdstk and pytest; .ci/run installs the Python packages. A whole CI run (.ci/run on a fresh clone with an empty HOME: unit tests, layout, the four sign-off configurations and their four fault entries) took 1105 s of wall time on an 8-core machine, most of it the channel's benches on the extracted OTA; a 2-core machine should take roughly three times as long.

## 5 Repository

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; pepcap.spice is the top, with the top-level well junctions and route loads |
| benches/ | ngspice decks, one a bench, with their shared fixtures |
| layout/ | gdstk scripts of the drawn blocks, the layer table and the layout picture script |
| model/ | the Verilog-A model of the channel (pepcap.va) |
| pepcap/ | bench measurements (post.py, measure.py, coupling.py), the production trim routine (trim.py), the model's parameter fit and bench (model.py), its records (records.py) and the crossing runner (crossings.py) |
| sizing/ | gm/ID, capacitance and noise tables from ngspice sweeps, and the input-pair optimisation |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| tests/ | unit tests of the measurements, the trim routine, the model's fits and compiled model, the records, the crossing runner and the sizing core; cases/ holds their input files, faults/ the planted faults |
| doc/ | the datasheet, design review table, design failure notes, crossing runs, the model's records and plots |
