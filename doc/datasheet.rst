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

Every figure comes from the clean-clone CI run on commit d8323b8, which ends with ``signoff run`` on
both configurations. The source column says what was simulated. *Filter* is the whole filter at transistor
level, integ3 from its extraction and every other block from its schematic with estimated wiring. *Cell*
is one leaf cell on its own, from its schematic. *Model* is the Verilog-A model, with its parameters
taken from block simulations at the same corner.

=================================================================  ================  ===========  ===========  ===========  ======
figure                                                             limit             tt           slow         fast         source
=================================================================  ================  ===========  ===========  ===========  ======
gain at 100 kHz, code 16, from power-up                            -1 to 1 dB        -0.26 dB     -0.48 dB     -0.18 dB     filter
same, inputs and vcm at either end of 0.85 to 0.95 V (worst)       -1 to 1 dB        -0.41 dB     -0.90 dB     -0.27 dB     filter
attenuation at 2 MHz, code 16                                      40 dB min         55.8 dB      62.7 dB      53.3 dB      filter
least attenuation 1.5 to 5 times the edge, trimmed code            48 dB min         52.2 dB      53.2 dB      51.5 dB      filter
trimmed code (27 C, 1.8 V)                                                           16           28           1            filter
scale error after the production trim                              +-3 %             +0.22 %      -1.13 %      +0.19 %      filter
scale drift, code held, -40 to 125 C, 1.62 to 1.98 V               +-12 %            -6.6/+3.9 %  -6.7/+4.0 %  -6.6/+3.8 %  filter
deviation from the scale-fitted T(s), code held, worst             1 dB max          0.26 dB      0.29 dB      0.26 dB      filter
state RMS spread, white input                                      2 dB max          0.31 dB      0.35 dB      0.20 dB      filter
THD, 200 mVpp at 100 kHz, trimmed code                             -35 dBc max       -50.0 dBc    -45.8 dBc    -55.2 dBc    filter
THD, 200 mVpp at 100 kHz, code 16                                  -40 dBc (goal)    -49.1 dBc    -45.9 dBc    -55.7 dBc    model
output noise 10 kHz to 2 MHz, worst of codes 0, 16, 31             400 uVrms max     279 uVrms    227 uVrms    352 uVrms    filter
power, idle                                                        2.2 mW max (tt)   1.30 mW                                filter
cmfb / servo phase margin, worst code                              45 deg min        75 / 83 deg  79 / 87 deg  72 / 79 deg  filter
start-up, worst case and code                                      100 us max        29 us        43 us        25 us        filter
trim span down / up from code 16                                   25 % min          25.1 / 31.5  25.1 / 31.4  25.1 / 31.6  filter
largest trim step                                                  2 % max           1.88 %       1.86 %       1.91 %       filter
model scale against the transistors', code 16                      +-2 %             +0.13 %      +0.25 %      +0.14 %      model
least vds - vdsat over every block, codes 0, 16, 31                50 mV min         58.6 mV      62.8 mV      52.3 mV      filter
buffer bandwidth into 2 pF                                         20 MHz min        63 MHz       57 MHz       70 MHz       cell
=================================================================  ================  ===========  ===========  ===========  ======

The drift and deviation rows hold the code that the trim picked for that process and run at -40, 27 and
125 C and at 1.62 and 1.98 V. The same run signs off integ3 as drawn: zero DRC errors, an LVS match, and
its gain and phase at 500 kHz inside their rows at every corner.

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
fast on commit 166732e).

=============  ========  ======  ======  ======
figure         row       least   median  most
=============  ========  ======  ======  ======
PSRR, 100 kHz  40 dB     47.7    58.8    65.3
PSRR, 1 MHz    30 dB     37.5    43.1    50.9
CMRR, 100 kHz  50 dB     60.0    66.5    92.9
CMRR, 1 MHz    40 dB     60.4    66.0    90.5
=============  ========  ======  ======  ======

A 2x overload (400 mVpp at 100 kHz for four periods, dropping to the rated 200 mVpp at a zero crossing)
peaks at 205, 225 and 198 mV at the output at tt, slow and fast. The filter stays linear there, so the
first output half-cycle after the drop is already within 1 % of its steady value (recovery 0 us against
20 us), and the final gain is within 0.29 dB of T(s). Harsher overloads (a drop at a peak, larger or
longer bursts) were not run.

Linearity
---------

THD and IM3 against amplitude come from the model, with parameters from the nominal corners at the
trimmed code (``make model-records`` on commit 6f7b9b2, recorded in the Model records document). At the
rated 200 mVpp the model gives -49.1, -45.3 and -55.0 dBc THD at tt, slow and fast, within 0.9 dB of the
transistor figures above, and IM3 of -45.6, -42.0 and -50.0 dBc for two tones at 400 and 500 kHz. THD
reaches the -35 dBc row at about 450 mVpp at tt and 360 mVpp at slow.

.. figure:: model-thd.png
   :width: 70 %

   THD against input amplitude on the model.

Behavioural model
-----------------

``model/majlad.va`` (OpenVAF) carries the ladder's five state equations and the summing node, one line a
state. Each coefficient cell is a Gm with tanh compression (its cubic term from the k = 1 cell's HD3) and
a delay for its excess phase, and each node has its own capacitance and conductance. The model bench
measures all of them at the run's corner and code: every cell's Gm and output resistance, and each node's
admittance with its integrator, cmfb and reading cells in place. It then compares the model's fitted scale
with the transistors' (+0.13, +0.25 and +0.14 % at tt, slow and fast in the CI run above). The excess
phase matters: without it the model's scale is 0.3 % lower and its deviation from T(s) at tt is 0.62 dB
instead of 0.22 dB (the model parameters of the CI run above, with the delay set to zero). Over the 27 drift points the
model and the transistors agree within 0.53 % (Model records document).

Trim
----

The trim law spans 25 % down and 31 % up from code 16 at every corner, in steps under 2 % without
mismatch. With mismatch the largest step reaches 2.17 % (5 of 10 seeds over 2 %), and the untrimmed scale
at code 16 spreads by 3.6 % (sigma over mean) against the 1 % row. Both stay open; the replica's steering
pairs bend the law (see the failure note on the replica steering offset).

.. figure:: trim-law.png
   :width: 90 %

   Fitted scale against code at the three corners and for 10 mismatch seeds at tt, and the step between
   adjacent codes.

Area
----

integ3 as drawn is 133 by 146 um (19,410 um2), and its extraction adds 855 fF of wiring capacitance, of
which 144 and 135 fF sit on the two integrator nodes. The whole macro is not drawn. Its area is an
estimate from the device and MIM areas of every block (``doc/area.py`` on the tt model run of the CI run
above): integ3's drawn area is 3.87 times its own sum of gate, resistor and MIM area, and every other block
is taken at that factor, except the trim DAC's array of large unit devices, taken at 1.3 times its gate area.
The wiring of the bias nets between blocks is left out.

==================  ================================  ====================
block               device and MIM area (um2)         estimate (um2)
==================  ================================  ====================
integ1 to integ5    25,130                            97,186 (integ3 drawn)
summer              2,784                             10,769
buffer              140                               541
bias_core           336                               1,301
trim_dac            21,750                            28,276
tune_servo          6,247                             24,158
macro               56,387                            162,231 (0.16 mm2)
==================  ================================  ====================

The estimate is twice the plan's 0.08 mm2, mostly because the DAC array holds 21,750 um2 of gate area
against the plan's 7,000 um2, and the replica servo is larger than an integrator.

.. figure:: integ3-layout.png
   :width: 60 %

   integ3 as drawn by the Magic script.

Open items
----------

These rows are not met in the run above and are listed in ``signoff/pending``: the trim step and scale
spread with mismatch, the gm_cell's own coefficient accuracy (3.08 % at slow against 0.3 %), output
resistance (0.64 MOhm per side at fast, code 0, against 40, which is mostly the bench's; 6.9 MOhm with the
outputs at the filter's node level) and HD3 (-34.0 dBc at slow against -45), and
the output offset (24.7 mV sigma against the 5 mV stretch goal). The crossings of the specification's ranges
miss the headroom row at four of seven crossings (worst 29.6 mV, on the replica tail at ss, 125 C and
vcm 0.85 V), recorded in the Crossings document. Each open row has its attempts recorded.
