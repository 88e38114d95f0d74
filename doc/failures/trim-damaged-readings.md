# The production trim wrote codes for damaged readings

Readings damaged the way a tester or its program damages them got a code and exit status 0. On the tt
readings of the clean-clone CI run on commit eb167b6 (59 readings from 50 kHz to 1.5 MHz, right code 17),
the program before this fix wrote codes 14, 11 and 18 for the sweep cut at 144, 344 and 691 kHz, code 6
instead of 2 for the fast sweep cut at 615 kHz, codes 16 and 19, 7 and 11, and 19 and 18 when a block of lines at
the start or the end carried code 17, 0 or 24, code 21 for the whole sweep given twice as codes 16 and 24, and code 17 for a
7th-order elliptic lowpass of another product. Run from the system Python, it stopped on a missing scipy
with exit status 1, which means a part outside +-3 %.

## Cause

The checks looked only at the passband. A sweep that stops before the edge leaves the scale almost free
with a residual near zero. The fit used only readings above -30 dB, so a different transition band and
stopband were never compared. The misfit of the codes against the DAC law was printed but not judged. And
any exception that Python itself raised, an import failure among them, left with Python's status 1.

## Fix

A sweep must hold at least one reading between -6 and -30 dB past the fitted edge. Cutting the 23 good
files of that run after each reading in turn moved the scale by at most 0.195 % while one such reading was
left, and by up to 33.6 % once none was. Every reading below -30 dB must lie within 0.4 % of the passband
amplitude of the fitted T(s) (the worst good file is at 0.170 %, beside T(s)'s first notch, and the
elliptic case is 44 % off at 1038 kHz). Any two codes must fit the DAC law within the law's own misfit
with mismatch at their code distance, as the trimdac bench measures it over 10 seeds at every corner, plus
1.0 % for the fit's spread. The numerical imports are guarded, and an import failure or any unexpected
fault gives exit status 3. A byte-order mark is accepted, and a comment line after the header is named as
such. Each case is in the trim cases with its expected status.
