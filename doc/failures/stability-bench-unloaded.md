# The stability bench read every loop's margin with its load removed

The stability bench opened each loop with a 1 TH inductor between the cmfb_dda's output (fbN) and the
load gates it drives (lgN), and drove lgN from an ideal source through a 1 TF capacitor. It printed 72 to
85 deg at every loop, code and corner.

## Cause

The ideal source drove the load gates, so the cmfb's diode saw only its own gate, and the pole that the
load-gate capacitance makes at the mirror was left out. The margin was taken at the first 0 dB fall
only, with "180 + phase", and the DC gain was printed without its sign. Measured in place, by a voltage
and a current injection at the same port with every loop closed (T = (Tv Ti - 1)/(Tv + Ti + 2), after
Middlebrook's "Measurement of loop gain in feedback systems"), the same design gave 36.7 deg on the
servo's replica cmfb at fast code 31, 43.1 deg at ys and 46.0 deg at x5, and the replica loop's gain at
0.1 Hz had the wrong sign at codes 16 and 31 (stability bench at tt and fast on commit c72614b,
build/stab-new).

## Fix

The bench now measures each loop by double injection at the existing ports, from 0.1 Hz to 1 GHz, takes
the margin at every 0 dB crossing as the phase's distance from 180 deg, and counts the loops whose gain
at 0.1 Hz lies more than 30 deg from the sign of negative feedback (row stability_sign). A closed-loop
step of each loop's common mode (bench cmstep, row cmfb_step) checks the margins a second way. The
loops themselves were then re-compensated; see the notes on the positive common-mode paths and on the
heavy nodes' loops.
