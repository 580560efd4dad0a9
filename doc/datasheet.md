# Pepcap microphone preamplifier

Pepcap is a hard-macro charge preamplifier on SKY130 for a 1.2 pF capacitive MEMS microphone, made for acoustic condition monitoring of bearings, pumps and compressed-air leaks. The microphone drives the virtual-ground input MIC of a two-stage Miller OTA, whose large-area lvt PMOS input pair is sized against the microphone, feedback and parasitic capacitance for the least white plus 1/f noise. A cap_mim_m3_1 feedback array with a 4-bit trim sets the gain to Cmic/Cf, 6 dB at the nominal code, and the output drives the 2 pF sampling load of the following ADC. A back-to-back pfet_01v8 pseudo-resistor, driven by a slow servo integrator, holds OUT at half the supply. A beta-multiplier reference with its start-up biases every block, and a settle pulse after power-up centres the input and the output within about a millisecond.

## 1 Block diagram

The blocks and their connections are shown below. The microphone and the load lie outside the macro.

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

The trim switches sit on the output plates of the array, so no switch junction touches MIC. A unit that is switched off has its output plate on VSS and stays on the input node. The OTA's tail and load bias and its reference input are filtered inside the OTA by stacks of subthreshold nfets, whose resistance a replica current bounds to tens of GOhm.

## 2 Pins

The macro's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| MIC | analog in | virtual-ground input for one microphone terminal, whose other terminal goes to the microphone's bias |
| OUT | analog out | output centred at VDD/2, drives 2 pF |
| T3 T2 T1 T0 | digital in | gain trim, binary with T3 the most significant bit, code 7 nominal |
| HOLD | digital in | high holds the settle pulse and its fall restarts it. Tie it to the chip's power-on reset, which is high until VDD is good, and never to an active-high power-good. Tie it to VSS where VDD ramps in under 1 ms. |
| VDD VSS | supply | 1.62 V to 1.98 V |

## 3 Operating conditions

The macro is specified over the conditions of the following table. Section 4 gives its figures at the three locked corners inside them, and doc/crossings.rst at their 32 crossings.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Microphone capacitance | | 1.2 | | pF |
| Microphone sensitivity, for the SPL scale | | 15 | | mV/Pa |
| Input level at MIC's source | | | 212 | mV peak (114 dB SPL) |
| Load capacitance on OUT | | 2 | | pF |
| Trim code | 0 | 7 | 15 | |
| Trim and HOLD pin levels | VSS | | VDD | V |

## 4 Electrical characteristics

The figures of the following table come from `signoff run signoff/pepcap.toml` (the supply current at ss_cold and ff_hot from `signoff sim signoff/pepcap.toml supply --corner ss_cold,ff_hot`, because its row holds at tt alone), with the OTA, the feedback array and the pseudo-resistor simulated from their extracted layout (capacitance only) and the bias, reference and servo from their schematics, with junction areas and the estimated loads of the routes between blocks. Min and max are taken over the three locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, both low). Typ is the tt corner. Where the conditions name supplies, temperatures or mismatch, the bench ran at every combination at each corner, and mismatch means 10 samples with fixed seeds at tt. The source is 1.2 pF, the load 2 pF, and the code 7 unless stated.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Gain at 1 kHz before trim | 94 dB SPL | 4.42 | 5.92 | 7.50 | dB | channel |
| Gain error after trim | code chosen at 27 C and 1.8 V, then held at -40 and 85 C, 1.62 and 1.98 V | -0.122 | | 0.060 | dB | trim |
| Gain error after trim, mismatch | as above, at tt | -0.083 | | -0.071 | dB | trim |
| Trim reach either side of code 7 | | 1.62 | 1.62 | | dB | codes |
| Largest gain step between codes | | | 0.268 | 0.268 | dB | codes |
| Input noise, 20 Hz to 20 kHz | -40 and 27 C, 1.62, 1.8 and 1.98 V | 5.33 | 6.45 | 6.84 | uV rms | noise |
| Input noise, 20 Hz to 20 kHz | 85 C, 1.62, 1.8 and 1.98 V | 12.46 | 12.52 | 12.90 | uV rms | noise |
| Input noise, A-weighted | 27 C, 1.62, 1.8 and 1.98 V | 4.55 | 4.78 | 5.10 | uV rms | noise |
| Input noise, A-weighted | 85 C, 1.62, 1.8 and 1.98 V | 5.58 | 5.80 | 6.08 | uV rms | noise |
| SNR at 94 dB SPL, 20 Hz to 20 kHz | 27 C, 15 mV/Pa | 66.8 | 67.4 | 67.7 | dB | noise |
| SNR at 94 dB SPL, A-weighted | 27 C, 15 mV/Pa | 69.4 | 69.9 | 70.4 | dB | noise |
| THD | 212 mV peak (114 dB SPL), 1 kHz, code 0, also at 1.62 V | 0.017 | 0.021 | 0.076 | % | thd |
| Low -3 dB frequency | code 0 | 4.2 | 5.2 | 5.2 | Hz | ac |
| High -3 dB frequency | code 0 | 621 | 649 | 689 | kHz | ac |
| PSRR at 1 kHz, referred to the input | | 46.8 | 47.7 | 47.7 | dB | psrr |
| PSRR at 1 kHz, mismatch | at tt | 47.5 | | 48.4 | dB | psrr |
| Supply current | the specification's limit, 75 uA, holds at tt | 41.4 | 57.8 | 78.3 | uA | supply |
| Phase margin of the OTA loop | code 15, 2 pF | 89.6 | 90.1 | 90.1 | deg | loop |
| Phase margin of the servo loop | code 15 | 65.1 | 90.8 | 91.0 | deg | servo |
| Start-up, all nodes from zero | 50 us supply ramp, HOLD low | 0.55 | 0.91 | 1.33 | ms | startup |
| Start-up on a slow ramp | 20 ms supply ramp, HOLD released 1 ms after it, from the ramp's start | 20.05 | 20.07 | 20.11 | ms | startup_slow |
| OUT less VDD/2 | | 4.2 | 4.7 | 6.3 | mV | channel |
| OUT less VDD/2, mismatch | at tt | 2.3 | | 7.2 | mV | channel |
| Net DC current onto MIC | MIC and SERVO held at VREF | -0.0013 | 0.0000 | 0.0000 | fA | leak |
| Pseudo-resistor corner with the input node | | 0.00012 | 0.00084 | 0.28 | Hz | pseudo |
| Extracted MIC to VDD capacitance in the drawn blocks | | | 0.06 | | fF | coupling |

Every row of the locked specification is met at every corner. ngspice gives the junctions and the zero-Vds channels no noise, so the noise bench adds 4 kT Re(Y) of the pseudo-resistor cell at MIC, taken from a replica at the channel's operating point, and 4 kT/R of each OTA filter stack, with R measured on its filtered node. The noise figures are the output noise over the gain at 1 kHz. The kit models no gate current on its pfets, so gate tunnelling is a hand estimate, and the stress rows of section 9 inject ten times that estimate. SNR is the 94 dB SPL source (15.04 mV rms) over the input noise of the same run. At 85 C the pseudo-resistor's 1/f^2 noise sets the unweighted figure, and SNR there falls to 61.3 dB unweighted and 67.9 dB A-weighted at its worst.

At the 32 crossings of process (ss, ff, sf, fs), supply, temperature and passives the channel was also run once, outside CI (`make crossings`, doc/crossings.rst). Every row held there. The worst input noise at 85 C was 14.21 uV at fs, 1.62 V, passives high (13.84 uV to 14.75 uV over 12 mismatch samples), and the worst PSRR 42.4 dB at fs, 1.62 V, 85 C, passives low (40.6 dB to 43.8 dB over 12 samples).

## 5 Typical curves

The curves below come from the same sign-off run as section 4 unless the caption names the model. `make plots` (doc/plots.py) draws the passband, noise, start-up and code curves from the run's bench data, and `make spectra` and `make spl-sweep` (pepcap/records.py) draw the model's.

The passband at code 0 (ac bench, extracted OTA, array and pseudo-resistor):

![passband](plots/passband.png)

The input-referred noise density at tt, 27 C and 1.8 V, from .noise on transistors, with and without the junction and filter-stack noise that the bench adds (noise bench, extracted):

![noise](plots/noise.png)

The input-referred noise density from 0.1 Hz to 1 MHz at each corner and at -40, 27 and 85 C, from .noise of the model (make spectra, doc/spectra.rst):

![spectra](plots/spectra.png)

SNR and THD against sound pressure level at code 7, from the model (make spl-sweep, doc/spl_sweep.rst). The model's THD holds its third-order term alone. On transistors at 114 dB SPL and code 0 (thd bench of the same sign-off run) the second and third harmonics are 0.015 % and 0.014 % at tt, 0.013 % and 0.011 % at ss_cold, and 0.061 % and 0.038 % at ff_hot, so the model reads low by the second harmonic.

![level sweep](plots/spl_sweep.png)

Power-up from all nodes at zero, OUT and VREF (startup bench, extracted):

![startup](plots/startup.png)

Gain at 1 kHz against trim code (codes bench, extracted):

![codes](plots/codes.png)

The drawn OTA, feedback array and pseudo-resistor (layout/png.py from the GDS that `make layout` writes):

![pepcap_ota](plots/pepcap_ota.png)
![pepcap_fbarray](plots/pepcap_fbarray.png)
![pepcap_pseudor](plots/pepcap_pseudor.png)

## 6 Gain trim

The gain is Cmic/Cf, where Cf is 32 + code units of the array, so 1/gain is a line in code. The MIM corners move every unit by about +19 % and -17 %, which is most of the spread before trim, 4.42 dB at ss_cold to 7.50 dB at ff_hot at code 7 (channel bench). The gain at every code is listed in the following table (codes bench, extracted array, 1 kHz).

| Code | T3 T2 T1 T0 | Cf (units) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|---|---|
| 0 | 0 0 0 0 | 32 | 7.64 | 6.15 | 9.22 |
| 1 | 0 0 0 1 | 33 | 7.38 | 5.88 | 8.95 |
| 2 | 0 0 1 0 | 34 | 7.12 | 5.62 | 8.69 |
| 3 | 0 0 1 1 | 35 | 6.86 | 5.37 | 8.44 |
| 4 | 0 1 0 0 | 36 | 6.62 | 5.12 | 8.19 |
| 5 | 0 1 0 1 | 37 | 6.38 | 4.88 | 7.96 |
| 6 | 0 1 1 0 | 38 | 6.15 | 4.65 | 7.72 |
| 7 | 0 1 1 1 | 39 | 5.92 | 4.43 | 7.50 |
| 8 | 1 0 0 0 | 40 | 5.70 | 4.20 | 7.28 |
| 9 | 1 0 0 1 | 41 | 5.49 | 3.99 | 7.06 |
| 10 | 1 0 1 0 | 42 | 5.28 | 3.78 | 6.85 |
| 11 | 1 0 1 1 | 43 | 5.07 | 3.58 | 6.65 |
| 12 | 1 1 0 0 | 44 | 4.87 | 3.38 | 6.45 |
| 13 | 1 1 0 1 | 45 | 4.68 | 3.18 | 6.25 |
| 14 | 1 1 1 0 | 46 | 4.49 | 2.99 | 6.06 |
| 15 | 1 1 1 1 | 47 | 4.30 | 2.80 | 5.87 |

The production routine (pepcap/trim.py) measures the gain by AC at 1 kHz at codes 0 and 15 at 27 C and 1.8 V, fits 1/gain as a line in code, rounds to the nearest code and clamps it to 0 to 15. A target that the clamped code misses by more than 0.2 dB is refused as unreachable. `python3 -m pepcap.trim fit FILE` chooses a code from a file of measured gains (columns code and gain_db). In the sign-off run the routine chose code 7 at tt, 1 at ss_cold and 14 at ff_hot, and the gain then stayed within -0.122 dB to 0.060 dB of 6.0 dB over supply and temperature (section 4).

The code must be set at power-up, or under a HOLD pulse. A change while the channel runs moves the input's charge balance. The servo can return only part of it through Cz, and the rest drains through the pseudo-resistor with the input node's time constant, from about 0.6 s at ff_hot to 22 minutes at ss_cold (row pseudo_corner). The following table gives OUT less VDD/2 for a change from code 7 to 15 at 2 ms, 28 ms after the change, without and with a 1 ms HOLD pulse around it (benches code_step and code_step_hold, `signoff sim signoff/pepcap.toml code_step code_step_hold`, extracted, recorded outside CI).

| Corner | Before (mV) | Step (mV) | 28 ms after, no HOLD (mV) | 28 ms after, HOLD pulse (mV) |
|---|---|---|---|---|
| tt | 4.5 | -154 | -104.0 | 5.4 |
| ss_cold | 4.1 | -139 | -104.3 | 4.6 |
| ff_hot | 6.0 | -170 | -32.6 | 6.8 |

## 7 Power-up and HOLD

When VDD comes up, the bias block starts, and its settle pulse SETTLE goes high for about 2.6 ms at tt. While SETTLE is high, a bypass closes across the OTA's reference filter, a switch joins MIC to SERVO, the servo's main tail is off and a small settle pair holds OUT. The channel is centred within 0.55 ms to 1.33 ms of a 50 us supply ramp (startup bench), with OUT within 50 mV of VDD/2 and the OTA's filtered nodes within 10 mV of their operating points.

HOLD high keeps the settle timer at zero, and its fall starts a full pulse. It should be tied to the chip's power-on reset, which stays high until VDD is good, so that a supply ramp slower than the pulse still gets the whole pulse after VDD is up. On a 20 ms ramp with HOLD released 1 ms after it, the channel is centred 20.05 ms to 20.11 ms after the ramp began (startup_slow bench). HOLD may be tied to VSS where VDD ramps in under 1 ms. A HOLD pulse also re-centres the channel after a code change (section 6).

An overload above the specified range pumps the input node. After a 10 ms burst at 130 dB SPL (1.34 V peak) the filtered reference INPF is 4.7 mV to 6.5 mV low and OUT is 90 mV off centre at tt and 306 mV at ff_hot 10 ms later (burst bench, stretch rows that gate nothing). A HOLD pulse after such an overload was not run.

## 8 Model

model/pepcap.va is a Verilog-A model of the channel for system planning, compiled by OpenVAF (`openvaf model/pepcap.va`) and loaded in ngspice with `pre_osdi`. Its pins are MIC, OUT, VDD and VSS, with the microphone outside on MIC as for the macro, and the trim code is its parameter `code`. It is continuous-time only, because OpenVAF compiles no event or delay operator. Its equations are those of the channel's small-signal circuit, as listed below.

- The input node carries Cin + Cg(code) to VSS, Cf(code) = cf0 + code cf_step to the OTA's output, and the pseudo-resistor gpr in parallel with Cz to SERVO.
- The OTA has a DC gain a0 and poles fp1 and fp2, with its reference input at 0.35 VDD.
- The servo integrates OUT less VDD/2 with transconductance gms into cs.
- The input-referred noise density is sw + kf/f + k2/f^2 through a 1.2 pF microphone. The white and 1/f parts are placed as the OTA's input noise and the 1/f^2 part as a current at MIC.
- OUT is VDD/2 + y + a3 y^3, where y is the linear output about VDD/2.

The model bench (`python3 -m pepcap.model bench`, bench model of signoff/pepcap.toml) takes every parameter from block simulations at the same corner, on the same extracted netlists: the OTA alone with 2 pF (a0, fp1, fp2, and Cin at 100 kHz), the array alone at codes 0 and 15 (the line of Cf and Cg, and Cz), the pseudo-resistor alone at its operating point (gpr), the servo alone (gms, cs), the top-level route estimate on MIC, the noise bench's spectrum (sw, kf, k2, fitted from 20 Hz to 20 kHz) and the THD bench's third harmonic (a3). The channel's gain at 1 kHz and code 7 is simulated only to be compared with the model. The fitted parameters of the sign-off run are listed in the following table.

| Parameter | Description | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| cf0 | Cf at code 0 | 498.7 | 592.3 | 416.2 | fF |
| cf_step | Cf per code | 15.59 | 18.52 | 13.01 | fF |
| cg0, cg_step | array units on VSS, at code 0 and per code | 240.9, -15.59 | 284.8, -18.52 | 202.3, -13.01 | fF |
| cz | servo zero capacitor | 302.3 | 342.0 | 265.2 | fF |
| cin | OTA input, pseudo-resistor and routes on MIC | 981 | 851 | 1112 | fF |
| gpr | pseudo-resistor conductance | 13.2 | 2.0 | 4155 | fS |
| a0 | OTA DC gain with 2 pF | 79.4 | 80.1 | 77.9 | dB |
| fp1 | OTA dominant pole | 451 | 337 | 668 | Hz |
| fp2 | OTA second pole | 1782 | 3548 | 135 | MHz |
| gms | servo transconductance | 5.17 | 4.43 | 6.17 | nS |
| cs | servo integrating capacitance | 97.2 | 98.2 | 96.5 | pF |
| sw | white input noise, as a density | 32.1 | 28.7 | 33.6 | nV/rtHz |
| kf / sw | 1/f corner | 2604 | 3009 | 2754 | Hz |
| sqrt(k2 / sw) | 1/f^2 corner | 227 | 236 | 1399 | Hz |
| a3 | cubic coefficient | -0.0018 | -0.0019 | -0.0036 | 1/V^2 |

The fit of fp2 is bounded at 1000 times the OTA's unity-gain frequency, and at tt and ss_cold it sits at that bound, because the compensation zero lifts the OTA's phase above the dominant pole's alone up to twice the unity-gain frequency. A second pole shows in the fit only at ff_hot. The noise terms describe the density inside the band, where the 1/f and 1/f^2 parts are hard to tell apart, so outside 20 Hz to 20 kHz the model's density is an extrapolation.

The model's agreement with the transistors in the sign-off run is given in the following table. Row model holds the gain error within 0.2 dB at every corner. The noise columns are the model's and the noise bench's input noise from 20 Hz to 20 kHz at each corner's own temperature and supply.

| Corner | Model gain (dB) | Transistor gain (dB) | Gain error (dB) | Model noise (uV) | Transistor noise (uV) |
|---|---|---|---|---|---|
| tt | 5.903 | 5.923 | -0.019 | 6.46 | 6.45 |
| ss_cold | 4.411 | 4.425 | -0.014 | 5.98 | 5.97 |
| ff_hot | 7.472 | 7.498 | -0.026 | 12.43 | 12.46 |

The model also carries the passband. At code 0 its -3 dB frequencies are 5.11 Hz and 652 kHz at tt, 4.13 Hz and 619 kHz at ss_cold, and 4.65 Hz and 686 kHz at ff_hot (model bench, `signoff sim signoff/pepcap.toml model`), against 5.20 Hz and 649 kHz, 4.21 Hz and 621 kHz, and 4.84 Hz and 689 kHz on transistors (ac bench, section 4). The model does not clip at the rails, carries no supply rejection, and has no HOLD or settle behaviour.

`make spl-sweep` runs the model from 30 to 114 dB SPL at the three corners (doc/spl_sweep.rst), and `make spectra` gives its noise density from 0.1 Hz to 1 MHz at each corner and at -40, 27 and 85 C (doc/spectra.rst). Both take their parameters from the model bench on the extracted blocks and run outside CI.

## 9 Verification summary

CI (.ci/run) runs the unit tests, draws the three blocks and runs `signoff run` on the four configurations of signoff/, whose results are listed in the following table. On a fresh clone with an empty HOME it took 1105 s of wall time on 8 cores, and all 136 unit tests passed.

| Configuration | Checks | Result |
|---|---|---|
| signoff/pepcap.toml | the 30 specification and project rows at tt, ss_cold and ff_hot, on the extracted OTA, array and pseudo-resistor, and the three circuit fault entries | SIGNOFF PASS: 30 of 30 rows met, 3 of 3 faults caught |
| signoff/pepcap_ota.toml | DRC, LVS, extraction, row ota_ugf, the crossed-gate layout fault | SIGNOFF PASS |
| signoff/pepcap_fbarray.toml | DRC, LVS, extraction, row fbarray_span | SIGNOFF PASS |
| signoff/pepcap_pseudor.toml | DRC, LVS, extraction, rows pseudor_conductance and pseudor_settle | SIGNOFF PASS |

The planted faults are patches that CI applies to a copy of the project, each of which must turn a passing item into a failing one. They are listed in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/pair_well_vdd.patch | the input pair's n-well on VDD instead of TAIL, in the OTA's script and schematic | row psrr |
| tests/faults/trim_bit3_half.patch | trim bit 3 built of four units instead of eight, in the array's script and schematic | rows trim_step (0.70 dB step) and model (0.40 dB to 0.41 dB) |
| tests/faults/pair_gate_crossed.patch | two gate fingers of the input pair crossed in the OTA's script | LVS of pepcap_ota |

The stretch rows noise_stretch and thd_stretch are met. The stretch rows burst_vref and burst_out, which lie above the specified input range, are missed (section 7) and gate nothing. The project's own rows hold the start-up on a slow ramp, THD at 1.62 V, the OTA's filtered nodes under ten times their estimated gate tunnelling, the filtered nodes' start-up, and MIC's extracted coupling to VDD.

The following were not run: mismatch at the crossings other than the two named in section 4, the headroom bench on the extracted OTA (it reads device figures by name, which only the schematic keeps), any layout of the bias, reference, servo or the routes between blocks (these stay schematics and estimated loads), the model's supply rejection (it has none), and a HOLD pulse after an overload. Open items are listed in signoff/pending, which CI prints: the burst rows above, and the margin of noise_hot at the crossing fs, 1.62 V, 85 C, passives high, which is within 0.25 uV of its limit over mismatch there.
