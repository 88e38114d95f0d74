# trim_dac units too small for the 2 % step

With units of W=2.55 L=12 (31 um2) the trim_dac met the DAC law at nominal, but 30 mismatch samples at tt
gave a 15 to 16 step of 1.62 to 2.01 % (sigma 0.097 %) and a largest step of up to 2.026 %, over the
2 % step of the specification.

## Cause

The kit gives pfet_01v8 a threshold mismatch of 5.856 mV um, so a 31 um2 unit has about 1.06 mV of sigma.
At gm/Id near 9, which the vbp gate voltage sets, that is about 1 % of unit current. The 15 to 16 carry
switches 31 units and has only 0.06 LSB of margin, which asks for about 0.4 % per unit.

## Fix

The unit is now W=5 L=20 (100 um2) at a similar W/L, so it still carries 0.3 uA from vbp. The same
30 samples give a 15 to 16 step of 1.72 to 1.96 % (sigma 0.058 %) and a largest step of 1.970 %. The carry
margin is still only about two sigma. A further gain needs units of about 300 um2, which exceed the kit's
20 um length limit at this W/L, or a local gate voltage with a larger overdrive.

Later: each DAC unit became two devices in series for the step with mismatch (design review row D24).
