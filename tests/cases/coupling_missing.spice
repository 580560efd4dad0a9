* the pseudo-resistor missing
.subckt pepcap_ota VDD VSS INP INN OUT IB SETTLE TAIL
X0 D1 INPF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2
Cw0 INN VDD 1.5f
Cw1 VDD INN 5e-16
Cw2 INN VSS 10f
Cw3 INN OUT 3f
Cw4 OUT VDD
+ 7f
.ends pepcap_ota
.subckt pepcap_fbarray VDD VSS IN OUT SERVO T0 T1 T2 T3
Cw0 VSS IN 7.1e-15
Cw1 IN OUT 14.7f
.ends pepcap_fbarray
