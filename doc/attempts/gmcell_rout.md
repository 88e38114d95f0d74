# gmcell_rout_code0 and gmcell_rout_code31

Both rows ask for at least 40 MOhm per side from the k = 1 gm_cell, at codes 0 and 31. The gmcell bench
drives the unit cell's held outputs differentially and reads the current. On commit edd2e54 the bench gives
the figures below (`signoff sim signoff/majlad.toml gmcell headroom --corner tt,slow,fast --samples 0 -j 2
--out build/sim-base`).

| Code | tt (MOhm) | slow (MOhm) | fast (MOhm) |
|---|---|---|---|
| 0 | 12.5 | 15.6 | 0.67 |
| 31 | 13.0 | 14.1 | 6.05 |

Best figures so far, every row aside: 23.8 / 25.3 MOhm at tt, 28.2 / 29.2 at slow and 3.6 / 10.8 at fast
(attempt 2, which breaks the headroom row). None of the attempts comes within a factor of 1.3 at tt, and
all were reverted.

## What limits it

### The bench's own artefact

The bench holds the outputs at vcm, while the filter's nodes sit above vcm (see the node common-mode record)
and the cascode levels follow the nodes. We took the node common mode from the headroom deck of the same run
(the five ladder nodes' mean, the nodes spread by 20 to 30 mV about it) and held the unit cell's outputs
there instead, in copies of the gmcell decks (build/probe, not signoff runs).

| Corner | Code | Nodes over vcm (mV) | Rout held at vcm (MOhm) | Rout held at the nodes (MOhm) |
|---|---|---|---|---|
| tt | 0 | 58.6 | 12.5 | 14.7 |
| tt | 31 | 3.5 | 13.0 | 13.1 |
| slow | 0 | 22.6 | 15.6 | 16.3 |
| slow | 31 | -14.7 | 14.1 | 13.3 |
| fast | 0 | 108 | 0.67 | 6.9 |
| fast | 31 | 33.5 | 6.05 | 8.5 |

So the 0.67 MOhm at fast code 0 is mostly the bench's. At vcm the unit cell's M5 has 65 mV of vds against 95
mV of vdsat, and it is in triode. At the node common mode it has 161 mV and a gm ro of 28. The cell itself
still gives only 7 to 16 MOhm.

### The cell

The operating points of the same decks give the two halves of the output resistance. The lower half is M5's
gm ro times what M3 presents. M3's source sees 1/gm of its twin M4, so M3 gives only about 2 to 9 times its
own ro. The upper half is MC's gm ro times ML's ro.

| Corner, code | ML gm ro | MC gm ro | M5 gm ro | M3 gm ro | Up (MOhm) | Down (MOhm) |
|---|---|---|---|---|---|---|
| tt, 0 | 35 | 91 | 61 | 23 | 34 | 15 |
| tt, 31 | 16 | 100 | 63 | 21 | 14.5 | 44 |
| fast, 0 (at the nodes) | 46 | 94 | 28 | 22 | 49 | 6.5 |

At code 0, where beta is near 0.5, the lower half limits. At code 31 the loads carry their full current with
about 90 mV of vsd to spare, their gm ro falls to 16, and the upper half limits. Both halves must reach about
80 MOhm for 40 MOhm per side, which is 2 to 12 times what they give now. The steering device M3 (L = 0.5, at
120 to 150 mV of vds) belongs to the steering pair, which this work did not change.

## Attempts

Every attempt below carries the cmfb cascode MK of the node common-mode record's first attempt, so that the
bench's outputs sit where the filter's nodes sit. Rows are from `signoff sim signoff/majlad.toml gmcell
headroom [stability] --corner tt,slow,fast --schematic --samples 0 -j 2 --out build/sim-NAME`. We give the
commit that each attempt was built on. Attempts 2 to 4 were measured on the schematic, with integ3 from its
LVS netlist, and were not committed, because they do not meet the rows.

| # | Change | Code 0 tt / slow / fast (MOhm) | Code 31 tt / slow / fast (MOhm) | Cost | Run |
|---|---|---|---|---|---|
| 1 | MK in the cmfb (commit 131bab8, layout followed) | 14.7 / 16.9 / 3.72 | 13.5 / 14.3 / 7.74 | function_pass_common_mode -1.40 dB at slow (see the node record) | sim-check-a1 |
| 2 | M5 at W/L 40 and L = 1.5 (W 60 k), MC at L = 3 (W 120 k), MK at M5's density (W 40, L 1.5), on 131bab8 | 23.8 / 28.2 / 3.60 | 25.3 / 29.2 / 10.8 | headroom 35.8 mV at fast (servo xr4's M5p, code 0) | sim-r2 |
| 3 | MC, ML and the diode MQ at twice L with W/L kept, on 131bab8 | 17.9 / 22.9 / 4.41 | 24.0 / 31.0 / 10.3 | cmfb phase margin 43.8, 56.0 and 35.4 degrees; headroom 49.4 mV at fast | sim-r3 |
| 4 | MC alone at L = 3 (W 120 k), on 131bab8 | 17.3 / 21.9 / 3.94 | 21.7 / 27.4 / 9.84 | cmfb phase margin 55.4 degrees at fast (71.3 before); headroom 49.98 mV at fast | sim-r4 |

In attempt 2 the longer M5 doubled the lower half at tt and slow. At fast its higher threshold took the room
that the level stack had left it, because the vcc copy in the servo (MN5r) still copies the L = 0.75 device.
Attempt 3 doubled the upper half, and the loads' gate area (four times as large) brought the cmfb's mirror
pole down onto its crossover. Attempt 4 kept the loads, and MC's larger source capacitance at the load node
still cost 16 degrees at fast.

## Outcome

The rows stay open. Longer devices within the stack's room give about a factor of 2 at tt and slow and almost
nothing at fast code 0, where M5 has the least room of the stack. 40 MOhm at every corner needs a gain
in each cascode rather than longer devices, for example a regulated cascode on M5 and on MC (an amplifier per
side that holds the cascode's source), or a larger resistance under M3, which is the steering pair's business.
The level stack would then also have to copy the new cascodes, and the power row has about 0.05 mW left at
fast.
