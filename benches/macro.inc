*------------------------------------------------------------------------------
* macro.inc    Pepcap with supply, load and trim pins
*------------------------------------------------------------------------------
* The deck drives MIC through the microphone and sets the code bits b0 to b3.
.include cells/pepcap.spice

vdd   VDD 0 dc {vdd} ac 0
x1    MIC OUT T3 T2 T1 T0 HOLD VDD 0 pepcap
cload OUT 0 2p

* trim pins at VDD or VSS through the pad resistance
et0 T0S 0 VDD 0 {b0}
et1 T1S 0 VDD 0 {b1}
et2 T2S 0 VDD 0 {b2}
et3 T3S 0 VDD 0 {b3}
rt0 T0S T0 1k
rt1 T1S T1 1k
rt2 T2S T2 1k
rt3 T3S T3 1k
rhold 0 HOLD 1k
