# The cmfb's steering copy passed more current than the cells' M3

After the steering copy (MS1, MS2) went into the cmfb, the integrator nodes still sat 48 to 72 mV above vcm
at tt code 0 and 90 to 123 mV at fast code 0, falling to a few millivolts at code 31 (headroom bench deck with
the node voltages printed, tt and fast, commit edd2e54).

## Cause

MS1 had its drain on the diode (vlg, about 0.93 V of vds at fast), while the cells' M3 works with 120 to 150
mV of vds under the output cascode. At L = 0.5 the lvt device's drain-induced barrier lowering is large, so
at the same vcn - vtune MS1 took a larger share of q0 than M3 takes of its input current. At fast code 0 the
cmfb steered 0.544 of q0 to the diode while the unit cell's M3 carried 0.476 of its tail, so the loads gave
11.6 uA against the 9.7 uA that M5 sank. At code 31 both shares are near 0.87 to 0.90 and the error is small,
which is why the error followed the code.

## Fix

A copy of the output cascode (MK, lvt W = 20, L = 0.75, gate vcc) between MS1 and the diode, at the cells'
M5 density, gives MS1 the drain voltage of M3. The cmfb_dda pin that carried vcp, which no device used, then
carries vcc. With MK (commit 131bab8, integ3 drawn with it) the nodes sit -21 to +20 mV about vcm at tt,
-34 to +4 mV at slow and 0 to +51 mV at fast, over codes 0 to 31.

The fix is not in the design yet. It lowers the slow nodes, and function_pass_common_mode then reads -1.40 dB
at slow (incm 0.95 V, vref 0.85 V), so MK was reverted (70c2bc4). The attempts that pair it with a fix of the
sense pairs' offset and a longer load mirror are in the node common-mode attempts record.
