*------------------------------------------------------------------------------
* channel.inc    Pepcap with microphone, load and trim pins
*------------------------------------------------------------------------------
* The deck sets mic_pk (sine peak), mic_ac and the code bits b0 to b3.
vmic  SRC 0 dc 0 ac {mic_ac} sin(0 {mic_pk} 1k)
cmic  SRC MIC 1.2p
.include benches/macro.inc
