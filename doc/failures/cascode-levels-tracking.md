# Resistor drops for the cascode levels grew too fast at the fast corner

With vcn and vcc built as an lvt copy of the input device plus a resistor drop (RA, RC) and an lvt copy of
the steering or cascode device, the input devices had 0.12 V or more to spare at fast while the cascode M5
had 13 mV (code 31) and the steering device 35 mV at slow (headroom bench).

## Cause

5 uA from the constant-gm bias through a res_high_po gives a drop that follows the bias device's Vov:
1.5 times the tt value at fast and 0.7 times at slow. The room of the stack is the input device's Vgs, which
hardly moves, and the steering device's vdsat grows with beta at code 31.

## Fix

The steering and cascode copies are standard-Vt again, so a nearly flat 0.1 V step carries part of each
level and RA and RC shrink to 32 and 96 um. The cascode copy runs at the cells' density, and the 5 uA
sources of both stacks went to W/L 8, because at ff, 1.62 V, 125 C the vcc source had 62 mV too little.
The least gm_cell margin over codes 0, 16 and 31 is now 31.8 mV at slow and 46.6 mV at tt (steering
device, code 31) and 45.7 mV at fast (headroom bench), short of the 50 mV row. The levels do not follow
beta, which is what is left at code 31. Giving the cascode less room at fast also lowered the output
resistance there (1.4 MOhm per side at code 0, gmcell bench).
