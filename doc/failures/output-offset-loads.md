# Output offset of 33 mV sigma from the load mismatch

The offset bench (30 mismatch seeds, tt, code 16) gave 32.8 mV sigma of differential output offset against
the 5 mV stretch row.

## Cause

Each cell's offset current, mostly the PMOS load pair's current mismatch, reaches its node over a Gm of only
20 to 54 uS (a coefficient times 41 uS). The old loads (W=10, L=1 at k = 1) had 10 um2 each and ran at a
gm/Id near 10, so a 1 % current mismatch is already 170 nA, or 4 mV over the unit Gm, before the ladder's
gains of 0.9 to 1.7 to the output.

## Attempt

The loads went to W=30, L=1.5 (45 um2, 4.5 times the area) with their cascodes and the cmfb diode scaled
alike, and the tails to 15 uA. The offset bench (30 seeds, tt) now reads 27.7 mV sigma. By area alone the
loads' share should have halved; the contributions were not separated by simulation. By estimate the W=12,
L=0.5 input pair (6 um2, down from 20 um2 when the pair was sized for gm/Id 22) and the tails now carry a
share comparable to the loads'.

## Status

Open (stretch row). What is left needs common-centroid pairs with 4 to 10 times the gate area in the pair, the
tails and the loads, which costs node capacitance and the cmfb loop's margin, or an offset trim, which the
row excludes.

Later: the offset reads 26.4 mV sigma over 30 seeds at tt in the clean-clone CI run on commit eb167b6.
