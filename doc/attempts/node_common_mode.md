# node_common_mode

This is a project item, not a signoff row. The integrator nodes should sit at vcm at every corner and code,
because the cascode levels follow the replica's outputs and every row that needs room (headroom, the common
mode pass row) is read with the nodes where they settle. On commit edd2e54 the ladder nodes x1 to x5 sit over
vcm by the amounts below (headroom deck with the node voltages printed, extracted integ3, vcm = vref = 0.9 V).

| Corner | Code 0 (mV) | Code 16 (mV) | Code 31 (mV) | Replica, codes 0 / 31 (mV) |
|---|---|---|---|---|
| tt | 48 to 72 | 23 to 48 | -9 to 19 | 60 / 4 |
| slow | 10 to 35 | -8 to 19 | -29 to 0 | 23 / -16 |
| fast | 90 to 123 | 56 to 90 | 13 to 50 | 112 / 35 |

Best so far (attempt 5, on the schematic only): -13 to +23 mV at slow, -4 to +34 mV at tt and +13 to +57 mV
at fast, with a spread over the codes of 8 to 20 mV at the replica outputs.

## What limits it

The cmfb's loop gain is low, so a few percent of error between the loads' current and M5's current moves the
nodes by tens of millivolts (60 k of degeneration in each sense pair, about 0.3 V times the relative error).
We printed the unit cell and its cmfb in the gmcell deck and found three errors.

- The steering copy MS1 had 0.93 V of vds while the cells' M3 has 0.12 to 0.15 V, so at fast code 0 MS1
  passed 0.544 of q0 and M3 0.476 of its tail. This is the part that follows the code. It is described in
  the failure note "The cmfb's steering copy passed more current than the cells' M3".
- The sense pair's node-side devices (MA1, MB1) have their drains at VDD and the vcm-side devices at q0, so
  barrier lowering gives the pair an offset that pulls the nodes 10 to 15 mV low at every corner.
- The diode MQ runs at its own Vsg (0.33 V at fast, 0.72 V at slow) while the loads have 0.2 to 0.4 V, and the
  cell tails carry 5 % less than three cmfb tails at fast (2 um fingers against 4 um). At L = 1.5 the mirror error is -10 %
  at slow, not the 1 % that the failure note "The cmfb diode's cascode is in triode at the fast corner"
  expected. Together these leave +20 to +45 mV at fast and a few millivolts below vcm at slow.

The nodes cannot simply move to vcm, though. On edd2e54 function_pass_common_mode reads -0.90 dB at slow,
incm = 0.95 V and vref = 0.85 V, and it holds only because the slow nodes sit 2 to 19 mV high and lift vcn
with them. The input cell's M1 then has just enough room. Every fix that lowers the slow nodes fails that
row.

## Attempts

Rows are from `signoff sim signoff/majlad.toml BENCHES --corner tt,slow,fast --samples 0 -j 2 --out
build/sim-NAME`, with `--schematic` where the table says so. Attempts 2 to 5 were built on commit 131bab8 and not
committed. Node figures are the ladder nodes' range over
codes 0 to 31 from the headroom deck of the same run.

| # | Change | Nodes tt / slow / fast (mV) | Other rows | Outcome | Run |
|---|---|---|---|---|---|
| 1 | MK, a copy of M5 (lvt W 20, L 0.75, gate vcc), between MS1 and the diode; the unused cmfb_dda pin vcp carries vcc; integ3 drawn with MK (commit 131bab8, integ3 signoff pass) | -21 to 20 / -34 to 4 / 0 to 51 | function_pass_common_mode -1.40 dB at slow; headroom 50.1 mV at fast; cmfb phase margin 71.3 degrees at fast; noise 348 uVrms; all the other rows of the check held; trim and thd not run | reverted (70c2bc4) | sim-check-a1 (function stability startup noise power headroom trimdac gmcell) |
| 2 | 1, with MC, ML and MQ at twice L, W/L kept, on the schematic | not probed / -17 to 19 / -1 to 43 | cmfb phase margin 35.4 degrees at fast | reverted | sim-r3 (gmcell headroom stability) |
| 3 | 1, with RA and RB halved to 30 k, on the schematic | -19 to 7 / -27 to -3 / -5 to 26 | function_pass_common_mode -1.39 dB at slow; headroom 48.0 mV at fast | reverted | sim-a3 (headroom stability function) |
| 4 | 1, with the node-side drains of the sense pairs on q1, a node held by MS3 (lvt W 40, L 0.5, gate vcn, drain VDD), so both halves of each pair see the same vds, on the schematic | -8 to 33 / -21 to 17 / 13 to 64 | function_pass_common_mode -1.04 dB at slow; headroom 51.6 mV, cmfb phase margin 71.3 degrees at fast | reverted | sim-a4 (headroom stability function) |
| 5 | 4, with the loads and the diode at 1.5 times L, W/L kept (ML W 45 k, L 2.25; MQ W 30, L 2.25), on the schematic | -4 to 34 / -13 to 23 / 13 to 57 | every row of the run that holds on edd2e54 held: function_pass_common_mode -0.87 dB at slow, headroom 51.3 mV at fast, cmfb phase margin 64.9, 71.2 and 61.2 degrees, servo 76.8 degrees at fast; rout 14.6 / 13.4 MOhm at tt, 16.9 / 13.9 at slow, 3.03 / 7.02 at fast | reverted: integ3 could not follow (see below), and noise, power, startup, trimdac, trim and thd were not run | sim-a5 (headroom stability function gmcell) |

For attempt 5 the size table took the new load and diode sizes, and the layout script took MS3 and the q1
net. Magic DRC stayed at zero errors, but the extraction shorted x3p to VSS, and the short stayed when only
the new L = 2.25 sizes were drawn. So the rows of attempt 5 hold for the schematic only, and integ3's area
grew from 20082 to 33612 um2 in the drawn version.

## Outcome

The part of the error that follows beta has its cause and a fix (MK), and the sense-pair offset and the
load mirror's length take most of what is left, so attempt 5 brings the spread over the codes (replica outputs) down
from 39 to 77 mV to 8 to 20 mV. The residual offset at fast (+13 to +57 mV) comes mainly from the
cell tails' finger width, which belongs to the tails. Attempt 5 is the candidate to land: integ3's load
and cmfb rows must first be drawn so that the extraction holds, and then the full check, trim and thd
must be run on the extraction.
