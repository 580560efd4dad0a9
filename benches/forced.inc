*------------------------------------------------------------------------------
* forced.inc    Pepcap input node held at VREF by sources
*------------------------------------------------------------------------------
* MIC and SERVO follow VREF and OUT follows VMID, so vmic_probe carries
* exactly the current that the junctions on MIC draw; the servo cannot
* hide it by moving SERVO. Wiring follows cells/pepcap.spice.
.include cells/pepcap.spice

vdd   VDD 0 dc {vdd} ac 0
vmic  SRC 0 dc 0
cmic  SRC MIC 1.2p
cload OUT 0 2p

xbias   VDD 0 0 ib_ota ib_servo settle                  pepcap_bias
xref    VDD 0 vmid vref                                 pepcap_ref
xota    VDD 0 vref MIC OUT ib_ota settle tail           pepcap_ota
xarray  VDD 0 MIC OUT servo T0 T1 T2 T3                 pepcap_fbarray
xpseudo VDD 0 MIC servo vref settle                     pepcap_pseudor
xservo  VDD 0 OUT vmid servo ib_servo settle            pepcap_servo
xtop    VDD 0 MIC OUT servo vref                        pepcap_top
xwells  VDD 0 vref ib_ota tail                          pepcap_ota_wells

eforce_mic   MICX   0 vref 0 1
eforce_servo SERVOX 0 vref 0 1
eforce_out   OUT    0 vmid 0 1
vmic_probe   MIC   MICX   dc 0 ac 0
vservo_probe servo SERVOX dc 0 ac 0

et0 T0 0 VDD 0 1
et1 T1 0 VDD 0 1
et2 T2 0 VDD 0 1
et3 T3 0 VDD 0 0
