# Common-mode loops with 20 degrees of phase margin

With only the floating Cd on each integrator node, the loop through cmfb_dda crossed at 89 MHz with
20 degrees of margin (node x3, tt, code 16, loop opened at the load gates).

## Cause

A floating Cd gives no common-mode capacitance, so the node's common-mode pole is set by tens of femtofarads
of drain and gate capacitance. The loop's second pole, the cmfb diode driving every load gate on the node,
sits near 30 MHz.

## Fix

Each node side carries 0.5 pF of cap_mim_m3_1 to VSS, and the floating halves shrink to 3.125 pF so that Cd
stays 6.5 pF. The node loop then crosses near 15 MHz with about 80 degrees. The replica node in tune_servo
carries four units of load and got 1 pF per side, with R_L lowered to 25 k to keep the servo's own pole
above its crossover.
