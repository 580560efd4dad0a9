Pepcap recovery from a 130 dB SPL burst, code 7
*------------------------------------------------------------------------------
* burst.sp    Recovery from a 10 ms overload burst
*------------------------------------------------------------------------------
.param b0=1 b1=1 b2=1 b3=0
.include benches/macro.inc
.options gmin=1e-15

* microphone at 1.34 V peak (130 dB SPL at 15 mV/Pa), ten whole cycles from 1 ms
bmic  SRC 0 v = (time > 1m && time < 11m) ? 1.34*sin(2*3.14159265358979*1k*(time - 1m)) : 0
cmic  SRC MIC 1.2p

.control
set num_threads=1
tran 2u 21.5m 0 2u
linearize v(out) v(vdd) v(x1.xota.inpf)
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(out) v(vdd) v(x1.xota.inpf)
.endc
.end
