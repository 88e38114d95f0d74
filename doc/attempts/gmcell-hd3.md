# gmcell_hd3_240 and gmcell_hd3_280

Both rows ask for HD3 of the k = 1 cell's output current at or below -45 dBc, at 240 and 280 mVpp
differential, 100 kHz, code 16, at every corner (gmcell bench). On the committed design (main, commit
edd2e54) they read -39.1 and -36.1 dBc at tt, -34.0 and -30.9 at slow and -44.9 and -42.1 at fast. The best
figures so far are from the third attempt below, on scratch decks only: -41.6 and -38.6 dBc at tt, -41.3
and -40.7 at slow, -46.3 and -43.4 at fast.

## What limits it

We split the unit cell's current in the bench's transient (scratch deck built from the gmcell bench's run on
commit edd2e54). The pair's own differential drain current has the same HD3 as the output, within 0.3 dB at
every corner, so the steering pair and the cascodes add nothing. The tails' differential current is under
1 % of the pair's, so the tails' output resistance does not matter either.

With split tails and Rs between the sources, the two drain currents are I(1 + x) and I(1 - x). For a device
near weak inversion, which the pair is at gm/Id 20 (tt) and 24 (slow), the input is
2 n Ut (atanh x + T x) with T = gm Rs/2, and the cubic term gives

    HD3 = x^2 / (12 (1 + T))

where x is the peak modulation of each device's current. For a square-law device the 12 becomes 32. At
240 mVpp the measured modulation is 0.54 at tt, 0.67 at slow and 0.41 at fast, and the formula gives -38.2,
-34.2 and -43.2 dBc, against -39.1, -34.0 and -44.9 measured. The pair runs at only 9.0 uA per side at slow
(13.3 at tt, 20.4 at fast), because the tail current follows the bias chain, so slow is worst.

At a fixed Gm (the gmcell_unit_gm row) x = Gm v/I, and 1 + T = (gm/Id) I/Gm, so
HD3 is about Gm^3 v^2/(K (gm/Id) I^3) with K between 12 and 32. The product K gm/Id changes little between
weak and strong inversion, so the split between gm and Rs buys little, and the current I sets HD3, by
9 dB per doubling. Meeting -45 dBc at slow asks for about 2.2 times the slow corner's current at the same
Gm. The noise row (352 uVrms at fast against 400, see the note Moderate degeneration raised the output
noise over 400 uVrms at fast) leaves perhaps 20 to 30 % more current, and the headroom leaves even less (see
the third attempt). The degeneration row (gm Rs/2 0.8 to 1.25 at tt) stops us from taking gm/Id far from 20
at the present current.

## Attempts

Earlier attempts, with gm Rs/2 near 2 and with 20 uA tails, are in the note Moderate degeneration raised the
output noise over 400 uVrms at fast.

### 1. 20 % more tail current, a smaller pair at the same Gm

Tails at W/L 7.2 (fingers of 2.4 um) and the pair at W = 7.2k um (gm/Id 16.3 at tt), Rs unchanged, so gm
Rs/2 and the unit cell's Gm stay where they were. The aim was more current at the same Gm, with the pair
nearer strong inversion. A pair of 0.8 times the old width (gm/Id 17.7, gm Rs/2 1.04) gave -41.0 dBc at tt in
a scratch deck, worse than 0.6 times (-41.6). Tails at 1.3 times collapsed the unit cell's Gm to 28 uS,
because the pair's larger Vgs takes the tails out of saturation.

Measured on commit aefb1bf (schematic) with `signoff sim signoff/majlad.toml gmcell --corner tt,slow,fast
--samples 0 -j 2 --out build/sim-h1` and `signoff sim signoff/majlad.toml noise power --corner tt,fast
--schematic --samples 0 -j 2 --out build/sim-h1np`.

| corner | HD3 240 mVpp | HD3 280 mVpp | unit Gm | gm Rs/2 | noise | power |
|---|---|---|---|---|---|---|
| tt | -41.5 dBc | -38.6 dBc | 41.13 uS | 0.971 | 292.9 uVrms | 1.414 mW |
| slow | -36.2 dBc | -33.3 dBc | 37.84 uS | 0.947 | not run | not run |
| fast | -46.9 dBc | -44.0 dBc | 45.03 uS | 0.954 | 375.7 uVrms | 2.313 mW |

Main's circuit, run the same way on the schematic (commit e17c19f, `--out build/sim-base-np`), reads
277.8 and 350.7 uVrms of noise and 1.303 and 2.152 mW at tt and fast, so the attempt cost 25 uVrms at fast
and 0.11 mW at tt (the power row is judged at tt only). The largest coefficient error fell slightly (1.27 %
at tt) and c5 moved to -5.2 % at tt, because its pair is at W = 1 um and took a longer L. Outcome: 2.4 dB better at tt and 2.2 dB at slow, both rows still missed
by 3.5 and 8.8 dB, with noise now 24 uVrms from its row at fast. Reverted.

### 2. Tails of equal 2/4.75 fingers

The tail fingers of the coefficient row's second attempt (doc/attempts/gmcell-coefficients.md) carry more
current at slow and less at fast than the old 2 um long fingers, for the same current at tt, so the slow
corner's modulation falls. Measured on commit bd5dbc0 with `signoff sim signoff/majlad.toml gmcell --corner
tt,slow,fast --samples 0 -j 2 --out build/sim-c2c`.

| corner | HD3 240 mVpp | HD3 280 mVpp | unit Gm | gm Rs/2 |
|---|---|---|---|---|
| tt | -39.6 dBc | -36.7 dBc | 41.23 uS | 0.984 |
| slow | -35.6 dBc | -32.5 dBc | 37.94 uS | 1.015 |
| fast | -43.9 dBc | -41.1 dBc | 45.04 uS | 0.921 |

Outcome: 1.6 dB better at slow and 1.0 dB worse at fast, both rows missed. With integ3 drawn to match
(commit 935ea4d) the whole-filter check read 336 uVrms of noise at fast, but the extra tail current at slow
broke the headroom, trim step and common-mode rows there, as that record explains. Reverted.

### 3. The two together

The second attempt's tails at 1.1 times their width and the pair at 0.7 times its width, Rs unchanged. This
was run only as a scratch deck: the gmcell bench's deck from the run on commit bd5dbc0, with the tail and
pair widths of every gm_cell scaled in its netlist, run with ngspice at each corner. 1.2 times the tail
width with 0.6 times the pair lost the tails' saturation at tt and slow (unit Gm 35.5 and 10.6 uS).

| corner | HD3 240 mVpp | HD3 280 mVpp | unit Gm | gm Rs/2 | largest coefficient error |
|---|---|---|---|---|---|
| tt | -41.6 dBc | -38.6 dBc | 41.09 uS | 0.976 | 0.33 % |
| slow | -41.3 dBc | -40.7 dBc | 37.97 uS | 0.984 | 0.67 % |
| fast | -46.3 dBc | -43.4 dBc | 44.89 uS | 0.914 | 0.19 % |

The coefficient error grew because the Rs formula's constant was fitted to the old pair. Noise and power
were not run. Outcome: the best slow figure so far, but tt is still 3.4 and 6.4 dB over the rows. Not
committed.

## Conclusion

After three attempts and the analysis above, both rows look out of reach for this cell at its Gm, with its
degeneration row and within the noise row: closing the last 3.4 dB at tt alone needs about 30 % more pair
current than the third attempt, which the tails' headroom at a 0.9 V input common mode does not leave, and
which would take the fast corner's noise over 400 uVrms. A linearised input stage (for example a
multi-tanh doublet or a cross-coupled pair) or a lower signal swing at the cell would be needed; neither
was tried here.
