# crossings_headroom_c5

The headroom row (least vds - vdsat over the saturated devices, at least 50 mV) at the crossings ff with
res and cap high. Before: 33.0 mV at 1.98 V, -40 C (`ff_hv_cold_rchigh`) and 40.6 mV at 1.62 V, 125 C
(`ff_lv_hot_rchigh`), both on c5's steering device M3 at code 31 (make crossings on commit 140c1e4, and the
same figures on commit 425ce90 with the new bench). Best figure that kept every CI row: 35.7 and 42.2 mV
(commit c47d4de). Best figure at all: 53.1 and 63.5 mV (commit 7fbcf40), which failed the common-mode row
at slow and was reverted.

## What limits it

M3's room is cn - dn = vcc - vcn - (Vgs5 - Vgs3), so it is set by the two level stacks in tune_servo. We
printed the stacks and the cells' M3 and M5 at code 31 (operating points from the runs of commit 425ce90):

| Corner | vcc - vcn (mV) | c5 M3 vdsat (mV) | other cells' M3 vdsat (mV) | c5 M3 margin (mV) | other cells' M3 margin (mV) |
|---|---|---|---|---|---|
| ff_hv_cold_rchigh | 90.6 | 51.2 | 44.7 | 33.0 | 40.0 |
| ff_lv_hot_rchigh | 145.9 | 86.3 | 80.3 | 40.6 | 46.1 |
| ff_lv_hot_rclow | 166.3 | 93.7 | 87.1 | 50.0 | 56.1 |
| fast | 173.1 | 94.1 | 87.4 | 55.1 | 61.2 |
| tt | 137.3 | 68.5 | 61.2 | 55.6 | 62.7 |
| ss_hv_cold | 128.0 | 54.2 | 46.4 | 65.8 | 73.2 |

Two things add up. c5's devices are narrower than the other cells' (W = 1.4 um), which gives its M3 about
6 mV more vdsat, so c5 is the first to fail. But every cell's M3 misses the row at ff, cold and res high
(40 mV), so mending c5 alone cannot meet it. vcc - vcn there is 38 mV below its value at ss and the same
temperature, because the vcc copy MN5r is narrow (W = 0.6), and its threshold sits 15 mV under the wide
vcn copy's at ff but level with it at ss, and because res high cuts the bias current and so the copy's
Vov.

M3 needs about 10 mV more at ff, cold and res high (17 mV for c5 before attempt 2). At fast the cascode M5
has only 2 mV to spare (integ3's a2 M5p at code 0, 52.3 mV), so vcc must not rise there. A sweep of the vcc
copy's W and L in a kit deck of single diodes at each corner's current (build/probe/dio, not a signoff
run) found no size whose Vgs rises more at ff and -40 C than at fast: every change moved the fast corner as
much or more, because its Vov there is 2.5 times larger. So the room has to come from vcn, which sits with
57 mV or more to spare above the input devices at ff but has only a few millivolts at slow, where the input
cell's M1 sets the common-mode row at incm 0.95 V and vref 0.85 V.

## Attempts

Every figure below is the headroom bench, from
`signoff sim signoff/majlad.toml headroom --corner tt,slow,fast --samples 0 -j 2` and
`signoff sim crossings/crossings.toml headroom --corner CROSSINGS --samples 0 -j 2` (CROSSINGS is the
comma-separated list of the seven crossings), on the commit named or on the working tree one change after it.

| # | Change | Measured on | tt | slow | fast | ff_hv_cold_rchigh | ff_lv_hot_rchigh | Outcome |
|---|---|---|---|---|---|---|---|---|
| - | before (servo source at W/L 16) | 9886759 | 55.7 | 59.8 | 52.3 | 33.0 | 41.1 | |
| 1 | vcn copy MN3r in five fingers of 0.6 um, so vcn follows the same narrow-width threshold as the vcc copy | 9886759 + MN3r nf = 5 | 58.0 | 61.0 | 52.3 | 37.7 | 43.9 | +4.7 and +2.8 mV, missed |
| 2 | attempt 1 and c5 at 3 k_c5 with an Rs scale of 4.85 (was 1.92 and 2.82), so its devices are 2.2 um wide | 3d1af77 | 60.9 | 64.1 | 52.3 | 40.4 | 45.0 | c5 now at the other cells' level, missed |
| 3a | attempt 2 and MN3r at W = 3.6 (six fingers) | 3d1af77 + MN3r W = 3.6 | 70.0 | 63.3 | 52.2 | 47.3 | 55.2 | missed at ff, cold |
| 3b | attempt 2 and MN3r at W = 4.2 (seven fingers) | 7fbcf40 | 63.0 | 56.7 | 52.0 | 53.1 | 63.5 | met, but see below |

Attempt 3b meets the row at every ff crossing (ff_lv_hot_rclow 56.4 mV) and holds it at tt, slow and fast,
but vcn falls 10 to 15 mV at every corner. It costs:

- The common-mode row: function_pass_common_mode at slow, incm 0.95 V, vref 0.85 V gave -1.230 dB against
  -1.0 dB (function bench in `signoff sim signoff/majlad.toml function stability startup noise power
  headroom trimdac gmcell --corner tt,slow,fast --samples 0 -j 2 --out build/sim-check` on commit 7fbcf40;
  we stopped that run once the row had failed, before its last function runs at fast). This is the same hazard as in the note "Cascode levels did not follow the
  integrator nodes over the codes".
- The replica's input device at ss, 125 C, vcm 0.85 V, code 31: 33.4 mV (was 53.8), at a crossing that
  already misses the row on the replica's tail.

So 3b was reverted (commit 88f8018), and so was attempt 1's finger split (commit c47d4de), which also
lowered vcn at slow by about a millivolt. Attempt 2 is kept: c5's Gm error against k_c5 Gm_u is +0.24 %,
+6.38 % and -4.32 % at tt, slow and fast (gmcell bench, `signoff sim signoff/majlad.toml gmcell --corner
tt,slow,fast --samples 0 -j 2`, working tree of commit 3d1af77), against +0.3, +6.3 and -4.8 % before (as given in the note "Cascode levels did not follow the integrator
nodes over the codes", not rerun here),
and c5's input device gains 23 mV at ss, 125 C, vcm 0.85 V. With attempt 2 alone the row is 35.7 and
42.2 mV at the two crossings (commit c47d4de). On that commit the full check (the command above, with
`--out build/sim-check`) met every row that was met before, with the common-mode row at -0.896 dB at slow,
incm 0.95 V, vref 0.85 V. The trim and thd benches, run at tt only on commit 355fcde (the same circuit) with
`signoff sim signoff/majlad.toml trim thd --corner tt --samples 0 -j 2`, met their rows: fscale_trimmed
0.216 %, stopband 52.2 dB, thd -50.0 dBc. They were not run at slow and fast.

## What would meet it

vcn has to fall at ff by about 15 mV and not at ss, or vcc - vcn has to lose its dependence on res and the
narrow device's threshold. A vcn copy whose threshold skews between ff and ss like a minimum-length device
(in the diode sweep, W = 0.9 and L = 0.15 sits 12 mV higher at ff, -40 C and 67 mV higher at ss) could be
scaled for that, but it was not tried on the filter. The other lever, a cascode M5 with more room at fast,
is in gm_cell, which another worker owns.
