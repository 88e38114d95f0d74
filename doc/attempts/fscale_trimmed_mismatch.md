# fscale_trimmed_mismatch at fast: one seed refused for its shape

Row: frequency-scale error after the production trim at 27 C and 1.8 V within +-3 %, every one of 30
mismatch seeds at slow and at fast, core extracted. A seed that the trim refuses gives no value and fails
the row.

## State

With the confirming reading and R_ref at 74.0 um (attempt 1), `signoff sim signoff/majlad.toml trim
--corner slow --samples 30` and the same at fast on the working tree of that change trimmed every slow seed
to -1.71..+1.00 % (one seed read again at code 31) and 29 fast seeds to -0.53..+1.86 % (four of them and the nominal part read again at their code).
The trim refuses fast seed 18 at its code 16 reading: "fit residual 0.26 dB rms at scale 1.32384 is over
0.25 dB, so the readings do not look like this filter".

## What limits it

The refusal is the response's shape, not the trim range. Seed 18's code 16 response at fast peaks 1.1 dB
over the fitted T(s) at 1.31 MHz, the last ripple peak, and its deviation from the scale-fitted T(s) is
1.37 dB at code 16 and 0.98 dB at code 2, where the trim would put it (scratch .ac decks from that run).
Over the 30 fast seeds the deviation at code 16 runs from 0.35 to 1.37 dB, with seeds 18 and 20 over 1 dB,
against 0.51 dB for the nominal part. The locked deviation row is judged on nominal parts only.

Seed 18's deck run again with the mismatch of one device group of every schematic gm_cell removed
(mult = 1e12 on those instances, integ3 extracted as before) gives, for deviation at code 16 and the trim
fit's residual:

| mismatch removed from | deviation | residual |
|---|---|---|
| none | 1.37 dB | 0.26 dB |
| input pairs | 0.95 dB | 0.27 dB |
| loads | 1.24 dB | |
| steering pairs | 1.24 dB | |
| tails | 1.31 dB | |
| cascodes | 1.37 dB | |
| input, steering and load devices | 1.22 dB | 0.24 dB |
| every MOS of those cells | 1.17 dB | 0.23 dB |

The input pairs move the deviation most, through the offsets that also set the output offset row: a cell
that sits off its centre has a different incremental Gm. The residual of the trim's fit, which weights the
passband ripple, falls only to 0.23 dB with every schematic cell free of MOS mismatch, so what is left is
in integ3 and in the ripple that the fast corner shows at code 16 even without mismatch (0.15 dB).

## Attempts

1. A confirming reading at the chosen code whenever the DAC law cannot place it inside +-3 %, and R_ref
   from 75.3 to 74.0 um so that the slow and fast parts sit as far from the ends of the code range. Landed:
   slow is met (figures above), fast seed 18 is still refused.
2. Input pairs at twice W and L in every gm_cell (a scratch copy, integ3 from its schematic so that all
   cells change), seed 18 at fast, code 16: deviation from 1.25 to 0.87 dB, but the trim fit's residual
   from 0.28 to 0.31 dB rms, and the nominal part's from 0.15 to 0.17 dB. Not kept: the larger gates add
   phase at the sources, and the last ripple peak grows.

3. Every ladder cell (a1 to a5) at 1.5 times its k with Rs 2.003 times as long, as b and gL are (scratch
   copies of the integrators, integ3 from its schematic, seed 18 at fast, code 16): the trim fit's
   residual falls from 0.28 to 0.19 dB rms and the deviation from 1.25 to 1.08 dB, and the nominal fast
   part's from 0.15 to 0.07 dB rms and 0.61 to 0.31 dB. Not landed: integ3's a2 and a3 cells must be
   redrawn at that size, every node's cmfb loop re-compensated for the larger loads (as x5 and ys were for
   b and gL), and the cells' Gm tracking against the k = 1 replica checked over the drift points, since a
   cell with more of its Gm in Rs follows the replica differently (the fitted scale at fast code 16 moved
   by +1.3 % for seed 18 and -1.2 % for the nominal part). By the cells' tail currents, not simulated,
   power would rise by about 0.2 mW.

## Next

Attempt 3 is the lead: more degeneration in every ladder cell flattens each cell's Gm against its
offset and lowers the ripple at fast. It needs the redraw and the loop and tracking work above.
