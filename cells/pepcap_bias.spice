*------------------------------------------------------------------------------
* pepcap_bias.spice    Beta-multiplier reference, start-up and settle timer
*------------------------------------------------------------------------------
.subckt pepcap_bias VDD VSS HOLD IB_OTA IB_SERVO SETTLE

* ---------------------------------------------------------------- core
* lvt devices keep both branches in saturation at 1.62 V, ss, -40 C
XMN1  VBN   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2  VBP   VBN NS  VSS sky130_fd_pr__nfet_01v8_lvt w=32  l=4  nf=8 ad=4.64 as=5.80 pd=41.2 ps=51.5
XMP1  VBN   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  VBP   VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4   l=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 100 kOhm, 0.95 uA per branch at tt
XRS1  NS    NR  VSS sky130_fd_pr__res_high_po w=1 l=150
XRS2  NR    VSS VSS sky130_fd_pr__res_high_po w=1 l=150

* ---------------------------------------------------------------- start-up
* The long pull-up on X is gated by VBN, so it is strong while the core is
* off and leaves about 25 nA once it runs. XNX then holds X low and XMS off.
XPST1 X1    VBN VDD VDD sky130_fd_pr__pfet_01v8     w=0.5  l=20 ad=0.15 as=0.15 pd=1.6  ps=1.6
XPST2 X2    VBN X1  VDD sky130_fd_pr__pfet_01v8     w=0.5  l=20 ad=0.15 as=0.15 pd=1.6  ps=1.6
XPST3 X3    VBN X2  VDD sky130_fd_pr__pfet_01v8     w=0.5  l=20 ad=0.15 as=0.15 pd=1.6  ps=1.6
XPST4 X4    VBN X3  VDD sky130_fd_pr__pfet_01v8     w=0.5  l=20 ad=0.15 as=0.15 pd=1.6  ps=1.6
XPST5 X     VBN X4  VDD sky130_fd_pr__pfet_01v8     w=0.5  l=20 ad=0.15 as=0.15 pd=1.6  ps=1.6
XNX   X     VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS   VBP   X   VBN VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- outputs
* 2 uA sink, width trimmed for the higher drain voltage at the OTA diode
XNOTA IB_OTA   VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=4 nf=2 ad=1.04 as=2.09 pd=7.8  ps=15.6
XPSRV IB_SERVO VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- supply detector
* Z rises once VDD exceeds VBN plus the weak PMOS stack, 1.23 V at tt and
* 1.40 V to 1.46 V at ss and -40 C. RST holds the timer until then.
XPD1  Z1    VBN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2  Z     VBN Z1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6  ad=0.12 as=0.12 pd=1.42 ps=1.42
XND   Z     VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR   RST   Z   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XNR   RST   Z   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- timer
* about 8 nA from VBP into 20 pF of gate, 2.6 ms at tt. At 1.62 V and -40 C
* the rail boost needs about 0.9 ms to bring SERVO up to VREF, and half this
* pulse ended before it did at ff, sf and fs.
XPT1  T1    VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT2  T2    VBP T1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT3  T3    VBP T2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT4  T4    VBP T3  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT5  T5    VBP T4  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPT6  T     VBP T5  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNT   T     RST VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLD from the chip's power-on reset keeps the timer at zero, so a supply ramp
* slower than the pulse still gets its full length after VDD is up
XNH   T     HOLD VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT1  VSS   T   VSS VSS sky130_fd_pr__nfet_01v8     w=30   l=20 ad=8.7  as=8.7  pd=60.6 ps=60.6
XCT2  VSS   T   VSS VSS sky130_fd_pr__nfet_01v8     w=30   l=20 ad=8.7  as=8.7  pd=60.6 ps=60.6
XCT3  VSS   T   VSS VSS sky130_fd_pr__nfet_01v8     w=30   l=20 ad=8.7  as=8.7  pd=60.6 ps=60.6
XCT4  VSS   T   VSS VSS sky130_fd_pr__nfet_01v8     w=30   l=20 ad=8.7  as=8.7  pd=60.6 ps=60.6

* ---------------------------------------------------------------- output chain
* XPF latches T at VDD once the first inverter trips, so the slow ramp on T
* passes the threshold quickly and SETTLE falls once.
XPF   T     O1  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P  O1    T   VDD VDD sky130_fd_pr__pfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N  O1    T   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P  O2    O1  VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N  O2    O1  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P  SETTLE O2 VDD VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.94 ps=3.94
XI3N  SETTLE O2 VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- wire loads
CWSET  SETTLE   VSS 50f
CWHLD  HOLD     VSS 20f
CWOTA  IB_OTA   VSS 20f
CWSRV  IB_SERVO VSS 20f

.ends pepcap_bias
