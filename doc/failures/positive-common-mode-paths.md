# Two common-mode paths fed back with the wrong sign

Measured in place, the cmfb loop of x2 read 108.2 dB at -179.8 deg from 0.1 Hz at fast, code 31, and
the servo replica's cmfb loop read -180 deg at codes 16 and 31 at tt and fast (stability bench by double
injection, before the fixes below). Each node was then held only while its own cmfb kept its gain.

## x2 through its neighbours' tails

A cell that reads a node carries that node's common mode to its sources, and its tails' output
conductance turns it into a common-mode current into the node it drives. At fast the k = 0.74 tail (L =
1.8) had gds = 1.93 uS with 0.38 V across it, so integ1's a1 moved x1 by about 0.15 V per volt of x2,
because x1's cmfb holds it with only about 15 uS. integ2's a1 read that change back into x2 with the
same gain. With each reader's input held at its operating point through a 1 TH choke (scratch decks at
fast, code 31), the loop read 50.1 dB with the path through x1 cut and 58.9 dB with the one through x3
cut, against 108 dB at the wrong sign with both: the path through x1 took 73 % of x2's own common-mode
conductance and the one through x3 27 %.

Tails at twice L (W scaled to keep the current) only cut gds by 31 %, because the longer device's
larger vdsat left it less room, and x2 still read the wrong sign at tt, code 31. Tails of the same L
do not track the bias core's L = 2 reference over the corners. The fix is a tail of stacked fingers:
each finger is two 4 um, L = 2 devices in series on vbn, which has the current of the old 2 um finger
and the reference's threshold. The lower device works in triode under the upper one. With stacked tails
every ladder loop reads 41 to 53 dB at 0 deg from 0.1 Hz at every corner and code (build/stab-a1).
The cmfb_dda's sense tails are built the same way so that they track the cells' tails.

## The servo replica through the cascode levels

The cascode levels follow the replica's outputs, so a change of the replica's common mode moves vcn,
vcc and, through the servo, vtune with it, and the whole NMOS stack of the replica cells floats up with
the outputs. With the R_ref midpoint held at vcm, the input devices then gained vds, their gm rose, and
the servo cut beta to hold Gm_u, which cut the current the cells draw from the outputs: a negative
common-mode conductance larger than the cells' own. Holding the replica cells' vcn or vcc at the
operating point through a 1 TH choke, or cutting the levels' tracking, each gave the right sign (scratch
decks at tt, code 16), and a resistive tie of the replica's outputs to the R_ref midpoint needed 38 k
to hold the sign at fast, code 31. The fix is to let the R_ref midpoint follow the replica's filtered
outputs (MF1 in two halves on rcmp and rcmn), so the replica's inputs sit at its outputs' common mode as
a ladder cell's do, and the whole stack moves together. The replica loop then reads 27 to 41 dB at 0
deg at every corner and code.
