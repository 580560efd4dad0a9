.. Written by python3 -m pepcap.records; rerun the make target named below rather than edit.

===================================
Pepcap noise spectra from the model
===================================

The Verilog-A model (model/pepcap.va) was run by ``make spectra``. Its
parameters come from the model bench at each locked corner's process,
supply and passives, at -40 C, 27 C and 85 C, on the extracted OTA,
feedback array and pseudo-resistor with the other blocks as schematics.
The model's .noise then gives the input-referred density from 0.1 Hz to
1 MHz at code 7, with the 1.2 pF microphone as the source. The density
is fitted from 20 Hz to 20 kHz only, so outside that band it is an
extrapolation of the white, 1/f and 1/f^2 terms through the model's
gain. The last column is the noise bench's own figure on transistors
from the same run.

1 Density
=========

The following table gives the input-referred density in nV/rtHz at
spot frequencies, and the rms over the band.

=======  ========  =======  ========  ========  ======  =====  ======  =======  =====  ====================  ===============  ================
Corner   Temp (C)  VDD (V)  1 Hz      10 Hz     100 Hz  1 kHz  10 kHz  100 kHz  1 MHz  20 Hz to 20 kHz (uV)  A-weighted (uV)  Transistors (uV)
=======  ========  =======  ========  ========  ======  =====  ======  =======  =====  ====================  ===============  ================
tt       -40       1.8      7.13e+03  840       165     54     30.1    26.7     26.3   5.60                  4.07             5.59
tt       27        1.8      7.46e+03  894       182     61.3   36      32.5     32.1   6.47                  4.75             6.45
tt       85        1.8      4.64e+04  4.67e+03  499     81.9   40.5    36.4     36     12.51                 5.79             12.52
ss_cold  -40       1.62     6.95e+03  841       174     57.8   32.7    29.1     28.7   5.98                  4.38             5.97
ss_cold  27        1.62     7.47e+03  908       190     64.8   38.7    35.1     34.7   6.86                  5.07             6.84
ss_cold  85        1.62     4.6e+04   4.63e+03  498     84.5   43.2    39.1     38.7   12.67                 6.07             12.67
ff_hot   -40       1.98     7.67e+03  876       162     51.4   28.2    24.8     24.5   5.34                  3.84             5.33
ff_hot   27        1.98     7.71e+03  907       179     59     33.9    30.4     30     6.19                  4.52             6.17
ff_hot   85        1.98     4.7e+04   4.73e+03  503     80.3   38.2    34.1     33.6   12.46                 5.57             12.46
=======  ========  =======  ========  ========  ======  =====  ======  =======  =====  ====================  ===============  ================

.. image:: plots/spectra.png

