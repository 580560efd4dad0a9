=========================
Pepcap runs at crossings
=========================

Each block's shortest bench, and the noise bench, was run once at every
crossing that the specification's ranges allow: process ss, ff, sf and fs,
each at 1.62 V and 1.98 V, at -40 C and 85 C, with resistors and capacitors
high and with them low (32 crossings), and at the three locked corners.
The OTA, the feedback array and the pseudo-resistor were simulated from
their extraction and every other block from its schematic, with the
estimated top-level route loads. The headroom bench reads device figures
by name, which only the schematic keeps, so it ran on the schematic OTA;
the extraction adds capacitance only and leaves the operating point as the
schematic's but for the drawn junction areas. These runs are outside CI.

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
     - 87.5 deg
     - sf, 1.62 V, -40 C, low
     - at least 55 deg
   * - headroom (pepcap_ota)
     - least Vds over Vdsat, pair, tail and mirror
     - 95.5 mV (xin2)
     - fs, 1.62 V, 85 C, low
     - at least 75 mV (project)
   * - stress_bias (pepcap_ota)
     - IBF shift, OUT centre
     - 4.19 mV, 10.3 mV
     - tt, fs 1.62 V 85 C high
     - 10 mV, 50 mV
   * - stress_vref (pepcap_ota)
     - INPF shift, OUT centre
     - 3.25 mV, 10.3 mV
     - tt, fs 1.62 V 85 C high
     - 10 mV, 50 mV
   * - noise (channel), -40 C and 27 C
     - input noise
     - 6.45 uV
     - tt (27 C); 6.07 uV at ff, 1.62 V, -40 C, high
     - at most 10 uV
   * - noise (channel), 85 C
     - input noise
     - 14.21 uV
     - fs, 1.62 V, 85 C, high
     - at most 15 uV
   * - psrr (channel)
     - supply rejection at 1 kHz
     - 42.4 dB
     - fs, 1.62 V, 85 C, low
     - at least 40 dB
   * - thd (channel)
     - THD at 212 mV peak, code 0
     - 0.120 %
     - fs, 1.98 V, 85 C, low
     - at most 1 %
   * - codes (pepcap_fbarray)
     - least trim reach, largest step
     - 1.623 dB, 0.268 dB
     - ff 1.62 V 85 C high, ss 1.98 V 85 C low
     - at least 1.5 dB, at most 0.3 dB
   * - pseudo (pepcap_pseudor)
     - corner with C_X
     - 0.381 Hz
     - sf, 1.62 V, 85 C, low
     - at most 2 Hz
   * - servo (pepcap_servo)
     - servo phase margin at code 15
     - 54.1 deg
     - sf, 1.62 V, 85 C, high
     - at least 45 deg
   * - startup (pepcap_bias, pepcap_ref)
     - settling from all nodes at zero
     - 1.38 ms
     - fs, 1.62 V, -40 C, high
     - at most 10 ms
   * - startup_filters (pepcap_ota)
     - settling of IBF and INPF
     - 1.38 ms
     - fs, 1.62 V, -40 C, high
     - at most 10 ms (project)

Two mends came out of the first runs, on the schematic OTA. The pair kept
only 14 mV over Vdsat at fs, 85 C, 1.62 V with VREF at 0.30 VDD, so VREF
moved to 0.35 VDD (doc/failures.rst, note 23). The settle pulse then ended
before SERVO reached VREF at ff, sf and fs at 1.62 V and -40 C, and OUT
stayed at the rail, so the timer capacitor was doubled (note 24). With the
OTA extracted, psrr read 38.9 dB at fs, 1.62 V, 85 C, low, and the IBF
capacitor went from 40 pF to 80 pF (note 28). The tables below are from the
runs after these mends.

Mismatch was run at the two crossings with the least margin, 12 samples
each (``signoff sim`` with ``--samples 12`` on the crossing configuration).
Noise at fs, 1.62 V, 85 C, high read 13.84 uV to 14.75 uV, within its
15 uV (listed in signoff/pending for its margin). Supply rejection at fs,
1.62 V, 85 C, low read 40.6 dB to 43.8 dB (sigma 1.1 dB). That crossing
gives the pair its least headroom, where the tail's supply ripple turns
into a differential error most readily; with 60 pF on IBF 5 of the 12
samples had fallen below 40 dB.

2 Tables
========

The tables are the output of
``python3 -m pepcap.crossings --jobs 8 loop codes pseudo servo psrr thd
headroom noise startup startup_filters stress_bias stress_vref`` (the same
as ``make crossings`` with that bench list), copied unchanged. Corner names
read process, supply in hundredths of a volt, temperature (m for minus)
and passives; the locked corners come first.

::

    ---------------------------------------------------------------- loop
    corner             f_cross_hz        pm_deg
    tt                  9.637e+05         90.12
    ss_cold             9.167e+05         89.77
    ff_hot              1.017e+06         89.55
    ss_162_m40_high     9.167e+05         89.77
    ss_162_m40_low      1.168e+06         87.78
    ss_162_85_high       8.37e+05         89.91
    ss_162_85_low       1.045e+06         88.27
    ss_198_m40_high     1.014e+06         92.36
    ss_198_m40_low      1.273e+06         89.58
    ss_198_85_high      8.959e+05         91.55
    ss_198_85_low        1.11e+06         89.36
    ff_162_m40_high      8.66e+05         90.27
    ff_162_m40_low      1.084e+06         88.23
    ff_162_85_high      7.648e+05          90.3
    ff_162_85_low        9.38e+05          88.7
    ff_198_m40_high     9.516e+05         92.65
    ff_198_m40_low      1.174e+06         89.84
    ff_198_85_high      8.318e+05         91.72
    ff_198_85_low       1.017e+06         89.55
    sf_162_m40_high     8.973e+05         89.42
    sf_162_m40_low      1.153e+06         87.54
    sf_162_85_high      8.335e+05          89.5
    sf_162_85_low       1.049e+06         87.94
    sf_198_m40_high     9.973e+05         92.04
    sf_198_m40_low      1.262e+06         89.36
    sf_198_85_high      8.909e+05         91.21
    sf_198_85_low       1.111e+06          89.1
    fs_162_m40_high     8.631e+05         90.64
    fs_162_m40_low      1.068e+06         88.54
    fs_162_85_high      6.462e+05         91.38
    fs_162_85_low         7.5e+05         90.05
    fs_198_m40_high     9.479e+05         92.89
    fs_198_m40_low      1.157e+06         90.03
    fs_198_85_high      8.039e+05          92.2
    fs_198_85_low       9.675e+05         90.02
    ---------------------------------------------------------------- codes
    corner                span_db       step_db
    tt                      1.624         0.268
    ss_cold                 1.623        0.2678
    ff_hot                  1.625        0.2682
    ss_162_m40_high         1.623        0.2678
    ss_162_m40_low          1.625        0.2681
    ss_162_85_high          1.623        0.2678
    ss_162_85_low           1.625        0.2682
    ss_198_m40_high         1.623        0.2678
    ss_198_m40_low          1.625        0.2681
    ss_198_85_high          1.623        0.2678
    ss_198_85_low           1.625        0.2682
    ff_162_m40_high         1.623        0.2678
    ff_162_m40_low          1.625        0.2681
    ff_162_85_high          1.623        0.2678
    ff_162_85_low           1.625        0.2681
    ff_198_m40_high         1.623        0.2678
    ff_198_m40_low          1.625        0.2682
    ff_198_85_high          1.623        0.2678
    ff_198_85_low           1.625        0.2682
    sf_162_m40_high         1.623        0.2678
    sf_162_m40_low          1.625        0.2681
    sf_162_85_high          1.623        0.2678
    sf_162_85_low           1.625        0.2681
    sf_198_m40_high         1.623        0.2678
    sf_198_m40_low          1.625        0.2681
    sf_198_85_high          1.623        0.2678
    sf_198_85_low           1.625        0.2682
    fs_162_m40_high         1.623        0.2678
    fs_162_m40_low          1.625        0.2681
    fs_162_85_high          1.623        0.2677
    fs_162_85_low           1.625        0.2681
    fs_198_m40_high         1.623        0.2679
    fs_198_m40_low          1.625        0.2682
    fs_198_85_high          1.623        0.2679
    fs_198_85_low           1.625        0.2682
    ---------------------------------------------------------------- pseudo
    corner                  cx_pf   f_corner_hz        r_gohm
    tt                      2.503     0.0008379     7.589e+04
    ss_cold                 2.638     0.0001207     4.999e+05
    ff_hot                  2.366        0.2796         240.6
    ss_162_m40_high         2.638     0.0001207     4.999e+05
    ss_162_m40_low          2.321     0.0001372     4.999e+05
    ss_162_85_high          2.672        0.2347         253.8
    ss_162_85_low            2.35        0.2669         253.8
    ss_198_m40_high          2.63      0.000121     4.999e+05
    ss_198_m40_low          2.315     0.0001375     4.999e+05
    ss_198_85_high          2.682        0.2299         258.1
    ss_198_85_low           2.365        0.2607         258.1
    ff_162_m40_high         2.658     0.0001201     4.986e+05
    ff_162_m40_low          2.345     0.0001361     4.986e+05
    ff_162_85_high          2.648        0.2839         211.6
    ff_162_85_low            2.32        0.3243         211.6
    ff_198_m40_high         2.656     0.0001199     4.998e+05
    ff_198_m40_low          2.346     0.0001357     4.998e+05
    ff_198_85_high          2.686        0.2462         240.7
    ff_198_85_low           2.366        0.2796         240.6
    sf_162_m40_high         2.639     0.0001216     4.959e+05
    sf_162_m40_low          2.321     0.0001383     4.959e+05
    sf_162_85_high          2.691        0.3358         176.1
    sf_162_85_low           2.372        0.3812         176.1
    sf_198_m40_high          2.63     0.0001211     4.996e+05
    sf_198_m40_low          2.312     0.0001378     4.996e+05
    sf_198_85_high          2.691        0.2384         248.1
    sf_198_85_low           2.374        0.2703           248
    fs_162_m40_high         2.647     0.0001203     4.997e+05
    fs_162_m40_low          2.333     0.0001366     4.997e+05
    fs_162_85_high           2.65        0.3211           187
    fs_162_85_low           2.352        0.3618           187
    fs_198_m40_high         2.656     0.0001199     4.997e+05
    fs_198_m40_low          2.347     0.0001357     4.997e+05
    fs_198_85_high          2.637        0.3213         187.8
    fs_198_85_low            2.31        0.3668         187.8
    ---------------------------------------------------------------- servo
    corner             f_cross_hz        pm_deg
    tt                      3.498         90.81
    ss_cold                 2.822         90.95
    ff_hot                  4.953         65.09
    ss_162_m40_high         2.822         90.95
    ss_162_m40_low          4.169         90.86
    ss_162_85_high          3.246         62.03
    ss_162_85_low           4.725         64.57
    ss_198_m40_high         2.967         90.94
    ss_198_m40_low          4.371         90.85
    ss_198_85_high          3.286         62.61
    ss_198_85_low            4.78         65.13
    ff_162_m40_high         2.918         90.98
    ff_162_m40_low          4.281         90.88
    ff_162_85_high            3.5         63.17
    ff_162_85_low           5.046         64.44
    ff_198_m40_high         3.051         90.96
    ff_198_m40_low          4.464         90.87
    ff_198_85_high          3.425         62.98
    ff_198_85_low           4.953         65.09
    sf_162_m40_high         2.775         90.94
    sf_162_m40_low          4.103         90.85
    sf_162_85_high          3.478         54.13
    sf_162_85_low           5.009         56.83
    sf_198_m40_high         2.927         90.93
    sf_198_m40_low          4.316         90.84
    sf_198_85_high          3.264         61.46
    sf_198_85_low           4.742         64.02
    fs_162_m40_high         2.949            91
    fs_162_m40_low          4.324          90.9
    fs_162_85_high          3.723         71.74
    fs_162_85_low           5.381         69.66
    fs_198_m40_high         3.074         90.98
    fs_198_m40_low          4.496         90.88
    fs_198_85_high          3.704            62
    fs_198_85_low           5.319         63.07
    ---------------------------------------------------------------- psrr
    corner                psrr_db
    tt                      47.69
    ss_cold                 47.49
    ff_hot                  46.75
    ss_162_m40_high         47.49
    ss_162_m40_low           45.7
    ss_162_85_high          47.56
    ss_162_85_low           45.75
    ss_198_m40_high         49.49
    ss_198_m40_low          48.18
    ss_198_85_high          49.02
    ss_198_85_low           47.41
    ff_162_m40_high         48.47
    ff_162_m40_low          46.92
    ff_162_85_high           47.6
    ff_162_85_low           45.48
    ff_198_m40_high         49.16
    ff_198_m40_low          47.73
    ff_198_85_high          48.49
    ff_198_85_low           46.75
    sf_162_m40_high         46.59
    sf_162_m40_low          44.73
    sf_162_85_high          47.93
    sf_162_85_low           45.76
    sf_198_m40_high         49.56
    sf_198_m40_low          48.28
    sf_198_85_high          48.81
    sf_198_85_low            47.2
    fs_162_m40_high         48.17
    fs_162_m40_low          46.57
    fs_162_85_high          44.98
    fs_162_85_low            42.4
    fs_198_m40_high         48.76
    fs_198_m40_low          47.21
    fs_198_85_high          47.62
    fs_198_85_low           45.47
    ---------------------------------------------------------------- thd
    corner                thd_pct
    tt                     0.0209
    ss_cold               0.01725
    ff_hot                0.07581
    ss_162_m40_high       0.01725
    ss_162_m40_low        0.01443
    ss_162_85_high         0.0211
    ss_162_85_low         0.02473
    ss_198_m40_high       0.01908
    ss_198_m40_low        0.02111
    ss_198_85_high        0.02279
    ss_198_85_low         0.02883
    ff_162_m40_high       0.01769
    ff_162_m40_low        0.01477
    ff_162_85_high        0.03837
    ff_162_85_low         0.07482
    ff_198_m40_high       0.01956
    ff_198_m40_low        0.02145
    ff_198_85_high        0.02918
    ff_198_85_low         0.07581
    sf_162_m40_high       0.01704
    sf_162_m40_low        0.01447
    sf_162_85_high        0.02085
    sf_162_85_low         0.02106
    sf_198_m40_high        0.0189
    sf_198_m40_low        0.02102
    sf_198_85_high         0.0226
    sf_198_85_low         0.02689
    fs_162_m40_high       0.01762
    fs_162_m40_low         0.0125
    fs_162_85_high        0.06963
    fs_162_85_low          0.0723
    fs_198_m40_high        0.0196
    fs_198_m40_low        0.02132
    fs_198_85_high        0.04389
    fs_198_85_low          0.1204
    ---------------------------------------------------------------- headroom
    corner             out_mid_mv       xin1_mv       xin2_mv      xmir1_mv      xmir2_mv      xtail_mv     least        mV
    tt                      4.492         443.8         436.7         385.5         378.5         575.6     xmir2     378.5
    ss_cold                 4.082         538.8         564.4         457.6         482.9         296.6     xtail     296.6
    ff_hot                   6.06         360.1         323.8         325.9         290.2         828.5     xmir2     290.2
    ss_162_m40_high         4.082         538.8         564.4         457.6         482.9         296.6     xtail     296.6
    ss_162_m40_low          3.646         535.7           558         468.1           490         268.5     xtail     268.5
    ss_162_85_high          4.271         374.9         353.7         350.5         329.6         477.1     xmir2     329.6
    ss_162_85_low           4.049         369.8         341.7           365         337.4         436.7     xmir2     337.4
    ss_198_m40_high         5.087         664.9         672.2         463.4         470.6         522.2     xmir1     463.4
    ss_198_m40_low          4.642         661.7         666.3         473.5           478         493.8     xmir1     473.5
    ss_198_85_high          5.156         500.8           463         355.6         318.4         703.7     xmir2     318.4
    ss_198_85_low           4.939         495.6         451.4         369.8         326.2           663     xmir2     326.2
    ff_162_m40_high         3.924         402.9         435.1         415.1         446.9         461.1      xin1     402.9
    ff_162_m40_low          3.624         399.6         428.9         425.3         454.2         432.7      xin1     399.6
    ff_162_85_high          6.571         239.6         225.6           307         293.2         642.3      xin2     225.6
    ff_162_85_low           5.912         234.2         213.9         321.2         301.4         601.9      xin2     213.9
    ff_198_m40_high         4.954         529.1         543.4         420.6         434.6         686.9     xmir1     420.6
    ff_198_m40_low          4.649         525.8         537.7         430.6         442.3         658.2     xmir1     430.6
    ff_198_85_high           6.46         365.6         335.1         311.9         281.9         869.3     xmir2     281.9
    ff_198_85_low            6.06         360.1         323.8         325.9         290.2         828.5     xmir2     290.2
    sf_162_m40_high         3.854         639.9         673.3         405.3         438.2         247.4     xtail     247.4
    sf_162_m40_low          3.551         637.4         667.8         415.6         445.5         219.8     xtail     219.8
    sf_162_85_high          4.949         477.2         464.9         297.4         285.3         428.9     xmir2     285.3
    sf_162_85_low           4.634         472.4         453.7         311.8         293.4         389.6     xmir2     293.4
    sf_198_m40_high          4.85         766.3         781.1         411.1         425.7         472.9     xmir1     411.1
    sf_198_m40_low          4.535         763.6         775.9         421.2         433.3           445     xmir1     421.2
    sf_198_85_high          5.832         603.2         574.2         302.5         273.9         655.5     xmir2     273.9
    sf_198_85_low           5.522         598.3         563.3         316.6         282.1         615.8     xmir2     282.1
    fs_162_m40_high         4.163         295.6         320.3         467.4         491.7         514.7      xin1     295.6
    fs_162_m40_low          3.734         291.9         313.4         477.8         498.9         485.5      xin1     291.9
    fs_162_85_high          10.47         131.9           108         360.4         337.1         693.3      xin2     108.0
    fs_162_85_low           8.745         126.2         95.54         374.7           345         651.5      xin2      95.5
    fs_198_m40_high         5.206         421.7         428.6         472.8         479.7         740.6      xin1     421.7
    fs_198_m40_low          4.771         417.9         422.2         482.9         487.2         711.1      xin1     417.9
    fs_198_85_high          7.252         257.2         217.2         365.3         325.9         921.2      xin2     217.2
    fs_198_85_low           6.574         251.5         205.3         379.3           334         879.2      xin2     205.3
    ---------------------------------------------------------------- noise
    corner               g_mic_fs   r_bias_gohm  r_input_gohm  vn_transistors_uv         vn_uv
    tt                      15.09         19.25         166.4         6.391         6.448
    ss_cold                 2.002         9.696         75.02         5.911          5.97
    ff_hot                   6146         13.18         25.28          6.74         12.46
    ss_162_m40_high         2.002         9.696         75.02         5.911          5.97
    ss_162_m40_low          2.002         8.595         65.34         5.147         5.244
    ss_162_85_high           5898         17.57          30.4         7.477         12.68
    ss_162_85_low            5911         15.82         28.24         6.567         12.18
    ss_198_m40_high         2.002         9.322         71.55         5.814         5.877
    ss_198_m40_low          2.002          8.28         62.51         5.098           5.2
    ss_198_85_high           5847         17.19         29.92         7.411          12.6
    ss_198_85_low            5856         15.48         27.81         6.542         12.13
    ff_162_m40_high         2.007         10.11         84.17         6.008         6.065
    ff_162_m40_low          2.007         8.624         69.91         5.268          5.37
    ff_162_85_high           6705         15.18         27.67         7.686         13.35
    ff_162_85_low            6731          13.5         25.67         6.792          12.9
    ff_198_m40_high         2.002         9.604         79.12         5.919         5.981
    ff_198_m40_low          2.002          8.22         66.06         5.223         5.332
    ff_198_85_high           6133         14.82         27.24         7.607         12.92
    ff_198_85_low            6146         13.18         25.28          6.74         12.46
    sf_162_m40_high         2.029         7.436         57.23         5.965         6.039
    sf_162_m40_low          2.031         6.429         48.65         5.182         5.306
    sf_162_85_high           7653         15.03         26.57          7.48         13.86
    sf_162_85_low            7669         13.32          24.8         6.559         13.43
    sf_198_m40_high         2.003          7.08         54.06         5.852         5.931
    sf_198_m40_low          2.003         6.139         46.15         5.122         5.254
    sf_198_85_high           5996         14.66         26.18         7.391          12.7
    sf_198_85_low            6004            13         24.42         6.511         12.23
    fs_162_m40_high         2.002         13.79         119.7         6.009         6.053
    fs_162_m40_low          2.002         12.05         101.2         5.288         5.367
    fs_162_85_high           7549         17.99         31.39         8.258         14.21
    fs_162_85_low            7667         16.24         29.19         7.551         13.92
    fs_198_m40_high         2.002         13.22         113.3         5.941         5.988
    fs_198_m40_low          2.002         11.58         96.29         5.264         5.346
    fs_198_85_high           7369         17.63         30.91         7.693         13.78
    fs_198_85_low            7399         15.92         28.77         6.863         13.38
    ---------------------------------------------------------------- startup
    corner            t_settle_ms
    tt                      0.908
    ss_cold                 1.334
    ff_hot                  0.548
    ss_162_m40_high         1.334
    ss_162_m40_low          1.056
    ss_162_85_high          0.772
    ss_162_85_low           0.616
    ss_198_m40_high         1.292
    ss_198_m40_low          1.052
    ss_198_85_high          0.748
    ss_198_85_low           0.594
    ff_162_m40_high         1.236
    ff_162_m40_low           0.99
    ff_162_85_high          0.676
    ff_162_85_low           0.542
    ff_198_m40_high         1.258
    ff_198_m40_low          1.004
    ff_198_85_high          0.674
    ff_198_85_low           0.548
    sf_162_m40_high         1.356
    sf_162_m40_low           1.09
    sf_162_85_high          0.778
    sf_162_85_low           0.632
    sf_198_m40_high         1.334
    sf_198_m40_low           1.08
    sf_198_85_high           0.77
    sf_198_85_low           0.618
    fs_162_m40_high         1.376
    fs_162_m40_low           1.09
    fs_162_85_high          0.652
    fs_162_85_low           0.522
    fs_198_m40_high         1.232
    fs_198_m40_low          0.978
    fs_198_85_high          0.648
    fs_198_85_low           0.528
    ---------------------------------------------------------------- startup_filters
    corner            t_settle_ms
    tt                      0.908
    ss_cold                 1.334
    ff_hot                  0.548
    ss_162_m40_high         1.334
    ss_162_m40_low          1.056
    ss_162_85_high          0.772
    ss_162_85_low           0.616
    ss_198_m40_high         1.292
    ss_198_m40_low          1.052
    ss_198_85_high          0.748
    ss_198_85_low           0.594
    ff_162_m40_high         1.236
    ff_162_m40_low           0.99
    ff_162_85_high          0.676
    ff_162_85_low           0.542
    ff_198_m40_high         1.258
    ff_198_m40_low          1.004
    ff_198_85_high          0.674
    ff_198_85_low           0.548
    sf_162_m40_high         1.356
    sf_162_m40_low           1.09
    sf_162_85_high          0.778
    sf_162_85_low           0.632
    sf_198_m40_high         1.334
    sf_198_m40_low           1.08
    sf_198_85_high           0.77
    sf_198_85_low           0.618
    fs_162_m40_high         1.376
    fs_162_m40_low           1.09
    fs_162_85_high          0.652
    fs_162_85_low           0.522
    fs_198_m40_high         1.232
    fs_198_m40_low          0.978
    fs_198_85_high          0.648
    fs_198_85_low           0.528
    ---------------------------------------------------------------- stress_bias
    corner             out_mid_mv      shift_mv
    tt                      4.491         4.188
    ss_cold                 4.087         2.081
    ff_hot                  6.046         2.823
    ss_162_m40_high         4.087         2.081
    ss_162_m40_low           3.65          1.84
    ss_162_85_high          4.271         3.788
    ss_162_85_low           4.048           3.4
    ss_198_m40_high         5.092         1.999
    ss_198_m40_low          4.646         1.771
    ss_198_85_high          5.157         3.705
    ss_198_85_low           4.939         3.327
    ff_162_m40_high         3.913         2.173
    ff_162_m40_low          3.614         1.847
    ff_162_85_high          6.541         3.263
    ff_162_85_low           5.884         2.892
    ff_198_m40_high         4.942         2.063
    ff_198_m40_low          4.638          1.76
    ff_198_85_high          6.446         3.183
    ff_198_85_low           6.046         2.823
    sf_162_m40_high         3.881         1.588
    sf_162_m40_low           3.57         1.369
    sf_162_85_high          4.963         3.229
    sf_162_85_low           4.645         2.854
    sf_198_m40_high         4.876         1.511
    sf_198_m40_low          4.556         1.307
    sf_198_85_high          5.846         3.146
    sf_198_85_low           5.534         2.783
    fs_162_m40_high         4.128          2.99
    fs_162_m40_low          3.704         2.602
    fs_162_85_high          10.27         3.881
    fs_162_85_low           8.521         3.495
    fs_198_m40_high          5.17         2.863
    fs_198_m40_low          4.741         2.498
    fs_198_85_high          7.203           3.8
    fs_198_85_low           6.527         3.424
    ---------------------------------------------------------------- stress_vref
    corner             out_mid_mv      shift_mv
    tt                       4.52         3.247
    ss_cold                 4.109         1.604
    ff_hot                  6.059         0.591
    ss_162_m40_high         4.109         1.604
    ss_162_m40_low           3.67         1.418
    ss_162_85_high          4.282         0.708
    ss_162_85_low           4.058         0.659
    ss_198_m40_high         5.113         1.538
    ss_198_m40_low          4.665         1.363
    ss_198_85_high          5.168         0.697
    ss_198_85_low           4.948          0.65
    ff_162_m40_high         3.939         1.767
    ff_162_m40_low          3.636         1.501
    ff_162_85_high          6.571         0.645
    ff_162_85_low           5.906           0.6
    ff_198_m40_high         4.966         1.674
    ff_198_m40_low          4.659         1.428
    ff_198_85_high          6.461         0.636
    ff_198_85_low           6.059         0.591
    sf_162_m40_high         3.899         1.256
    sf_162_m40_low          3.584         1.082
    sf_162_85_high          4.971         0.621
    sf_162_85_low           4.652         0.581
    sf_198_m40_high         4.893         1.193
    sf_198_m40_low          4.571         1.031
    sf_198_85_high          5.855         0.612
    sf_198_85_low           5.542         0.572
    fs_162_m40_high         4.162         2.378
    fs_162_m40_low          3.735         2.071
    fs_162_85_high          10.27          0.73
    fs_162_85_low           8.506          0.68
    fs_198_m40_high         5.203         2.274
    fs_198_m40_low           4.77         1.986
    fs_198_85_high          7.236         0.719
    fs_198_85_low           6.551         0.671
