======================
Pepcap design failures
======================

Each note gives a failure met while the channel was designed, its cause
and its fix. Figures are schematic figures from the run named in the note.

1 OTA input polarity
====================

The first OTA netlist had INN on the pair device that feeds the mirror
output, which made INN the non-inverting input. The operating point still
converged, at the unstable solution, and the loop phase started near +170
degrees. The gates of the pair were exchanged, and the loop bench now
refers the phase to the frequency of peak loop gain (see note 9).

2 NMOS mirror noise against headroom
====================================

A plain nfet_01v8 mirror cannot have gm below a quarter of gm1 with Vgs
under 0.9 V at ss, 1.62 V and -40 C, and any plain mirror that fitted left
about 6.5 uV at the input (sizing run). Source degeneration of 10 kOhm of
res_high_po divides the mirror's noise current by (1 + gm R) squared and
costs 0.2 V of headroom. The optimiser chooses the resistor with the sizes.

3 Bias noise through the tail
=============================

With the OTA's tail and load gates on IB directly, the channel's noise at
tt and 27 C was 32 uV (noise bench), and the largest contributors were the
beta multiplier's devices. Tail current noise moves the TAIL node, which
reaches MIC through the pair's gate-source capacitance almost one to one.
An RC filter between IB and the tail and load gates brought the figure to
8.6 uV and the supply rejection at 1 kHz from 33 dB to 48 dB.

4 Bias filter off at ss and -40 C, then too fast
================================================

The first filter resistor was five long pfets with their gates on VSS. At
ss and -40 C their source sits at 0.38 V, below |Vth|, so the string turned
off and the DC solution left the filtered gate to junction leakage: the
tail carried 24 nA (channel bench operating point). The pfet at w 0.42 and
l 20 also stops ngspice at ss with a fatal model check (Pclm not positive).
The next filter, 24 lvt nfets in triode, was about 5 MOhm against 20 pF,
which puts the corner near 1.3 kHz rather than the 1 Hz intended, and bias
noise gave 11 uV to 237 uV at the input over the noise points. The filter
is now one zero-biased pfet whose junctions all face IB, at least 0.1 TOhm,
with a corner below 0.1 Hz; the bias and filter now contribute under
0.1 uV.

5 OTA bias at power-up
======================

The bias filter held the tail and load gates near VDD for about a
millisecond after power-up, so OUT stayed at VSS through the settle pulse
and never centred (startup bench). The OTA now takes SETTLE, and a switch
shorts the filter while it is high.

6 Slow supply ramp
==================

The settle pulse is timed from bias start-up. With the startup_slow deck
run once at tt with HOLD tied low (20 ms ramp to 1.8 V), SETTLE fell at
14.4 ms with VDD at 1.29 V. VREF then held 0.359 V instead of 0.50 V, and
OUT sat at 0.63 V to 0.67 V to the end of the 30 ms run, hours from its
value. A supply detector cannot fix it, because 1.62 V is a legal supply.
The macro has a HOLD pin, tied to the chip's power-on reset, which holds the
timer at zero, so the 1 ms is counted from its fall. Row startup_slow_ramp
runs the same ramp with HOLD released 1 ms after it.

7 Middle-node well leakage
==========================

With the pseudo-resistor's n-well on its middle node, the kit's n-well
diode draws about 0.78 pA from that node at ff and 85 C, and half of it
comes from MIC: about 390 fA against the 99 fA leakage limit (well-diode run
of the first pseudo-resistor). The VREF filter's pseudo-resistor had the
same flaw. The wells of both now sit on VRAW, the low-impedance string tap,
so their substrate leakage goes into the string.

8 Settle switch near 0 V
========================

A PMOS settle switch in the pseudo-resistor's well measured 5 TOhm with
both ends at 0 V at ss, 1.62 V and -40 C, and cannot lift MIC from zero.
The switch is built of NMOS devices in an isolated p-well.

9 Phase margin read from the wrong reference
============================================

The loop measurement first referred the unwrapped phase to the lowest
frequency of the sweep. At ff_hot the servo's low-frequency phase put the
reference a turn away and the figure read 450 degrees. The phase is now
referred to the frequency of largest loop gain, and a test covers a loop
whose low-frequency phase starts near +180 degrees.

10 Input pair in triode at ff, 85 C and 1.62 V
==============================================

The degenerated nfet_01v8 mirror diode sat within 0.12 V of TAIL there, so
the pair device on the diode side had 7 mV over Vdsat and the noise read
151 uV (noise bench, ff_hot, 85 C, 1.62 V). The mirror is now lvt, which
lowers the diode to 0.55 V, and VREF moved from 0.28 VDD to 0.30 VDD. The
pair keeps 0.14 V over Vdsat at that crossing.

11 Servo current ratios
=======================

In the servo, a series stack of five pfet units carried 3.4 to 4.0 times
less current than one unit instead of 5, and an nf=2 device 1.68 times one
unit instead of 2. The servo's gm then spread from 1.8 nS to 8.8 nS over the
corners, and passband_low read 26 Hz at ff_hot. Ratios are now set by
parallel copies of separate identical instances.

12 Settle loop ringing
======================

While SETTLE joins SERVO to MIC, the servo's current is integrated on Cf,
so the settle loop crosses at gm/(2 pi Cf), and C_I on MIC cuts the OTA's
own bandwidth to tens of kHz. A weak-inversion settle pair with tens of nA
of tail crossed at 81 kHz with 3.6 degrees of margin at 48 pF, and at
ff_hot it oscillated at about 25 kHz with 150 mV (servo settle-loop run).
The settle path is now a small pair of 13 nS to 19 nS for the loop and a
one-sided boost that charges C_I only while OUT is more than about 0.3 V
from VMID.

13 Servo stall at ss and -40 C
==============================

With OUT at the rail during the pulse, the main servo pair's mirror gate
drained and its 1.2 nA tail needed more than 0.5 ms to recover, so OUT
stalled 70 mV to 100 mV low at the end of the pulse (startup bench,
ss_cold). The main tail is now off while SETTLE is high.

14 Kit diode models in ngspice
==============================

The kit's n-well diode is only a .model card, and signoff turns a D
element on a kit model name into a subcircuit call, so the card could not
be used as it is. The kit's p-well and deep n-well diode subcircuits carry
a series resistance that put about 0.25 uA of false current into VRAW. The
three cards are repeated in cells/kit_wells.spice under local names with
rs = 0.

15 gmin against the pseudo-resistor at -40 C
============================================

With the pseudo-resistor's n-well on VRAW, ngspice's gmin of 1e-15 S across
each junction tied MIC to VRAW about a million times harder than the
pseudo-resistor's channel, and the operating point failed at -40 C; ngspice
then fell back to a transient operating point with SETTLE high. The n-well
now sits on SERVO. Its MIC island has no isolation edge and passes about
0.5 fA at ff and 85 C, against 28 fA for the channel.

16 Bias start-up and detector
=============================

The start-up pull-up drew 135 nA once the core ran; gating it with VBN
leaves about 25 nA. The first supply detector tripped at only 0.74 V at
ff_hot; a stack of two weak lvt pfets against a small nfet copy raised it
to 1.11 V to 1.46 V over the corners.

17 Feedback units shifted by the IN wiring
==========================================

On the first extraction of the drawn array, code 7 read 5.56 dB at tt
(codes bench), below the 5.7 dB limit. Magic counts met4 over a MIM as
coupling to the bottom plate, although the top plate shields it, so a
full-width met4 strip on IN added 0.79 fF to every unit. IN is now a
0.4 um line over each row's vias, which leaves 0.46 fF per unit (14.7 fF
from IN to OUT in all). The trim range was then off-centre at the cap
corners (ideal codes -0.1 and 13.3), so the unit was shrunk from 2.63 um
to 2.60 um, which puts them near 0.55 and 14.3 on the extraction.

18 Enclosed gates in the pseudo-resistor
========================================

XRA and XSA were planned as gate rings closed around a minimum island on
MIC, so that the island has no isolation edge. The kit's rules forbid a
bent transistor (poly.11), and four straight gates around the island are
either too narrow (diff/tap.2) or touch at the corners. Each device is now
two fingers on either side of one source strip on MIC, so only the strip's
two ends face field. The strip junctions are larger than the planned
islands, and at ff and 85 C they give about 5.5 pS against about 1 pS, so
the noise at 85 C rose from 8.5 uV to 12.5 uV to 13.8 uV (noise bench,
ff_hot, extracted pseudo-resistor), still under 15 uV. With 0.42 um fingers
at l = 0.4, XRA leaked four times more at ff and 85 C and the extracted servo
margin fell to 37 degrees. XRA is now 1 um long, which gives 63 degrees.

19 Junction noise from device names
===================================

The noise bench read the junction conductances on MIC from the
pseudo-resistor's devices by name, and an extracted cell renames its
devices, so the bench read nothing. It now places a replica of the
pseudo-resistor cell, holds its ports at the channel's operating point,
and takes 4 kT Re(Y) at 1 mHz, which counts the channel and every junction
on MIC together. The gmin across the two junctions on MIC is taken off;
what is left at -40 C is about -3e-18 S, which the measurement accepts
down to -1e-16 S and refuses below.

20 Filtered bias held by tunnelling
===================================

The zero-biased pfet of note 4 holds IBF through 0.1 TOhm or more, and IBF
carried about 4500 um2 of thin-oxide gate. With the kit's gate-current
parameters switched on in a scratch run (the kit ships them off), IBF
moved by +45 mV at tt and +170 mV at ss_cold. Each filter is now a stack of
subthreshold nfets whose gate sits one replica Vgs above the stack's
source, with the replica fed from IB, so the resistance is about Vt over a
defined current (9 GOhm to 20 GOhm on IBF) at every corner. The pfet gate
capacitors on IBF became MIM. The VREF filter moved into the OTA as INPF
(24 GOhm to 135 GOhm, 20 pF), because only the OTA has a defined bias
current to bound it.

21 Long filter stacks and the operating point
=============================================

nfet_01v8 units of 0.42 um x 20 um gave a NaN operating point at ss and
-40 C, so the stack units are 16 um long. The conductance of such narrow
units changes less than twofold between l = 8 and l = 20, so the
resistance is set by unit count and replica width, and checked by the
stress benches. A 16-unit INPF stack or an 8-unit replica source broke the
operating point at ff_hot (-40 C and 1.62 V, 27 C and 1.8 V), and ngspice
fell back to a transient start with OUT at VDD. Stacks of 6 and 12 units
with 4-unit sources converge at every corner and crossing. That margin is
numerical, so any resize must rerun the corners and crossings.

22 Supply rejection without the gate capacitors
===============================================

With the pfet gate capacitors on IBF removed, the tail's gate no longer
followed VDD and psrr fell to 43.9 dB at tt (psrr bench). Eight MIM units
of 1.26 pF from IBF to VDD brought it back to 48.0 dB.

23 Pair headroom at fs, 85 C and 1.62 V
=======================================

With VREF at 0.30 VDD the pair kept only 14 mV of Vsd over Vdsat at that
crossing (headroom bench, `make crossings`), and the noise read 12.4 uV. VREF
is now tap 7 of the string (0.35 VDD), which keeps at least 96 mV on every
pair, tail and mirror device over the 32 crossings and the three corners.

24 Settle pulse too short at -40 C and 1.62 V
=============================================

With VREF raised to 0.35 VDD, the rail boost needed about 0.9 ms to bring
SERVO up to VREF at 1.62 V and -40 C, and at ff, sf and fs the settle pulse
ended first (startup bench, crossings ff_162_m40, sf_162_m40_low,
fs_162_m40). MIC was then frozen below its trip point and OUT stayed at the
upper rail for the whole 8 ms record. The timer capacitor was doubled, so
the pulse is about 2.6 ms at tt.

25 Filter stacks without noise
==============================

The subthreshold filter stacks sit at zero Vds, where ngspice gives the
channel almost no thermal noise, so the noise bench left out their
4 kT/R. At ff and 85 C each stack added about 3 uV in quadrature once it
was counted. The bench now adds it from each stack's measured resistance,
and both filter capacitors were doubled.

26 First drawing errors
=======================

The first GDS of the drawn blocks failed Magic's rules in three places. The
array's n-well was as wide as its n-tap strip (diff/tap.10), so it now
extends 0.3 um past each end. The pseudo-resistor's 0.23 um met1 pads broke
the mcon end enclosure, so they are 0.29 um tall, and a poly contact sat
closer than 0.235 um to p+ diffusion (licon.9 with psdm.5a). The
pseudo-resistor's own bench first read the supply from the AC plot and so
set SETTLE to 0 V in its settle step; it now takes the supply from the
operating point.

27 OTA drawing errors
=====================

The first GDS of the OTA's blocks failed Magic's and KLayout's rules in
these places, each mended in layout/pepcap_ota.py:

- The mirror's right end dummy sat 0.29 um past its n+ implant, so Magic read
  it as p-diffusion. Its origin was moved inside the implant.
- The TAIL met1 plane over the pair is wider than 3 um, so it needs 0.28 um
  to other metal (met1.3b), and the 0.82 um holes for the drain contacts left
  too little between the two sides of each hole (met1.3a). The holes are now
  0.86 um.
- The resistors' p+ implant came within 0.38 um of the p+ of the VSS taps
  (psdm.1), in the core and at Rz. The core's implant margin was cut to
  0.3 um and Rz was raised by 0.3 um.
- Licons of the tap rings and of the tap columns that cross a tap rail came
  closer than licon.2 allows. The columns now stop 0.6 um short of the rails.
- The mcons in Rz's heads lacked their met1 enclosure. They now follow the
  kit's own resistor cell, six mcons over each 2 um head.

The pair's INN and INPF gate buses could not both leave at one end of the
array. Row 1's drains now leave on the right and row 2's on the left, and
INPF passes under the right-hand drain trunks as a 5.6 um li jumper beneath
a TAIL met1 plate.

28 Supply rejection lost in the extracted OTA
=============================================

With the OTA simulated from its extraction, psrr fell from 48.7 dB to 38.3 dB
at ff_hot (psrr bench, both runs with the extracted array and
pseudo-resistor). Removing the extraction's capacitors net by net showed the
cause on IBF. The tail's and XOUTP's gate bars ran under their own drain
rails, so IBF carried 84 fF to TAIL, 30 fF to VSS and 27 fF to OUT. Against
the 20 pF to VDD that divider left 6.7 mV of IBF ripple per volt of supply,
the tail current followed it, and TAIL's ripple reached MIC through the
pair's gate capacitance. The gate bars were moved beside the n-taps, which
took IBF to TAIL down to 58 fF and gave 39.6 dB. At 40 pF (32 units) psrr
read 43.0 dB at ff_hot but 38.9 dB at the crossing fs, 1.62 V, 85 C,
passives low. At 60 pF that crossing read 40.7 dB, and 38.9 dB to 42.1 dB
over 12 mismatch samples. The capacitor is now 80 pF (64 units), with a VDD
plate under IBF's route to it: 46.8 dB at ff_hot (signoff run) and 40.6 dB
to 43.8 dB over the 12 samples at that crossing.

29 Negative input capacitance in the model's OTA reading
========================================================

The model bench first read the OTA's input capacitance at 1 kHz from the
drive current into INN, and found -0.54 pF at tt and -0.80 pF at ff_hot
(model bench, extracted OTA). Two currents that are not the gate's own
were in that reading. The 1 TOhm DC return from OUT carries A times the
drive over 1 TOhm, which is -0.56 pF at 1 kHz, and the first stage feeds
back onto INN through the layout, which gives a negative conductance of
about 19 nS and a negative capacitance near the OTA's dominant pole. The
bench now subtracts the return's current and reads the capacitance at
100 kHz, where it is flat at 1.0 pF from 3 kHz to 10 MHz. With that value
the model's upper -3 dB frequency at code 0 came within 3 % of the
transistors' (ac bench, tt).

30 THD floor in the model's level sweep
=======================================

The first level sweep read 0.0011 % to 0.0019 % of THD at every level from
30 to 102 dB SPL (make spl-sweep). The servo's high-pass corner near 4 Hz
starts with a slow exponential when the tone starts at zero, and 20 ms of
settling left enough of it to leak into the harmonics over the two-cycle
window. The sweep now reads the last two cycles after 250 ms, and the THD
of the cubic term shows from about 84 dB SPL up. With abstol at 1e-15 the
tone transients stopped with a time step too small on the model's output
branch, so the sweep sets only reltol and vntol.
