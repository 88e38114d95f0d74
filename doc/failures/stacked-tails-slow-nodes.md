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

The sense tails are stacked too, so they track the cells' tails, and the cmfb diode MQ went from W = 20
(two thirds of the k = 1 load) to W = 15 in the loads' 2.5 um fingers (half of it), which lifts every
node by about 40 mV. The common-mode row reads -0.47 dB at slow and the headroom row 54.5 mV at fast
(build/fh-a4). The diode's mirror gain of two then raised every cmfb loop's gain by a third, so the
sense pairs' Rs went from 220 to 310 um.
