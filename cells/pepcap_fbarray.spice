*------------------------------------------------------------------------------
* pepcap_fbarray.spice    Feedback capacitor array with 4-bit gain trim
*------------------------------------------------------------------------------
.subckt pepcap_fbarray VDD VSS IN OUT SERVO T0 T1 T2 T3

*---------------------------------------------------------------- fixed units
* 32 units; top plates on IN, bottom plates on OUT. A 2.6 um unit is 15.2 fF
* in the kit's model, and the extraction adds 0.46 fF from the IN met4 over
* each unit, so the drawn unit is 15.6 fF and code 7 stays near 6.0 dB.
XCF0  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF1  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF2  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF3  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF4  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF5  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF6  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF7  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF8  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF9  IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF10 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF11 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF12 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF13 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF14 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF15 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF16 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF17 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF18 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF19 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF20 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF21 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF22 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF23 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF24 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF25 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF26 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF27 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF28 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF29 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF30 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCF31 IN OUT sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

*---------------------------------------------------------------- trim units
* identical units only, so 1/gain stays linear in code
XCT0_0 IN P0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT1_0 IN P1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT1_1 IN P1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT2_0 IN P2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT2_1 IN P2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT2_2 IN P2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT2_3 IN P2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_0 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_1 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_2 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_3 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_4 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_5 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_6 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCT3_7 IN P3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

*---------------------------------------------------------------- servo zero
* Cz sets the servo loop zero 1/(R Cz) against the pseudo-resistor
XCZ IN SERVO sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

*---------------------------------------------------------------- bit switches
* lvt transmission gate joins a bit's bottom plates to OUT over the whole
* 0.18 V to 1.44 V swing; an off bit's plates go to VSS so its units stay on IN.
* Ron of a few kOhm puts the bit's pole above 100 MHz.
XMN0 P0 TH0 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 P0 TL0 OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG0 P0 TL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 P1 TH1 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 P1 TL1 OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG1 P1 TL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bits 2 and 3 carry 4 and 8 units, so twice the width
XMN2 P2 TH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 P2 TL2 OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2 P2 TL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 P3 TH3 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 P3 TL3 OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3 P3 TL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------- drivers
* TL low-true, TH high-true; two stages so the pins see one small gate
XMDN0A TL0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP0A TL0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN0B TH0 TL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP0B TH0 TL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1A TL1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP1A TL1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1B TH1 TL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP1B TH1 TL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN2A TL2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2A TL2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN2B TH2 TL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP2B TH2 TL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN3A TL3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3A TL3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN3B TH3 TL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDP3B TH3 TL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends pepcap_fbarray
