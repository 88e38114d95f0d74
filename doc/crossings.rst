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
