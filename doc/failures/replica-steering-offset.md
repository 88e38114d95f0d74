# Replica steering offset bends the trim law with mismatch

With mismatch, the trimdac bench at tt gave a largest step of 2.30 % (seed 7), and 6 of 10 seeds were over
2 %. In seeds 1, 3, 6 and 7 every step is off in the same direction, and the error grows with the code: seed
7 steps by 1.94 % at code 0 and 2.30 % at code 30, seed 3 by 1.83 % and 1.70 %. The untrimmed scale at code
16 spreads from 0.94 to 1.04 over the 10 seeds.

## Cause

The four k = 1 replica cells carry an offset current that does not scale with V_R, and part of it changes
with beta. We read every replica device current in the whole filter at 9 codes per seed and split the
replica's differential output into its parts. Against the replica's signal (2 I_N/2.5, 22 to 31 uA):

| seed | steering offset, code 0 | steering offset, code 31 | load offset |
|---|---|---|---|
| 3 | -2.1 % | -0.6 % | 3.2 % |
| 6 | +1.7 % | +1.1 % | 5.9 % |
| 7 | +6.6 % | +2.0 % | 1.1 % |

These are with the nominal split subtracted. A threshold step between a side's steering device and its twin
moves that side's beta by about beta (1 - beta) dVt / (n Ut), so the offset is I_T (beta_p - beta_n). It
shrinks as beta rises from 0.47 to 0.91, and the servo follows it with a scale error that changes by 4.6 %
over the codes in seed 7. This is the bent law. The steering pairs are W=20 L=0.5 lvt devices (10 um2, about
1.7 mV each) in weak inversion, where a millivolt moves beta the most. The PMOS load offset (lvt W=10 L=1,
about 3.4 mV each) scales with beta like the signal, so it only moves the scale, which is why the code 16
scale does not follow the step error.

The DAC is not the cause. In seed 7 the DAC currents I_N/I_D, read from the servo's diodes, step by 1.81 to
1.96 % without a trend, and the ratio of the ladder's beta (one a1 cell) to the replica's changes by only 1 % over all codes.

## Attempts

1. The fit grid (see "trimdac steps set by the frequency grid") removed the alternating steps. trimdac at tt
   with 10 seeds: largest step 2.290 % (seed 7), 5 of 10 over 2 %, none non-monotonic. The code 16 scale
   spread is 0.037 sigma over mean.
2. V_R raised 1.5 and 2 times (R_ref longer, the I_N copies wider in the same ratio), on seed 7 alone:
   largest step 2.168 and 2.089 %. At twice V_R the nominal steps at tt fall to 1.81 to 1.86 %, because the
   replica's compression now changes with V_R over the codes, and the span down falls to 24.98 %. Not
   kept.
3. The steering pairs made 16 times larger in a scratch copy of gm_cell (W=80 L=2, same W/L), the same 10
   seeds through the trimdac deck: largest steps 1.887 to 2.011 %, only seed 7 over 2 %, none
   non-monotonic, spans 25.3 to 26.5 % down and 31.2 to 33.7 % up. Seed 7 now steps by 1.95 % at code 0 and
   2.00 % at code 30, and what is left is the DAC's own carries (0.54 % of an LSB per unit). The code 16
   spread only falls to 0.028 sigma over mean, because the load offset stays. gm_cell is not ours to change
   here, so this is not kept either.

The row stays open. The fix belongs in gm_cell: steering devices of larger area, in both the ladder and the
replica so that beta still tracks. A further gain needs larger DAC units, because with the steering offset
gone the 100 um2 units alone give a largest step of 2.006 % over 40 DAC-alone seeds at tt.

## Nominal step at fast

At fast, the step grows from 1.92 % at code 0 to 2.00 % at code 30, 0.08 % over the DAC law. At the same
corner the DAC currents follow the law (steps of 1.916, 1.878 and 1.915 % from codes 0, 14 and 30), and the
ratio of the ladder's beta to the replica's stays within 0.3 % in every cell but c5 (k = 0.1), where it
falls from 1.026 to 1.004. Halving or raising V_R by half moves the top step only between 1.983 and 1.998 %.
This points to the ladder's response at 1.3 to 1.6 MHz, which is where the fast corner sits
at the top codes, and not from the DAC or the servo. We have not yet isolated it further.
