Crossings
=========

The sign-off corners pair the slow process with the cold, low supply and high passives, and the fast process
with the hot, high supply and low passives. The specification's ranges also allow the crossings below, where
a threshold and a resistor or a supply and a temperature pull the other way. ``make crossings`` runs each
block's shortest bench once at each of them, from ``crossings/crossings.toml``, which includes the project's
configuration and adds these corners. CI runs only ``signoff/*.toml``, so the crossings never gate a landing.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - res and cap
     - vcm
   * - ss_hv_cold
     - ss
     - 1.98 V
     - -40 C
     - typical
     - 0.9 V
   * - ff_lv_hot_rclow
     - ff
     - 1.62 V
     - 125 C
     - low
     - 0.9 V
   * - ss_lv_hot_rclow_vcm085
     - ss
     - 1.62 V
     - 125 C
     - low
     - 0.85 V
   * - ss_hv_hot_rclow_vcm085
     - ss
     - 1.98 V
     - 125 C
     - low
     - 0.85 V
   * - ss_lv_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
     - 0.9 V
   * - ff_hv_cold_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high
     - 0.9 V
   * - ff_lv_hot_rchigh
     - ff
     - 1.62 V
     - 125 C
     - high
     - 0.9 V

The benches are function, startup, stability, headroom, gmcell, bias_core, trim_dac and buffer, at code 16
and without mismatch samples. The function bench also runs at the four ends of the input and vcm common-mode
ranges. Every row of these benches is judged at every crossing, including ``gmcell_unit_gm``, which the
project judges at tt only, because the untrimmed Gm follows R_ref over the corners. Its misses below are
expected and are not findings. The tables are printed by ``doc/crossings_table.py`` from the logs of
``make crossings``, and a missed row is marked in bold.

First run, before the core was drawn
------------------------------------

``make crossings JOBS=2`` on commit 497bfb0 (schematic netlists, after the gm_cell, cascode-level and cmfb
diode changes). The function, stability, start-up, bias core, trim DAC and buffer rows hold at every
crossing, and so do the common-mode rows, which an earlier run before the gm_cell change (commit 2397c42,
log not kept) missed at every crossing with -2.3 to -3.9 dB. The headroom row is missed at every crossing.
The least margin is the replica's tail (``xservo.xr1.xmt2`` and ``xr4.xmt2``, 29 to 34 mV) at ss, 125 C,
res low, vcm 0.85 V, and the c5 cell's steering device (35 to 45 mV) at the others. The gm_cell rows are
missed as at the sign-off corners, and the HD3 rows are worst at the slow, cold crossings.

.. list-table::
   :header-rows: 1

   * - row
     - ss_hv_cold
     - ff_lv_hot_rclow
     - ss_lv_hot_rclow_vcm085
     - ss_hv_hot_rclow_vcm085
     - ss_lv_cold_rclow
     - ff_hv_cold_rchigh
     - ff_lv_hot_rchigh
   * - function_pass_typical
     - -0.3327
     - -0.1965
     - -0.4013
     - -0.3108
     - -0.2847
     - -0.3613
     - -0.3741
   * - function_stop_typical
     - 55.63
     - 53.18
     - 55.6
     - 55.22
     - 45.47
     - 63.77
     - 60.74
   * - function_pass
     - -0.3327
     - -0.1965
     - -0.4013
     - -0.3108
     - -0.2847
     - -0.3613
     - -0.3741
   * - function_stop
     - 55.63
     - 53.18
     - 55.6
     - 55.22
     - 45.47
     - 63.77
     - 60.74
   * - cmfb_stability
     - 76.97
     - 74.42
     - 74.43
     - 74.44
     - 75
     - 77.47
     - 77.29
   * - servo_stability
     - 68.5
     - 57.08
     - 60.14
     - 57.21
     - 70.68
     - 65.54
     - 60.15
   * - startup
     - 30.51
     - 24.12
     - 24.44
     - 24.03
     - 31.31
     - 30.89
     - 25.86
   * - startup_late_vcm
     - 30.51
     - 24.12
     - 24.44
     - 24.03
     - 31.31
     - 30.89
     - 25.86
   * - startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_forced
     - 10.61
     - 6.804
     - 7.001
     - 7.039
     - 9.061
     - 12.36
     - 9.452
   * - gmcell_unit_gm
     - **43.07 missed**
     - **45 missed**
     - **45.8 missed**
     - **45.77 missed**
     - **50.88 missed**
     - **36.72 missed**
     - **33.69 missed**
   * - gmcell_degeneration
     - 0.9459
     - 0.9455
     - 0.9436
     - 0.9693
     - 0.9225
     - 0.9208
     - 0.9198
   * - gmcell_coefficients
     - **2.857 missed**
     - **1.241 missed**
     - **1.081 missed**
     - **1.091 missed**
     - **2.723 missed**
     - **3.141 missed**
     - **1.51 missed**
   * - gmcell_rout_code0
     - **13.64 missed**
     - **2.869 missed**
     - **6.868 missed**
     - **5.164 missed**
     - **10.34 missed**
     - **14.45 missed**
     - **4.56 missed**
   * - gmcell_rout_code31
     - **14.23 missed**
     - **4.122 missed**
     - **7.344 missed**
     - **8.169 missed**
     - **9.804 missed**
     - **15.19 missed**
     - **7.181 missed**
   * - gmcell_hd3_240
     - **-35.64 missed**
     - **-44.34 missed**
     - **-44.1 missed**
     - **-44.87 missed**
     - **-36.01 missed**
     - **-34.06 missed**
     - **-42.3 missed**
   * - gmcell_hd3_280
     - **-32.53 missed**
     - **-41.47 missed**
     - **-41.21 missed**
     - **-42 missed**
     - **-32.92 missed**
     - **-30.94 missed**
     - **-39.41 missed**
   * - headroom
     - **45.5 missed**
     - **44.95 missed**
     - **29.38 missed**
     - **29.19 missed**
     - **35.32 missed**
     - **44.7 missed**
     - **43.28 missed**
   * - bias_core_forced
     - 0.3975
     - 0.5067
     - 0.5395
     - 0.3708
     - 0.5051
     - 0.3311
     - 0.5857
   * - bias_core_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_dac_float
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - trim_dac_step
     - 1.915
     - 1.916
     - 1.916
     - 1.916
     - 1.915
     - 1.916
     - 1.916
   * - buffer_bandwidth
     - 67.43
     - 68.3
     - 71.64
     - 73.32
     - 76.73
     - 54.96
     - 50.87
   * - buffer_hd3
     - -80.42
     - -78.29
     - -67.04
     - -66.77
     - -76.48
     - -91.8
     - -87.24
   * - function_pass_common_mode
     - -0.5338
     - -0.3405
     - -0.5695
     - -0.4243
     - -0.6535
     - -0.4411
     - -0.4853
   * - function_stop_common_mode
     - 55.53
     - 53
     - 55.3
     - 55.13
     - 45.2
     - 63.62
     - 60.7

Second run, integ3 extracted
----------------------------

``make crossings JOBS=8`` on commit 140c1e4, with integ3 extracted in every whole-filter bench and the
cascode levels that follow the replica's output common mode. The function, common-mode, stability,
start-up, bias core, trim DAC and buffer rows hold at every crossing. The least stopband at 2 MHz is
45.5 dB at ss, 1.62 V, -40 C, res and cap low, where the three sign-off corners give 53 dB or more, and the
least pass gain over the common-mode ends is -0.69 dB at the same crossing.

The headroom row now holds at the two cold ss crossings but is still missed at five others. These are
listed in ``signoff/pending``:

.. list-table::
   :header-rows: 1

   * - crossing
     - least margin
     - device, code
   * - ss_lv_hot_rclow_vcm085
     - 29.6 mV
     - replica tail ``xservo.xr2.xmt2``, code 0
   * - ss_hv_hot_rclow_vcm085
     - 29.6 mV
     - replica tail ``xservo.xr2.xmt2``, code 0
   * - ff_hv_cold_rchigh
     - 33.0 mV
     - c5 steering device ``xsum.xc5.xm3p``, code 31
   * - ff_lv_hot_rchigh
     - 40.6 mV
     - c5 steering device ``xsum.xc5.xm3n``, code 31
   * - ff_lv_hot_rclow
     - 49.2 mV
     - servo vcc source ``xservo.xmpcc``, code 0

By estimate, the replica's tails are the first to lose room at vcm 0.85 V because one side of each replica
input sits V_R/2 (about 40 mV) below vcm, where the ladder's inputs sit at it. The c5 steering device is
short only where the transistors are fast and the resistors high. Neither cause has been isolated by
simulation yet.

.. list-table::
   :header-rows: 1

   * - row
     - ss_hv_cold
     - ff_lv_hot_rclow
     - ss_lv_hot_rclow_vcm085
     - ss_hv_hot_rclow_vcm085
     - ss_lv_cold_rclow
     - ff_hv_cold_rchigh
     - ff_lv_hot_rchigh
   * - function_pass_typical
     - -0.3409
     - -0.2101
     - -0.4143
     - -0.3216
     - -0.2836
     - -0.3866
     - -0.3988
   * - function_stop_typical
     - 56.28
     - 53.24
     - 58.57
     - 58.15
     - 45.48
     - 64.92
     - 61.23
   * - function_pass
     - -0.3409
     - -0.2101
     - -0.4143
     - -0.3216
     - -0.2836
     - -0.3866
     - -0.3988
   * - function_stop
     - 56.28
     - 53.24
     - 58.57
     - 58.15
     - 45.48
     - 64.92
     - 61.23
   * - cmfb_stability
     - 77.47
     - 72.41
     - 77.18
     - 73.6
     - 75.67
     - 77.05
     - 75.65
   * - servo_stability
     - 87.9
     - 78.67
     - 78.63
     - 79.22
     - 84.42
     - 87.97
     - 80.8
   * - startup
     - 32.4
     - 25.75
     - 25.99
     - 25.61
     - 33.09
     - 32.82
     - 28.12
   * - startup_late_vcm
     - 32.4
     - 25.75
     - 25.99
     - 25.61
     - 33.09
     - 32.82
     - 28.12
   * - startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_forced
     - 12.37
     - 8.49
     - 8.391
     - 8.92
     - 9.36
     - 15.1
     - 11.78
   * - gmcell_unit_gm
     - **43.07 missed**
     - **45 missed**
     - **45.75 missed**
     - **45.78 missed**
     - **50.88 missed**
     - **36.73 missed**
     - **33.69 missed**
   * - gmcell_degeneration
     - 0.946
     - 0.9456
     - 0.9421
     - 0.9694
     - 0.9222
     - 0.9209
     - 0.92
   * - gmcell_coefficients
     - **2.868 missed**
     - **1.241 missed**
     - **1.069 missed**
     - **1.096 missed**
     - **2.736 missed**
     - **3.132 missed**
     - **1.51 missed**
   * - gmcell_rout_code0
     - **14.77 missed**
     - **1.588 missed**
     - **4.86 missed**
     - **2.084 missed**
     - **12.43 missed**
     - **11.3 missed**
     - **2.353 missed**
   * - gmcell_rout_code31
     - **14.89 missed**
     - **5.11 missed**
     - **8.283 missed**
     - **10.14 missed**
     - **10.39 missed**
     - **14.12 missed**
     - **8.333 missed**
   * - gmcell_hd3_240
     - **-35.69 missed**
     - **-44.37 missed**
     - **-43.85 missed**
     - **-44.92 missed**
     - **-36.04 missed**
     - **-34.12 missed**
     - **-42.36 missed**
   * - gmcell_hd3_280
     - **-32.58 missed**
     - **-41.5 missed**
     - **-40.96 missed**
     - **-42.05 missed**
     - **-32.94 missed**
     - **-31 missed**
     - **-39.47 missed**
   * - headroom
     - 65.8
     - **49.19 missed**
     - **29.55 missed**
     - **29.61 missed**
     - 67.35
     - **32.95 missed**
     - **40.58 missed**
   * - bias_core_forced
     - 0.3975
     - 0.5067
     - 0.5395
     - 0.3708
     - 0.5051
     - 0.3311
     - 0.5857
   * - bias_core_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_dac_float
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - trim_dac_step
     - 1.915
     - 1.916
     - 1.916
     - 1.916
     - 1.915
     - 1.916
     - 1.916
   * - buffer_bandwidth
     - 67.43
     - 68.3
     - 71.64
     - 73.32
     - 76.73
     - 54.96
     - 50.87
   * - buffer_hd3
     - -80.42
     - -78.29
     - -67.04
     - -66.77
     - -76.48
     - -91.8
     - -87.24
   * - function_pass_common_mode
     - -0.5135
     - -0.3388
     - -0.6285
     - -0.4305
     - -0.6932
     - -0.427
     - -0.4841
   * - function_stop_common_mode
     - 56.07
     - 53
     - 56.84
     - 57.09
     - 45.33
     - 64.55
     - 61.09

Headroom after the level changes
--------------------------------

The headroom bench now reads integ3's own drawn devices from the extraction, through an operating-point
dump of every MOS (``benches/headroom_post.py``), where it read their twins in integ2 and integ4 before.
We reran its row at every crossing after each change, with ``signoff sim crossings/crossings.toml headroom
--corner NAME --samples 0 -j 2``, and at the sign-off corners with ``signoff sim signoff/majlad.toml
headroom``. The other benches were not rerun at the crossings. Figures are in mV, and a missed row is in
bold.

.. list-table::
   :header-rows: 1

   * - corner
     - 425ce90 (before)
     - 9886759 (servo sources at W/L 16)
     - 3d1af77 (c5 at 3 k, vcn copy in fingers)
     - 7fbcf40 (vcn copy at W = 4.2, reverted)
     - c47d4de (kept)
   * - tt
     - 55.6
     - 55.7
     - 60.9
     - 63.0
     - 58.6
   * - slow
     - 60.0
     - 59.8
     - 64.1
     - 56.7
     - 62.8
   * - fast
     - 54.7
     - 52.3
     - 52.3
     - 52.0
     - 52.3
   * - ss_hv_cold
     - 65.8
     - 65.8
     - 69.7
     - 67.7
     - 68.9
   * - ff_lv_hot_rclow
     - **49.2**
     - 51.2
     - 53.8
     - 56.4
     - 51.5
   * - ss_lv_hot_rclow_vcm085
     - **29.6**
     - **29.6**
     - **29.6**
     - **29.2**
     - **29.6**
   * - ss_hv_hot_rclow_vcm085
     - **29.6**
     - **29.6**
     - **29.7**
     - **29.3**
     - **29.6**
   * - ss_lv_cold_rclow
     - 67.4
     - 67.2
     - 70.8
     - 58.6
     - 70.4
   * - ff_hv_cold_rchigh
     - **33.0**
     - **33.0**
     - **40.4**
     - 53.1
     - **35.7**
   * - ff_lv_hot_rchigh
     - **40.6**
     - **41.1**
     - **45.0**
     - 63.5
     - **42.2**

The vcn copy at W = 4.2 met the row at every ff crossing but cost the common-mode row at slow, so it was
reverted. On commit c47d4de the least margins are the replica's tail at the two hot vcm 0.85 V crossings
(29.6 mV, code 0), the steering device M3 of c5 and of the replica at ff with res high (35.7 and 42.2 mV,
code 31) and integ3's a2 cascode M5p at fast (52.3 mV, code 0, a drawn device). Behind the replica's tail
at ss, 125 C, vcm 0.85 V the buffer's source devices have 36.8 mV (``xbuf.xmsn``, 1.62 V) and 42.6 mV
(``xbuf.xmsp``, 1.98 V) at code 31, so both crossings have a second miss. Each change and its figures are in the attempts records on the three crossing rows.

Run after the level and c5 changes
----------------------------------

``make crossings JOBS=4`` on commit d8323b8, with the servo's level sources at W = 32, c5 at three times
its k and the headroom bench reading integ3's own drawn devices. The function, common-mode, stability,
start-up, bias core, trim DAC and buffer rows still hold at every crossing, and the gm_cell's own rows
miss as they do at the sign-off corners. The least stopband at 2 MHz is 45.3 dB at ss, 1.62 V, -40 C, res
and cap low. The headroom row holds at three crossings, one more than in the second run above (the servo's
vcc source at ff, 1.62 V, 125 C, res low now has 51.5 mV), and is missed at four:

.. list-table::
   :header-rows: 1

   * - crossing
     - least margin
     - device, code
   * - ss_lv_hot_rclow_vcm085
     - 29.6 mV
     - replica tail, code 0
   * - ss_hv_hot_rclow_vcm085
     - 29.6 mV
     - replica tail, code 0
   * - ff_hv_cold_rchigh
     - 35.7 mV
     - steering device M3 outside integ3 (integ3's own a3 M3: 39.2 mV), code 31
   * - ff_lv_hot_rchigh
     - 42.2 mV
     - steering device M3 outside integ3 (integ3's own a3 M3: 45.9 mV), code 31

Every row at every crossing:

.. list-table::
   :header-rows: 1

   * - row
     - ss_hv_cold
     - ff_lv_hot_rclow
     - ss_lv_hot_rclow_vcm085
     - ss_hv_hot_rclow_vcm085
     - ss_lv_cold_rclow
     - ff_hv_cold_rchigh
     - ff_lv_hot_rchigh
   * - function_pass_typical
     - -0.343
     - -0.2167
     - -0.4165
     - -0.3253
     - -0.2845
     - -0.3895
     - -0.4042
   * - function_stop_typical
     - 56.06
     - 53.38
     - 62.42
     - 60.76
     - 45.33
     - 64.75
     - 61.03
   * - function_pass
     - -0.343
     - -0.2167
     - -0.4165
     - -0.3253
     - -0.2845
     - -0.3895
     - -0.4042
   * - function_stop
     - 56.06
     - 53.38
     - 62.42
     - 60.76
     - 45.33
     - 64.75
     - 61.03
   * - cmfb_stability
     - 77.47
     - 72.44
     - 77.2
     - 73.66
     - 75.67
     - 76.99
     - 75.61
   * - servo_stability
     - 87.87
     - 78.65
     - 78.59
     - 79.18
     - 84.41
     - 87.94
     - 80.78
   * - startup
     - 32.35
     - 25.76
     - 25.96
     - 25.59
     - 33.06
     - 32.82
     - 28.08
   * - startup_late_vcm
     - 32.35
     - 25.76
     - 25.96
     - 25.59
     - 33.06
     - 32.82
     - 28.08
   * - startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_forced
     - 12.37
     - 8.456
     - 8.29
     - 8.849
     - 9.485
     - 15.1
     - 11.69
   * - gmcell_unit_gm
     - **43.07 missed**
     - **45 missed**
     - **45.76 missed**
     - **45.78 missed**
     - **50.88 missed**
     - **36.73 missed**
     - **33.69 missed**
   * - gmcell_degeneration
     - 0.946
     - 0.9457
     - 0.9423
     - 0.9696
     - 0.9222
     - 0.9209
     - 0.9201
   * - gmcell_coefficients
     - **2.869 missed**
     - **1.243 missed**
     - **1.071 missed**
     - **1.098 missed**
     - **2.736 missed**
     - **3.133 missed**
     - **1.512 missed**
   * - gmcell_rout_code0
     - **14.76 missed**
     - **1.494 missed**
     - **4.703 missed**
     - **1.997 missed**
     - **12.42 missed**
     - **11.3 missed**
     - **2.248 missed**
   * - gmcell_rout_code31
     - **14.89 missed**
     - **5.071 missed**
     - **8.253 missed**
     - **10 missed**
     - **10.39 missed**
     - **14.12 missed**
     - **8.28 missed**
   * - gmcell_hd3_240
     - **-35.69 missed**
     - **-44.38 missed**
     - **-43.88 missed**
     - **-44.95 missed**
     - **-36.04 missed**
     - **-34.12 missed**
     - **-42.36 missed**
   * - gmcell_hd3_280
     - **-32.58 missed**
     - **-41.5 missed**
     - **-40.99 missed**
     - **-42.08 missed**
     - **-32.94 missed**
     - **-31 missed**
     - **-39.47 missed**
   * - headroom
     - 68.91
     - 51.52
     - **29.57 missed**
     - **29.63 missed**
     - 70.38
     - **35.71 missed**
     - **42.21 missed**
   * - bias_core_forced
     - 0.3975
     - 0.5067
     - 0.5395
     - 0.3708
     - 0.5051
     - 0.3311
     - 0.5857
   * - bias_core_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_dac_float
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - trim_dac_step
     - 1.915
     - 1.916
     - 1.916
     - 1.916
     - 1.915
     - 1.916
     - 1.916
   * - buffer_bandwidth
     - 67.43
     - 68.3
     - 71.64
     - 73.32
     - 76.73
     - 54.96
     - 50.87
   * - buffer_hd3
     - -80.42
     - -78.29
     - -67.04
     - -66.77
     - -76.48
     - -91.8
     - -87.24
   * - function_pass_common_mode
     - -0.5091
     - -0.342
     - -0.6246
     - -0.4298
     - -0.6883
     - -0.4301
     - -0.4864
   * - function_stop_common_mode
     - 55.72
     - 53.06
     - 58.06
     - 57.88
     - 45.05
     - 64.36
     - 60.84

Run on the present cells
------------------------

``make crossings JOBS=4`` on commit 3b4b1cb, with the steering pairs at three times W and L in every cell
and integ3 redrawn for them. The function, common-mode, stability, start-up, bias core and trim DAC rows
hold at every crossing, and the gm_cell's own rows and the buffer bandwidth miss as they do at the
sign-off corners. The least stopband at 2 MHz is 51.8 dB and the least pass gain over the common-mode ends
-0.69 dB, both at ss, 1.62 V, -40 C, res and cap low. The least cmfb margin is 61.1 deg at ff, 1.62 V,
125 C, res low, and the servo's 72.2 deg at ss, 1.98 V, 125 C, res low, vcm 0.85 V. The buffer's source
devices now have 96 mV or more at the two hot vcm 0.85 V crossings. The headroom row holds at three
crossings (ff, 1.62 V, 125 C, res low by 0.1 mV) and is missed at four:

.. list-table::
   :header-rows: 1

   * - crossing
     - least margin
     - device, code
   * - ss_lv_hot_rclow_vcm085
     - 37.0 mV
     - replica input device ``xservo.xr3.xm1``, code 31
   * - ss_hv_hot_rclow_vcm085
     - 35.0 mV
     - replica input device ``xservo.xr1.xm1``, code 31
   * - ff_hv_cold_rchigh
     - 36.7 mV
     - c5 steering device ``xsum.xc5.xm3n``, code 31
   * - ff_lv_hot_rchigh
     - 41.7 mV
     - c5 steering device ``xsum.xc5.xm3p``, code 31

Every row at every crossing:

.. list-table::
   :header-rows: 1

   * - row
     - ss_hv_cold
     - ff_lv_hot_rclow
     - ss_lv_hot_rclow_vcm085
     - ss_hv_hot_rclow_vcm085
     - ss_lv_cold_rclow
     - ff_hv_cold_rchigh
     - ff_lv_hot_rchigh
   * - function_pass_typical
     - -0.3639
     - -0.2034
     - -0.2314
     - -0.2075
     - -0.2833
     - -0.4411
     - -0.4059
   * - function_stop_typical
     - 54.83
     - 52.82
     - 56.37
     - 56.11
     - 51.75
     - 62.04
     - 59.94
   * - function_pass
     - -0.3639
     - -0.2034
     - -0.2314
     - -0.2075
     - -0.2833
     - -0.4411
     - -0.4059
   * - function_stop
     - 54.83
     - 52.82
     - 56.37
     - 56.11
     - 51.75
     - 62.04
     - 59.94
   * - cmfb_stability
     - 70.84
     - 61.12
     - 63.31
     - 63.31
     - 68.14
     - 70.7
     - 66.04
   * - servo_stability
     - 75.05
     - 73.44
     - 74.21
     - 72.2
     - 75.81
     - 75.8
     - 75.04
   * - startup
     - 46.36
     - 28.13
     - 29.36
     - 25.54
     - 47.89
     - 52.68
     - 38.48
   * - startup_late_vcm
     - 40.88
     - 27.9
     - 27.63
     - 25.54
     - 45.77
     - 46.99
     - 33.38
   * - startup_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - startup_forced
     - 24.82
     - 19.71
     - 20.07
     - 18.91
     - 22.44
     - 30
     - 26.21
   * - startup_final_state
     - 2.912e-05
     - 6.705e-05
     - 0.0001467
     - 8.584e-05
     - 6.165e-05
     - 0.0001469
     - 5.246e-05
   * - stability_sign
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - gmcell_unit_gm
     - 42.8
     - **45.52 missed**
     - **46.54 missed**
     - **46.43 missed**
     - **50.62 missed**
     - **36.45 missed**
     - **33.87 missed**
   * - gmcell_degeneration
     - 0.9959
     - 0.8969
     - 0.918
     - 0.9422
     - 0.9696
     - 0.9482
     - 0.8755
   * - gmcell_coefficients
     - **3.101 missed**
     - **1.62 missed**
     - **1.517 missed**
     - **1.501 missed**
     - **2.946 missed**
     - **3.372 missed**
     - **1.96 missed**
   * - gmcell_rout_code0
     - **29.68 missed**
     - **1.775 missed**
     - **6.233 missed**
     - **4.103 missed**
     - **33.81 missed**
     - **17.24 missed**
     - **3.373 missed**
   * - gmcell_rout_code31
     - **25.36 missed**
     - **6.032 missed**
     - **19.14 missed**
     - **8.098 missed**
     - 89.87
     - **13.61 missed**
     - **11.73 missed**
   * - gmcell_hd3_240
     - **-32.97 missed**
     - **-42.35 missed**
     - **-42.96 missed**
     - **-43.65 missed**
     - **-35.86 missed**
     - **-32.32 missed**
     - **-38.36 missed**
   * - gmcell_hd3_280
     - **-30.6 missed**
     - **-39.48 missed**
     - **-40.09 missed**
     - **-40.79 missed**
     - **-32.77 missed**
     - **-29.73 missed**
     - **-35.85 missed**
   * - headroom
     - 64.23
     - 50.11
     - **36.99 missed**
     - **34.96 missed**
     - 65.66
     - **36.74 missed**
     - **41.67 missed**
   * - bias_core_forced
     - 0.5175
     - 0.6867
     - 0.7195
     - 0.5308
     - 0.6651
     - 0.4511
     - 0.7657
   * - bias_core_slow_ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim_dac_float
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - trim_dac_step
     - 1.915
     - 1.916
     - 1.915
     - 1.916
     - 1.915
     - 1.916
     - 1.916
   * - buffer_bandwidth
     - **8.996 missed**
     - **9.835 missed**
     - **10.01 missed**
     - **9.989 missed**
     - **11.68 missed**
     - **7.165 missed**
     - **6.291 missed**
   * - buffer_hd3
     - -83.12
     - -94.59
     - -74.33
     - -74.25
     - -80.35
     - -99.31
     - -101.3
   * - function_pass_common_mode
     - -0.6793
     - -0.2858
     - -0.3183
     - -0.2767
     - -0.6946
     - -0.573
     - -0.4511
   * - function_stop_common_mode
     - 54.66
     - 52.83
     - 55.82
     - 55.5
     - 51.35
     - 61.61
     - 59.8
