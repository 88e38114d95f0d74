# A bias net on gates in two rows was left in two pieces

A trial of the announced cell sizes (stacked tails, M3 and M4 at twice W and L, a cmfb cascode on vcp,
18 um grounded MIMs), made only by changing integ3's size table and row lists, gave zero DRC errors and an
LVS failure: one nfet_01v8_lvt gate on a net of its own, short of port vcp.

## Cause

Each bias net's gate line runs out to the left edge, where the first of its lines gets the pin. The new
cascode put vcp on gates in the cascode row as well as in the PMOS cascode row, and nothing joined the two
lines.

## Fix

The lines of a bias net that has gates in more than one row are joined by a metal3 strap at the left edge.
The trial then passed DRC and LVS, and every matched pair of its extraction read within 3 nm.
