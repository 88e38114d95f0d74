# integ3's first drawing: 328 Magic DRC errors

The first run of the integ3 script gave 328 errors in Magic's rules: contacts, local interconnect and
metal1 of neighbouring columns too close in the PMOS rows, metal1 notches at the gate risers, metal3 too
close to the x3p bus, pin squares narrower than the metal3 they sat on, and metal3 within 1.34 um of a MIM.

## Cause

Three mistakes in the script, none in the generators. A finger's centre used `$l / 2`, which Tcl takes as
integer division when L is written as 1 or 2, so every L=1 and L=2 finger sat 0.5 or 1 um away from the wires
drawn for it. A device generated with its gate contact on one end only has its diffusion moved off the cell's
origin (0.155 um down for a top contact, 0.18 um up for a bottom one), which left the riser of a narrower
finger 0.04 um short of its gate pad. The via under the x3n jump and the metal3 drops from the top plates
were placed by eye, too close to the x3p bus and to the capacitors.

## Fix

The size table's W and L are read as real numbers (a trial with the next cell sizes showed the same trap in
the width, where W=20 over 8 fingers gave 2 um and LVS found the cmfb diode 4 um short), each finger is placed by its diffusion's centre, the gate riser
is drawn as wide as the gate pad, the x3n via sits 1.2 um under the x3p bus, and the top-plate drops change
layer 1.6 um below the capacitor row. Magic's full rules and the kit's KLayout deck then found nothing.
