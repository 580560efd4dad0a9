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

* Thermal noise of the OTA's two filter stacks, which ngspice also gives
* almost none at zero Vds. Each stack's resistance comes from its filtered
* node's DC response to a test current, read on labelled nets, and a
* resistor of that value makes 4 kT/R across the stack.
rnb   NB 0 1e30
vnb   NB 0 dc 0
fnb   x1.ib_ota x1.xota.ibf vnb 1
rnp   NP 0 1e30
vnp   NP 0 dc 0
fnp   x1.vref x1.xota.inpf vnp 1
itb   0 x1.xota.ibf dc 0
itp   0 x1.xota.inpf dc 0

xrep  VDD 0 RA RB RW RS pepcap_pseudor
vra   RA 0 dc 0 ac 0
vrb   RB 0 dc 0
vrw   RW 0 dc 0
vrs   RS 0 dc 0

.control
set num_threads=1
* each op is a plot of its own, so figures carry over as variables
op
let rest = v(x1.xota.ibf) - v(x1.ib_ota)
set bias_rest = $&rest
let rest = v(x1.xota.inpf) - v(x1.vref)
set input_rest = $&rest
alter itb dc = 100f
op
let r_bias = (v(x1.xota.ibf) - v(x1.ib_ota) - $bias_rest)/100f
set r_bias_value = $&r_bias
alter itb dc = 0
alter itp dc = 100f
op
let r_input = (v(x1.xota.inpf) - v(x1.vref) - $input_rest)/100f
set r_input_value = $&r_input
alter itp dc = 0
echo "r_bias r_input" > stacks.txt
echo "$r_bias_value $r_input_value" >> stacks.txt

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
alter rnb = $r_bias_value
alter rnp = $r_input_value
noise v(out) vmic dec 40 10 40k
setplot previous
let total = onoise_spectrum
wrdata noise_total.txt total
.endc
.end
