# THD with mismatch down to -14 dBc: the summer's load ran out of range

The thd bench with mismatch (`signoff sim signoff/majlad.toml thd --corner slow --samples 12`, and 10
seeds at tt and fast, on commit 1d3ff2c) gave THD worse than -35 dBc in 8 of 12 seeds at slow, 3 of 10 at
tt and 1 of 10 at fast. The worst was seed 10 at slow, -14.2 dBc with HD2 at -15.9 dBc, while the nominal
part gave -46.3 dBc with no HD2. The thd row had only ever run nominal devices.

## Cause

Seed 10 at slow, code 30, with the input held at DC: the states move linearly around offsets of -30 to
-48 mV, and the c gains carry them to ys, which sits at -79 mV with no input. gL, the summer's
diode-connected gm_cell, can sink at most beta times its tail current, about 7.1 uA a side there, which
is 204 mV of ys. The rated tone swings ys by 115 mV, so on one side gL ran out of current and ys fell to
-456 mV at -100 mV of input, against +30 mV at +100 mV.

Even a small offset mattered. Seeds with 5 to 10 mV of output offset still gave HD2 of -39 to -42 dBc,
because the nominal THD hid a cancellation: a DC sweep at slow showed the ladder compressing by 9 % at
160 mV of input, mostly in the b cell, which sees the whole input, and gL's own curvature expanding ys by
about as much. With gL made linear alone (1.5 to 2 times its k with a longer Rs), the nominal part fell
from -46.3 to -37.6 dBc, because b's compression was left without its twin. gL's curvature is what turns
each offset into HD2.

## Fix

b and gL now both run at 1.5 times their k with Rs about twice as long (rsk 1.96 and 2.003), which keeps
their Gm and gives them 1.5 times the current to steer. Both bend far less, so the cancellation holds at
a lower level and offsets give less HD2. The scratch decks of the seeds above, with the summer and integ5
changed, gave a worst of -38.0 dBc at slow and -41.3 dBc at tt at this size. At twice k and rsk 3 the
worst was -39.1 at slow, -43.2 at tt and -45.5 at fast, but the larger loads on x5 and ys took the
common-mode step at fast to 17.4 % against 10 %.

At 1.5 times the loads still raised the x5 and ys loops' gain. x5 got more of its Cd as grounded halves
(3.0 units of 0.5 pF, from 2.4), which leaves its differential capacitance as it was. ys has no floating
Cd, and its grounded cap also sets the buffer's bandwidth, so it got eight cmfb_dda instead of four and
a smaller grounded cap (1.3 units, from 1.7). Of the variants run at fast (6 cmfb_dda with the old cap,
5 with the old cap, 6 with 1.5 units, 8 with 1.3 units), only the last kept the step under the 9.23 % of
the old cells and the buffer bandwidth within 5 % of its old 9.85 MHz. b's Rs is 2 % shorter than gL's,
because the first full run put the common-mode gain row at slow at -0.99 dB.

The model gives b and gL a cubic term of their own (k3_wide), taken from the HD3 of a cell of their size.

## Figures

A new project row, thd_mismatch, runs the thd bench on 10 seeds at tt, slow and fast. In the sign-off run
on commit ce5f362 its worst seeds read -41.1, -37.8 and -46.7 dBc at tt, slow and fast, and the nominal
parts -50.5, -47.1 and -53.7 dBc. The common-mode step at fast is 9.4 % against 10 %, the common-mode gain
row at slow -0.86 dB, the buffer bandwidth 7.35 MHz at slow (7.33 before), the noise 338 uVrms at fast
(331 before) and the power 1.66 mW (1.50 before).
