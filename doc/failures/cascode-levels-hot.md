# The cell's NMOS cascode fell into triode at the fast corner

At ff, 1.98 V and 125 C the gm_cell's cascode M5 ran with 0.05 V across it, its gm ro fell to about 1.3, and
the k = 1 cell's output resistance collapsed to 0.36 MOhm per side (5 MOhm at tt). The ladder lost 1.7 dB
of passband gain there and its response deviated 4.1 dB from the scale-fitted T(s).

## Cause

tune_servo built vcn and vcc as the input device's source plus a resistor drop (5 uA through 40 k and
64 k). With a constant-gm bias that drop grows 1.53 times at fast and shrinks to 0.8 times at slow, while
the room it must fit in, the input device's Vgs, shrinks hot (0.555 V at tt, 0.496 V at fast). No pair of
resistor values saturated M5 at fast without starving the steering device at tt.

## Fix

Both levels now come from the threshold step between standard-Vt and lvt copies (about 0.11 V, within
5 mV over the three corners), with only small resistor trims: the vcn copy of the steering device is an
nfet_01v8, and the vcc stack follows vcm through an nfet_01v8 and a wide lvt input copy, so the cascode's
source sits about 0.19 V under vcm at every corner. The load cascodes went to L=1 (twice the width) and M5
to L=0.75 for more gm ro, and the cmfb diode's cascode was matched. The cell's output resistance is now
12 and 8 MOhm at tt (codes 0 and 31) and 4 MOhm at fast, still short of the 40 MOhm target, which the
kit's lvt devices do not reach in this stack's headroom.

Later: with the present cells the output resistance per side reads 28.6 and 44.4 MOhm at tt (codes 0
and 31) and 1.27 and 3.01 MOhm at fast in the clean-clone CI run on commit eb167b6.
