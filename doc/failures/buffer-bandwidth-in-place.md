# Buffer bandwidth of 14 MHz in place

With the buffer driven by its summer on the filter's bias chain (buffer bench, `signoff sim` at tt, slow and
fast on commit 241180f), the -3 dB bandwidth from the summer's inputs to the output is 16.6, 14.1 and
18.5 MHz against the 20 MHz row. The buffer alone, from ys to the output, gives 62.6, 56.3 and 69.2 MHz in
the same runs. The bench of commit 2f7fdfc drove the buffer from ideal sources through 1 kOhm a side and read
63.4, 57.1 and 69.9 MHz at the same corners, because it left out the node that sets the pole.

| path, tt | -3 dB |
|---|---|
| x1 to ys (summer alone) | 17.8 MHz |
| ys to out (buffer alone) | 62.6 MHz |
| x1 or x3 to out | 16.6 MHz |
| x5 to out | 24.8 MHz |

The x5 path is wider because c5's stretched Rs gives its Gm a zero above the band.

## Cause

The pole is at ys. gL reads ys crossed, so it loads each side like 1/(2 Gm_gL), about 14.4 kOhm at
k = 0.85. Each side of ys carries the grounded MIM (15.66 um square, 0.50 pF at tt), 30 fF of estimated
wiring, the outputs of c1, c3, c5 and gL, the cmfb sense inputs and the buffer's input. The measured
pole gives about 0.62 pF a side at tt, so the MIM is four fifths of it. At slow the caps are high and the
untrimmed Gm is low, which puts the pole at 15.1 MHz.

## Fix

Not made, because the grounded MIM at ys sets the common-mode loop's pole there and that loop is being
re-compensated. The ys pole must rise about 1.5 times at slow (to near 22 MHz, with the buffer's 56 MHz
behind it) for the row to hold. Any of these would do it:

- A grounded MIM of about 0.3 pF a side, if the re-compensated common-mode loop allows it.
- The common-mode compensation moved off ys, which would leave about 0.12 pF a side and a pole near
  90 MHz.
- gL and the c cells at about 1.6 times their k, with their ratios kept. Their own output capacitance
  grows with them, so 1.5 is not enough, and the summer's current rises by as much.

## Status

Open, listed in `signoff/pending`.

Later: after the steering pairs grew, the row reads 8.6, 7.3 and 9.8 MHz at tt, slow and fast in the clean-clone CI run on commit eb167b6,
so the ys pole must now rise about 2.7 times at slow.
