# Longer tail rows shorted VSS to x3p in integ3

With the tails made of equal W = 2, L = 4.75 um fingers (twelve to the unit cell), the a2 and a3 tail rows
became the widest rows of their groups and integ3 grew from 19410 to 35442 um2. `make layout` gave 0 DRC
errors, but `signoff run signoff/integ3.toml` failed LVS with VSS and x3p shorted.

## Cause

The grounded MIM half on the right takes VSS through a vertical metal3 strap at its right edge, from the
top substrate rail up to the capacitor. The x3p bus is a horizontal metal3 line from the capacitor row's
left end to the last group's x3p channel. While the groups ended left of that strap (bus to x = 106 um,
strap at 124 um) they never met. With the wider groups the bus ran to 216 um and crossed the strap.

## Fix

When the groups reach past the strap, the strap drops at 1 um beyond the groups' right edge, clear of the
bus, and a metal3 arm at the capacitor's lower edge joins it to the bottom plate. Where the groups stay
short of it (main's sizes) nothing moves. DRC and LVS then passed (`signoff run signoff/integ3.toml` on
commit 935ea4d).
