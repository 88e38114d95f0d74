# The common-mode loops of the heavy nodes had too little margin in place

Measured in place, the cmfb loops of x5 (three cells, 2.3 units of load) and ys (four cells, 2.6 units)
and of the servo replica (four k = 1 cells) had 43 to 49 deg at fast code 31, while x1 (one cell) had 76
deg (stability bench by double injection).

## Cause

A node's common-mode loop gain follows the load width on it, so its crossover rises with the cells on
the node, while the pole that the cmfb diode makes with the load gates falls, because one diode drives
all of them. The same 0.5 pF grounded halves on every node put the heavy nodes' crossovers at 8 to 12
MHz, close to their mirror poles.

## Fix

Each node gets its own grounded cap (majlad/synthesis.py, NODE_GROUNDED), and the heavy nodes get more
than one cmfb_dda in parallel: two on x5, four on ys and four on the replica, so the diode's gm grows
with the load it drives. ys cannot take much more capacitance, because its grounded cap also sets the
summer's output pole. Later the cmfb diode went from 20 to 14.8 um to lift the slow nodes (note
"Stacked tails lowered the slow nodes"), which raised the mirror's gain by a third, and the grounded
caps grew to hold the margin. The figures of the final run are in the datasheet.
