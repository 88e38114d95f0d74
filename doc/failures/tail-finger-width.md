# Tail finger width set the coefficients to 3 %

After the tails went to 15 uA, the a2 cell read 2.9 % over its coefficient and c3, a4 and a1 1 to 1.3 % over
(gmcell bench, tt).

## Cause

The tails had nf = floor(3k + 0.5) fingers, so a2 (k = 0.498) got one 6 um finger and b (k = 0.544) two of
3.3 um against the unit cell's 4 um. A standard-Vt NMOS at L=2 carries a few percent more current per micron
on a wider finger, and the errors followed the finger widths one for one.

## Fix

Every tail has fingers of exactly 2 um (nf = round(6k)) and its L takes up the fraction of k, so W/L stays 6k.
The largest systematic error fell to 2.0 % (a3, whose L is 2.27 um), still over the 0.3 % row.
