# trim_dac groups built as wide devices

The first trim_dac drew each group of n units as one PMOS of n unit widths (W=2.6 to 239.2 um, L=12). At tt
the 15 to 16 step came out at 0.14 % instead of 1.88 %, the code 31 span at 35.0 % instead of 32.5 %, and
the LSB at 0.22 uA instead of 0.3 uA.

## Cause

The kit's pfet_01v8 model is binned by drawn width. The single unit (W=2.6) falls in a different bin from
the wide groups, and at the same gate voltage the operating point gave 0.31 uA per unit width for the unit
against 0.22 to 0.26 uA for the groups. The bit with one unit was therefore about 35 % heavier than one
sixteenth of the 16-unit bit. The same effect appears in a plain NMOS mirror at L=2, where a W=13.6 or
W=30 device carries about 11 % more per unit width than the W=4 unit.

## Fix

Every source and cascode group is now one unit-size device with mult=n. The kit scales the mismatch term of
such a device by 1/sqrt(W L mult), so the group keeps the random statistics of n separate units, and
every unit sits in the same bin. The 32-code sweep now gives steps of 1.877 to 1.916 %, as the DAC law predicts.
