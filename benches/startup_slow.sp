Pepcap power-up on a 20 ms supply ramp with HOLD from power-on reset, code 7
*------------------------------------------------------------------------------
* startup_slow.sp    Power-up on a 20 ms ramp with HOLD
*------------------------------------------------------------------------------
.include benches/startup.inc

* The chip's power-on reset holds HOLD high until 1 ms after the ramp ends.
vdd   VDD 0 dc {vdd} pwl(0 0 20m {vdd})
vhold HOLDS 0 dc 0 pwl(0 0 20m {vdd} 21m {vdd} 21.001m 0)

.control
set num_threads=1
op
let vref_op = v(x1.vref)
echo "vref_op" > startup_op.txt
echo "$&vref_op" >> startup_op.txt
tran 10u 30m 0 10u uic
linearize v(out) v(vdd) v(x1.vref) v(x1.settle)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(vdd) v(x1.vref) v(x1.settle)
.endc
.end
