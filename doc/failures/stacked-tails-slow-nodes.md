# Stacked tails lowered the slow nodes and broke the common-mode row

With the gm_cell tails stacked (note "Two common-mode paths fed back with the wrong sign"),
function_pass_common_mode read -1.463 dB at slow, incm 0.95 V, vref 0.85 V (limit -1 dB), against
-0.90 dB before (function bench, schematic, build/fh-a1).

## Cause

A stack of two L = 2 devices carries 6 % more than the old finger at slow and 7 % less at fast,
relative to the bias core's single-device reference, while the cmfb_dda's single-device sense tails
follow the reference. At slow the cells then drew more than their loads gave at vcm, and the nodes sat
20 to 30 mV lower. The levels follow the nodes, so vcn fell with them, and the input cell, whose inputs
sit 100 mV above the nodes in that case, lost that much of its M1 room.

## Fix

The sense tails are stacked too, so they track the cells' tails. A narrower cmfb diode alone (W = 15
in six 2.5 um fingers) met the row but lifted the nodes 100 to 280 mV above vcm, most at fast code 0,
because the nodes' common-mode error still followed beta; at fast, 1.62 V and 125 C the loads' cascodes
and the servo's I_N source then fell into triode and the deviation row read 1.21 dB (whole-filter
sign-off run on commit f478bac, build/full-a). The fix that holds is the output cascode copy MK
that the node common-mode attempts record proposed: MS1 now sees the drain voltage of the cells' M3,
so the error no longer follows the code (within 10 mV over codes 0 to 31 at every corner), and the
diode at W = 14.8 puts the slow nodes where the input cell keeps its room. The common-mode row reads
-0.83 dB at slow, incm 0.95 V, vref 0.85 V, the headroom row 55.5 mV at fast (build/mq148-f and
build/mq148-h, schematic), and the deviation row 0.32 dB at fast (build/drift-b).
