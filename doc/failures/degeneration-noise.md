# Moderate degeneration raised the output noise over 400 uVrms at fast

The pair ran at gm/Id 18 to 27 with gm Rs/2 near 2. Bringing gm Rs/2 to 1 with the same Gm_core and HD3
first took 20 uA tails and a W=5 pair (gm/Id near 14): the fast corner's output noise rose from 390 to
409 uVrms (noise bench, code 0), over the 400 uVrms row.

## Cause

At a fixed Gm the noise current grows with the cell's current. The steering pair's partition noise
(near 2qI beta(1 - beta), largest at code 0) and the loads' 4kT gamma gm_L both follow the tail current,
and with gm Rs/2 = 1 a larger share of the input devices' noise reaches the output.

## Fix

15 uA tails (W/L 6 from the 4/2 unit) and a W=12 pair: gm Rs/2 = 0.95 and Gm_core 59 uS at tt, so beta stays
near 0.7 at code 16. The noise bench reads 278, 227 and 353 uVrms at tt, slow and fast. The pair is back at
gm/Id 20 at tt, and with half the old degeneration its HD3 is worse than before: -39.1 dBc at 240 mVpp at tt
and -34.0 at slow (gmcell bench), against -43.0 and -39.3 with gm Rs/2 near 2 and -46 at tt with the 20 uA
tails. More room for the input device (RA from 32 to 44 um) left HD3 unchanged, so it is the pair's own
curvature. The HD3 rows stay open: at gm Rs/2 = 1 they need a Vov, and so a current, that the noise row does
not leave. The THD row holds (thd bench: -49.7, -45.7 and -54.1 dBc at tt, slow and fast).
