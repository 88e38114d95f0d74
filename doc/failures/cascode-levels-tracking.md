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
level and RA and RC shrink to 32 and 96 um. The cascode copy runs at the cells' density. The least margin of
the input, steering and cascode devices over codes 0, 16 and 31 is now 31 mV at slow (M3, code 31), 43 mV at
tt and 50 mV at fast, short of the 50 mV row at slow and tt. The levels do not follow beta, which is what is
left at code 31.
