.. Written by python3 -m pepcap.records; rerun the make target named below rather than edit.

=================================
Pepcap level sweep from the model
=================================

The Verilog-A model (model/pepcap.va) was run by ``make spl-sweep`` at
code 7 with a 1 kHz tone from a 1.2 pF microphone of 15 mV/Pa, from 30
to 114 dB SPL in 6 dB steps. Its parameters come from the model bench
at each locked corner, on the extracted OTA, feedback array and
pseudo-resistor with the other blocks as schematics. The output level
and THD come from a transient of the model, read over the last two
cycles after 250 ms, and SNR is the output's rms over the model's output
noise from 20 Hz to 20 kHz. The model carries a third-order term only,
fitted to the THD bench at 114 dB SPL and code 0, so its THD holds the
third harmonic alone, which falls 12 dB for every 6 dB of level.
Below about 80 dB SPL the THD column shows the transient's numerical
floor instead. The model does not clip at the rails.

1 tt, 27 C, 1.8 V
=================

The output noise from 20 Hz to 20 kHz is 12.7 uV rms, 9.4 uV A-weighted. The following table gives the sweep.

========  ===============  ================  =======  ========  ====================
SPL (dB)  Input peak (mV)  Output (dBV rms)  THD (%)  SNR (dB)  SNR, A-weighted (dB)
========  ===============  ================  =======  ========  ====================
30        0.0134           -94.55            0.00022  3.3       6.0
36        0.0268           -88.55            9.3e-05  9.3       12.0
42        0.0534           -82.55            4.9e-05  15.3      18.0
48        0.107            -76.55            2.1e-05  21.3      24.0
54        0.213            -70.55            9.9e-06  27.3      30.0
60        0.424            -64.55            6.5e-06  33.3      36.0
66        0.847            -58.55            3.6e-06  39.3      42.0
72        1.69             -52.55            3.9e-06  45.3      48.0
78        3.37             -46.55            3.3e-06  51.3      54.0
84        6.72             -40.55            7.2e-06  57.3      60.0
90        13.4             -34.55            3.1e-05  63.3      66.0
96        26.8             -28.55            0.00013  69.3      72.0
102       53.4             -22.55            0.00051  75.3      78.0
108       107              -16.55            0.002    81.3      84.0
114       213              -10.56            0.008    87.3      90.0
========  ===============  ================  =======  ========  ====================

2 ss_cold, -40 C, 1.62 V
========================

The output noise from 20 Hz to 20 kHz is 9.9 uV rms, 7.3 uV A-weighted. The following table gives the sweep.

========  ===============  ================  =======  ========  ====================
SPL (dB)  Input peak (mV)  Output (dBV rms)  THD (%)  SNR (dB)  SNR, A-weighted (dB)
========  ===============  ================  =======  ========  ====================
30        0.0134           -96.05            0.00029  4.0       6.7
36        0.0268           -90.05            8.9e-05  10.0      12.7
42        0.0534           -84.05            5.1e-05  16.0      18.7
48        0.107            -78.05            2.4e-05  22.0      24.7
54        0.213            -72.05            1.6e-05  28.0      30.7
60        0.424            -66.05            1.1e-05  34.0      36.7
66        0.847            -60.05            8.7e-06  40.0      42.7
72        1.69             -54.05            8e-06    46.0      48.7
78        3.37             -48.05            7.9e-06  52.0      54.7
84        6.72             -42.05            7.4e-06  58.0      60.7
90        13.4             -36.05            2.1e-05  64.0      66.7
96        26.8             -30.05            8.9e-05  70.0      72.7
102       53.4             -24.05            0.00036  76.0      78.7
108       107              -18.05            0.0015   82.0      84.7
114       213              -12.05            0.0058   88.0      90.7
========  ===============  ================  =======  ========  ====================

3 ff_hot, 85 C, 1.98 V
======================

The output noise from 20 Hz to 20 kHz is 29.4 uV rms, 13.2 uV A-weighted. The following table gives the sweep.

========  ===============  ================  =======  ========  ====================
SPL (dB)  Input peak (mV)  Output (dBV rms)  THD (%)  SNR (dB)  SNR, A-weighted (dB)
========  ===============  ================  =======  ========  ====================
30        0.0134           -92.99            0.00013  -2.4      4.6
36        0.0268           -86.99            8.8e-05  3.6       10.6
42        0.0534           -80.99            4e-05    9.6       16.6
48        0.107            -74.99            4.5e-05  15.6      22.6
54        0.213            -68.99            4.3e-05  21.6      28.6
60        0.424            -62.99            4.4e-05  27.6      34.6
66        0.847            -56.99            4.3e-05  33.6      40.6
72        1.69             -50.99            4.4e-05  39.6      46.6
78        3.37             -44.99            4.6e-05  45.6      52.6
84        6.72             -38.99            5.7e-05  51.6      58.6
90        13.4             -32.99            0.00012  57.6      64.6
96        26.8             -26.99            0.00038  63.6      70.6
102       53.4             -20.99            0.0015   69.6      76.6
108       107              -14.99            0.0058   75.6      82.6
114       213              -8.99             0.023    81.6      88.6
========  ===============  ================  =======  ========  ====================

.. image:: plots/spl_sweep.png

