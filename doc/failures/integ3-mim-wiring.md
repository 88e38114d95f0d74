# The extracted integ3 integrated 0.45 dB low

integ3's own bench (x4 driven, 500 kHz, code 16) gave 1.16 dB of gain on the extracted netlist against
1.61 dB on the schematic at tt, and -0.47 against 0.02 dB at slow, which left 7 mdB to the row's lower limit
(`signoff sim signoff/integ3.toml integ3 --corner tt,slow,fast`, with and without `--schematic`). The phase
moved by less than 0.03 degree.

## Cause

Magic extracted 292 fF between x3p and x3n as wiring, on top of the two floating MIM halves. Almost all of
it is the metal4 that the generator lays over each capacitor to reach its top plate, counted as metal4 over
the metal3 bottom plate (84 aF/um2 over 1551 um2 for each 39.38 um half). The MIM top plate lies between
those two metals at the metal4's potential, so that overlap is already inside the device's own 2 fF/um2, and
the extracted Cd read about 5 % high.

## Fix

The capacitors are generated with `ccov +10`, the generator's own contact coverage, so the top plate is
contacted on a strip along its left edge, under the metal4 drop from the bus. The series resistance of the
top plate is of no concern at 1 MHz. The x3p to x3n wiring fell to 55 fF and the whole cell's to 855 fF,
and the extracted gain is now 1.47, -0.19 and 3.20 dB at tt, slow and fast, within 0.21 dB of the schematic.
DRC (Magic and the kit's KLayout deck) and LVS stayed clean.
