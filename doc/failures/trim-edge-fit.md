# The production trim rejected parts on readings that no filter of this kind gives

On commit 9bd641d, `majlad.trim` chose code 0 and gave exit status 1 (a good part out of the trim range) for
readings of T(s) at 2.5 times the edge, for a flat 0 dB line and for a first-order rolloff at 1 MHz, all at
the trim bench's frequencies (tests/cases/scale_2p5.csv, flat.csv and first_order.csv). The first-order
rolloff came out at +4.4 % after trim, only 1.4 % beyond the limit.

## Cause

The only check on the shape of the readings was a residual bound of 1.5 dB rms, and a first-order rolloff
leaves 1.21 dB. A fit pressed against the end of the scale search range (0.5 to 2) was used as if it were a
measured scale. Readings of T(s) at 2.5 times the edge show only the passband and leave 0.19 dB rms at
scale 2, so no residual bound catches them. The program then moved that scale along the DAC law, found no
code that reaches it and reported a part to reject.

## Fix

A fit is used only when its best grid point lies at least two grid steps from either end of the range
(`EDGE_STEPS` in `majlad/response.py`), because the refinement only searches between the best point's
neighbours and a best point next to the end may stand for a minimum beyond it. Its residual must also be
at most 0.25 dB rms (`MAX_RMS_RESIDUAL_DB` in `majlad/trim.py`). Either miss is a reading error (exit 2)
and writes no code. Every code's fit line is printed before it is checked, and the chosen code's line
carries the fit residual (the largest one when several codes were read).

The bound sits between the residuals that simulated parts leave and the ones that other shapes leave:

| readings | rms residual | source |
|---|---|---|
| trim bench, code 16, tt / slow / fast, 27 C, 1.8 V | 0.11 / 0.11 / 0.10 dB | signoff sim trim at tt, slow and fast on commit 9bd641d |
| trimdac bench, codes 0 to 31, tt | 0.095 to 0.130 dB | signoff sim trimdac at tt on commit 9bd641d |
| trimdac bench with mismatch | 0.06 to 0.22 dB | the note "trimdac steps set by the frequency grid" |
| flat line, fitted inside the range | 0.28 to 0.37 dB | fit_scale of commit 9bd641d, see below |
| first-order rolloff at 1, 2 or 5 MHz, fitted inside the range | 0.33 to 1.64 dB | same |

A flat line has none of the 1 dB passband ripple, so wherever the fit places the ripple it leaves about a
third of a dB. We fitted noise-free flat lines starting at 20, 50 or 100 kHz and ending at 0.5 to 2 MHz,
with 12 or 40 points a decade. The ones that landed inside the range left 0.28 dB rms or more, and the rest
landed on its edge. The rolloffs were fitted at the trim bench's frequencies and at 12 tester frequencies
from 100 kHz to 2 MHz.

Tester noise of sigma dB adds in quadrature to a part's own residual. With the bound at 0.25 dB, a part
like the simulated ones (0.11 dB) tolerates a tester noise of 0.22 dB rms, and the worst mismatch figure
(0.22 dB) tolerates 0.12 dB. Noise only raises the residual of a wrong shape, so it cannot bring a flat
line under the bound.

Later: the checks grew to the skirt, the stopband and the DAC law (failure note on the damaged readings).
