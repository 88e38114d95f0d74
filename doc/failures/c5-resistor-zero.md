# The c5 cell's Gm rose with frequency and set a 43 dB stopband floor

An .ac run of the whole filter at tt, code 17, stayed flat at 43.2 dB from 1.5 to 5 MHz where T(s) gives
53.8 dB, and the notches at 1.575 and 2.177 MHz were only 43.8 dB deep. The c5 cell's Gm was 9 % high at
10 kHz, led by 21 degrees at 1 MHz and reached 1.4 times its value at 2 MHz.

## Cause

c5 (1 uS) was a k = 0.1 cell with Rs stretched about 5.5 times, a res_high_po near 3 mm long and 2 um wide.
The resistor's own capacitance to VSS (about 0.5 pF) shunts Rs, so the degeneration falls with frequency.
With Rs scaled as 1/k and its capacitance with its area, the zero moves down as 1/k squared.

## Fix

c5 is now the plain cell at k = 0.96 k_c5 with gm Rs/2 near 1, like every other coefficient. Devices below
1 um keep their W/L by growing L, and the cell's Rs is 0.35 um wide (rsw), so the same resistance takes a
thirtieth of the area. The gmcell bench prints every coefficient's error and phase at 1 and 2 MHz: c5 now
reads +1.9 % and 0.5 degrees of lag at 1 MHz at tt (+7.9 % at slow, -2.9 % at fast), and the function
bench's 2 MHz attenuation went from 44.1 to 55.9 dB at tt. The 4 % trim on k takes out the long devices'
extra gm; the spread over the corners comes from the 14 um long tail.

Later: c5 runs at three times its k with an Rs scale of 4.85 (design review row D10). Its error reads -1.58,
+2.77 and -5.13 % at tt, slow and fast in the clean-clone CI run on commit eb167b6.
