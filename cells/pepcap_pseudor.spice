*------------------------------------------------------------------------------
* pepcap_pseudor.spice    Pseudo-resistor and settle bypass on MIC
*------------------------------------------------------------------------------
.subckt pepcap_pseudor VDD VSS A B W SETTLE

* ---------------------------------------------------------------- pseudo-resistor
* XRA is an enclosed gate ring around a 0.29 um square source island on A,
* so the A junction has no isolation edge. w is the mean ring perimeter.
* Its zero-Vgs channel sets R, about 1.1 TOhm at ff and 85 C.
XRA  MID  MID    A    B  sky130_fd_pr__pfet_01v8      w=2.76 l=0.4  ad=1.60   as=0.0841 pd=9.44 ps=2.76
* The lvt device leaks far more than the junctions on MID, so MID follows B
* and the servo reaches A through XRA alone.
XRB  MID  MID    B    B  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- settle bypass
* NMOS in an isolated p-well on W, so it conducts from 0 V and its A junction
* sits at zero bias. XSA is a 5 V device, also an enclosed ring around an
* island on A, because its n+ area leaks about 3 times less than the 1.8 V
* device's.
XSA  A    SETTLE MID  W  sky130_fd_pr__nfet_g5v0d10v5 w=3.16 l=0.5  ad=0.0841 as=1.83   pd=3.16 ps=10.64
XSB  MID  SETTLE B    W  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire loads
CWA   A      VSS  2f
CWB   B      VSS  2f
CWM   MID    VSS  1f
CWS   SETTLE VSS  5f

.ends pepcap_pseudor
