*------------------------------------------------------------------------------
* split.inc    Pepcap blocks wired as in pepcap.spice, with the OTA input
*              and the servo input on their own nodes
*------------------------------------------------------------------------------
* The deck joins INNB to MIC and SVIN to OUT, directly or through its probe,
* and sets the code bits b0 to b3. Wiring must follow cells/pepcap.spice.
.include cells/pepcap.spice

vdd   VDD 0 dc {vdd} ac 0
vmic  SRC 0 dc 0
cmic  SRC MIC 1.2p
cload OUT 0 2p

xbias   VDD 0 0 ib_ota ib_servo settle                  pepcap_bias
xref    VDD 0 vmid vref                                 pepcap_ref
xota    VDD 0 vref INNB OUT ib_ota settle tail          pepcap_ota
xarray  VDD 0 MIC OUT servo T0 T1 T2 T3                 pepcap_fbarray
xpseudo VDD 0 MIC servo vref settle                     pepcap_pseudor
xservo  VDD 0 SVIN vmid servo ib_servo settle           pepcap_servo
xtop    VDD 0 MIC OUT servo vref                        pepcap_top
xwells  VDD 0 vref ib_ota tail                          pepcap_ota_wells

et0 T0 0 VDD 0 {b0}
et1 T1 0 VDD 0 {b1}
et2 T2 0 VDD 0 {b2}
et3 T3 0 VDD 0 {b3}
