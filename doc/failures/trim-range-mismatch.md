# The production trim refused parts with mismatch at slow and fast

The trim bench with 10 mismatch seeds at slow and at fast (`signoff sim signoff/majlad.toml trim --corner
slow --samples 10`, and the same at fast, on commit c49515e) trimmed 9 seeds at each corner within the
+-3 % row, but seed 8 was refused at both: "code 16: fit residual 0.25 dB rms ... is over 0.25 dB, so the
readings do not look like this filter". Slow picked codes 28 to 31 and left -2.18 to -0.23 %, fast picked
codes 1 to 5 and left -0.01 to +1.35 %. An earlier cell set had also run out of codes at fast (code 0 left
+3.57 % and +3.02 % in two seeds).

## Cause

Two things. The range is only just wide enough: the process corners alone take the code 16 scale to 0.787
at slow and 1.296 at fast, which needs 1.27 and 0.77 of the code 16 scale, and the law reaches 0.748 and
1.315. That leaves about 3.3 % at each end, plus the row's 3 %, for the mismatch, whose untrimmed scale
spreads by 2 to 3 % sigma over mean. The law cannot be wider, because its steps are already 1.86 to 1.88 %
against the 2 % row. So the centre of the range must sit midway between slow and fast in log terms, and
the spread must fall.

The refusals come from the response shape. With mismatch, each cell's steering pair (W = 30k, L = 0.5 lvt,
about 1.5 mV of threshold sigma at k = 1, in weak inversion) moves that cell's beta by a few percent, so every
ladder coefficient moves by its own amount. At 27 C and 1.8 V the scale fit at code 16 leaves 0.10 to
0.25 dB rms over the seeds, against 0.12 dB nominal at slow and fast (scratch decks at the trim's
conditions from the trimdac runs, build/tdm-slow and build/tdm-fast on commit c49515e).

## Fix

The steering pairs are three times as wide and long in every cell (nine times the area), with a lead
capacitor across Rs for the phase their gate capacitance adds at dp (failure notes on the longer steering
pairs). The trim DAC's units are two devices in series, and R_ref is set so that tt sits at the middle of
the range for the new cells. Both trim rows at slow and fast now have their own project rows, with 10
seeds each.

In the clean-clone CI run on commit eb167b6 every one of the 20 seeds at slow and fast was trimmed, to -1.57 to
+1.78 % (fscale_trimmed_mismatch), the spans are 25.23 % down and 31.44 % up at worst, the largest step with
mismatch is 1.910 % at tt and 1.929 % at slow and fast, and the untrimmed scale spread at tt is 0.0169
against 0.01, which stays open.

Later: with 30 seeds at slow one part was left at -3.30 % at code 31 and written with exit 0 (failure note on a
slow part left at -3.30 % after trim).
