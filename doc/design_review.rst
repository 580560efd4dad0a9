=============================
Pepcap design review findings
=============================

1 Findings on the plan
======================

The plan was checked by working concrete cases through it at the worst
corner. The findings, their fixes and the row, test or run that now covers
each are listed in the following table. Every finding has a covering row,
test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - From all nodes at zero, VREF and MIC charge only through the
       pseudo-resistors (femtoamps), so the channel takes hours to centre at
       27 C and never at -40 C. Benches that start from .op hide it.
     - serious
     - SETTLE pulse after bias start-up closes a bypass across the VREF
       filter and a two-junction switch from SERVO to MIC.
     - row startup (benches/startup.sp, uic, gmin 1e-15, every corner)
   * - R2
     - pfet_01v8 input pair at ss, 1.62 V, -40 C leaves 0.03 V to 0.17 V for
       the tail source, which falls into triode and lets tail ripple reach
       MIC.
     - serious
     - pfet_01v8_lvt pair, long-L tail source.
     - rows psrr, psrr_mismatch and noise at ss_cold
   * - R3
     - At ff and 85 C one minimum p+ junction on MIC is about 0.1 T, which
       costs servo phase margin and adds 4 q Is shot noise that ngspice does
       not model.
     - serious
     - Pseudo-resistor wells on its middle node, minimum MIC diffusion, Cz
       0.3 pF; the noise bench adds 4 q Is for each zero-biased junction on
       MIC from the run's own junction conductance.
     - rows servo_stability (code 15), noise_hot, leakage and pseudo_corner
       at ff_hot
   * - R4
     - A 2.6 um unit reaches 6.0 dB only at code 15.9 at cap low.
     - serious
     - 2.63 um unit (15.5 fF); the routine clamps to 0 to 15 and fails only
       where the clamped code misses by more than 0.2 dB.
     - rows trim and trim_mismatch; tests/test_trim.py (unreachable target,
       cap corners)
   * - R5
     - The 27 C noise budget was about 11 uV, not 8 uV, with a pfet_01v8
       pair and an unsized NMOS mirror.
     - serious
     - lvt pair at 2 x 20 uA, mirror sized in the same optimisation,
       current-divided servo.
     - rows noise and noise_stretch; sizing run breakdown against .noise
   * - R6
     - The servo loop was checked at its easiest code.
     - minor
     - Servo bench runs code 15.
     - row servo_stability
   * - R7
     - The planted trim-bit fault would pass the trim row.
     - minor
     - Aim it at trim_step and model.
     - fault entries trim_bit3_half_step and trim_bit3_half_model
       (tests/faults/trim_bit3_half.patch)
   * - R8
     - Trim by transient would take 30 to 60 minutes of CI.
     - minor
     - Gains from .ac at 1 kHz.
     - trim and codes benches; CI wall time in README.md
   * - R9
     - At ff, 85 C, 1.62 V, cap low and code 0 the output swings 0.18 V to
       1.44 V.
     - minor
     - Output devices with Vdsat of 0.12 V or less.
     - THD bench at the 32 crossings (doc/crossings.rst) and row
       thd_low_supply
   * - R10
     - The table lacked a leakage row, held the trim code only for
       mismatch, and ran noise at one supply.
     - minor
     - Leakage row; trim row at -40 and 85 C, 1.62 and 1.98 V; noise at
       three supplies.
     - rows leakage, trim, noise, noise_hot
   * - R11
     - A trim change while running moves OUT by up to 140 mV, which the
       servo can only partly return through Cz.
     - minor
     - The code is set at power-up (datasheet); production trim reads gain
       by AC.
     - benches code_step and code_step_hold, recorded in
       doc/datasheet.md section 6
   * - R12
     - Leakage and low-frequency peaking lines of the budget were low.
     - minor
     - Budget corrected; servo margin keeps peaking small.
     - rows passband_low and servo_stability

2 Findings of the second review
===============================

A second reading of the plan gave the cases below. Each was taken to the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 20 ms supply ramp outlasts a 1 ms SETTLE pulse timed from bias
       start-up, so VREF and MIC freeze off-centre.
     - serious
     - HOLD pin from the chip's power-on reset holds the settle timer at zero;
       the pulse is timed from its fall. Run with HOLD tied low recorded in
       doc/failures.rst, note 6.
     - row startup_slow_ramp (benches/startup_slow.sp, every corner)
   * - S2
     - The servo cannot lift C_I and MIC by 0.5 V within 1 ms at a
       transconductance of 1.5 nS.
     - serious
     - SETTLE input on pepcap_servo bypasses its output divider, giving at
       least 50 nA while SETTLE is high.
     - row startup
   * - S3
     - A settle switch with its body on SERVO puts one junction from MIC to
       SERVO beside the two-junction pseudo-resistor, halving it at ff and
       85 C.
     - serious
     - Bypass built as two NMOS switches in series through the
       pseudo-resistor's middle node, in an isolated p-well on VRAW. The
       MIC diffusions of the switch and of the pseudo-resistor are enclosed
       islands with no isolation edge, so their junctions to the wells pass
       a few fA at ff and 85 C against the channel's 1 TOhm.
     - rows pseudo_corner, servo_stability and noise_hot at ff_hot
   * - S4
     - A leakage figure taken as the net current onto MIC in the closed loop
       is zero at any DC solution, because the servo moves SERVO until the
       pseudo-resistor supplies the leak.
     - serious
     - The leakage bench forces MIC and SERVO to VREF with sources and
       reports the current of the MIC source.
     - row leakage (benches/leak.sp)
   * - S5
     - Noise, phase margin and PSRR on schematics cannot see layout coupling
       such as 15 fF from MIC to a VDD strap (38 dB PSRR).
     - serious
     - Benches must use the extracted OTA, array and pseudo-resistor.
     - every bench of signoff/pepcap.toml on the extracted OTA, array
       and pseudo-resistor; row mic_vdd_coupling

3 Changes to the plan
=====================

Simulation of the whole channel changed the plan in the ways listed in the
following table. Each change was checked against the cases above, and the
failure that led to it is described in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - HOLD pin on the macro and on pepcap_bias
     - A supply ramp slower than the settle pulse freezes VREF and MIC
       off-centre (S1).
     - row startup_slow_ramp
   * - Pseudo-resistor and VREF filter wells on VRAW, a new output of
       pepcap_ref, instead of their middle nodes
     - The kit's n-well diode leaks about 0.78 pA from a middle-node well at
       ff and 85 C, half of it from MIC (390 fA against 99 fA).
     - rows leakage and pseudo_corner, with the kit's well diodes in every
       bench
   * - RC filter and SETTLE bypass on the OTA's tail and load gates
     - Bias noise on the tail reaches MIC through the pair's Cgs (32 uV at
       tt, 27 C without it). The filter is a zero-biased pfet whose
       junctions all face IB, so its corner lies below 0.1 Hz.
     - rows noise and psrr; row startup
   * - lvt NMOS mirror with 7.8 kOhm source degeneration
     - A plain mirror meets neither the noise nor the headroom, and a
       degenerated nfet_01v8 mirror left the pair in triode at ff, 85 C and
       1.62 V.
     - rows noise at every corner and supply
   * - VREF at 0.30 VDD instead of 0.28 VDD
     - Pair headroom at ff, 85 C and 1.62 V.
     - rows noise_hot and thd_low_supply at ff_hot
   * - SETTLE port on pepcap_servo, with a separate low-gain settle pair and
       a one-sided rail boost
     - The servo cannot charge its capacitor and MIC within the pulse (S2),
       and a settle path with a large gm rings against the OTA, whose
       bandwidth falls with C_I on MIC.
     - rows startup and startup_slow_ramp
   * - Servo integrating capacitor of 96 pF in pfet accumulation units
     - The servo's input noise reaches MIC through Cz; a larger C_I with a
       smaller gm keeps the crossover and lowers that noise.
     - rows noise, passband_low and servo_stability

4 Open finding of the channel, now closed
=========================================

The whole-channel work left one open finding, which is closed by the bias
redesign of section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The OTA's filtered bias node IBF carried about 4500 um2 of 4.15 nm
       gate oxide behind at least 0.1 TOhm. The kit models no gate current.
       With the kit's gate-current parameters switched on in a scratch run,
       IBF moved by +45 mV at tt and +170 mV at ss_cold.
     - serious
     - Closed as W1 (section 5).
     - rows stress_bias and stress_out_bias

5 Review of the whole channel
=============================

The landed channel was read netlist by netlist and run at its corners and
at six crossings. Each finding below names its repair and the row, run or
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - IBF (tail and load gates) and VREF (the pair's gate) each sit on thin
       gate oxide behind a TOhm-class pseudo-resistor, outside any loop. A
       few fA of tunnelling, which the kit does not model, move them by
       tenths of a volt at -40 C.
     - serious
     - Each filter resistor is a stack of subthreshold nfets biased by a
       replica that carries 10 nA to 14 nA from IB, so it is bounded at
       9 GOhm to 20 GOhm (IBF, 20 pF of MIM to VDD) and 24 GOhm to 135 GOhm
       (INPF, the filtered reference at the pair's gate, 40 pF of MIM). The
       VREF filter moved into pepcap_ota for that current. Tunnelling
       estimate: 21 fA into IBF and 2.4 fA into INPF (ten times the kit's
       own gate-current parameters, switched on in a scratch run).
     - project rows stress_bias, stress_vref, stress_out_bias and
       stress_out_vref (ten times the estimate injected either way, at
       most 10 mV and OUT within 50 mV), startup_filters; rows noise and
       psrr
   * - W2
     - A 10 ms, 1 kHz burst at 130 dB SPL (1.34 V peak, code 7) pumps the
       filtered reference down. With the bounded filter and 40 pF, INPF is
       still 4.9 mV to 6.9 mV low 10 ms after the burst, and OUT up to
       52 mV off centre (burst bench, signoff run, tt, ss_cold and ff_hot).
       The burst lies outside the specified input range. INPF recovers
       with the filter's time constant of 1 s to 5 s instead of hours. The
       likely path is the pair's gate capacitance, which changes with its
       operating region while the OTA is at its limits and so leaves a net
       charge on INPF.
     - minor
     - Not mended yet; the mend waits until the whole specification is
       built. Listed in signoff/pending.
     - stretch rows burst_vref and burst_out (benches/burst.sp), printed,
       gating nothing
   * - W3
     - The pair kept only 25 mV to 50 mV of Vsd over Vdsat at fs, 85 C,
       1.62 V, and noise there rose to 12.4 uV.
     - serious
     - VREF at tap 7 of the string (0.35 VDD). Every pair, tail and mirror
       device keeps at least 96 mV over Vdsat at the 32 crossings and the
       three corners.
     - headroom bench at every crossing (`make crossings`), table in
       doc/crossings.rst
   * - W4
     - XRB, one of the two back-to-back devices, was pfet_01v8_lvt where
       the specification names pfet_01v8.
     - minor
     - XRB is pfet_01v8 (w 2 um, l 0.15 um). pseudo, servo, leak, noise and
       startup were run before and after at tt, ss_cold and ff_hot, and
       every row held.
     - rows pseudo_corner, servo_stability, leakage, noise_hot
   * - W5
     - The trim routine accepted a file whose gain rises with code (code 0
       at 4.4 dB, code 15 at 7.7 dB) and returned code 8.
     - minor
     - The fit refuses a slope of 1/gain against code that is not
       positive, naming swapped codes or a miswired array.
     - tests/test_trim.py, test_gain_rising_with_code_fails
   * - W6
     - The routine's test inputs were written inline in the tests.
     - minor
     - Known-gain, reversed, cap-corner, unreachable, rising and garbled
       measurement files are in tests/cases/ and read by the tests.
     - tests/test_trim.py


6 Review of the bias redesign
=============================

The bounded filters of W1 change the architecture, so one fresh reviewer,
who saw only the specification and the new bias (pepcap_ota's filter
section, pepcap_ref and the stress and start-up benches), worked cases
through them. The reviewer's runs were on the schematic of the OTA with the
extracted array and pseudo-resistor, at tt, ss, ff, sf and fs, -40, 27 and
85 C, 1.62 and 1.98 V, and with up to 20 mismatch samples. The findings and
their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ngspice gives the zero-Vds subthreshold channels of the two filter
       stacks almost no thermal noise, so the noise bench left out 4 kT/R
       of 13 GOhm to 29 GOhm at 85 C. Added by hand, it raised the noise at
       fs, 85 C, 1.62 V, passives high from 13.8 uV to 14.5 uV, and one of
       12 mismatch samples reached 14.97 uV against 15 uV.
     - serious
     - The noise bench measures each stack's resistance on its labelled
       filtered node with a 100 fA test current and adds 4 kT/R across the
       stack. Both filter capacitors were doubled (INPF 40 pF, IBF 20 pF),
       which divides the stacks' in-band noise power by four.
     - rows noise, noise_hot and noise_stretch (figures r_bias_gohm and
       r_input_gohm printed with each run); noise at every crossing in
       doc/crossings.rst
   * - B2
     - The noise rows run only at the locked corners, and fs at 85 C reads
       about 0.8 uV more than ff_hot.
     - minor
     - The locked corners cannot change. The noise bench runs at all 32
       crossings outside CI, and the worst hot crossing is listed in
       signoff/pending while its margin is under 2 uV.
     - doc/crossings.rst; signoff/pending (noise_hot_margin)

The cases below were worked and did not fail. Stack resistance over 30
operating points: 5.8 GOhm to 23.9 GOhm on IBF and 23.8 GOhm to 163 GOhm on
INPF, shifts under ten times the tunnelling estimate at most 5.0 mV and
3.9 mV, OUT within 9.6 mV of VDD/2. Mismatch, 20 samples at tt: stress
shifts 3.0 mV to 4.6 mV. Replica headroom at fs, -40 C, 1.62 V: at least
0.69 V; at sf and 85 C the INPF replica is 58 mV from saturation, which
the simulated resistance already includes. DC error of the filtered nodes
at most 1 uV. The step on IBF and INPF when SETTLE falls is about 15 uV.
Overload bursts of 10 ms at tt move INPF by 0.001 mV (212 mV, 1 kHz),
0.13 mV (212 mV, 20 kHz), 0.25 mV (424 mV) and -1.6 mV (670 mV); only the
130 dB SPL burst misses, on the stretch row burst_vref. A hand estimate of
hole tunnelling through 4.1 nm to 4.2 nm of oxide supports 0.01 fA/um2 as
an upper value. MIM leakage is not modelled by the kit, and would need about
0.005 fA/um2 at 0.6 V to move INPF by 10 mV; no kit figure was found either
way, so it is not counted as a finding.

7 Review of the plan for drawing the core
=========================================

One fresh reviewer read the specification, the landed channel and the plan
for the drawn core and the model. Each finding below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A circuit fault that patches only a schematic stops reaching the
       benches once its block is drawn.
     - serious
     - Each circuit fault on a drawn block patches its layout script and
       its schematic together and rebuilds the layout.
     - the [[fault]] entries of signoff/pepcap.toml: the pair-well fault
       (OTA script and schematic) and the trim-bit fault (array script
       and schematic)
   * - D2
     - A stress row that reads the tail current through @m names reads
       nothing on an extracted OTA.
     - serious
     - The stress rows judge the stressed node's own voltage and OUT's
       centre, from labelled nets (x1.xota.ibf, x1.xota.inpf).
     - rows stress_bias, stress_vref, stress_out_bias, stress_out_vref
   * - D3
     - The pseudo-resistor's well diodes are schematic elements that Magic
       never extracts, so its LVS cannot match, and dropping them would
       lose the well leakage.
     - serious
     - The three well diodes stand in pepcap_top (cells/pepcap.spice), on
       the cell's ports, sized from the drawn wells.
     - LVS of signoff/pepcap_pseudor.toml; rows leakage and pseudo_corner
       on the extraction
   * - D4
     - Dropping the wire loads of drawn blocks leaves the routes between
       blocks unmodelled; about 7 fF from MIC to VDD would cost the psrr
       margin.
     - serious
     - pepcap_top carries the estimated route loads of MIC, OUT, SERVO and
       VREF, MIC's coupling to VDD included, with the basis of each
       estimate beside it.
     - rows psrr and noise with pepcap_top in every bench
   * - D5
     - Bias redesign, headroom repair, OTA layout and every bench on the
       extraction do not fit one step.
     - minor
     - First the repairs, the bias review, the array and the
       pseudo-resistor drawn; then the OTA drawn; then the model and the
       datasheet.
     - done in that order; the model, the trim-bit fault and the
       datasheet came last

8 Changes since the channel landed
==================================

The repairs and the drawn blocks changed the design in the ways listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - Bounded subthreshold-stack filters on IBF and INPF, MIM filter
       capacitors, the VREF filter moved into pepcap_ota
     - W1: no bias node outside a loop may need a TOhm-class resistance.
     - stress and startup_filters rows
   * - pepcap_ref reduced to its string, VREF on tap 7 (0.35 VDD), its
       SETTLE and VRAW ports removed; the pseudo-resistor's p-well on VREF
     - W3 (pair headroom); the filter now sits in the OTA.
     - headroom table in doc/crossings.rst; rows noise and psrr
   * - XRA and XSA drawn as two fingers beside one source strip on MIC
       instead of closed gate rings (deviation from the plan)
     - The kit's rules forbid a bent transistor (poly.11). The strip
       junctions are larger, so noise at 85 C rose from 8.5 uV to 12.8 uV
       (limit 15 uV).
     - row noise_hot on the extracted pseudo-resistor
   * - XRA 1 um long instead of 0.4 um
     - The narrower drawn fingers leaked four times more at ff and 85 C,
       and the servo margin fell to 37 degrees.
     - row servo_stability on the extraction (65 degrees at ff_hot)
   * - Feedback unit 2.60 um instead of 2.63 um (review finding R4)
     - The extracted IN wiring adds 0.46 fF to each unit and 14.7 fF from
       IN to OUT, which moved the trim range off-centre.
     - rows function_tt, trim, trim_span on the extracted array
   * - pepcap_ota drawn (layout/pepcap_ota.py) and simulated from its
       extraction in every bench; its estimated wire loads removed
     - Noise, phase margin and psrr depend most on the OTA's parasitics.
     - every row of signoff/pepcap.toml; row ota_ugf and the lvs fault in
       signoff/pepcap_ota.toml
   * - IBF capacitor raised to 80 pF (64 MIM units), the tail's and
       XOUTP's gate bars moved beside the n-taps, a VDD plate under IBF's
       route to its capacitors
     - The drawn IBF carried about 0.14 pF to TAIL, VSS and OUT, and psrr
       fell to 38.3 dB at ff_hot (failure note 28).
     - row psrr on the extracted OTA
   * - Port TAIL added to pepcap_ota, with the pair's n-well, the two
       filter p-wells and their deep n-well as diodes in pepcap_ota_wells
     - Magic extracts no well junction, and the pair's n-well sits on TAIL,
       which was not a port.
     - every bench through cells/pepcap.spice
   * - The pair's well tap joined to TAIL by a jumper at the top level of
       the OTA drawing
     - The planted pair-well fault re-routes that jumper to VDD, so the
       fault reaches the layout as well as the schematic.
     - fault pair_well_vdd against row psrr
