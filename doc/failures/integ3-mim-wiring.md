# The extracted integ3 integrates 0.44 dB low

integ3's own bench (x4 driven, 500 kHz, code 16) gave 0.95 dB of gain on the extracted netlist against
1.39 dB on the schematic at tt, and the same 0.42 to 0.48 dB shortfall at slow and fast. The phase moved by
less than 0.03 degree.

## Cause

Magic extracts 287 fF between x3p and x3n as wiring, on top of the two floating MIM halves. Almost all of it
is the metal4 that the generator lays over each capacitor to reach its top plate, counted as metal4 over the
metal3 bottom plate (84 aF/um2 over 1551 um2, 135 fF for a lone 39.38 um MIM extracted on its own). The MIM
top plate lies between those two metals at the metal4's potential, so that overlap is already inside the
device's own 2 fF/um2, and the extracted Cd reads about 4.4 % high. The node's wiring to VSS adds another
125 fF against the 60 fF that the schematic estimated.

## Fix

None in the layout: the generator's top-plate metal4 is needed, and the row is judged on Magic's extraction
as signoff asks. The row's limits are the schematic's span over the corners widened by 0.5 dB, and the whole
filter still meets its passband and 2 MHz rows at tt with this netlist. If the sign-off later takes the
project's own extraction, this overlap is the one to leave out.
