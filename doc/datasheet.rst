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
I_N/I_D = (92 + k)/(123 - k), and writes it to CODE_FILE. Its exit status tells the tester what to do:

======  ==========================================================================================
status  meaning
======  ==========================================================================================
0       the code is written
1       the readings are good, but no code brings the part within +-3 %; the part is rejected
2       the readings cannot be used (garbled or missing lines, a sweep that stops before the skirt,
        readings off T(s) in the stopband, or codes that disagree with the DAC law); the message
        says what to fix, and the part is read again
3       the program itself could not run (a broken installation or an unexpected fault)
======  ==========================================================================================

No code file is left behind unless the status is 0.

Results
-------

Every figure comes from the clean-clone CI run on commit eb167b6, which ends with ``signoff run`` on
both configurations. The source column says what was simulated. *Filter* is the whole filter at transistor
level, integ3 from its extraction and every other block from its schematic with estimated wire loads.
*Model* is the Verilog-A model, with its parameters taken from block simulations at the same corner. Its
THD row comes from ``signoff sim`` of the model bench on commit 592ac3f, where the model's tanh was fitted to
give the measured HD3 exactly. The phase margins are measured by double injection with every loop closed, at the worst 0 dB crossing.

=================================================================  ================  =============  =============  =============  ======  ======
figure                                                             limit             tt             slow           fast           source  status
=================================================================  ================  =============  =============  =============  ======  ======
gain at 100 kHz, code 16, from power-up                            -1 to 1 dB        -0.27 dB       -0.50 dB       -0.13 dB       filter  met
same, inputs and vcm at either end of 0.85 to 0.95 V (worst)       -1 to 1 dB        -0.43 dB       -0.97 dB       -0.20 dB       filter  met
attenuation at 2 MHz, code 16                                      40 dB min         55.6 dB        61.2 dB        52.5 dB        filter  met
least attenuation 1.5 to 5 times the edge, trimmed code            48 dB min         51.5 dB        52.1 dB        51.0 dB        filter  met
trimmed code (27 C, 1.8 V)                                                           17             29             2              filter
scale error after the production trim                              +-3 %             +0.21 %        -1.07 %        -0.02 %        filter  met
same, 10 mismatch seeds at slow and fast                           +-3 %                            -1.57/+0.59 %  -0.36/+1.78 %  filter  met
scale drift, code held, -40 to 125 C, 1.62 to 1.98 V               +-12 %            -5.9/+3.4 %    -6.0/+3.7 %    -5.8/+3.2 %    filter  met
deviation from the scale-fitted T(s), code held, worst             1 dB max          0.32 dB        0.70 dB        0.43 dB        filter  met
state RMS spread, white input                                      2 dB max          0.22 dB        0.11 dB        0.31 dB        filter  met
THD, 200 mVpp at 100 kHz, trimmed code                             -35 dBc max       -49.0 dBc      -46.3 dBc      -53.0 dBc      filter  met
output noise 10 kHz to 2 MHz, worst of codes 0, 16, 31             400 uVrms max     259 uVrms      208 uVrms      331 uVrms      filter  met
power, idle                                                        2.2 mW max (tt)   1.50 mW                                      filter  met
cmfb / servo phase margin, worst loop and code                     45 deg min        66.4 / 75.4    73.0 / 76.6    60.7 / 71.0    filter  met
common-mode step overshoot, worst loop, codes 0, 16, 31            10 % max          3.4 %          6.4 %          9.2 %          filter  met
start-up, worst case and code                                      100 us max        40 us          69 us          27 us          filter  met
trim span down / up from code 16 (%)                               25 % min          25.2 / 31.4    25.3 / 31.5    25.2 / 31.5    filter  met
largest trim step                                                  2 % max           1.86 %         1.86 %         1.89 %         filter  met
largest trim step, 10 mismatch seeds                               2 % max           1.91 %         1.92 %         1.93 %         filter  met
untrimmed code 16 scale spread, 10 mismatch seeds (sigma/mean)     0.01 max          0.0169                                       filter  open
least vds - vdsat over every block, codes 0, 16, 31                50 mV min         55.4 mV        57.5 mV        52.5 mV        filter  met
recovery from a 2x overload to within 1 %                          20 us max         0 us           0 us           0 us           filter  met
buffer bandwidth, driven by its summer, into 2 pF                  20 MHz min        8.6 MHz        7.3 MHz        9.8 MHz        filter  open
output offset sigma, 30 seeds                                      5 mV (goal)       26.4 mV                                      filter  unmet
model scale against the transistors', code 16                      +-2 %             +1.00 %        +0.91 %        +1.09 %        model   met
THD, 200 mVpp at 100 kHz, code 16 (commit 592ac3f)                 -40 dBc (goal)    -49.5 dBc      -42.9 dBc      -61.4 dBc      model   met
=================================================================  ================  =============  =============  =============  ======  ======

The drift and deviation rows hold the code that the trim picked for that process, and run at -40, 27 and
125 C and at 1.62 and 1.98 V. The same run signs off integ3 as drawn: zero DRC errors, an LVS match, and
its gain and phase at 500 kHz inside their rows at every corner.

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
PSRR, 100 kHz  40 dB     50.5    65.4    75.7
PSRR, 1 MHz    30 dB     37.1    42.2    50.3
CMRR, 100 kHz  50 dB     73.6    82.4    92.5
CMRR, 1 MHz    40 dB     73.1    80.0    84.0
=============  ========  ======  ======  ======

In the overload test a 400 mVpp tone at 100 kHz runs for four periods and drops to the rated 200 mVpp at
a zero crossing. The output peaks at 205, 214 and 207 mV at tt, slow and fast. The filter stays linear
there, so the first half-cycle after the drop is already within 1 % of its steady value, and the final
gain is within 0.31 dB of T(s). A drop at a peak and larger or longer bursts were not run.

Linearity and the behavioural model
-----------------------------------

``model/majlad.va`` (OpenVAF) carries the ladder's five state equations and the summing node, one line a
state. Each coefficient cell is a Gm with tanh compression and a delay for its excess phase, and each node
has its own capacitance and conductance. The model bench measures all of them at the run's corner and
code: every cell's Gm and output resistance, the k = 1 cell's HD3 at 240 mVpp (which sets the tanh), and
each node's admittance with its integrator, cmfb and reading cells in place. The excess phase matters:
without it, on commit d8323b8, the model's scale was 0.3 % lower and its deviation from T(s) at tt 0.62 dB
instead of 0.22 dB.

THD and IM3 against amplitude come from the model at the code the trim picked for each corner
(``make model-records`` on commit 592ac3f, recorded in the Model records document). At 200 mVpp the model
gives -49.2, -44.7 and -45.9 dBc THD at tt, slow and fast, and IM3 of -45.7, -41.6 and -41.3 dBc for two
tones at 400 and 500 kHz. THD reaches -35 dBc between 400 and 500 mVpp at tt and between 300 and 400 mVpp
at slow and fast. The model takes one cubic term for every cell from the k = 1 cell's HD3 at that code,
and at fast, code 2, that cell reads -36.8 dBc, so the model's THD there is 7 dB worse than the
transistors' -53.0 dBc in the table above. Over the 27 drift points the model's scale agrees with the
transistors' within +0.85 to +1.62 %.

.. figure:: model-thd.png
   :width: 70 %

   THD against input amplitude on the model, from the records on commit 592ac3f.

Area
----

integ3 as drawn is 248.6 by 142.7 um (35,475 um2), and its extraction adds 1,748 fF of wiring capacitance,
of which 169.5 and 167.7 fF sit on the two integrator nodes. The whole macro is not drawn. Its area is
estimated from the device and MIM areas of every block (``doc/area.py`` on the tt model run of the CI run
above). integ3's drawn area is 5.73 times its own sum of gate, resistor and MIM area, and every other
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

The estimate is 0.35 mm2. The trim DAC's units are two devices in series for the step with mismatch, so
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
gm_cell coefficient error, worst cell          0.3 % max        2.48 % tt, 3.36 % slow, 1.60 % fast
gm_cell output resistance per side, code 0     40 MOhm min      28.6 tt, 41.9 slow, 1.27 fast
gm_cell output resistance per side, code 31    40 MOhm min      44.4 tt, 113.8 slow, 3.01 fast
gm_cell HD3 at 240 mVpp                        -45 dBc max      -33.5 tt, -35.7 slow, -43.0 fast
gm_cell HD3 at 280 mVpp                        -45 dBc max      -31.5 tt, -32.5 slow, -40.1 fast
headroom at the crossings of the ranges        50 mV min        35.0 mV, replica input at ss, 1.98 V,
                                                                125 C, vcm 0.85 V (commit 3b4b1cb)
=============================================  ===============  ==========================================

The output resistance at fast is mostly the cell bench's, which holds the outputs at vcm while the
filter's nodes sit 88 to 118 mV higher there. The crossings are recorded in the Crossings document.
