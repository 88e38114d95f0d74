# A slow part left at -3.30 % after trim, written with exit 0

The trim bench with 30 mismatch seeds at slow (`signoff sim signoff/majlad.toml trim --corner slow
--samples 30` on commit 1d3ff2c, and the same on commit 43b168c) trimmed seed 20 to code 31 with exit 0,
and that code left it at -3.30 % by the bench's own fit. The program had fitted 0.73647 at code 16 and
predicted 0.97552 (-2.45 %) at code 31. Seed 19 went to code 31 as well and was left at -2.69 %. 5 of the
30 seeds needed code 31, the top code. The case is kept in the trim cases (misses_slow_sample_20).

## Cause

Two things. The nominal slow part already needed code 29, which left two codes (3.9 %) of upward range
against a code 16 spread of 2.3 % sigma over mean at slow, and the mismatch moves the mean 0.5 % slow as
well. The fast end had more room: its nominal part needed code 2 with a scale error of -0.02 %, and the
slow part code 29 with -1.07 %, so the range sat about half a code toward fast.

And the program judged only the scale that the DAC law predicts from the code 16 reading. Over 15 codes
the law may be off by up to 1.6 % (the trimdac bench's misfit with mismatch), and at slow it reads high at
the top codes: for seed 20 the ratio of code 31 to code 16 is 1.3133 against the law's 1.3246.

## Fix

The program writes a code only when its scale error is inside +-3 % by the margin it may be off: the law's
misfit over the distance to the nearest code read, and 0.55 % for one fit against the bench's own. When the
prediction is closer to the limit than that, it exits 2, names the code, and the tester reads the part at
that code and runs it again with those readings as --confirm; the confirmed scale must be inside +-3 % by
the 0.55 %. The trim bench follows that flow.

R_ref went from 75.3 to 74.0 um, which makes every part 1.7 % faster at a given code, so the nominal parts
trim to codes 16, 28 and 1 at tt, slow and fast and the slowest and fastest seeds keep about the same
room at either end.

With both, the 30 slow seeds trim to -1.71..+1.00 %, seed 20 to -1.71 % at code 31 after a confirming
reading. The fast seeds are taken up in the attempts record on fscale_trimmed_mismatch, because one of
them is refused for the shape of its response.
