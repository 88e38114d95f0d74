# Servo mirrors set V_R 14 % low

With the tune_servo taking I_D/10 from a W=2.6 copy of a single W=26 diode, V_R came out at 68 mV
instead of 79 mV, and the whole filter's edge sat 16.5 % above 1 MHz at code 16 (tt).

## Cause

The kit's MOS models are binned by drawn width, and narrow devices carry less current per micron. A W=2.6
device copying a W=26 diode gave 0.84 of its nominal tenth.

## Fix

Ratioed mirrors are built from equal fingers: the I_D diode is ten fingers of 2.6 um, the I_N diode five
fingers of 5.2 um against the two-finger I_N/2.5 copies. The gm_cell takes the same rule, with finger
counts that follow k so that fingers stay near the unit widths. The edge then came to 0.98 MHz at code 16.
