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

## Where the error comes from after the gm_cell change

The trimdac bench at tt with 10 seeds (build/h-trim/base) gives largest steps of 1.837 to 2.194 %, with
seeds 7 (2.194 %), 9 (2.048 %) and 4 (2.017 %) over 2 %, no non-rising step, and a code 16 scale spread
of 0.0335 sigma over mean. In seed 7 the steps rise from 1.97 % at code 0 to 2.18 % at code 30, so the
law is still bent. The nominal runs give largest steps of 1.872 % at tt, 1.857 % at slow (span down
25.157 %) and 1.900 % at fast (build/h-trim/base and build/h-trim/base-sf).

To split the error, we reran each seed's deck at codes 0, 16 and 31 with the mismatch of one group of
devices removed. The kit scales each device's threshold draw by 1/sqrt(l w mult), and mult sets nothing
else in these models, so mult = 1e12 on an instance removes its mismatch while every other device keeps
its own draw. The table gives the spread of the change in the code 16 scale when a group is removed, and
the ratio of the code 31 scale to the code 0 scale in the three seeds over 2 % (176.2 % nominal at tt).

| mismatch removed from | code 16 shift (sigma) | seed 4 | seed 7 | seed 9 |
|---|---|---|---|---|
| none | | 179.98 | 186.34 | 181.39 |
| replica input pairs | 2.31 % | 178.95 | 182.80 | 181.52 |
| replica steering pairs | 1.80 % | 177.26 | 180.93 | 177.86 |
| replica PMOS loads | 1.88 % | 180.01 | 186.18 | 181.36 |
| replica tails | 0.39 % | 179.81 | 186.63 | 181.54 |
| replica cascodes, Rs | under 0.1 % | | | |
| all of the replica cells | 3.10 % | 176.31 | 178.58 | 178.09 |
| error amplifier ME1, ME2, MEP1, MEP2, MET | 0.98 % | 180.66 | 185.96 | 181.04 |
| I_D/10 mirrors (MdD, MsD1, MsD2, MpD1, MpD2) | 0.69 % | 179.83 | 186.01 | 181.62 |
| every ladder cell, cmfb and capacitor | 0.66 % | 179.15 | 184.29 | 179.59 |
| I_N/2.5 mirrors (MdN, MsN1, MsN2, MpN1, MpN2) | 0.44 % | 180.02 | 186.34 | 181.39 |
| trim DAC, cascode levels | under 0.1 % | | | |

These runs are in build/h-trim/diag (g1, g2 and g5). The steering pairs still bend the law most, and the
input pairs add to it, because V_R follows I_D and moves by 15 % over the codes. With the whole replica
free of mismatch, the spread outside it is still 0.0143 (g3). The error amplifier's part is its PMOS
mirror's offset (W=4 L=4 lvt) across R_L, and R_L cannot grow, because the servo's phase margin is 53.5
degrees at fast now (build/h-trim/base-stab).

## Attempts after the gm_cell change

These follow attempts 1 to 3 and were made on the cell as it is now.

4. Replica steering pairs alone at 2, 3 and 4 times W and L (a scratch copy of gm_cell used by the replica
   only, codes 0, 16 and 31, build/h-trim/diag/g4). The nominal law moves: the ratio of code 31 to code
   0 rises by 2 to 4 points in every seed (0.05 % a step), because the long pair no longer shares the
   ladder pair's drain-induced threshold shift (M4's drain is at VDD, M3's near 0.3 V), so the replica's
   beta no longer follows the ladder's. At L = 0.5 and the cell's density the steering area is fixed by
   its current. Not kept.
5. Replica input pairs and loads at twice W and L (four times the area, same W/L), through a parameter ra
   of gm_cell used only on xr1 to xr4. The scratch decks (all 32 codes, loads at three times,
   build/h-trim/diag/g7) and then the sign-off run at ra = 2 (build/h-trim/ra2-mm) give largest steps
   of 1.844 to 2.139 %, seeds 4, 7 and 9 still over (2.008, 2.139 and 2.037 %), and a spread of 0.0275.
   The nominal steps hold (1.875 % tt, 1.860 % slow with 25.19 % span down, 1.902 % fast,
   build/h-trim/ra2-trimdac), and the code 16 scale falls by 0.8 % at tt and slow, because the longer
   inputs have a little more gm. But the servo's phase margin at fast falls from 53.5 to 35.6 degrees
   (build/h-trim/ra2-stability), and the headroom bench reads -92.6 mV in gm_cell at fast
   (build/h-trim/ra2-headroom). With the loads left at ra = 1 the margin is 53.0 degrees
   (build/h-trim/ra2in-stability), so the larger loads cause it. Inputs alone were not run through the
   other benches, and they trade the random spread for a replica whose gm no longer copies the ladder's
   over temperature. Not kept.
6. Steering pairs at twice W and L in every cell, ladder and replica (scratch, codes 0, 16 and 31,
   build/h-trim/diag/g8): the nominal law holds (span down 25.26 % tt, 25.17 % slow, 25.30 % fast), and
   with attempt 5 on top the ratio of code 31 to code 0 in seed 7 falls from 186.3 to 181.0 and the
   spread to 0.0209. This needs the ladder's gm_cell to change, which is being drawn, so it was not
   kept, and it was not run through the other benches.

With what is left to this block (the replica cells, R_L, CGr and the DAC), neither row can be met. The
steering offset needs a longer steering pair in every cell (attempt 6), or a larger V_R (R_ref and the
I_N copies), and the spread also needs a smaller error amplifier offset and larger I_D/10 mirrors.

Later: the steering pairs went to three times W and L in every cell (failure note on the trim range with
mismatch), and trim_step_mismatch is met at 1.910 % over 10 seeds at tt in the clean-clone CI run on commit eb167b6.
