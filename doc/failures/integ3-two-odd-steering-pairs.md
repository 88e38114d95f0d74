# Two odd steering pairs in one integ3 row

With the steering pairs at L = 1.5 um and nine fingers per unit of k, a3's M3 and M4 have five fingers a
side each. The script could lay only one odd group of a row about a middle dummy, so the first redraw put
M4 in a row of its own below M3. It passed DRC, LVS and both integ3 rows, but its extraction put each of
the four steering pairs (M3 against the M4 of the same side) 13.31 um apart in y, where they had shared one
centroid before (`python -m majlad.extraction matching` on a scratch `signoff run signoff/integ3.toml`).
The extra row also made integ3 37,622 um2.

## Cause

Two sides of an odd finger count balance only about a dummy in the middle. A second pair of five nested
outside the first has its fingers 6 to 10 places either side of the middle, and no five of those ten
places add up to zero, so it would need dummies of its own.

## Fix

When a row holds two odd pairs, their three innermost fingers a side share one core of thirteen places
about a single dummy, in the order 1 2 0 3 0 3 - 1 2 2 3 1 0 (sides 0 and 1 of the first pair, 2 and 3 of
the second), where each side's places add up to zero. The rest of each pair stays palindromic around it.
a3's steering row is then 23 fingers long, 1.45 um wider than its tail row, and every steering pair reads
0.000 um (`signoff run signoff/integ3.toml` on the commit that added this note). integ3 is 35,475 um2 with
the cmfb_dda steering copy at W = 30, L = 0.75 and the lead capacitors in crossed halves
(`signoff run signoff/integ3.toml` on the commit that drew those halves).
