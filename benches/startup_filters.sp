Pepcap power-up from all nodes at zero with the OTA's filtered nodes, code 7
*------------------------------------------------------------------------------
* startup_filters.sp    Power-up of IBF and INPF from zero on a fast ramp
*------------------------------------------------------------------------------
.include benches/startup.inc

* supply ramp in 50 us, HOLD tied low; every node starts at zero (uic)
vdd   VDD 0 dc {vdd} pwl(0 0 50u {vdd})
vhold HOLDS 0 dc 0

.control
set num_threads=1
op
let inpf_op = v(x1.xota.inpf)
let ibf_op = v(x1.xota.ibf)
echo "inpf_op ibf_op" > startup_filters_op.txt
echo "$&inpf_op $&ibf_op" >> startup_filters_op.txt
tran 2u 8m 0 2u uic
linearize v(out) v(vdd) v(x1.xota.inpf) v(x1.xota.ibf)
set wr_singlescale
set wr_vecnames
wrdata startup_filters.txt v(out) v(vdd) v(x1.xota.inpf) v(x1.xota.ibf)
.endc
.end
