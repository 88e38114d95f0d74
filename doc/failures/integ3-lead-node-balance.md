# Unequal sp and sn wiring in integ3's gm_cells

With one lead capacitor across Rs, each gm_cell's sp carried the MIM's bottom plate and sn its top plate.
The extraction of integ3 as drawn on commit 669a2dd (`signoff extract signoff/integ3.toml` on that commit)
put 50.6 fF on a2's sp against 32.7 fF on its sn, and 68.7 fF against 38.1 fF in a3
(`python -m majlad.extraction wiring` on that run).

## Cause

The bottom plate's metal3 sees the substrate and every track below it, and the top plate is shielded by it,
so about 18 fF more sat on sp than on sn. A second, smaller part comes from the resistor band. Every Rs end
rises at the left edge and runs on a metal4 jog line to its cell's channel, so the jog of the side whose
channel is in the far bank is longer. In a3 the sp jog runs 160 um to its channel and the sn jog 86 um, and
for most of that length the sp jog lies 2 um from cm.sa1's jog with no line between them.

## Fix

The lead capacitor is now two crossed halves (XCl1 sn to sp, XCl2 sp to sn), drawn as a mirrored pair with
their top plates outwards, so each side carries one top and one bottom plate with the same surroundings.
a2 then reads 46.2 fF on sp and 45.3 fF on sn, and a3 reads 64.0 fF and 52.0 fF
(`signoff run signoff/integ3.toml` on the commit that drew those halves). a3 still has 12 fF more on
sp, of which 6.7 fF is its coupling to cm.sa1 and 6.1 fF is more to VSS. We take both to come from the
longer jog line, and they stay until the Rs ends are routed to their own cells in mirrored pairs.
