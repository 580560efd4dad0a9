* ------------------------------------------------------------------------------
* pepcap_ota.spice  Two-stage Miller OTA with lvt PMOS input pair
* ------------------------------------------------------------------------------
.subckt pepcap_ota VDD VSS INP INN OUT IB SETTLE TAIL

* bias reference, IB_OTA (1.6 uA at tt)
* 0.4 uA per 4 um finger at tt keeps the output source's Vdsat near 0.11 V
XREF   IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* ---------------------------------------------------------------- bias filters
* Tail current noise moves TAIL, which reaches MIC through the pair's Cgs and
* Cgb almost one to one, so IB is filtered before the tail and load gates.
* VREF noise reaches the input with the noise gain, so VREF is filtered
* before the pair's gate (INPF). Each filter resistor is a stack of
* subthreshold nfets whose gate sits one replica Vgs above the stack's
* source. The replica carries a defined share of IB, so a stack conducts
* Vt/I of a known current at every corner instead of a junction's leakage:
* 9 GOhm to 20 GOhm on IBF and 24 GOhm to 135 GOhm on INPF over tt, ss_cold
* and ff_hot. Every junction on IBF and INPF faces its own source node at
* zero bias, so leakage leaves each filtered node equal to its source.
*
* Gate tunnelling, hand estimate. The kit's pfets carry gate-current
* parameters but switch them off (igcmod = 0). Switched on in a scratch run
* of the channel at tt, ss_cold and ff_hot they give at most 0.001 fA/um2
* on the tail and load (pfet_01v8, Vsg 0.7 V to 1.2 V) and 0.0004 fA/um2 on
* the pair (pfet_01v8_lvt, Vsg near 0.5 V). The estimate is ten times that,
* the upper end of the 0.001 to 0.01 fA/um2 commonly given for holes
* through 4.2 nm of oxide near 1 V:
*   IBF   0.01 fA/um2  x 2080 um2 (XTAIL 1600, XOUTP 480) = 21 fA
*   INPF  0.004 fA/um2 x 600 um2 (XIN1)                  = 2.4 fA
* The stress benches inject ten times these, 210 fA and 24 fA, so IBF must
* stay below 48 GOhm and INPF below 420 GOhm. The stack units' own gates
* (90 um2 at most, Vgs 0.1 V to 0.4 V) add less than 0.1 fA.

* replica currents, IB through four 0.42 um x 16 um units in series
* (10 nA to 14 nA over the corners)
XSB1   SB1   IB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB2   SB2   IB   SB1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB3   SB3   IB   SB2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB4   VGB   IB   SB3   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

XSP1   SP1   IB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2   SP2   IB   SP1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3   SP3   IB   SP2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP4   VGP   IB   SP3   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IBF stack, isolated p-well on IB (deep n-well on VDD)
XRB    VGB   VGB  IB    IB   sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=29.00 as=29.58 pd=214.0 ps=216.9
XFB1   FB1   VGB  IB    IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB2   FB2   VGB  FB1   IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB3   FB3   VGB  FB2   IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB4   FB4   VGB  FB3   IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB5   FB5   VGB  FB4   IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFB6   IBF   VGB  FB5   IB   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPF stack, isolated p-well on INP
* Four times the replica width and twice the units of the IBF stack give
* about seven times its resistance.
XRP    VGP   VGP  INP   INP  sky130_fd_pr__nfet_01v8 w=800 l=1 nf=160 ad=116.00 as=116.58 pd=856.0 ps=858.9
XFP1   FP1   VGP  INP   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP2   FP2   VGP  FP1   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP3   FP3   VGP  FP2   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP4   FP4   VGP  FP3   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP5   FP5   VGP  FP4   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP6   FP6   VGP  FP5   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP7   FP7   VGP  FP6   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP8   FP8   VGP  FP7   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP9   FP9   VGP  FP8   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP10  FP10  VGP  FP9   INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP11  FP11  VGP  FP10  INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP12  INPF  VGP  FP11  INP  sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* settle bypasses, in the same p-wells
* A PMOS switch would not conduct with its source near 0.4 V at ss and -40 C.
XSWF   IBF  SETTLE IB  IB   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWP   INPF SETTLE INP INP  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPF filter capacitor, 32 units of 1.26 pF to VSS. The stack's thermal
* noise in band falls as 1/(R C^2), and R is least at 85 C.
XCP01  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP02  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP03  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP04  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP05  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP06  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP07  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP08  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP09  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP10  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP11  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP12  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP13  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP14  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP15  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP16  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP17  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP18  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP19  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP20  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP21  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP22  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP23  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP24  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP25  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP26  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP27  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP28  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP29  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP30  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP31  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP32  INPF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* IBF capacitor, 64 units of 1.26 pF to VDD, so the tail's Vsg holds under
* supply ripple. MIM rather than pfet gate, which would tunnel. The drawn
* IBF also sees about 0.13 pF of ground-referenced metal (the tail's drains,
* VSS, OUT) besides the tail's own gate-drain capacitance, and that divider
* against 20 pF cost 8 dB of supply rejection in the extraction. 80 pF
* keeps psrr above 40 dB with mismatch at the crossing of least headroom.
XCB01  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB02  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB03  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB04  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB05  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB06  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB07  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB08  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB09  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB10  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB11  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB12  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB13  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB14  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB15  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB16  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB17  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB18  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB19  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB20  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB21  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB22  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB23  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB24  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB25  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB26  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB27  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB28  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB29  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB30  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB31  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB32  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB33  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB34  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB35  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB36  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB37  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB38  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB39  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB40  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB41  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB42  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB43  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB44  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB45  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB46  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB47  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB48  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB49  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB50  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB51  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB52  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB53  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB54  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB55  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB56  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB57  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB58  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB59  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB60  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB61  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB62  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB63  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB64  IBF  VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* tail, 25 x IB (40 uA at tt)
XTAIL  TAIL IBF  VDD  VDD  sky130_fd_pr__pfet_01v8 w=400 l=4 nf=100 ad=58.00 as=59.16 pd=429.0 ps=437.6

* input pair, wells on TAIL
* 60 fingers each, drawn as two rows of finger pairs around shared drains,
* ABBA order in the first row and BAAB in the second, so both devices share
* one centroid, with a dummy at each end
* python3 -m sizing --pair 300,2 --mirror 440,1,7800 checks these sizes
* against one-finger tables matched to the drawn devices. Its model gives
* 6.1 uV at the input for the OTA at tt and 27 C, within 5 % of .noise, and
* the pair 0.28 V of Vsd at its worst corner. Its own optimum (590 um mirror)
* is 0.02 uV lower, but its mirror pole falls to 3.6 MHz and the ff, -40 C,
* 1.62 V operating point then fails to converge.
XIN1   D1   INPF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=60 ad=43.50 as=44.95 pd=317.4 ps=328.0
XIN2   D2   INN  TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=60 ad=43.50 as=44.95 pd=317.4 ps=328.0

* mirror load, lvt with 7.8 kOhm source degeneration
* 88 fingers each, two rows of 22 ABBA finger-pair groups as for the pair,
* the diffusion broken wherever an S1 unit meets an S2 unit
* The resistor's 4kT/R sets the mirror noise. lvt keeps the diode below 0.6 V
* at ff, 85 C and 1.62 V, so the pair stays in saturation (same sizing run).
XMIR1  D2   D2   S1   VSS  sky130_fd_pr__nfet_01v8_lvt w=440 l=1 nf=88 ad=63.80 as=65.25 pd=465.5 ps=476.1
XMIR2  D1   D2   S2   VSS  sky130_fd_pr__nfet_01v8_lvt w=440 l=1 nf=88 ad=63.80 as=65.25 pd=465.5 ps=476.1
XRS1   S1   VSS  VSS  sky130_fd_pr__res_high_po w=1 l=24
XRS2   S2   VSS  VSS  sky130_fd_pr__res_high_po w=1 l=24

* second stage, 7.5 x IB (12 uA at tt)
XOUTN  OUT  D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=40  l=0.5 nf=8 ad=5.8  as=6.96 pd=47.0 ps=56.3
XOUTP  OUT  IBF  VDD  VDD  sky130_fd_pr__pfet_01v8 w=120 l=4 nf=30 ad=17.40 as=18.56 pd=128.7 ps=137.3

* Miller compensation, 8 x 1.27 pF with nulling resistor
XRZ    D1   CZ   VSS  sky130_fd_pr__res_high_po w=1 l=20
XCC1   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC5   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC6   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC7   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC8   CZ   OUT  sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends
