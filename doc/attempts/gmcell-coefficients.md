# gmcell_coefficients

The row asks that every coefficient cell's Gm (c5 aside) is within 0.3 % of k times the unit cell's Gm, at
every corner (gmcell bench). The best figure so far is 0.228 % at slow, 0.061 % at tt and 0.224 % at
fast, from the third attempt below, with integ3 drawn to match. On the committed design (main, commit edd2e54) the
row reads 3.08 % at slow, 2.13 % at tt and 1.24 % at fast, all from a3.

## What limits it

We took one cell at a time and replaced its tails by ideal current sources of exactly k times the unit
cell's tail current, and Rs by an ideal resistor of exactly Rs(k=1)/k (scratch decks built from the gmcell
bench's run at tt on commit edd2e54). With both replaced, the largest error fell to 0.06 %, so the pair, the
steering and the loads are not the cause. The two real causes were:

| cause | error it gave at tt | how |
|---|---|---|
| tail current per W/L | -2.6 % (a1) to +4.3 % (a3) in current, about 0.4 times that in Gm | each tail had its own L (1.81 to 2.28 um) |
| Rs | -1.8 % (c3) to +0.9 % (c1) in Rs, about half that in Gm | the kit's res_high_po has a head of about 160 Ohm and adds 0.247 um to L, neither of which scales with 1/k |

The tail's share is larger than the first failure note (Tail finger width set the coefficients to 3 %)
assumed. A single standard-Vt NMOS finger of W = 2 um at the tail's bias carries per W/L 3.2 % more at
L = 2.2 um than at L = 2, and 18 % more at L = 4 (tt; 31 % at slow, 9 % at fast), because the threshold
falls as L grows over this range. The finger width has a similar effect (narrow fingers carry less, by
8 % at W = 1 um at tt and 17 % at slow). Any tail whose geometry differs from the unit cell's therefore
carries a corner-dependent error, and a remainder finger sized to the fraction of k has the same problem
on its share of the current.

## Attempts

### 1. Rs sized for the kit's head and length offset

Rs now has L = (44 + 1.234)/k - 1.234 um at W = 2 um, where 1.234 um is the kit's 0.247 um offset plus its
head resistance expressed as a length of body, so R is exactly Rs(k=1)/k at every resistor corner (the head
and the body move together within 1 % over the corners). c5's Rs scale went from 2.82 to 2.667 so that
its resistor keeps the same length. The integ3 resistor table followed, and `signoff run
signoff/integ3.toml` passed (0 DRC errors, LVS match).

Measured with `signoff sim signoff/majlad.toml gmcell --corner tt,slow,fast --samples 0 -j 2` on commit
13f55a8.

| corner | largest error | worst cell | HD3 240 mVpp |
|---|---|---|---|
| tt | 1.53 % | a3 | -39.1 dBc |
| slow | 2.48 % | a3 | -34.0 dBc |
| fast | 0.84 % | a1 | -44.9 dBc |

Nothing else on the gmcell bench moved (unit Gm 41.28 uS and gm Rs/2 0.956 at tt, c5 +0.27 % at tt).
The whole-filter benches were not run on this attempt. Outcome: the Rs share of the error is gone, and
the row is still missed because of the tails. The change was reverted with the rest (see the end).

### 2. Tails of equal fingers, the fraction of k carried by Rs

Every tail is made of equal fingers, W = 2 um and L = 4.75 um, twelve of them in the unit cell, and a cell
gets m = round(12k)/12 of the unit's tail current. The pair is scaled with m as well (W = 12m um), so every
cell runs at the same current density. The fraction of k is then put into Rs alone. For a pair with
degeneration T = gm Rs/2, the cell's Gm is m gm (1 + T)/(1 + m rho T) when Rs = rho Rs(k=1), and rho is
chosen so that this equals k. Because m/k is within 0.95 to 1.07 for every coefficient, the result depends
only weakly on T, which moves with the corner.

With main's gm Rs/2 of 0.955 in the formula, the errors followed m/k - 1 with a slope of about -0.1
(b at -0.75 %, c3 at +0.58 %), the same at every corner. Part of it is the steering share, which falls
slightly as its current density rises with m/k, and part is the body effect, which makes the effective
degeneration larger than gm Rs/2. Using T = 1.17 in the formula took that out. c5 keeps its old tail
(one finger of L = 4/(12k)) and its own Rs.

The L of 4.75 um brings the finger's current per W/L close to the old unit's at tt (the unit cell's Gm is
41.23 uS against 41.28). At slow, though, it carries about 12 % more than the old L = 2 fingers and at fast
about 9 % less, because the threshold effect above grows at cold.

Measured with `signoff sim signoff/majlad.toml gmcell --corner tt,slow,fast --samples 0 -j 2` on commit
bd5dbc0 (the schematic).

| corner | largest error | worst cell | unit Gm | gm Rs/2 | HD3 240 mVpp |
|---|---|---|---|---|---|
| tt | 0.095 % | c3 | 41.23 uS | 0.984 | -39.6 dBc |
| slow | 0.239 % | b | 37.94 uS | 1.015 | -35.6 dBc |
| fast | 0.088 % | b | 45.04 uS | 0.921 | -43.9 dBc |

c5 reads -0.86, -0.57 and -2.5 % at tt, slow and fast (it was +0.27, +6.3 and -4.8 %).

The row is met. The layout first did not carry it: with integ3's table set to the new sizes (a2.MT
12/4.75/6, a3.MT 14/4.75/7, a2.M1 6/0.5/2, a3.M1 7/0.5/2, Rs 89.826 and 75.6533 um) the tail rows became the
widest rows of the a2 and a3 groups, the area went from 19410 to 35694 um2, and LVS failed (see the note
Longer tail rows shorted VSS to x3p in integ3). With that fixed (commit 935ea4d), DRC and LVS passed, but
integ3's own row integ3_gain_500k read -0.507 dB at slow against its minimum of -0.48 (tt and fast met).
On the schematic the same bench reads -0.299 dB at slow against main's 0.02, and the drop is a3's
+2.5 % error at slow being taken out. The extraction costs 0.21 dB, as on main. The row's window was set
around the old schematic's figures, which carried that error.

The whole-filter check (`signoff sim signoff/majlad.toml function stability startup noise power headroom
trimdac gmcell --corner tt,slow,fast --samples 0 -j 2 --out build/sim-check` on commit 935ea4d) broke three
rows that main meets, all at slow:

| row | attempt 2 | main (README) |
|---|---|---|
| headroom | 10.2 mV (code 31, xservo.xr2.xm1 and xi5.xcm.xmb2) | 60.0 mV |
| trim_step | 2.45 % | 1.86 % |
| function_pass_common_mode | -3.08 dB (incm 0.95, vref 0.85) | met |

Noise improved (336 uVrms at fast against 352), and the other rows held (function, stability, startup,
trim span and monotonicity, power). The cause is the tail current at slow: L = 4.75 um fingers carry about
12 % more than the old L = 2 fingers at slow for the same current at tt, and the stack has no room for it.
Outcome: the row is met, three others are broken. Reverted.

### 3. Tails of whole stacks of two 2.15/2 fingers

The second attempt with its fingers replaced by stacks of two W = 2.15, L = 2 um devices in series, twelve
stacks to the unit cell. A stack of two L = 2 fingers carries 0.932, 0.954 and 0.914 times half a finger's
current at tt, slow and fast, so its current follows the corner as the old L = 2 fingers did (the
L = 4.75 um finger gained 12 % at slow), and at W = 2.15 um the unit cell's tail current at tt is the old
one. The pair and Rs are as in the second attempt, and the Rs formula's degeneration of 1.17 still fits.
c5 keeps a stack of two L = 2/(12k) devices. integ3's script draws each stack as two fingers joined by a
track of their own (the tail row now holds four tracks).

Measured with `signoff sim signoff/majlad.toml gmcell --corner tt,slow,fast --samples 0 -j 2 --out
build/sim-c3` on commit 76afb4e.

| corner | largest error | worst cell | unit Gm | gm Rs/2 | HD3 240 mVpp |
|---|---|---|---|---|---|
| tt | 0.061 % | c3 | 41.28 uS | 0.960 | -39.2 dBc |
| slow | 0.228 % | c3 | 38.09 uS | 0.930 | -34.6 dBc |
| fast | 0.224 % | b | 44.99 uS | 0.953 | -44.6 dBc |

c5 reads -1.6, +2.2 and -5.3 % at tt, slow and fast (main: +0.27, +6.3 and -4.8 %).

`make layout` gave 0 DRC errors and `signoff run signoff/integ3.toml` passed DRC and LVS, with integ3 at
37239 um2 (main 19410). integ3_gain_500k read -0.484 dB at slow against its minimum of -0.48 (1.33 dB at
tt and 3.10 dB at fast). On the schematic (`signoff sim signoff/integ3.toml integ3 --corner tt,slow,fast
--schematic`) the bench reads 1.43, -0.26 and 3.22 dB against the 1.61, 0.02 and 3.31 dB that the row's
window was built around. The drop of 0.18 dB at tt and 0.28 dB at slow is a3's +2.1 and +3.1 % errors being
removed. The extraction costs 0.225 dB at slow (main 0.21).

The whole-filter check (`signoff sim signoff/majlad.toml function stability startup noise power headroom
trimdac gmcell --corner tt,slow,fast --samples 0 -j 2 --out build/sim-check3` on commit 76afb4e) met every
row that main meets. The figures that moved most, against main's README:

| row | worst, attempt 3 | where | main |
|---|---|---|---|
| noise | 333.9 uVrms | fast | 352 uVrms |
| power | 1.308 mW | tt | 1.30 mW |
| headroom | 55.4 mV | fast | 55.1 mV |
| trim_step | 1.90 % | slow | 1.86 % |
| function_pass_common_mode | -0.983 dB | slow, incm 0.95, vref 0.85 | met |
| cmfb / servo phase margin | 69.5 / 78.8 deg | fast | 72 / 79 deg |

The output resistance rows, already open, read 0.52 and 5.2 MOhm at fast (main 0.67 and 6.05).

The trim and thd benches (`signoff sim signoff/majlad.toml trim thd --corner tt,slow,fast --samples 0 -j 2
--out build/sim-check3b`, same commit) met their rows: scale error after the production trim -0.07, -1.24
and +1.69 % at tt, slow and fast (main +0.21, -1.14 and +0.19 %), stopband 54.0, 53.6 and 53.7 dB, and THD
-45.9, -41.3 and -53.0 dBc against main's -50.0, -45.8 and -55.2 dBc. The THD lost 2 to 4.5 dB, still 6 dB
inside its -35 dBc row. We did not trace why.

Outcome: the row is met at every corner and the whole filter holds, but integ3's own sign-off fails its
gain row at slow by 4 mdB, because that row's window carries the error this attempt removes. The rule for
a drawn cell is that its sign-off passes, so the change was reverted, and the commit is kept for review.

## Where the branch stands

Every circuit change above was reverted, so the branch's circuit equals main's. The best figure is the
third attempt's, 0.228 % at slow, with its layout drawn, and it stands ready once the integ3 gain window is
settled.
