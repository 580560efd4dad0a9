*------------------------------------------------------------------------------
* pepcap.spice    Pepcap microphone preamplifier, top level
*------------------------------------------------------------------------------
.subckt pepcap MIC OUT T3 T2 T1 T0 HOLD VDD VSS

xbias   VDD VSS HOLD ib_ota ib_servo settle               pepcap_bias
xref    VDD VSS vmid vref                                 pepcap_ref
xota    VDD VSS vref MIC OUT ib_ota settle tail           pepcap_ota
xarray  VDD VSS MIC OUT servo T0 T1 T2 T3                 pepcap_fbarray
xpseudo VDD VSS MIC servo vref settle                     pepcap_pseudor
xservo  VDD VSS OUT vmid servo ib_servo settle            pepcap_servo
xtop    VDD VSS MIC OUT servo vref                        pepcap_top
xwells  VDD VSS vref ib_ota tail                          pepcap_ota_wells

.ends pepcap

*------------------------------------------------------------------------------
* Well junctions and routes of the top level
*------------------------------------------------------------------------------
* Magic extracts no well junction as a device, so the diodes of the wells
* drawn in pepcap_pseudor stand here, on that cell's ports. The routes
* between blocks are not drawn yet, so their loads are estimates: sky130
* met2 over field about 0.04 fF/um, met3 over a met2 shield 0.10 fF/um,
* 0.5 um lines, and an open side facing another net 0.03 fF/um at 1 um.
.subckt pepcap_top VDD VSS MIC OUT SERVO VREF

* ---------------------------------------------------------------- pseudo-resistor wells
* n-well on SERVO, 4.90 um x 2.36 um, holding XRA, XRB and the tap
DNW    VSS   SERVO  pepcap_ps2nw area=11.56 pj=14.52
* isolated p-well on VREF, 4.65 um x 2.665 um, holding XSA, XSB and the tap
DPW    VREF  VDD    pepcap_pw2dn area=12.39 pj=14.63
* deep n-well to the outer edge of its n-well ring on VDD, 7.51 um x 5.525 um
DDN    VSS   VDD    pepcap_ps2dn area=41.49 pj=26.07

* ---------------------------------------------------------------- routes
* MIC: 120 um of met3 from the array's top-plate bus to the OTA gate and
* the pseudo-resistor, over a met2 VSS shield with VSS walls beside it
CRMICS MIC   VSS    14f
* MIC to VDD: only the two via stacks at the block edges see a VDD wire
CRMICD MIC   VDD    0.2f
* OUT: 200 um of met2 to the array, the servo and the pin
CROUT  OUT   VSS    10f
* SERVO: 120 um of met2 to the array's Cz plate and the pseudo-resistor well
CRSRV  SERVO VSS    6f
* VREF: 250 um of met2 from the string to the OTA's filter and the
* pseudo-resistor's p-well
CRREF  VREF  VSS    10f

.ends pepcap_top

*------------------------------------------------------------------------------
* Well junctions of the drawn OTA
*------------------------------------------------------------------------------
* The pair's n-well sits on TAIL, and the two filter stacks sit in isolated
* p-wells on IB and INP over a deep n-well on VDD. Magic extracts none of these
* junctions as diodes, so they stand here, on the OTA's ports, sized from the
* drawn wells. The extraction already holds about a third of each p-well's
* junction capacitance as wiring capacitance to VDD, so the diodes count that
* part twice, on nodes that are driven.
.subckt pepcap_ota_wells VDD VSS INP IB TAIL

* ---------------------------------------------------------------- pair n-well on TAIL
* 145.38 um x 17.31 um, holding both rows of the pair and its tap ring
DTW    VSS   TAIL   pepcap_ps2nw area=2516.5 pj=325.4

* ---------------------------------------------------------------- filter p-wells
* two holes in one n-well ring on VDD over one deep n-well
* p-well on IB, 72.10 um x 7.33 um
DIBW   IB    VDD    pepcap_pw2dn area=528.49 pj=158.86
* p-well on INP, 72.10 um x 25.17 um
DINW   INP   VDD    pepcap_pw2dn area=1814.76 pj=194.54
* deep n-well to the outer edge of its ring, 74.96 um x 37.36 um
DFDN   VSS   VDD    pepcap_ps2dn area=2800.51 pj=224.64

.ends pepcap_ota_wells
