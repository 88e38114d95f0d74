# Longer steering pairs peaked the passband

The steering pairs M3 and M4 were made larger in every gm_cell to cut their offset (see the note "The
production trim failed parts with mismatch at slow and fast"). At twice the width and length, the nominal
filter at tt left a fit residual of 0.203, 0.240 and 0.293 dB rms at codes 0, 16 and 31, against 0.139,
0.135 and 0.143 dB before. At three times it left 0.40 to 0.63 dB. The production trim refuses readings over
0.25 dB rms, so a nominal part would have been close to the bound before any mismatch was added.

## Cause

The steering pair's gates are at AC ground, so its gate-source capacitance sits on dp, where the input
device's drain current splits. Its conductance there is the pair's gm, which in weak inversion is set by
the tail current and not by the size, so the pole at dp falls as the area grows. In the a1 cell at tt, M3
went from 37 to 138 fF of Cgs at twice W and L, and dp's time constant from about 0.35 to 1.3 ns. That is
excess phase in every integrator, and it raises the Q of the ladder's poles. A plain capacitor of 400 fF
times k on dp, with the pairs left as they were, gave 0.168, 0.200 and 0.254 dB, most of the same effect.

These figures come from scratch copies of the trimdac bench's decks at codes 0, 16 and 31, the nominal run
on commit e4bfb8b with the cells edited.

## Fix

A MIM capacitor Cl across Rs, sized 0.8 pF times k/rsk, gives each cell's Gm a zero at 1/(Rs Cl) and a pole
at (1 + gm Rs/2) times that, a phase lead that cancels the lag at dp. With the pairs at three times W and L
(W = 90k, L = 1.5 um) and Cl in place, the same scratch decks give:

| corner | code 0 | code 16 | code 31 | before the change |
|---|---|---|---|---|
| tt | 0.142 | 0.131 | 0.127 dB | 0.139, 0.135, 0.143 dB |
| slow | 0.185 | 0.178 | 0.177 dB | 0.189, 0.176, 0.180 dB |
| fast | 0.097 | 0.088 | 0.080 dB | 0.099, 0.105, 0.108 dB |

A fixed lead cannot follow the lag exactly over the corners, but 0.8 pF holds all three: 0.6 pF left up to
0.24 dB at slow and 1.0 pF up to 0.18 dB at fast. The c5 cell's Rs is rsk = 4.85
times longer than its k asks, so its Cl is divided by rsk.

On the cells of commit c49515e, at the production trim's conditions (27 C, 1.8 V, code 16, the fit of the
trim program), the scale fit leaves these residuals in dB rms (scratch decks from the trimdac runs):

| Cl | 0.5 pF k | 0.65 pF k | 0.8 pF k | 1.0 pF k | 1.2 pF k |
|---|---|---|---|---|---|
| slow | 0.187 | 0.165 | 0.180 | 0.240 | 0.319 |
| fast | 0.255 | 0.194 | 0.151 | 0.143 | 0.188 |

0.8 pF times k stays, because it holds both corners. With the 10 mismatch seeds the worst seed leaves 0.221
dB at slow and 0.169 dB at fast against the trim's 0.25 dB bound, where the cells with the short steering
pairs left 0.251 and 0.252 dB (seed 8 at both). Cl is drawn as two crossed halves, so that sp and sn each
carry one bottom plate.
