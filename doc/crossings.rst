=========================
Pepcap runs at crossings
=========================

Each block's shortest bench, and the noise bench, was run once at every
crossing that the specification's ranges allow: process ss, ff, sf and fs,
each at 1.62 V and 1.98 V, at -40 C and 85 C, with resistors and capacitors
high and with them low (32 crossings), and at the three locked corners.
The feedback array and the pseudo-resistor were simulated from their
extraction and every other block from its schematic, with the estimated
top-level route loads. These runs are outside CI.

1 Summary
=========

The worst figure of each bench over the 35 runs is given in the following
table, with the row that the specification or the project holds it to.
Every run met its row.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Bench (block)
     - Figure
     - Worst
     - Where
     - Row limit
   * - loop (pepcap_ota)
     - phase margin
     - 89.1 deg
     - sf, 1.62 V, -40 C, low
     - at least 55 deg
   * - headroom (pepcap_ota)
     - least Vds over Vdsat, pair, tail and mirror
     - 95.5 mV (xin2)
     - fs, 1.62 V, 85 C, low
     - at least 75 mV (project)
   * - stress_bias (pepcap_ota)
     - IBF shift, OUT centre
     - 4.19 mV, 10.5 mV
     - tt, fs 1.62 V 85 C high
     - 10 mV, 50 mV
   * - stress_vref (pepcap_ota)
     - INPF shift, OUT centre
     - 3.25 mV, 10.6 mV
     - tt, fs 1.62 V 85 C high
     - 10 mV, 50 mV
   * - noise (channel), -40 C and 27 C
     - input noise
     - 6.56 uV
     - tt (27 C); 6.31 uV at sf, 1.62 V, -40 C, high
     - at most 10 uV
   * - noise (channel), 85 C
     - input noise
     - 13.99 uV
     - fs, 1.62 V, 85 C, high
     - at most 15 uV
   * - psrr (channel)
     - supply rejection at 1 kHz
     - 42.8 dB
     - sf, 1.62 V, -40 C, low
     - at least 40 dB
   * - thd (channel)
     - THD at 212 mV peak, code 0
     - 0.119 %
     - fs, 1.98 V, 85 C, low
     - at most 1 %
   * - codes (pepcap_fbarray)
     - least trim reach, largest step
     - 1.623 dB, 0.268 dB
     - ss_cold, ff_hot
     - at least 1.5 dB, at most 0.3 dB
   * - pseudo (pepcap_pseudor)
     - corner with C_X
     - 0.367 Hz
     - sf, 1.62 V, 85 C, low
     - at most 2 Hz
   * - servo (pepcap_servo)
     - servo phase margin at code 15
     - 54.2 deg
     - sf, 1.62 V, 85 C, high
     - at least 45 deg
   * - startup (pepcap_bias, pepcap_ref)
     - settling from all nodes at zero
     - 1.30 ms
     - fs, 1.62 V, -40 C, high
     - at most 10 ms
   * - startup_filters (pepcap_ota)
     - settling of IBF and INPF
     - 1.30 ms
     - fs, 1.62 V, -40 C, high
     - at most 10 ms (project)

Two mends came out of these runs. The pair kept only 14 mV over Vdsat at
fs, 85 C, 1.62 V with VREF at 0.30 VDD, so VREF moved to 0.35 VDD
(doc/failures.rst, note 23). The settle pulse then ended before SERVO
reached VREF at ff, sf and fs at 1.62 V and -40 C, and OUT stayed at the
rail, so the timer capacitor was doubled (note 24). The tables below are
from the runs after both mends.

2 Tables
========

The tables are the output of
``python3 -m pepcap.crossings --jobs 4 loop codes pseudo servo psrr thd
headroom noise startup startup_filters stress_bias stress_vref`` (the same
as ``make crossings`` with that bench list), copied unchanged. Corner names
read process, supply in hundredths of a volt, temperature (m for minus)
and passives; the locked corners come first.

::

    ---------------------------------------------------------------- loop
    corner             f_cross_hz        pm_deg
    tt                  1.037e+06          91.6
    ss_cold             9.834e+05         91.43
    ff_hot              1.103e+06         90.87
    ss_162_m40_high     9.834e+05         91.43
    ss_162_m40_low      1.267e+06         89.24
    ss_162_85_high      8.979e+05         91.47
    ss_162_85_low       1.134e+06         89.62
    ss_198_m40_high      1.09e+06         94.18
    ss_198_m40_low      1.382e+06         91.15
    ss_198_85_high      9.609e+05         93.23
    ss_198_85_low       1.203e+06          90.8
    ff_162_m40_high     9.256e+05         91.79
    ff_162_m40_low      1.172e+06         89.56
    ff_162_85_high       8.25e+05         91.67
    ff_162_85_low       1.027e+06         89.84
    ff_198_m40_high     1.018e+06         94.31
    ff_198_m40_low       1.27e+06         91.28
    ff_198_85_high      8.916e+05         93.26
    ff_198_85_low       1.103e+06         90.87
    sf_162_m40_high     9.682e+05         91.22
    sf_162_m40_low      1.257e+06          89.1
    sf_162_85_high      8.959e+05          91.2
    sf_162_85_low       1.139e+06         89.42
    sf_198_m40_high     1.078e+06            94
    sf_198_m40_low      1.378e+06         91.04
    sf_198_85_high      9.585e+05         93.02
    sf_198_85_low       1.207e+06         90.66
    fs_162_m40_high     9.196e+05         91.98
    fs_162_m40_low      1.152e+06         89.73
    fs_162_85_high      7.498e+05         92.19
    fs_162_85_low       9.067e+05         90.47
    fs_198_m40_high      1.01e+06         94.38
    fs_198_m40_low      1.248e+06         91.34
    fs_198_85_high      8.702e+05         93.52
    fs_198_85_low       1.065e+06          91.1
    ---------------------------------------------------------------- codes
    corner                span_db       step_db
    tt                      1.624         0.268
    ss_cold                 1.623        0.2678
    ff_hot                  1.625        0.2682
    ss_162_m40_high         1.623        0.2678
    ss_162_m40_low          1.625        0.2681
    ss_162_85_high          1.623        0.2678
    ss_162_85_low           1.625        0.2681
    ss_198_m40_high         1.623        0.2678
    ss_198_m40_low          1.625        0.2681
    ss_198_85_high          1.623        0.2678
    ss_198_85_low           1.625        0.2681
    ff_162_m40_high         1.623        0.2678
    ff_162_m40_low          1.625        0.2681
    ff_162_85_high          1.623        0.2678
    ff_162_85_low           1.625        0.2681
    ff_198_m40_high         1.623        0.2678
    ff_198_m40_low          1.625        0.2681
    ff_198_85_high          1.623        0.2678
    ff_198_85_low           1.625        0.2682
    sf_162_m40_high         1.623        0.2678
    sf_162_m40_low          1.624        0.2681
    sf_162_85_high          1.623        0.2678
    sf_162_85_low           1.625        0.2681
    sf_198_m40_high         1.623        0.2678
    sf_198_m40_low          1.625        0.2681
    sf_198_85_high          1.623        0.2678
    sf_198_85_low           1.625        0.2681
    fs_162_m40_high         1.623        0.2678
    fs_162_m40_low          1.625        0.2681
    fs_162_85_high          1.623        0.2677
    fs_162_85_low           1.624         0.268
    fs_198_m40_high         1.623        0.2678
    fs_198_m40_low          1.625        0.2681
    fs_198_85_high          1.623        0.2678
    fs_198_85_low           1.625        0.2682
    ---------------------------------------------------------------- pseudo
    corner                  cx_pf   f_corner_hz        r_gohm
    tt                      2.592      0.000809     7.589e+04
    ss_cold                 2.723     0.0001169     4.999e+05
    ff_hot                  2.456        0.2693         240.6
    ss_162_m40_high         2.723     0.0001169     4.999e+05
    ss_162_m40_low           2.41     0.0001321     4.999e+05
    ss_162_85_high          2.759        0.2273         253.8
    ss_162_85_low           2.439        0.2571         253.8
    ss_198_m40_high         2.721      0.000117     4.999e+05
    ss_198_m40_low          2.409     0.0001321     4.999e+05
    ss_198_85_high          2.776        0.2221         258.1
    ss_198_85_low           2.462        0.2504         258.1
    ff_162_m40_high         2.742     0.0001164     4.986e+05
    ff_162_m40_low          2.432     0.0001313     4.986e+05
    ff_162_85_high          2.721        0.2764         211.6
    ff_162_85_low           2.392        0.3145         211.6
    ff_198_m40_high         2.746      0.000116     4.998e+05
    ff_198_m40_low          2.438     0.0001306     4.998e+05
    ff_198_85_high          2.774        0.2384         240.7
    ff_198_85_low           2.456        0.2693         240.6
    sf_162_m40_high         2.722     0.0001179     4.959e+05
    sf_162_m40_low          2.408     0.0001333     4.958e+05
    sf_162_85_high          2.778        0.3253         176.1
    sf_162_85_low           2.462        0.3671           176
    sf_198_m40_high         2.717     0.0001172     4.996e+05
    sf_198_m40_low          2.403     0.0001326     4.996e+05
    sf_198_85_high          2.783        0.2305         248.1
    sf_198_85_low            2.47        0.2598           248
    fs_162_m40_high          2.73     0.0001167     4.997e+05
    fs_162_m40_low          2.417     0.0001318     4.997e+05
    fs_162_85_high          2.647        0.3215           187
    fs_162_85_low           2.325         0.366           187
    fs_198_m40_high         2.747     0.0001159     4.997e+05
    fs_198_m40_low          2.441     0.0001305     4.997e+05
    fs_198_85_high          2.712        0.3124         187.8
    fs_198_85_low           2.384        0.3555         187.8
    ---------------------------------------------------------------- servo
    corner             f_cross_hz        pm_deg
    tt                      3.498         90.81
    ss_cold                 2.821         90.96
    ff_hot                  4.948         65.21
    ss_162_m40_high         2.821         90.96
    ss_162_m40_low          4.169         90.87
    ss_162_85_high          3.242         62.11
    ss_162_85_low           4.721         64.66
    ss_198_m40_high         2.966         90.94
    ss_198_m40_low           4.37         90.85
    ss_198_85_high          3.283         62.69
    ss_198_85_low           4.776          65.2
    ff_162_m40_high         2.918         90.98
    ff_162_m40_low           4.28         90.89
    ff_162_85_high          3.494         63.39
    ff_162_85_low           5.037         64.67
    ff_198_m40_high         3.051         90.97
    ff_198_m40_low          4.464         90.87
    ff_198_85_high          3.422         63.09
    ff_198_85_low           4.948         65.21
    sf_162_m40_high         2.774         90.95
    sf_162_m40_low          4.103         90.86
    sf_162_85_high          3.473         54.22
    sf_162_85_low           5.002         56.93
    sf_198_m40_high         2.927         90.94
    sf_198_m40_low          4.315         90.85
    sf_198_85_high           3.26         61.54
    sf_198_85_low           4.737         64.11
    fs_162_m40_high         2.949         91.01
    fs_162_m40_low          4.323         90.91
    fs_162_85_high          3.702         72.86
    fs_162_85_low           5.352         70.88
    fs_198_m40_high         3.074         90.99
    fs_198_m40_low          4.495         90.89
    fs_198_85_high          3.698         62.24
    fs_198_85_low           5.309         63.32
    ---------------------------------------------------------------- psrr
    corner                psrr_db
    tt                      47.45
    ss_cold                 46.23
    ff_hot                  46.03
    ss_162_m40_high         46.23
    ss_162_m40_low          44.41
    ss_162_85_high          47.13
    ss_162_85_low           45.49
    ss_198_m40_high         48.75
    ss_198_m40_low          47.67
    ss_198_85_high           47.9
    ss_198_85_low           46.99
    ff_162_m40_high         47.57
    ff_162_m40_low          46.25
    ff_162_85_high          46.66
    ff_162_85_low            45.5
    ff_198_m40_high         48.43
    ff_198_m40_low           47.3
    ff_198_85_high          47.43
    ff_198_85_low           46.03
    sf_162_m40_high         45.01
    sf_162_m40_low          42.82
    sf_162_85_high          47.07
    sf_162_85_low           45.35
    sf_198_m40_high         48.71
    sf_198_m40_low          47.64
    sf_198_85_high             48
    sf_198_85_low           47.14
    fs_162_m40_high         47.46
    fs_162_m40_low          46.38
    fs_162_85_high          45.62
    fs_162_85_low           43.62
    fs_198_m40_high         48.15
    fs_198_m40_low          46.95
    fs_198_85_high          46.93
    fs_198_85_low           45.49
    ---------------------------------------------------------------- thd
    corner                thd_pct
    tt                    0.01759
    ss_cold               0.01515
    ff_hot                0.07338
    ss_162_m40_high       0.01515
    ss_162_m40_low        0.02532
    ss_162_85_high        0.01757
    ss_162_85_low         0.05386
    ss_198_m40_high       0.01828
    ss_198_m40_low        0.01829
    ss_198_85_high        0.02143
    ss_198_85_low         0.02431
    ff_162_m40_high       0.01543
    ff_162_m40_low        0.02854
    ff_162_85_high         0.0361
    ff_162_85_low          0.0878
    ff_198_m40_high       0.01869
    ff_198_m40_low        0.01846
    ff_198_85_high        0.02797
    ff_198_85_low         0.07338
    sf_162_m40_high       0.01504
    sf_162_m40_low        0.02334
    sf_162_85_high        0.01752
    sf_162_85_low         0.04826
    sf_198_m40_high       0.01815
    sf_198_m40_low        0.01836
    sf_198_85_high        0.02132
    sf_198_85_low         0.02238
    fs_162_m40_high        0.0152
    fs_162_m40_low        0.03122
    fs_162_85_high        0.07026
    fs_162_85_low          0.1022
    fs_198_m40_high       0.01866
    fs_198_m40_low        0.01811
    fs_198_85_high        0.04324
    fs_198_85_low          0.1189
    ---------------------------------------------------------------- headroom
    corner             out_mid_mv       xin1_mv       xin2_mv      xmir1_mv      xmir2_mv      xtail_mv     least        mV
    tt                      4.493         443.8         436.7         385.5         378.5         575.6     xmir2     378.5
    ss_cold                 4.082         538.8         564.4         457.6         482.9         296.6     xtail     296.6
    ff_hot                  6.056         360.1         323.8         325.9         290.2         828.5     xmir2     290.2
    ss_162_m40_high         4.082         538.8         564.4         457.6         482.9         296.6     xtail     296.6
    ss_162_m40_low          3.646         535.7           558         468.1           490         268.5     xtail     268.5
    ss_162_85_high          4.265         374.9         353.7         350.5         329.6         477.1     xmir2     329.6
    ss_162_85_low           4.045         369.8         341.7           365         337.4         436.7     xmir2     337.4
    ss_198_m40_high         5.087         664.9         672.2         463.4         470.6         522.2     xmir1     463.4
    ss_198_m40_low          4.642         661.7         666.3         473.5           478         493.8     xmir1     473.5
    ss_198_85_high          5.151         500.8           463         355.6         318.4         703.7     xmir2     318.4
    ss_198_85_low           4.935         495.6         451.4         369.8         326.2           663     xmir2     326.2
    ff_162_m40_high         3.924         402.9         435.1         415.1         446.9         461.1      xin1     402.9
    ff_162_m40_low          3.624         399.6         428.9         425.3         454.2         432.7      xin1     399.6
    ff_162_85_high          6.565         239.6         225.6           307         293.2         642.3      xin2     225.6
    ff_162_85_low           5.908         234.2         213.9         321.2         301.4         601.9      xin2     213.9
    ff_198_m40_high         4.954         529.1         543.4         420.6         434.6         686.9     xmir1     420.6
    ff_198_m40_low          4.649         525.8         537.7         430.6         442.3         658.2     xmir1     430.6
    ff_198_85_high          6.455         365.5         335.1         311.9         281.9         869.3     xmir2     281.9
    ff_198_85_low           6.056         360.1         323.8         325.9         290.2         828.5     xmir2     290.2
    sf_162_m40_high         3.854         639.9         673.3         405.3         438.2         247.4     xtail     247.4
    sf_162_m40_low          3.551         637.4         667.8         415.6         445.5         219.8     xtail     219.8
    sf_162_85_high          4.943         477.1         464.9         297.4         285.3           429     xmir2     285.3
    sf_162_85_low           4.629         472.4         453.7         311.8         293.4         389.6     xmir2     293.4
    sf_198_m40_high          4.85         766.3         781.1         411.1         425.7         472.9     xmir1     411.1
    sf_198_m40_low          4.535         763.6         775.9         421.2         433.3           445     xmir1     421.2
    sf_198_85_high          5.826         603.2         574.2         302.5         273.9         655.5     xmir2     273.9
    sf_198_85_low           5.518         598.3         563.3         316.6         282.1         615.8     xmir2     282.1
    fs_162_m40_high         4.163         295.6         320.3         467.4         491.7         514.7      xin1     295.6
    fs_162_m40_low          3.734         291.9         313.4         477.8         498.9         485.5      xin1     291.9
    fs_162_85_high          10.46         131.9         107.9         360.4         337.1         693.4      xin2     107.9
    fs_162_85_low            8.74         126.2         95.54         374.7           345         651.5      xin2      95.5
    fs_198_m40_high         5.206         421.7         428.6         472.8         479.7         740.6      xin1     421.7
    fs_198_m40_low          4.771         417.9         422.2         482.9         487.2         711.1      xin1     417.9
    fs_198_85_high          7.246         257.2         217.2         365.3         325.9         921.2      xin2     217.2
    fs_198_85_low           6.569         251.5         205.3         379.3           334         879.2      xin2     205.3
    ---------------------------------------------------------------- noise
    corner               g_mic_fs   r_bias_gohm  r_input_gohm  vn_transistors_uv         vn_uv
    tt                      15.03         19.25         166.4         6.353         6.561
    ss_cold                 2.002         10.01         77.88         5.926         6.138
    ff_hot                   6097         13.03         25.14         6.709         12.62
    ss_162_m40_high         2.002         10.01         77.88         5.926         6.138
    ss_162_m40_low          2.002         8.867         67.76         5.253         5.601
    ss_162_85_high           5860         17.82         30.76         7.394         12.69
    ss_162_85_low            5870         16.04         28.58           6.5         12.26
    ss_198_m40_high         2.002         9.619         74.25         5.838         6.064
    ss_198_m40_low          2.002         8.541         64.81         5.218         5.585
    ss_198_85_high           5811         17.44         30.27         7.325         12.62
    ss_198_85_low            5819         15.71         28.14         6.473         12.21
    ff_162_m40_high         2.007         9.774         80.82         6.058         6.307
    ff_162_m40_low          2.007         8.342         67.23         5.446          5.88
    ff_162_85_high           6641         15.03         27.54         7.608         13.39
    ff_162_85_low            6657         13.35         25.54         6.745         13.03
    ff_198_m40_high         2.002         9.288         76.01         5.981          6.25
    ff_198_m40_low          2.002         7.953         63.56         5.434         5.896
    ff_198_85_high           6088         14.67         27.11         7.538         12.98
    ff_198_85_low            6097         13.03         25.14         6.709         12.62
    sf_162_m40_high         2.029         7.138         54.58         6.033         6.312
    sf_162_m40_low          2.029         6.168         46.41         5.365         5.822
    sf_162_85_high           7611         14.87         26.46         7.398         13.88
    sf_162_85_low            7624         13.16         24.66         6.508         13.53
    sf_198_m40_high         2.003         6.795         51.56         5.929         6.229
    sf_198_m40_low          2.003         5.889         44.02         5.321         5.808
    sf_198_85_high           5960         14.49         26.07         7.308         12.73
    sf_198_85_low            5968         12.83         24.29         6.461         12.35
    fs_162_m40_high         2.002          14.4         126.8         6.007         6.196
    fs_162_m40_low          2.002         12.59           107          5.34         5.674
    fs_162_85_high           7342         18.27         31.79         7.872         13.99
    fs_162_85_low            7389         16.51         29.59         7.074         13.71
    fs_198_m40_high         2.002         13.81         119.9         5.939         6.139
    fs_198_m40_low          2.002          12.1         101.8         5.332         5.682
    fs_198_85_high           7293          17.9         31.32         7.591         13.79
    fs_198_85_low            7310         16.18         29.16         6.768         13.46
    ---------------------------------------------------------------- startup
    corner            t_settle_ms
    tt                       0.88
    ss_cold                 1.248
    ff_hot                  0.534
    ss_162_m40_high         1.248
    ss_162_m40_low          1.008
    ss_162_85_high          0.756
    ss_162_85_low           0.606
    ss_198_m40_high          1.22
    ss_198_m40_low          0.982
    ss_198_85_high          0.728
    ss_198_85_low           0.586
    ff_162_m40_high         1.148
    ff_162_m40_low          0.914
    ff_162_85_high          0.656
    ff_162_85_low            0.53
    ff_198_m40_high         1.186
    ff_198_m40_low          0.976
    ff_198_85_high          0.668
    ff_198_85_low           0.534
    sf_162_m40_high         1.264
    sf_162_m40_low          1.026
    sf_162_85_high          0.758
    sf_162_85_low           0.618
    sf_198_m40_high         1.266
    sf_198_m40_low          1.018
    sf_198_85_high          0.744
    sf_198_85_low           0.608
    fs_162_m40_high           1.3
    fs_162_m40_low          1.032
    fs_162_85_high          0.634
    fs_162_85_low            0.51
    fs_198_m40_high         1.166
    fs_198_m40_low           0.94
    fs_198_85_high          0.644
    fs_198_85_low           0.514
    ---------------------------------------------------------------- startup_filters
    corner            t_settle_ms
    tt                       0.88
    ss_cold                 1.248
    ff_hot                  0.534
    ss_162_m40_high         1.248
    ss_162_m40_low          1.008
    ss_162_85_high          0.756
    ss_162_85_low           0.606
    ss_198_m40_high          1.22
    ss_198_m40_low          0.982
    ss_198_85_high          0.728
    ss_198_85_low           0.586
    ff_162_m40_high         1.148
    ff_162_m40_low          0.914
    ff_162_85_high          0.656
    ff_162_85_low            0.53
    ff_198_m40_high         1.186
    ff_198_m40_low          0.976
    ff_198_85_high          0.668
    ff_198_85_low           0.534
    sf_162_m40_high         1.264
    sf_162_m40_low          1.026
    sf_162_85_high          0.758
    sf_162_85_low           0.618
    sf_198_m40_high         1.266
    sf_198_m40_low          1.018
    sf_198_85_high          0.744
    sf_198_85_low           0.608
    fs_162_m40_high           1.3
    fs_162_m40_low          1.032
    fs_162_85_high          0.634
    fs_162_85_low            0.51
    fs_198_m40_high         1.166
    fs_198_m40_low           0.94
    fs_198_85_high          0.644
    fs_198_85_low           0.514
    ---------------------------------------------------------------- stress_bias
    corner             out_mid_mv      shift_mv
    tt                      4.494         4.188
    ss_cold                 4.083         2.148
    ff_hot                  6.058          2.79
    ss_162_m40_high         4.083         2.148
    ss_162_m40_low          3.647         1.899
    ss_162_85_high          4.267         3.842
    ss_162_85_low           4.047         3.451
    ss_198_m40_high         5.088         2.064
    ss_198_m40_low          4.643         1.828
    ss_198_85_high          5.153         3.758
    ss_198_85_low           4.937         3.377
    ff_162_m40_high         3.926           2.1
    ff_162_m40_low          3.625         1.786
    ff_162_85_high          6.574         3.229
    ff_162_85_low           5.914         2.859
    ff_198_m40_high         4.955         1.992
    ff_198_m40_low           4.65         1.701
    ff_198_85_high          6.458         3.149
    ff_198_85_low           6.058          2.79
    sf_162_m40_high         3.859         1.524
    sf_162_m40_low          3.551         1.313
    sf_162_85_high          4.945         3.194
    sf_162_85_low            4.63         2.819
    sf_198_m40_high         4.851         1.449
    sf_198_m40_low          4.536         1.253
    sf_198_85_high          5.827          3.11
    sf_198_85_low           5.519         2.747
    fs_162_m40_high         4.165         3.127
    fs_162_m40_low          3.736         2.721
    fs_162_85_high          10.54         3.943
    fs_162_85_low           8.803         3.554
    fs_198_m40_high         5.208         2.995
    fs_198_m40_low          4.773         2.613
    fs_198_85_high          7.259          3.86
    fs_198_85_low           6.579         3.483
    ---------------------------------------------------------------- stress_vref
    corner             out_mid_mv      shift_mv
    tt                      4.523         3.248
    ss_cold                 4.106         1.657
    ff_hot                  6.071         0.589
    ss_162_m40_high         4.106         1.657
    ss_162_m40_low          3.668         1.465
    ss_162_85_high          4.279         0.716
    ss_162_85_low           4.056         0.667
    ss_198_m40_high          5.11         1.589
    ss_198_m40_low          4.663         1.408
    ss_198_85_high          5.164         0.705
    ss_198_85_low           4.946         0.657
    ff_162_m40_high         3.951         1.706
    ff_162_m40_low          3.647          1.45
    ff_162_85_high          6.606         0.643
    ff_162_85_low           5.938         0.597
    ff_198_m40_high         4.978         1.616
    ff_198_m40_low           4.67         1.379
    ff_198_85_high          6.474         0.633
    ff_198_85_low           6.071         0.589
    sf_162_m40_high         3.874         1.203
    sf_162_m40_low          3.564         1.036
    sf_162_85_high          4.953         0.619
    sf_162_85_low           4.638         0.577
    sf_198_m40_high         4.867         1.141
    sf_198_m40_low           4.55         0.987
    sf_198_85_high          5.837          0.61
    sf_198_85_low           5.527         0.569
    fs_162_m40_high         4.201          2.49
    fs_162_m40_low          3.768          2.17
    fs_162_85_high          10.61          0.74
    fs_162_85_low           8.843         0.689
    fs_198_m40_high         5.242         2.382
    fs_198_m40_low          4.803          2.08
    fs_198_85_high          7.297         0.728
    fs_198_85_low           6.607          0.68
