Pepcap output centre after a trim change under a HOLD pulse, code 7 to 15
*------------------------------------------------------------------------------
* code_step_hold.sp    Trim change from code 7 to 15 under a HOLD pulse
*------------------------------------------------------------------------------
.include cells/pepcap.spice
.options gmin=1e-15

vdd   VDD 0 dc {vdd}
vmic  SRC 0 dc 0
cmic  SRC MIC 1.2p
x1    MIC OUT T3 T2 T1 T0 HOLD VDD 0 pepcap
cload OUT 0 2p

* code 7 at the operating point; T3 rises at 2.5 ms with a 100 ns edge
rt0   VDD T0 1k
rt1   VDD T1 1k
rt2   VDD T2 1k
vt3   T3S 0 dc 0 pwl(0 0 2.5m 0 2.5001m {vdd})
rt3   T3S T3 1k
* HOLD high from 2 ms to 3 ms restarts the settle pulse
vhold HOLDS 0 dc 0 pwl(0 0 2m 0 2.0001m {vdd} 3m {vdd} 3.0001m 0)
rhold HOLDS HOLD 1k

.control
set num_threads=1
tran 5u 30m 0 5u
linearize v(out) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata code_step.txt v(out) v(vdd)
.endc
.end
