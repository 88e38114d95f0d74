# integ3's two sides carried different wiring

Magic's extraction of integ3 on commit 6c04cc9 gave x3p 45.5 fF to VSS and 10.8 fF to VDD against 42.7 and
7.6 fF on x3n, and 143.9 against 135.2 fF in all (`python -m majlad.extraction wiring` on the folder of
`signoff run signoff/integ3.toml`).

## Cause

The x3p bus was metal3 2 um over the VDD rail and x3n metal4 4 um away. With the buses made alike, smaller
differences were left, each found by redrawing one feature and extracting again: the last live finger of a
row turned its drain to the end dummy, so only one side's drains faced a rail; the side whose tracks lay
on the rail side of a row met the rail and the next row's gate lines, the other side the row's own gate
line; the bias lines stopped at the last finger that used them, so the last channel of the right-hand
instance crossed none of them; and the cmfb's shared channels lay on its left only.

## Fix

Both buses are metal4 over the same span, each between VSS shield lines 2 um away, and the capacitor row is
mirrored. Each instance's channels sit in mirrored banks outside its fingers, the fingers of each row's
right half are the mirror image of its left half, every other gm_cell is drawn with its sides exchanged,
the bias lines run the whole width, and the cmfb's x3 gate lines lie between guard lines on VSS. The
extraction on commit 080db4c gives 66.14 and 65.73 fF to VSS, 8.56 and 8.39 fF to VDD, and 156.7 and
155.1 fF in all. A scratch layout without the lower and middle shields gave 57.3 and 60.2 fF to VSS and 42.9 fF
between the sides against 39.7, so the shields cost no differential load (each side to ground plus twice
the load between the sides, 196.5 against 195.7 fF on x3p).
