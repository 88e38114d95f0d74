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

When the x3p bus would reach the strap, the strap drops 1 um beyond the groups' right edge instead, and a
metal3 arm at the capacitor's lower edge joins it to the bottom plate. At main's sizes the bus stops short
and nothing moves. DRC and LVS then passed (`signoff run signoff/integ3.toml` on commit 76afb4e). The fix
went back out with the tail attempt it served, so integ3's script needs it again when longer tail rows land.
