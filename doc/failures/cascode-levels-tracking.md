# Cascode levels did not follow the integrator nodes over the codes

The gm_cell stack (input M1, steering M3, cascode M5) gets its room from vcn and vcc, which the tune_servo
builds in two stacks: an lvt follower copy of the input device, a resistor drop (RA, RC) and a diode copy of
the steering or cascode device on top. Even after the first fix below, the headroom row stayed short of 50 mV
at code 31: 46.1 mV at tt and 31.3 mV at slow (c5's M3), 24.1 mV at fast (a2's M5), headroom bench, run
build/h-head/base.

## First attempt: resistor drops that grew too fast at fast

With lvt copies and RA, RC sized for tt, the input devices had 0.12 V or more to spare at fast while M5 had
13 mV (code 31) and M3 35 mV at slow. 5 uA from the constant-gm bias through a res_high_po gives a drop that
is 1.5 times the tt value at fast and 0.7 times at slow, while the room of the stack is the input device's
Vgs, which hardly moves. The steering and cascode copies became standard-Vt, RA and RC shrank to 32 and 96 um
and the 5 uA sources went to W/L 8. That left the figures above.

## Cause

We printed the n side of every gm_cell at each corner and code (build/probe, from the base run). The worst
two devices:

| Corner | Code | Device | Vgs (mV) | Vds (mV) | Vdsat (mV) | Margin (mV) | dn (mV) | cn (mV) | out (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | c5 M3n | 572 | 118 | 62 | 55.9 | 533 | 651 | 958 |
| tt | 31 | c5 M3n | 594 | 117 | 71 | 46.1 | 511 | 628 | 903 |
| slow | 0 | c5 M3n | 631 | 86 | 48 | 38.6 | 437 | 524 | 925 |
| slow | 31 | c5 M3n | 650 | 85 | 54 | 31.3 | 418 | 504 | 884 |
| fast | 0 | a2 M5n | 529 | 171 | 89 | 82.1 | 656 | 825 | 997 |
| fast | 31 | a2 M5n | 559 | 128 | 104 | 24.1 | 628 | 794 | 923 |

Three things add up:

- The integrator nodes do not sit at vcm. Their common-mode error falls as beta rises, from +58 mV at code 0
  to +3 mV at code 31 at tt, and from +105 mV to +33 mV at fast. The levels were built from vcm, so M5 lost
  70 mV of room between codes 0 and 31 at fast. The servo's replica outputs (rop, ron) carry the same error
  within a few millivolts, because the replica is made of the same gm_cell and cmfb_dda.
- M3's room, cn - dn, was 86, 121 and 167 mV at slow, tt and fast, almost all of it the RC - RA drop. M3
  needs its vdsat plus 50 mV, which is 104, 121 and 147 mV for c5, so the drop was short at slow and too
  large at fast, where M5 needed the room.
- c5's devices were 1 um wide with L grown to keep W/L. Its M3 had 10 mV more vdsat than the other cells'
  and its long, narrow input device a 36 mV lower Vgs, so c5 set the lower bounds at every corner.

With the levels referred to the replica outputs, the fast corner has only 25 mV to share among M1, M3 and
M5 of the worst cells beyond 50 mV each, so the levels must be placed within about 8 mV there.

## Fix

- The followers MN1r and MN1r2 are split in halves whose gates read rop and ron through 470 k and 1.7 pF a
  side (Rtp, Ctp, Rtn, Ctn). The levels then follow the nodes' common mode at every code. The filter keeps
  the path out of the replica's cmfb loop, because vcn also steers the replica and its cmfb. Without it that
  loop's phase margin fell from 79 to 48 degrees at fast. A single divider between rop and ron made the
  slow operating point fail to converge, so there is one filter a side.
- RA and RC are gone. vcn is a standard-Vt copy at W/L 6 (W = 3, L = 0.5) on the follower. vcc is a short
  standard-Vt copy at W/L 1.2 (W = 0.6, L = 0.5), whose Vov rises hot as its threshold falls, on a follower
  at three quarters of vcn's density (2 x W = 4). vcc - vcn is then 118, 137 and 172 mV at slow, tt and fast, and vcn
  sits 153, 171 and 194 mV over the replica outputs.
- c5 runs at twice its k (1.92 k_c5) with an Rs scale of 2.82, so its steering and cascode devices have
  L = 0.5 like the other cells'. Its tail current goes from 0.36 to 0.73 uA a side. Its Gm error against
  k_c5 Gm_u is +0.3 %, +6.3 % and -4.8 % at tt, slow and fast (gmcell bench), against +1.9, +7.7 and -2.8 %
  before, so its spread over the corners is the same.

Note that the vcc copy is only 0.3 um2, so its threshold mismatch (about 9 mV sigma by the usual area law)
moves every cell's M3 and M5 room. The headroom row is judged without mismatch.

## Attempts

| Change | tt (mV) | slow (mV) | fast (mV) | Run | Notes |
|---|---|---|---|---|---|
| First fix above | 46.1 | 31.3 | 24.1 | build/h-head/base | |
| Followers on rop and ron, MN3r W = 3.5, RA 2 um, MN5r W = 0.6, RC 12 um | 56.7 | 55.7 | 55.8 | build/h-head/h1 | replica cmfb loop 47.8 degrees at fast (that stability run was later overwritten) |
| The same with a 470 k, 3.4 pF divider filter | 56.7 | fails | 55.8 | build/h-head/stab2 | slow op did not converge at code 31 (headroom run overwritten), cmfb loops 72.2 degrees at fast |
| One filter a side | 56.7 | 55.7 | 55.8 | build/h-head/headroom, function | function_pass_common_mode -1.067 dB at slow, incm 0.95, vref 0.85 |
| MN3r W = 3, no RC, MN1r2 halves W = 4, c5 at 2 k | 55.6 | 60.0 | 55.1 | build/h-head/final/headroom | common-mode row -0.90 dB |

The common-mode row failed in the fourth attempt because vcn at slow sat 21 mV lower than before, and the
input cell, whose inputs sit 100 mV above the nodes at incm = 0.95 V and vref = 0.85 V, lost that much of
its M1 room. A flatter vcn over the corners was not found with these devices (its spread from slow to fast
stays near 40 mV), so the 14 mV that c5 gave back at fast was spent on vcn at slow.

## Output resistance

The gmcell bench holds the unit cell's outputs at vcm, while the levels now follow the nodes, which sit up
to 110 mV higher at fast code 0. In the bench M5 therefore has 110 mV less room than in the filter, and the
output resistance at fast code 0 fell from 1.41 to 0.67 MOhm, while code 31 rose from 3.24 to 6.05 MOhm (before: build/cm1 in /work/main). At tt it
is 12.5 and 13.0 MOhm at codes 0 and 31, at slow 15.6 and 14.1 MOhm (build/h-head/final/gmcell), against
40 MOhm.

We made one attempt at these rows, on copies of the final gmcell runs (build/probe/rout-tt, rout-fast and
rout-att, not signoff runs):

- With the unit cell's outputs held at the replica's output common mode instead of vcm, so M5 has the room
  it has in the filter, the output resistance is 14.8 and 13.1 MOhm at tt (codes 0 and 31) and 7.2 and
  8.6 MOhm at fast.
- With vcc raised 60 mV at tt (a source in series with MN5r), giving M3 that much more room, it is 14.3 and
  14.1 MOhm. The largest coefficient error moves from 2.13 to 2.15 %, and HD3 stays at -39.1 and -36.1 dBc
  (240 and 280 mVpp). That vcc would leave M5 short at fast, so it was not kept.

So the levels are worth about 15 % of output resistance. The 40 MOhm rows need more gm ro from the devices
themselves (the L = 0.5 steering device, the L = 0.75 lvt cascode and the L = 1.5 loads), which are the
ladder's drawn sizes and were left alone.

Later: c5 went to three times its k (design review row D10).
