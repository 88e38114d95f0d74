# Output offset (stretch row)

Row: offset, differential output offset sigma over 30 mismatch seeds at tt, code 16, no offset trim, at
most 5 mV (stretch). Best figure: 24.7 mV (clean-clone CI runs on commits 6b37a60 and edd2e54, integ3
extracted).

## What limits it

Every cell's offset current reaches its node over a Gm of 20 to 54 uS and the output over the ladder's
gains of 0.9 to 1.7, so a cell needs about 0.8 mV of input-referred offset. The runs below are the offset
bench with 30 seeds at tt, every block from its schematic (`signoff sim signoff/majlad.toml offset
--corner tt --samples 30 --schematic -j 2`), on commit 7acd046 with the change named. The schematic base
reads 24.3 mV. Since the variance of a group falls with its gate area, the change in variance when one
group grows fourfold gives that group's share:

| group | share of the variance | sigma alone |
|---|---|---|
| input pairs (M1, M2) | about 150 mV2 of 590 | about 12 mV |
| tails (MT1, MT2) | most of the remainder (rough: attempt 3 broke the filter) | up to 20 mV |
| loads, cascodes, steering, cmfb | the rest | a few mV |

By this reading the tails dominate. Each side of a cell has its own tail, with Rs between the sources, so a tail current
mismatch is a differential current at the output, not a common-mode one. With 30 seeds the figures carry
about 13 % of sampling error, so the shares are estimates.

## Attempts

1. Loads at 4.5 times the area (the failure note on the output offset): 32.8 to 27.7 mV, landed.
2. Input pairs at four times the area, W = 24k and L = 1.0 (same W/L): 24.3 to 21.9 mV. The function
   rows hold at tt (-0.23 dB, 55.4 dB) and noise falls. Not landed: 2.4 mV for four times the pair area,
   the extra node capacitance and a redraw of integ3.
3. Input pairs and tails at four times the area (tails in 4 um fingers at twice the L): 10.6 mV, but the
   filter broke (pass gain -10.1 dB at tt). The gmcell bench shows why: at L = 8 um the tail carries
   far more current than the bias mirror at its own L sets (gm/Id of the input falls from 20 to 11), so
   beta reaches 1 and Gm_u stops at 23 uS. A tail of another L needs the vbn reference at the same L.
4. Tails at sixteen times the area: not simulated, because the c5 cell's tail L comes out at 28.6 um,
   beyond the kit model's range.

## Status

Open. Three measured attempts and the analysis above point at the tails, not at a limit of the process:
the next step is one shared tail per cell with Rs split into halves (tail mismatch becomes common mode),
or tails and the vbn reference both at a longer L. Either is a change of the gm_cell topology or bias and
a redraw of integ3.
