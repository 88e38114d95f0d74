# bias_core start-up stalled at the slow corner

The first start-up leg in bias_core had its kick device (M11) between the PMOS gate net (pgate) and vbn,
so that it fed current straight into the diode M1. At ss, -40 C and 1.62 V the 10 us supply ramp left the
core stuck: M11 was fully on, pgate and vbn both sat near 0.55 V, and the core PMOS had only 1.07 V of Vsg
against a threshold near 1.2 V. The diode clamped pgate before the PMOS could conduct, so the loop never
gained current (the bench mirror read 0.05 uA).

## Cause

A kick into the NMOS diode can only pull pgate down to about one NMOS Vgs. With the kit's high PMOS
threshold at cold ss, VDD minus that Vgs is below the PMOS threshold at the low supply.

## Fix

M11 now pulls pgate to VSS. The core PMOS then turns on hard, M4 charges vbn, M10 pulls the start net low
and M11 turns off (its gate settles at 8 to 23 mV over the corners that were run). The bias_core testbench
covers the 10 us ramp, the 10 ms ramp and a release from a forced zero-current state, and the core starts in
all three at tt, slow and fast.
