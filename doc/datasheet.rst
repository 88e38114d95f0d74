majlad datasheet
================

majlad is a baseband channel-select filter for a SKY130 receiver, delivered as a hard macro. It is a fully
differential fifth-order elliptic gm-C lowpass with a 1 MHz edge, built as an orthonormal ladder (Johns,
Snelgrove and Sedra, "Orthonormal Ladder Filters"). Five integrators, each a floating 6.5 pF capacitor
with its own common-mode loop, are joined by transconductor cells whose sizes follow the ladder's
coefficients, and a summer and a source-follower buffer form the output. The input cell b and the summer's
diode-connected load gL see the whole swing, so they run at 1.5 times their coefficient's size with about
twice the degeneration, which keeps their Gm and leaves room for the ladder's offsets. A constant-gm bias on
res_high_po and a replica servo set every cell's Gm to a ratio of currents over a resistor, so the edge
tracks the MIM and the resistor over the corners. A 5-bit code on static pins trims the edge once at 27 C,
and the code is then held from -40 to 125 C on a 1.62 to 1.98 V supply.

The trim code is a set of static pins, and majlad holds no logic. Every block is designed at transistor
level on the kit's devices. One interior integrator (integ3) is drawn and extracted, and the others are
schematics whose wire loads are estimated from integ3's extraction.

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

Production trim
---------------

The part is trimmed once at 27 C and 1.8 V. The tester reads the gain at code 16 at about 60 frequencies
from 50 kHz to 1.5 MHz and hands the readings to the production trim program::

    build/venv/bin/python -m majlad.trim READINGS --out CODE_FILE

READINGS holds ``code,freq_hz,gain_db`` lines, and ``#`` comment lines may come only before the header. The
program fits the frequency scale against the target T(s), picks the code from the DAC law
I_N/I_D = (92 + k)/(123 - k), and predicts the scale error at that code. The prediction may be off by the
law's misfit over the distance to the nearest code read (up to 1.74 % over 16 codes, from the trimdac bench
with mismatch) and by 0.55 % for one fit against the bench's own. The code is written only when the
predicted error is inside +-3 % by that margin. When it is nearer the limit, the program names the code and
the tester reads the part there and runs it again::

    build/venv/bin/python -m majlad.trim READINGS --confirm READINGS2 --out CODE_FILE

READINGS2 holds the readings at the named code, and the code is written only when their fitted scale error
is inside +-3 % by 0.55 %. In the run below, 1 of 30 mismatch seeds at slow and 4 of 30 at fast were read
at a second code, and so was the nominal fast part. The exit status tells the tester what to do:

======  ==========================================================================================
status  meaning
======  ==========================================================================================
0       the code is written
1       the readings are good, but the part misses +-3 %: its predicted error is beyond the limit by
        more than the margin, or its confirmed error misses; the part is rejected
2       the part is read again: at the code that the message names, when the law cannot place that
        code inside +-3 %, or because the readings cannot be used (garbled or missing lines, a sweep
        that stops before the skirt, a shape off T(s), or codes that disagree with the DAC law); the
        message says which
3       the program itself could not run (a broken installation or an unexpected fault)
======  ==========================================================================================

No code file is left behind unless the status is 0.

Results
-------

Every figure comes from the sign-off run on commit ce5f362 (``signoff run signoff/majlad.toml``, as CI
ends). The source column says what was simulated. *Filter* is the whole filter at transistor level, integ3
from its extraction and every other block from its schematic with estimated wire loads. *Model* is the
Verilog-A model, with its parameters taken from block simulations at the same corner. The phase margins
are measured by double injection with every loop closed, at the worst 0 dB crossing.

=================================================================  ================  =============  =============  =============  ======  ======
figure                                                             limit             tt             slow           fast           source  status
=================================================================  ================  =============  =============  =============  ======  ======
gain at 100 kHz, code 16, from power-up                            -1 to 1 dB        -0.14 dB       -0.37 dB       +0.01 dB       filter  met
same, inputs and vcm at either end of 0.85 to 0.95 V (worst)       -1 to 1 dB        -0.31 dB       -0.86 dB       -0.08 dB       filter  met
attenuation at 2 MHz, code 16                                      40 dB min         54.6 dB        61.2 dB        53.4 dB        filter  met
least attenuation 1.5 to 5 times the edge, trimmed code            48 dB min         51.4 dB        52.0 dB        50.9 dB        filter  met
trimmed code (27 C, 1.8 V)                                                           16             28             1              filter
scale error after the production trim                              +-3 %             +0.04 %        -1.26 %        -0.24 %        filter  met
same, 30 mismatch seeds at slow and fast                           +-3 %                            -1.71/+1.00 %  -0.53/+1.86 %  filter  open
scale drift, code held, -40 to 125 C, 1.62 to 1.98 V               +-12 %            -5.9/+3.4 %    -6.0/+3.7 %    -5.8/+3.2 %    filter  met
deviation from the scale-fitted T(s), code held, worst             1 dB max          0.49 dB        0.54 dB        0.60 dB        filter  met
state RMS spread, white input                                      2 dB max          0.17 dB        0.11 dB        0.29 dB        filter  met
THD, 200 mVpp at 100 kHz, trimmed code, nominal devices            -35 dBc max       -50.5 dBc      -47.1 dBc      -53.7 dBc      filter  met
same, worst of 10 mismatch seeds, each trimmed                     -35 dBc max       -41.1 dBc      -37.8 dBc      -46.7 dBc      filter  met
output noise 10 kHz to 2 MHz, worst of codes 0, 16, 31             400 uVrms max     264 uVrms      212 uVrms      338 uVrms      filter  met
power, idle                                                        2.2 mW max (tt)   1.66 mW                                      filter  met
cmfb / servo phase margin, worst loop and code                     45 deg min        66.6 / 76.1    73.0 / 77.1    61.4 / 72.1    filter  met
common-mode step overshoot, worst loop, codes 0, 16, 31            10 % max          3.7 %          6.5 %          9.4 %          filter  met
start-up, worst code                                               100 us max        44 us          77 us          27 us          filter  met
trim span down / up from code 16 (%)                               25 % min          25.3 / 31.5    25.3 / 31.5    25.2 / 31.5    filter  met
largest trim step                                                  2 % max           1.86 %         1.86 %         1.89 %         filter  met
largest trim step, 10 mismatch seeds                               2 % max           1.90 %         1.92 %         1.93 %         filter  met
untrimmed code 16 scale spread, 10 mismatch seeds (sigma/mean)     0.01 max          0.0171                                       filter  open
least vds - vdsat over every block, codes 0, 16, 31                50 mV min         55.1 mV        57.2 mV        53.5 mV        filter  met
recovery from a 2x overload to within 1 %                          20 us max         0 us           0 us           0 us           filter  met
buffer bandwidth, driven by its summer, into 2 pF                  20 MHz min        8.5 MHz        7.3 MHz        9.6 MHz        filter  open
output offset sigma, 30 seeds                                      5 mV (goal)       26.1 mV                                      filter  unmet
model scale against the transistors', code 16                      +-2 %             +1.01 %        +0.92 %        +1.09 %        model   met
THD, 200 mVpp at 100 kHz, code 16                                  -40 dBc (goal)    -50.5 dBc      -43.7 dBc      -63.0 dBc      model   met
=================================================================  ================  =============  =============  =============  ======  ======

The drift and deviation rows hold the code that the trim picked for that process, and run at -40, 27 and
125 C and at 1.62 and 1.98 V. The THD row with mismatch trims each seed as the production trim does and
holds its code. Of the 30 fast seeds the trim refuses seed 18 at its code 16 reading, because its response
peaks 1.1 dB over T(s) at the last ripple, so the fast figure of the trimmed row covers 29 seeds (open
items below). integ3 has not changed since the clean-clone CI run on commit eb167b6, which signs it off as
drawn: zero DRC errors, an LVS match, and its gain and phase at 500 kHz inside their rows at every corner.

.. figure:: response.png
   :width: 70 %

   Response after the production trim at each process corner, against T(s).

.. figure:: noise.png
   :width: 70 %

   Differential output noise density at code 16.

.. figure:: trim-law.png
   :width: 90 %

   Fitted scale against code at the three corners, each at its own temperature and supply, and for 10
   mismatch seeds at tt, and the step between adjacent codes.

Rejection and overload
----------------------

Supply and common-mode rejection are taken at code 16 with mismatch, over 10 fixed seeds at tt, as the
differential gain over the gain from an ac source on VDD (PSRR) or on both inputs together (CMRR) to the
differential output, in the same run.

=============  ========  ======  ======  ======
figure         limit     least   median  most
=============  ========  ======  ======  ======
PSRR, 100 kHz  40 dB     48.9    59.7    71.4
PSRR, 1 MHz    30 dB     38.1    43.2    51.4
CMRR, 100 kHz  50 dB     68.4    78.9    92.9
CMRR, 1 MHz    40 dB     68.3    78.2    96.9
=============  ========  ======  ======  ======

In the overload test a 400 mVpp tone at 100 kHz runs for four periods and drops to the rated 200 mVpp at
a zero crossing. The output peaks at 200, 189 and 205 mV at tt, slow and fast (worst of codes 16 and 31).
The filter stays linear there, so the first half-cycle after the drop is already within 1 % of its steady
value, and the final gain is within 0.31 dB of T(s). A drop at a peak and larger or longer bursts were not run.

Linearity and the behavioural model
-----------------------------------

``model/majlad.va`` (OpenVAF) carries the ladder's five state equations and the summing node, one line a
state. Each coefficient cell is a Gm with tanh compression and a delay for its excess phase, and each node
has its own capacitance and conductance. The model bench measures all of them at the run's corner and
code: every cell's Gm and output resistance, the HD3 at 240 mVpp of the k = 1 cell and of a cell sized as
b and gL (which set the two tanh terms, one for the coefficient cells and one for b and gL), and each node's
admittance with its integrator, cmfb and reading cells in place. The excess phase matters:
without it, on commit d8323b8, the model's scale was 0.3 % lower and its deviation from T(s) at tt 0.62 dB
instead of 0.22 dB.

THD and IM3 against amplitude come from the model at the code the trim picked for each corner
(``make model-records`` on commit ebe52f4, recorded in the Model records document). At 200 mVpp the model
gives -50.5, -45.7 and -45.8 dBc THD at tt, slow and fast, and IM3 of -44.9, -40.4 and -41.0 dBc for two
tones at 400 and 500 kHz. THD reaches -35 dBc between 400 and 500 mVpp at tt and between 300 and 400 mVpp
at slow and fast. The model takes one cubic term for the coefficient cells from the k = 1 cell's HD3 at that
code and one for b and gL from a cell of their size, and at fast, code 1, those cells read -36.9 and
-37.4 dBc, so the model's THD there is 8 dB worse than the transistors' -53.7 dBc in the table above. Over
the 27 drift points the model's scale agrees with the transistors' within +0.85 to +1.62 %.

.. figure:: model-thd.png
   :width: 70 %

   THD against input amplitude on the model, from the records on commit ebe52f4.

Area
----

integ3 as drawn is 248.6 by 142.7 um (35,475 um2), and its extraction adds 1,748 fF of wiring capacitance,
of which 169.5 and 167.7 fF sit on the two integrator nodes. The whole macro is not drawn. Its area is
estimated from the device and MIM areas of every block (``doc/area.py`` on the tt model run of the sign-off
run above). integ3's drawn area is 5.73 times its own sum of gate, resistor and MIM area, and every other
block is taken at that factor, except the trim DAC's array of large unit devices, taken at 1.3 times its
gate area. The wiring of the bias nets between blocks is left out.

================  ===========  ===========  ===========  ===========  ===========
block             MOS (um2)    res (um2)    MIM (um2)    sum (um2)    est. (um2) 
================  ===========  ===========  ===========  ===========  ===========
integ1                    998          564         3592         5154        29535
integ2                   1526          743         3777         6046        34649
integ3 (drawn)           1710          777         3703         6191        35475
integ4                   1754          708         3871         6333        36291
integ5                   3225         1309         4336         8870        50830
summer                   5212         4171          639        10023        57436
buffer                    140            0            0          140          802
bias_core                 143          185            0          327         1876
trim_dac                43250            0            0        43250        56226
tune_servo               8699         2888            0        11587        66398
macro                                                          97922       369519
================  ===========  ===========  ===========  ===========  ===========

The estimate is 0.37 mm2. The trim DAC's units are two devices in series for the step with mismatch, so
its array holds 43,250 um2 of gate area.

.. figure:: integ3-layout.png
   :width: 60 %

   integ3 as drawn by the Magic script.

Open items
----------

The rows marked open or unmet above, and the items below, are listed in ``signoff/pending`` with their
attempts. The cell rows come from one gm_cell on its own, from its schematic, in the same run.

=============================================  ===============  ==========================================
item                                           limit            figure
=============================================  ===============  ==========================================
gm_cell coefficient error, worst cell          0.3 % max        2.47 % tt, 3.35 % slow, 1.59 % fast
gm_cell output resistance per side, code 0     40 MOhm min      28.5 tt, 41.9 slow, 1.27 fast
gm_cell output resistance per side, code 31    40 MOhm min      45.5 tt, 129.0 slow, 3.26 fast
gm_cell HD3 at 240 mVpp                        -45 dBc max      -33.6 tt, -35.9 slow, -43.1 fast
gm_cell HD3 at 280 mVpp                        -45 dBc max      -31.7 tt, -32.5 slow, -40.2 fast
trimmed scale with mismatch at fast            +-3 %            seed 18 of 30 refused by the trim for
                                                                its shape (0.26 dB rms fit residual)
headroom at the crossings of the ranges        50 mV min        35.0 mV, replica input at ss, 1.98 V,
                                                                125 C, vcm 0.85 V (commit 3b4b1cb)
=============================================  ===============  ==========================================

The output resistance at fast is mostly the cell bench's, which holds the outputs at vcm while the
filter's nodes sit 88 to 118 mV higher there. The crossings are recorded in the Crossings document. They
were last run on commit 3b4b1cb, before b, gL and R_ref took their present sizes, and were not run again.
