# Loads on pfet_01v8 left the ladder in an all-off state

The first gm_cell and cmfb_dda used sky130_fd_pr__pfet_01v8 for the cascoded loads and the cmfb diode. The
whole ladder at tt, with ideal biases, solved to a state with every integrator node near 0.57 V, every
current under 0.1 uA and the cmfb output at ground.

## Cause

In this kit's models the standard pfet_01v8 needs about 1.1 to 1.2 V of Vsg for 10 uA at W=10 and L=1 (its
threshold reads about 1 V), so a cascoded PMOS load cannot conduct from a 1.8 V supply with its output near
0.9 V. The operating point settled where nothing conducts.

## Fix

Every PMOS in the signal path is pfet_01v8_lvt (about 0.65 V of Vsg for the same current). The ladder then
settles with its nodes near 0.9 V.
