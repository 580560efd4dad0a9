Pepcap input-referred noise, 20 Hz to 20 kHz, code 7
*------------------------------------------------------------------------------
* noise.sp    Input-referred noise with junction shot noise
*------------------------------------------------------------------------------
.param mic_pk=0 mic_ac=1 b0=1 b1=1 b2=1 b3=0
.include benches/channel.inc
.options gmin=1e-15

* Shot noise of the junctions and channel on MIC. ngspice gives BSIM4
* junctions no noise, and the zero-Vds subthreshold channel of the
* pseudo-resistor almost none. Every element on MIC sits at zero bias, so
* its shot noise is the thermal noise of its conductance, 4 kT Re(Y), with
* Y the admittance that the pseudo-resistor cell shows at MIC. A replica of
* the cell, held at the channel's operating point by sources, gives Re(Y)
* at 1 mHz without naming its devices, so the bench reads a drawn cell's
* extraction as it reads the schematic. A resistor of 1/Re(Y) makes that
* noise, and its current is copied onto MIC and loads nothing.
rjn   JN 0 1e30
vjn   JN 0 dc 0
fjn   0 MIC vjn 1

xrep  VDD 0 RA RB RW RS pepcap_pseudor
vra   RA 0 dc 0 ac 0
vrb   RB 0 dc 0
vrw   RW 0 dc 0
vrs   RS 0 dc 0

.control
set num_threads=1
op
let a_op = v(mic)
let b_op = v(x1.servo)
let w_op = v(x1.vref)
let s_op = v(x1.settle)
alter vra dc = a_op
alter vrb dc = b_op
alter vrw dc = w_op
alter vrs dc = s_op
alter @vra[acmag] = 1
ac lin 1 1m 1m
* ngspice puts gmin across each of the two junctions on A
let g_mic = -real(i(vra)) - 2e-15
echo "g_mic" > junctions.txt
echo "$&g_mic" >> junctions.txt
let r_junctions = 1e30
if g_mic > 1e-30
  let r_junctions = 1/g_mic
end
set r_junctions_value = $&r_junctions
alter @vra[acmag] = 0

ac lin 1 1k 1k
let gain = abs(v(out))
echo "gain" > noise_gain.txt
echo "$&gain" >> noise_gain.txt

set wr_singlescale
set wr_vecnames
* the spectrum is the plot before the integrated one
noise v(out) vmic dec 40 10 40k
setplot previous
let transistors = onoise_spectrum
wrdata noise_transistors.txt transistors

alter rjn = $r_junctions_value
noise v(out) vmic dec 40 10 40k
setplot previous
let total = onoise_spectrum
wrdata noise_total.txt total
.endc
.end
