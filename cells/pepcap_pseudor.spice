*------------------------------------------------------------------------------
* pepcap_pseudor.spice    Pseudo-resistor and settle bypass on MIC
*------------------------------------------------------------------------------
.subckt pepcap_pseudor VDD VSS A B W SETTLE

* ---------------------------------------------------------------- pseudo-resistor
* XRA is two fingers on either side of one 0.28 um source strip on A, so
* only the strip's two 0.42 um ends face field. A gate ring closed around
* the strip would leave none, but the kit forbids a bent transistor
* (poly.11). At l = 0.4 the narrow fingers leaked 4 times more at ff and
* 85 C and cut the servo margin to 37 deg; from l = 1 the strip junction
* (about 4 pS there) sets R.
XRA1 MID  MID    A    B  sky130_fd_pr__pfet_01v8      w=0.42 l=1.0  ad=0.1218 as=0.0588 pd=1.42 ps=0.70
XRA2 A    MID    MID  B  sky130_fd_pr__pfet_01v8      w=0.42 l=1.0  ad=0.0588 as=0.1218 pd=0.70 ps=1.42
* At minimum length XRB leaks far more than XRA, so MID follows B and the
* servo reaches A through XRA alone.
XRB  MID  MID    B    B  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------- settle bypass
* NMOS in an isolated p-well on W, so it conducts from 0 V and its A junction
* sits at zero bias. XSA is a 5 V device, two fingers beside one source strip
* on A like XRA, because its n+ area leaks about 3 times less than the 1.8 V
* device's.
XSA1 A    SETTLE MID  W  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XSA2 MID  SETTLE A    W  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XSB  MID  SETTLE B    W  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pepcap_pseudor
