majlad datasheet
================

majlad is a baseband channel-select filter for a SKY130 receiver, delivered as a hard macro. It is a fully
differential fifth-order elliptic gm-C lowpass with a 1 MHz edge, built as an orthonormal ladder (Johns,
Snelgrove and Sedra, "Orthonormal Ladder Filters"). Five integrators, each a floating 6.5 pF capacitor
with its own common-mode loop, are joined by transconductor cells whose sizes follow the ladder's
coefficients, and a summer and a source-follower buffer form the output. A constant-gm bias on
res_high_po and a replica servo set every cell's Gm to a ratio of currents over a resistor, so the edge
tracks the MIM and the resistor over the corners. A 5-bit code on static pins trims the edge once at 27 C,
and the code is then held from -40 to 125 C on a 1.62 to 1.98 V supply.

majlad has no logic: the trim code is a set of static pins, so there is no digital flow and no logic
fault. Every block is designed at transistor level on the kit's devices. One interior integrator (integ3)
is drawn and extracted. The others are schematics with estimated wire loads.

.. figure:: gm_cell-schematic.png
   :width: 80 %

   The transconductor cell (gm_cell) that realises every coefficient, scaled by k.

Ports
-----

==============  =========  ===============================  =====================================================
port            direction  range                            notes
==============  =========  ===============================  =====================================================
VDD, VSS        supply     1.62 to 1.98 V                   VSS is the substrate
inp, inn        input      common mode 0.85 to 0.95 V       gates only; rated 200 mVpp differential
vcm             input      0.9 V +-50 mV                    common-mode reference of the integrators, gates only
trim4..trim0    input      0 or VDD, static                 code k = 0 to 31; weak pulls give code 16 when floating
outp, outn      output     common mode 0.15 to 0.45 V       source followers, 0 dB passband, up to 2 pF per side
==============  =========  ===============================  =====================================================

Operating conditions
--------------------

The figures below hold with a 1 kOhm differential source, 2 pF on each output, vcm through 10 kOhm with
10 pF, and the trim pins driven through 1 kOhm. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and capacitors low).

The part is trimmed once at 27 C and 1.8 V. The tester reads the gain at code 16 at about 60 frequencies
from 50 kHz to 1.5 MHz and hands the readings to the production trim program
(``python -m majlad.trim READINGS --out CODE_FILE``). It fits the frequency scale against the target
T(s), picks the code from the DAC law I_N/I_D = (92 + k)/(123 - k), and writes it. Readings that no filter
of this kind could give stop it with exit status 2, and a part that no code brings within +-3 % gives
exit status 1.

Results
-------

Every figure comes from the clean-clone CI run on commit eb167b6, which ends with ``signoff run`` on
both configurations. The source column says what was simulated. *Filter* is the whole filter at transistor
level, integ3 from its extraction and every other block from its schematic with wire loads estimated from
integ3's extraction. *Cell* is one leaf cell on its own, from its schematic. *Model* is the Verilog-A
model, with its parameters taken from block simulations at the same corner.

=================================================================  ================  =============  =============  =============  ======
figure                                                             limit             tt             slow           fast           source
=================================================================  ================  =============  =============  =============  ======
gain at 100 kHz, code 16, from power-up                            -1 to 1 dB        -0.27 dB       -0.50 dB       -0.13 dB       filter
same, inputs and vcm at either end of 0.85 to 0.95 V (worst)       -1 to 1 dB        -0.43 dB       -0.97 dB       -0.20 dB       filter
attenuation at 2 MHz, code 16                                      40 dB min         55.6 dB        61.2 dB        52.5 dB        filter
least attenuation 1.5 to 5 times the edge, trimmed code            48 dB min         51.5 dB        52.1 dB        51.0 dB        filter
trimmed code (27 C, 1.8 V)                                                           17             29             2              filter
scale error after the production trim                              +-3 %             +0.21 %        -1.07 %        -0.02 %        filter
same, 10 mismatch seeds at slow and fast                           +-3 %                            -1.57/+0.59 %  -0.36/+1.78 %  filter
scale drift, code held, -40 to 125 C, 1.62 to 1.98 V               +-12 %            -5.9/+3.4 %    -6.0/+3.7 %    -5.8/+3.2 %    filter
deviation from the scale-fitted T(s), code held, worst             1 dB max          0.32 dB        0.70 dB        0.43 dB        filter
state RMS spread, white input                                      2 dB max          0.22 dB        0.11 dB        0.31 dB        filter
THD, 200 mVpp at 100 kHz, trimmed code                             -35 dBc max       -49.0 dBc      -46.3 dBc      -53.0 dBc      filter
THD, 200 mVpp at 100 kHz, code 16                                  -40 dBc (goal)    -50.0 dBc      -43.9 dBc      -61.5 dBc      model
output noise 10 kHz to 2 MHz, worst of codes 0, 16, 31             400 uVrms max     259 uVrms      208 uVrms      331 uVrms      filter
power, idle                                                        2.2 mW max (tt)   1.50 mW                                      filter
cmfb / servo phase margin, worst loop and code, loaded             45 deg min        66.4 / 75.4    73.0 / 76.6    60.7 / 71.0    filter
common-mode step overshoot, worst loop, codes 0, 16, 31            10 % max          3.4 %          6.4 %          9.2 %          filter
start-up, worst case and code                                      100 us max        40 us          69 us          27 us          filter
trim span down / up from code 16                                   25 % min          25.2 / 31.4    25.3 / 31.5    25.2 / 31.5    filter
largest trim step                                                  2 % max           1.86 %         1.86 %         1.89 %         filter
largest trim step, 10 mismatch seeds                               2 % max           1.91 %         1.92 %         1.93 %         filter
model scale against the transistors', code 16                      +-2 %             +1.00 %        +0.91 %        +1.09 %        model
least vds - vdsat over every block, codes 0, 16, 31                50 mV min         55.4 mV        57.5 mV        52.5 mV        filter
buffer bandwidth, driven by its summer, into 2 pF                  20 MHz min        8.6 MHz        7.3 MHz        9.8 MHz        filter
=================================================================  ================  =============  =============  =============  ======

The drift and deviation rows hold the code that the trim picked for that process and run at -40, 27 and
125 C and at 1.62 and 1.98 V. The phase margins are measured by double injection with every loop closed,
and taken as the worst over every 0 dB crossing. The same run signs off integ3 as drawn: zero DRC errors,
an LVS match, and its gain and phase at 500 kHz inside their rows at every corner. The buffer bandwidth
row is open: the pole is at the summer's output, and the buffer alone reaches 56 to 69 MHz.

.. figure:: response.png
   :width: 70 %

   Response after the production trim at each process corner, against T(s).

.. figure:: noise.png
   :width: 70 %

   Differential output noise density at code 16.

Rejection and overload
----------------------

Supply and common-mode rejection are taken at code 16 with mismatch, over 10 fixed seeds at tt, as the
differential gain over the gain from an ac source on VDD (PSRR) or on both inputs together (CMRR) to the
differential output. Without mismatch CMRR is above 120 dB at slow and fast (psrr bench at slow and
fast on commit 166732e, not run again on the present cells).

=============  ========  ======  ======  ======
figure         row       least   median  most
=============  ========  ======  ======  ======
PSRR, 100 kHz  40 dB     50.5    65.4    75.7
PSRR, 1 MHz    30 dB     37.1    42.2    50.3
CMRR, 100 kHz  50 dB     73.6    82.4    92.5
CMRR, 1 MHz    40 dB     73.1    80.0    84.0
=============  ========  ======  ======  ======

A 2x overload (400 mVpp at 100 kHz for four periods, dropping to the rated 200 mVpp at a zero crossing)
peaks at 205, 214 and 207 mV at the output at tt, slow and fast. The filter stays linear there, so the
first output half-cycle after the drop is already within 1 % of its steady value (recovery 0 us against
20 us), and the final gain is within 0.31 dB of T(s). Harsher overloads (a drop at a peak, larger or
longer bursts) were not run.

Linearity
---------

THD and IM3 against amplitude come from the model, with parameters from the nominal corners at the
trimmed code (``make model-records`` on commit 6f7b9b2, recorded in the Model records document). Those
records were made on the cells before their steering pairs went to nine times their area, and were not
made again. On them the model gave -49.1, -45.3 and -55.0 dBc THD at the rated 200 mVpp at tt, slow and
fast, and IM3 of -45.6, -42.0 and -50.0 dBc for two tones at 400 and 500 kHz. THD reached the -35 dBc row
at about 450 mVpp at tt and 360 mVpp at slow. The present transistor figures are in the table above.

.. figure:: model-thd.png
   :width: 70 %

   THD against input amplitude on the model (the records on commit 6f7b9b2).

Behavioural model
-----------------

``model/majlad.va`` (OpenVAF) carries the ladder's five state equations and the summing node, one line a
state. Each coefficient cell is a Gm with tanh compression (its cubic term from the k = 1 cell's HD3) and
a delay for its excess phase, and each node has its own capacitance and conductance. The model bench
measures all of them at the run's corner and code: every cell's Gm and output resistance, and each node's
admittance with its integrator, cmfb and reading cells in place. It then compares the model's fitted scale
with the transistors' (+1.00, +0.91 and +1.09 % at tt, slow and fast in the CI run above). The excess
phase matters: on commit d8323b8, without it, the model's scale was 0.3 % lower and its deviation from T(s)
at tt 0.62 dB instead of 0.22 dB. Over the 27 drift points the model and the transistors agreed within
0.53 % in the Model records document (commit 6f7b9b2).

Trim
----

The trim law spans 25.2 % down and 31.4 % up from code 16 at every corner, in steps of 1.89 % at most
without mismatch and 1.93 % at most over 10 mismatch seeds at each of tt, slow and fast. The untrimmed
scale at code 16 spreads by 1.69 % (sigma over mean) against the 1 % row, which stays open; the trim takes
it out, and 10 mismatch seeds at each of slow and fast trim to within -1.57 and +1.78 %.

.. figure:: trim-law.png
   :width: 90 %

   Fitted scale against code at the three corners, each at its own temperature and supply, and for 10
   mismatch seeds at tt, and the step between adjacent codes.

Area
----

integ3 as drawn is 248.6 by 142.7 um (35,475 um2), and its extraction adds 1,748 fF of wiring capacitance,
of which 169.5 and 167.7 fF sit on the two integrator nodes. The whole macro is not drawn. Its area is an
estimate from the device and MIM areas of every block (``doc/area.py`` on the tt model run of the CI run
above): integ3's drawn area is 5.73 times its own sum of gate, resistor and MIM area, and every other
block is taken at that factor, except the trim DAC's array of large unit devices, taken at 1.3 times its
gate area. The wiring of the bias nets between blocks is left out.

================  ===========  ===========  ===========  ===========  ===========
block             MOS (um2)    res (um2)    MIM (um2)    sum (um2)    est. (um2) 
================  ===========  ===========  ===========  ===========  ===========
integ1                    998          564         3592         5154        29535
integ2                   1526          743         3777         6046        34649
integ3 (drawn)           1710          777         3703         6191        35475
integ4                   1754          708         3871         6333        36291
integ5                   2915         1259         4113         8287        47485
summer                   3764         2367          838         6969        39937
buffer                    140            0            0          140          802
bias_core                 143          185            0          327         1876
trim_dac                43250            0            0        43250        56226
tune_servo               8699         2893            0        11592        66428
macro                                                          94290       348705
================  ===========  ===========  ===========  ===========  ===========

The estimate, 0.35 mm2, is 4.4 times the plan's 0.08 mm2: the DAC array holds 43,250 um2 of gate area (two devices a
unit, for the step with mismatch) against the plan's 7,000 um2, the replica servo is larger than an
integrator, and integ3's layout factor grew from 3.87 to 5.73 as integ3 was redrawn.

.. figure:: integ3-layout.png
   :width: 60 %

   integ3 as drawn by the Magic script.

Open items
----------

These rows are not met in the run above and are listed in ``signoff/pending``: the untrimmed scale spread
with mismatch (0.0169 against 0.01), the buffer bandwidth in place (7.3 MHz at slow against 20), the
gm_cell's own coefficient accuracy (3.36 % at slow against 0.3 %), output resistance (1.27 MOhm per side
at fast, code 0, against 40, with the outputs held at vcm while the filter's nodes sit 88 to 118 mV
higher there) and HD3 (-33.5 dBc at tt against -45), and the output offset (26.4 mV sigma against the
5 mV stretch goal). The crossings of the specification's ranges miss the headroom row at four of seven
crossings (worst 29.6 mV, on the replica tail at ss, 125 C and vcm 0.85 V, on commit d8323b8), recorded in
the Crossings document. Each open row has its attempts recorded.
