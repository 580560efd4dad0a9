Pepcap feedback array capacitance at trim codes 0, 7 and 15
*------------------------------------------------------------------------------
* fbarray.sp    Feedback array capacitance against trim code
*------------------------------------------------------------------------------
* Three copies of the array, one for each code, share the AC drive on IN.
* Each OUT is held at mid-supply by its own source, whose current gives the
* IN to OUT capacitance. SERVO is held too, so Cz carries no OUT current.

vdd   VDD 0 dc {vdd}
vmid  MID 0 dc {vdd/2}
vin   INS 0 dc {vdd/2} ac 1
vsrv  SERVO MID dc 0

* ---------------------------------------------------------------- code 0
rin0  INS IN0 1k
vout0 OUT0 MID dc 0
rt00  T00 0 1k
rt01  T01 0 1k
rt02  T02 0 1k
rt03  T03 0 1k
x0    VDD 0 IN0 OUT0 SERVO T00 T01 T02 T03 pepcap_fbarray

* ---------------------------------------------------------------- code 7
rin7  INS IN7 1k
vout7 OUT7 MID dc 0
rt70  T70 VDD 1k
rt71  T71 VDD 1k
rt72  T72 VDD 1k
rt73  T73 0 1k
x7    VDD 0 IN7 OUT7 SERVO T70 T71 T72 T73 pepcap_fbarray

* ---------------------------------------------------------------- code 15
rin15  INS IN15 1k
vout15 OUT15 MID dc 0
rt150  T150 VDD 1k
rt151  T151 VDD 1k
rt152  T152 VDD 1k
rt153  T153 VDD 1k
x15    VDD 0 IN15 OUT15 SERVO T150 T151 T152 T153 pepcap_fbarray

.control
set num_threads=1
ac lin 1 1k 1k
let c0_fF  = abs(imag(i(vout0)))  / (2 * pi * 1e3) * 1e15
let c7_fF  = abs(imag(i(vout7)))  / (2 * pi * 1e3) * 1e15
let c15_fF = abs(imag(i(vout15))) / (2 * pi * 1e3) * 1e15
let span = c15_fF / c0_fF
echo "c0_fF = $&c0_fF"
echo "c7_fF = $&c7_fF"
echo "c15_fF = $&c15_fF"
echo "span = $&span"
.endc
.end
