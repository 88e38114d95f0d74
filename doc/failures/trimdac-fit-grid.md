# trimdac steps set by the frequency grid

With mismatch, the trimdac bench gave steps that alternated between about 1.80 and 1.98 % in seeds 2, 8
and 10 at tt, which looked like a bit error of 4 % of an LSB in the DAC's low bits.

## Cause

The bench fits each code's scale to the readings above -30 dB, and it read the response at 50 points a
decade. With mismatch the response is no longer an exact scaled copy of the target (0.06 to 0.22 dB rms
residual), so each time a reading crosses the -30 dB floor, the fit moves by up to 0.1 %. One code moves
the response by 1.9 %, about 0.4 of the grid spacing, so the readings cross in a pattern that repeats every
two or three codes.

The DAC was not the source. In the same seed 8 run, the DAC currents I_N/I_D read from the servo's diodes
step by 1.91, 1.93, 1.90 and 1.88 % over codes 0 to 4, while the fitted scale stepped by 1.98, 1.86, 1.98
and 1.81 %. Refitting the same readings with the floor at -20 or -10 dB rearranged the pattern completely.
On the DAC alone, 40 seeds at tt give bit weight errors (sigma) of 0.54, 0.73, 1.21, 1.53 and 1.52 % of an
LSB for bits 0 to 4, as 0.54 % per 100 um2 unit predicts. Making the lvt cascodes or the switches 100 times
larger changed none of these by more than 0.01 %, so neither the cascodes, the switches nor the sharing of a
group's draw through mult adds to the unit error.

## Fix

The bench now reads 400 points a decade. For seed 8, codes 0 to 6 then step by 1.89, 1.91, 1.88, 1.88, 1.88
and 1.90 %, within 0.02 % of the DAC. A run at tt takes 55 s instead of 51 s.
