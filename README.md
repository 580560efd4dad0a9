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
| HOLD | digital in | high holds the settle pulse; tie to the chip's power-good, or to VSS when VDD ramps in under 1 ms |
| VDD VSS | supply | 1.62 V to 1.98 V |

## 2 Results

The figures below come from `signoff run signoff/pepcap.toml` at the three corners of the following table. The OTA, the feedback array and the pseudo-resistor are simulated from their extracted layout (capacitance only), and the bias, reference and servo from their schematics with junction areas and estimated wire loads; the routes between blocks carry estimated loads, and the drawn wells their junction diodes (pepcap_top and pepcap_ota_wells in cells/pepcap.spice). tt is 1.8 V and 27 C, ss_cold is 1.62 V, -40 C with resistors and capacitors high, and ff_hot is 1.98 V, 85 C with both low. A row with several supplies or temperatures gives its worst value at each corner, and a row with mismatch gives its worst of 10 samples at tt. The column Extracted names the blocks that the row's bench simulates from their extraction (OTA, FA for the feedback array, PR for the pseudo-resistor).

| Row | Limit | Extracted | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, gain at 1 kHz, code 7 (dB) | 5.7 to 6.3 at tt | OTA, FA, PR | 5.92 | | |
| function, same run (dB) | 4.0 to 8.0 | OTA, FA, PR | 5.92 | 4.42 | 7.50 |
| output_centre, OUT less VDD/2 (mV) | -50 to 50 | OTA, FA, PR | 4.7 (mismatch 7.2) | 4.2 | 6.3 |
| noise, 20 Hz to 20 kHz at -40 and 27 C (uV rms) | 10 | OTA, FA, PR | 6.48 | 6.84 | 6.21 |
| noise_hot, at 85 C (uV rms) | 15 | OTA, FA, PR | 12.63 | 12.67 | 12.90 |
| noise_stretch, at 27 C (uV rms) | 7 (stretch) | OTA, FA, PR | 6.45 | 6.84 | 6.17 |
| thd, 212 mV peak, code 0 (%) | 1 (stretch 0.3) | OTA, FA, PR | 0.021 | 0.017 | 0.076 |
| passband_low (Hz) | at most 15 | OTA, FA, PR | 5.2 | 4.2 | 4.8 |
| passband_high (kHz) | at least 40 | OTA, FA, PR | 649 | 621 | 689 |
| phase_margin, OTA loop at code 15 (deg) | at least 55 | OTA, FA, PR | 90.1 | 89.8 | 89.6 |
| servo_stability, code 15 (deg) | at least 45 | OTA, FA, PR | 90.8 | 91.0 | 65.1 |
| startup, from all nodes at zero (ms) | at most 10 | OTA, FA, PR | 0.91 | 1.33 | 0.55 |
| psrr at 1 kHz, input-referred (dB) | at least 40 | OTA, FA, PR | 47.7 (mismatch 47.5) | 47.5 | 46.8 |
| supply_current (uA) | 75 at tt | OTA, FA, PR | 57.8 | | |
| leakage onto MIC (fA) | -99 to 99 | OTA, FA, PR | 0.000 | -0.001 | -0.001 |
| pseudo_corner (Hz) | at most 2 | OTA, FA, PR | 0.0008 | 0.0001 | 0.28 |
| trim, error after trim, code held over -40 and 85 C, 1.62 and 1.98 V (dB) | -0.2 to 0.2 | OTA, FA, PR | -0.078 (mismatch -0.083) | -0.122 | 0.060 |
| trim_span (dB) | at least 1.5 | OTA, FA, PR | 1.62 | 1.62 | 1.63 |
| trim_step (dB) | at most 0.3 | OTA, FA, PR | 0.268 | 0.268 | 0.268 |
| model, Verilog-A against transistors (dB) | -0.2 to 0.2 | | not built | | |
| startup_slow_ramp, 20 ms ramp with HOLD (ms) | at most 30 | OTA, FA, PR | 20.07 | 20.11 | 20.05 |
| thd_low_supply, at 1.62 V (%) | 1 | OTA, FA, PR | 0.019 | 0.017 | 0.075 |
| stress_bias, IBF shift under 210 fA either way (mV) | at most 10 | OTA, FA, PR | 4.19 | 2.08 | 2.82 |
| stress_vref, INPF shift under 24 fA either way (mV) | at most 10 | OTA, FA, PR | 3.25 | 1.60 | 0.59 |
| stress_out_bias, stress_out_vref, OUT less VDD/2 under stress (mV) | -50 to 50 | OTA, FA, PR | 4.5 | 4.1 | 6.1 |
| startup_filters, IBF and INPF within 10 mV (ms) | at most 10 | OTA, FA, PR | 0.91 | 1.33 | 0.55 |
| burst_vref, INPF 10 ms after a 130 dB SPL burst (mV) | -5 to 5 (stretch) | OTA, FA, PR | -6.5 | -4.9 | -4.7 |
| burst_out, OUT 10 ms after the burst (mV) | -50 to 50 (stretch) | OTA, FA, PR | 89.9 | -9.5 | 306.0 |
| mic_vdd_coupling, MIC to VDD inside the drawn blocks (fF) | at most 3 | OTA, FA, PR | 0.06 | 0.06 | 0.06 |

The rows from startup_slow_ramp down are the project's own. The stress rows inject ten times the hand estimate of gate tunnelling into each filtered node (21 fA into IBF and 2.4 fA into INPF, from the kit's own gate-current parameters, which the kit ships switched off). The burst rows lie above the specified input range and gate nothing. Before trim the gain at code 7 is 5.92 dB at tt, 4.42 dB at ss_cold and 7.50 dB at ff_hot, where the routine chooses codes 7, 1 and 14. The noise figures are output noise divided by the 1 kHz gain. ngspice gives the junctions and the zero-Vds channels no noise, so the noise bench adds 4 kT Re(Y) of the pseudo-resistor cell at MIC, taken from a replica at the channel's operating point, and 4 kT/R of each filter stack, with R measured on its filtered node. Open items are listed in signoff/pending, which CI prints.

Each block's shortest bench and the noise bench were also run once at the 32 crossings of process, supply, temperature and passives on the extracted OTA, array and pseudo-resistor (`make crossings`, outside CI). Every row held there, and the results are in doc/crossings.rst. The worst noise at 85 C is 14.21 uV at fs, 1.62 V, passives high (13.84 uV to 14.75 uV over 12 mismatch samples), and the worst psrr 42.4 dB at fs, 1.62 V, 85 C, passives low (40.6 dB to 43.8 dB over 12 mismatch samples).

The passband, the input-referred noise density and the power-up of the same run are plotted in doc/plots (passband.png, noise.png, startup.png), which `make plots` (doc/plots.py) writes from the run's bench data.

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

Other targets are `make sim BENCH=noise CORNER=ff_hot` (one bench at one corner), `make crossings BENCHES="headroom noise"` (benches at the 32 crossings), `make layout-png`, `make sizing` (the input pair and mirror sizing run), `make plots` and `make lock` (compares the locked specification table).

The sign-off tool `signoff` is required; it is installed on the project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints. ngspice 45, Magic, Netgen and KLayout are required too, and Python 3 with numpy, scipy, matplotlib, gdstk and pytest; .ci/run installs the Python packages. A whole CI run (.ci/run on a fresh clone with an empty HOME: unit tests, layout, the four sign-off configurations and the two planted faults) took 562 s of wall time on an 8-core machine, most of it the channel's benches on the extracted OTA; a 2-core machine should take roughly three times as long.

## 5 Repository

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; pepcap.spice is the top, with the top-level well junctions and route loads |
| benches/ | ngspice decks, one a bench, with their shared fixtures |
| layout/ | gdstk scripts of the drawn blocks, the layer table and the layout picture script |
| pepcap/ | bench measurements (post.py, measure.py, coupling.py), the production trim routine (trim.py) and the crossing runner (crossings.py) |
| sizing/ | gm/ID, capacitance and noise tables from ngspice sweeps, and the input-pair optimisation |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| tests/ | unit tests of the measurements, the trim routine, the crossing runner and the sizing core; cases/ holds their input files, faults/ the planted faults |
| doc/ | design review table, design failure notes, crossing runs and plots |
