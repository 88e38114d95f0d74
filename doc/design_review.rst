Design review
=============

majlad is a fully differential fifth-order elliptic gm-C lowpass with a 1 MHz edge, a hard-macro
channel-select filter for a SKY130 receiver. This table keeps each fault found in its plan and its design,
with its severity, its fix and the test or run that covers it. The case figures of the first three tables
were worked out from the plan. Every measured figure names the run that made it. Rows up to D32 give the
design as the clean-clone CI run on commit eb167b6 found it, before rows D33 and D34 changed b, gL, the ys
and x5 loops and R_ref, whose figures come from the sign-off run on commit ce5f362 and are in the datasheet.
"Open" marks a fault whose figure is still listed in ``signoff/pending``.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 34 32

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - A cell with two tails and Rs between the sources gives i = vid/(2/gm + Rs), so Gm_core = gm/4 at
       gm Rs/2 = 1. A core sized as gm/2 falls 30 % short of Gm_u and every trim row fails.
     - serious
     - Gm is defined as the current per side into the floating Cd over the differential input, and the
       k = 1 core is sized with room above Gm_u for the servo's beta. At tt the core reads 59.6 uS and
       Gm_u 41.25 uS at the beta given in case 7 (the clean-clone CI run on commit eb167b6).
     - ``gmcell`` (gm_k1_us, gm_core_k1_us, beta) and ``trimdac`` at tt
   * - 2
     - The steering twin holds the half-drain at 1/gm and removes the cascode action of the steering
       device, so node Q falls to 70..250.
     - serious
     - An NMOS-lvt cascode sits above the steering device. Its level comes from a threshold step and
       follows the nodes' common mode (A3), so it stays saturated hot. The deviation row is met at every
       drift point, worst 0.70 dB at slow, -40 C, 1.98 V (the clean-clone CI run on commit eb167b6). Open
       against the cell's 40 MOhm output-resistance rows, whose figures are in D13.
     - ``gmcell`` (rout_code0_mohm, rout_code31_mohm) and the ``deviation`` row at every corner
   * - 3
     - The DAC's carries tolerate 0.06 LSB of error and the 15 to 16 carry switches all 31 units.
     - serious
     - Units in strong inversion with lvt cascodes, each group built from unit devices, and the 15 to 16
       step printed on its own. With units of one W=5 L=20 device (100 um2), scratch runs of the trim_dac
       deck over 40 mismatch seeds at tt gave bit errors of 0.5 to 1.5 % of an LSB, as the units predict
       (the cascodes and switches add nothing), and a largest step of 2.006 % (commits 8f3fe38 and
       5db5318). The steps that alternated in the whole filter came from the trimdac fit's frequency grid,
       now 400 points a decade. Each unit is now two such devices in series (D24). In the clean-clone CI
       run on commit eb167b6 the DAC alone steps by 1.877 % from 15 to 16 at tt and by 1.916 % at most
       (fast), and trim_step_mismatch is met (D24).
     - ``trim_step_mismatch``, ``trim_monotonic_mismatch`` (``trimdac`` at tt, 10 seeds), ``trim_dac``
       bench (step_15_16_pct)
   * - 4
     - Replica offset against a small V_R moves Gm_u like a trim error and eats the trim range.
     - serious
     - Four parallel k = 1 replica cells, with V_R of I_D/10 through R_ref (two 12.45 k halves, near
       80 mV). Open for the spread of the untrimmed scale, which the replica's own offset sets (figures
       in D23). Its steering offset also bent the trim law until the steering pairs grew (A1, D24).
     - ``trim_scale_spread`` and ``trim_step_mismatch`` (``trimdac`` at tt, 10 seeds) and
       ``fscale_trimmed``
   * - 5
     - With Cd = 5 pF the output noise reaches 405..413 uVrms at the fast corner.
     - serious
     - Cd = 6.5 pF, noise reported as the worst of codes 0, 16 and 31 (figures in A6).
     - ``noise`` row at every corner
   * - 6
     - A 1 % error in one coefficient costs up to 0.17 dB, and a bad sign pattern of +-1 % costs 0.9 dB.
     - serious
     - Fingers follow k so that every cell is built from near-unit widths, and Rs is 2 um wide. Open: the
       systematic errors stay over the 0.3 % target (D12).
     - ``gmcell`` (err_*_pct) and the ``deviation`` row
   * - 7
     - beta must follow the code ratio, so a window of 0.5..0.9 leaves no room for the tracking of
       Gm_core R over the corners.
     - serious
     - beta reads 0.692 at code 16 at tt, 0.717 at slow and 0.677 at fast (the clean-clone CI run on
       commit eb167b6), and both trim spans are met at every corner (D23).
     - ``trim_span_down`` and ``trim_span_up`` at every corner
   * - 8
     - A pair at gm/Id = 7 leaves the tails out of saturation at ss, 125 C, res low.
     - serious
     - In the clean-clone CI run on commit eb167b6 the pair runs at gm/Id 19.6 at tt, and fscale_drift
       reads -6.04 to +3.67 % over its 18 drift points against +-12 %. The tails are stacks of two L = 2
       devices (D22). ``make crossings`` on commit d8323b8 misses the headroom row at that crossing with
       vcm at 0.85 V, on the replica's tail. Open, see D11.
     - ``make crossings`` (Crossings document) and ``fscale_drift``

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 9
     - V_R moves 15 % over the codes and the replica's compression bends the trim law.
     - minor
     - V_R as in case 4, where the cell's compression is small.
     - ``trim_span_down``
   * - 10
     - Each cell's offset reaches the output with gain 0.89..1.71.
     - minor
     - Not met. The cascoded PMOS loads' current mismatch over the small Gm dominated at first, and since
       the loads grew (A8) the tails do. Open, with the figures in D15.
     - ``offset`` (stretch)
   * - 11
     - The first power count left out the replica and the seven cmfb amplifiers.
     - minor
     - Counted in the design. 1.50 mW at tt, where the row is judged (the clean-clone CI run on commit
       eb167b6).
     - ``power``
   * - 12
     - The b and gL cells see the full input, and the x2 cells 1.41 times it.
     - minor
     - The cell bench drives 240 and 280 mVpp. Both cell HD3 rows miss (A4).
     - ``gmcell`` (hd3_240mvpp_dbc, hd3_280mvpp_dbc) and ``thd``
   * - 13
     - c5 cannot be scaled by width (k = 0.024).
     - minor
     - c5 was first a k = 0.1 cell with Rs stretched, whose error of about 10 % was taken to barely move
       the stopband (before commit 181f678). The stretched Rs gave its Gm a zero (A2), so c5 is now a plain
       cell at three times its k (D10). Its error reads -1.58, +2.77 and -5.13 % at tt, slow and fast
       (the clean-clone CI run on commit eb167b6).
     - ``gmcell`` (err_c5_pct) and ``function_stop``
   * - 14
     - Servo loop gain, cmfb loading and partition noise move with beta.
     - minor
     - Stability, start-up and noise report the worst of codes 0, 16 and 31.
     - ``stability``, ``startup``, ``noise``
   * - 15
     - x2 reaches 94 % of the first cmfb sense range at the rated input.
     - minor
     - The cmfb pairs are degenerated by 60 k (220 um sense resistors), which keeps them linear over
       +-100 mV each (+-200 mV differential). At 400 mVpp the output peaks at 205, 214 and 207 mV at tt,
       slow and fast and the filter stays linear, so it is within 1 % at the first half-cycle after the
       drop to 200 mVpp (the clean-clone CI run on commit eb167b6).
     - ``overload_recovery``, ``overload_final_gain`` (``overload``)
   * - 16
     - The output common mode cannot reach 0.55 V.
     - minor
     - The port table gives 0.15..0.45 V. The function bench reads 0.33 V at tt, 0.25 V at slow and
       0.42 V at fast (the clean-clone CI run on commit eb167b6).
     - ``function`` (out_cm_v)
   * - 17
     - A late vcm leaves every common-mode reference floating, and a floating trim pin splits a bit's current.
     - minor
     - A start-up case with vcm 20 us late, and weak pulls that give code 16 on floating pins.
     - ``startup`` (settle_late_vcm_us) and ``trim_dac`` bench (float_code)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - THD and the state spread are taken at code 16, while a trimmed slow part runs near code 29 and a fast
       one near code 1, where the steering share and the load currents differ.
     - serious
     - ``thd`` and ``states`` run the production trim at 27 C and 1.8 V for the corner's process, then
       measure with that code held at the corner's temperature and supply. In the clean-clone CI run on
       commit eb167b6 they used codes 17, 29 and 2 at tt, slow and fast.
     - ``thd`` and ``states`` (each prints the code it used)
   * - 2
     - The trimmed-scale row is measured on the schematic integ3, while the requirement asks for the core
       extracted.
     - serious
     - integ3 is drawn and its extraction stands in for its schematic in every whole-filter bench. The
       trim, drift, states and thd benches list it among their cells, and ``benches/trimmed.py`` stops
       with an error when the netlist it is given holds no extracted integ3 (a flat subcircuit with its
       wiring capacitors).
     - ``fscale_trimmed`` (``trim`` at tt, slow and fast), ``tests/test_trimmed_bench.py``
   * - 3
     - A fast supply ramp can start the bias core through coupling even when its start-up leg fails, so a
       slow ramp in the receiver could leave it at zero current.
     - serious
     - ``startup`` adds a 10 ms ramp, timed from the end of the ramp, and a run at full VDD that begins
       with the beta multiplier held at zero current by a bench switch and then released.
     - ``startup`` (settle_slow_ramp_us, settle_forced_us) and the ``bias_core`` bench

Corners, mismatch and crossings
-------------------------------

The first cut on the schematic netlists brought the cases below, from ``signoff sim`` runs at the named
corners or from clean-clone CI runs. Each case figure names the commit it was measured on, or the fix
commit before which it held. Each fix was made at the cause, and no limit moved.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - A1
     - The trim steps with mismatch reach 2.30 %, 6 of 10 seeds over 2 % (``trimdac`` at tt, commit
       5ed823c). Some seeds bend the law as the code rises, and others alternate between 1.80 and 1.98 %
       (before commit 8f3fe38).
     - serious
     - The alternation was the fit's frequency grid, now 400 points a decade. The bend is the replica's
       steering-pair offset, which falls as beta rises. Six attempts are recorded in the failure note on the
       replica steering offset. Larger replica inputs and loads cost the servo 18 deg at fast (commit
       2835d68), and longer steering pairs would have had to go into every ladder cell as well. D23 and D24
       made that change and meet the step row. Open for the spread (D23). The nominal largest step is 1.86,
       1.86 and 1.89 % at tt, slow and fast (the clean-clone CI run on commit eb167b6).
     - ``trim_step_mismatch``, ``trim_monotonic_mismatch``, ``trim_scale_spread`` (``trimdac``, 10 seeds
       at tt), ``trim_step`` at every corner
   * - A2
     - The stopband is flat at 43 dB from 1.5 to 5 MHz, because the stretched Rs of the c5 cell gives its
       Gm a zero (1.4 times at 2 MHz, whole filter at tt, before commit 181f678).
     - serious
     - c5 became a plain cell with gm Rs/2 near 1, its devices kept at W/L by a longer L and a narrow Rs
       (commit 181f678), and it now runs at three times its k (D10). The gmcell bench prints every
       coefficient's error and phase at 1 and 2 MHz. The trimmed stopband floor reads 51.0 dB or more at
       every corner, the worst at fast (the clean-clone CI run on commit eb167b6).
     - ``stopband`` (``trim``, 1.5 to 5 times the fitted edge, trimmed code) and ``gmcell``
   * - A3
     - Devices out of saturation: the cmfb diode's cascode at fast (failure note on the cmfb diode's
       cascode), the gm_cell steering device at fast and at ff, 1.62 V, 125 C, the servo's vcc source, and
       the c5 loads at slow.
     - serious
     - The cascode-level stacks were rebuilt (standard-Vt copies in place of the resistor drops, wider
       sources, see D9), the cmfb diode lost its cascode, and the headroom bench prints the least
       vds - vdsat of every block with the device's name. The levels vcn and vcc now follow the replica's
       output common mode (filtered), which moves with beta as the ladder nodes do, and c5 runs at a
       multiple of its k (D10) so that its devices share the cells' levels. The least margin is 55.4, 57.5
       and 52.5 mV at tt, slow and fast (the clean-clone CI run on commit eb167b6). The bench first read
       integ3's twins in integ2 and integ4, because the extraction renumbers the drawn devices, and now
       reads integ3's own (D8). The output-resistance rows stay open (D13).
     - ``headroom`` (50 mV or more, codes 0, 16 and 31) and ``gmcell`` (rout rows)
   * - A4
     - The pair runs at gm Rs/2 of 1.5 to 2.4, not near 1 (before commit 181f678).
     - serious
     - 15 uA tails, a W = 12 pair at the gm/Id of case 8 and Rs for gm Rs/2 near 1. gm Rs/2 reads 0.95,
       0.95 and 0.92 at tt, slow and fast, and the THD row holds at -46.3 dBc at slow, the worst (the
       clean-clone CI run on commit eb167b6). The cell HD3 rows are further from -45 dBc than before,
       because at gm Rs/2 near 1 the pair needs a Vov that the noise row's current does not leave. They
       read -33.5 and -31.5 dBc at 240 and 280 mVpp at tt, the worst, in the same run. Open (attempts
       record on the gm_cell HD3).
     - ``gmcell_degeneration`` (gm_rs_half at tt, printed at every corner), ``thd``, ``gmcell`` HD3 rows
   * - A5
     - With vcm at 0.85 V and the inputs at 0.95 V the pass gain falls to -2.2 dB at tt (the b cell's pair
       in triode, before commit 181f678).
     - serious
     - The new gm_cell stack leaves the pair room at either end. The worst pass gain over the four ends is
       -0.97 dB, at slow with the inputs at 0.95 V and vcm at 0.85 V, so only 0.03 dB is left there (the
       clean-clone CI run on commit eb167b6).
     - ``function_pass_common_mode``, ``function_stop_common_mode`` (inputs and vcm at 0.85 and 0.95 V)
   * - A6
     - 390 uVrms of output noise at fast against 400 (before commit 181f678).
     - minor
     - The smaller cell current (15 uA tails) cuts the partition and load noise. The worst is 331.5 uVrms,
       at fast (the clean-clone CI run on commit eb167b6). Power was 2.15 mW at fast against 2.2 on the
       schematic of commit e17c19f. The power row is judged at tt only (case 11).
     - ``noise`` (worst of codes 0, 16 and 31), ``power``
   * - A7
     - cmfb phase margin 53.5 deg at fast, under the 60 deg target (before commit cbab512).
     - minor
     - 220 um sense resistors, and the diode without its cascode node. The bench of that time read 71.9
       deg at fast (commit 41047ed), and D21 found that bench optimistic. Measured in place, the worst
       loop has the margin given in D21.
     - ``cmfb_stability`` (``stability``)
   * - A8
     - Output offset 32.8 mV sigma against the 5 mV stretch row (commit 5ed823c).
     - minor
     - One attempt: loads of 4.5 times the area gave 27.7 mV sigma (offset bench, 30 seeds, tt, commit
       32c80af). Open, see D15 for the later figures and the attempts record on the output offset.
     - ``offset`` (stretch, listed in ``signoff/pending``)
   * - B
     - The specification's ranges allow crossings that the three corners do not visit.
     - serious
     - ``make crossings`` runs each block's shortest bench at seven crossings from a configuration outside
       ``signoff/``. The first run (commit 497bfb0) found the headroom row missed at every crossing and
       nothing else outside the cell rows. The run on commit d8323b8 misses the headroom row at four
       crossings (D10, D11), and every other row outside the cell rows holds. The run on commit 3b4b1cb,
       on the present cells, again misses it at four crossings and holds every other row outside the cell
       rows and the buffer bandwidth.
     - ``make crossings``, recorded in the Crossings document
   * - C
     - The trimmed-scale row must hold with the core extracted.
     - serious
     - integ3 is drawn by a Magic script from the kit's generators (common-centroid pairs, Cd halves
       crossed so both sides see the same bottom plate, dummies), with zero DRC errors and an LVS match. Its
       extraction stands in for the schematic in every whole-filter bench, and the trim and drift benches
       stop without it. fscale_trimmed reads +0.21, -1.07 and -0.02 % at tt, slow and fast with it (the
       clean-clone CI run on commit eb167b6).
     - ``signoff/integ3.toml`` (DRC, LVS, extraction, integ3 rows) and ``fscale_trimmed`` with integ3
       extracted

Model, production trim, planted faults and datasheet
----------------------------------------------------

The model, the hardened production trim and the planted faults brought the cases below. Each names the
run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - D1
     - The production trim took readings whose scale fit ended at the edge of its search range as a part
       to reject (exit 1): T(s) at 2.5 times the edge, a flat line and a first-order rolloff all gave code 0.
     - serious
     - A fit counts only two grid steps or more inside the range and with at most 0.25 dB rms residual.
       Anything else is a reading error (exit 2) and writes no code. See the failure note on the edge fit.
     - ``tests/cases/`` (simulated readings at tt, slow and fast, and the cases made from them)
   * - D2
     - The benches' own scale fits (``scale_and_deviation``, the trim DAC post script) would report an
       edge fit as a figure.
     - minor
     - Both now fail on a fit at the edge of the range.
     - ``tests/test_measure.py``
   * - D3
     - The model's bare cubic turns back beyond 1/sqrt(3 k3), 0.33 V at tt with k3 = 3 /V^2, and stalled
       the transient at 400 mVpp (model test deck on commit af42e4b).
     - minor
     - Each cell is v_lin tanh(v / v_lin), with the same cubic term. See the failure note.
     - ``tests/test_model.py``, ``make model-records`` (up to 600 mVpp)
   * - D4
     - a5 and gL read their own nodes, so the node admittance carries their Gm. Taking off the Gm measured on
       a lone cell left -31 nS at x5 at slow, 125 C, 1.98 V, code 28 (commit af42e4b).
     - minor
     - The remainder at x5 and ys may be negative, and only the whole admittance must have a positive real
       part. See the failure note on self-reading cells.
     - ``model`` bench at every drift point (``make model-records``)
   * - D5
     - The model row catches only large coefficient slips. a2 sized with k_a3 (17.6 % high) moves the
       agreement to -3.0, -3.1 and -2.8 % at tt, slow and fast, just past the 2 % bound (commit af42e4b).
     - minor
     - Smaller slips are for the gmcell coefficient row, which is open (D12). In the clean-clone CI run on
       commit eb167b6 the same fault reads -2.28, -2.48 and -1.99 % at tt, slow and fast, so it is caught
       at tt and slow only.
     - planted fault ``integ2_a2_wrong_k`` (``signoff run --only faults`` on the tree of commit af42e4b,
       and caught again in the clean-clone CI runs on commits 6b37a60 and eb167b6)
   * - D6
     - The overload row is met with no margin used: the 2x tone never leaves the linear range, and the
       drop at a zero crossing is the gentlest case.
     - minor
     - Kept as the row. A drop at a peak and larger or longer bursts were not run, and the datasheet says so.
     - ``overload`` at every corner
   * - D7
     - The whole macro's area is estimated at 0.16 mm2 against the plan's 0.08 mm2. The trim DAC holds
       21,750 um2 of gate area (plan 7,000) and the replica servo 6,150 um2 of device area (the tt model
       run of the clean-clone CI run on commit 6b37a60).
     - minor
     - Not changed: the DAC's unit size sets its step matching. The datasheet gives the estimate and how
       it was made. With the DAC's units of two devices in series (D24) and integ3 redrawn, the estimate is
       0.35 mm2, of which the DAC holds 43,250 um2 of gate area and the servo 11,592 um2 of device area
       (the tt model run of the clean-clone CI run on commit eb167b6). Open for the plan's area budget.
     - ``doc/area.py`` on the tt model run of the clean-clone CI runs on commits 6b37a60 and eb167b6
   * - D8
     - The headroom bench read integ3's twins in integ2 and integ4, because the extraction renumbers the
       drawn devices.
     - minor
     - A post script reads every MOS of the extracted integ3 from an operating-point dump. On commit
       d8323b8 the drawn a2 cascode M5p had 54.7 mV at fast, code 0, against 61.7 mV on the schematic. In
       the clean-clone CI run on commit eb167b6 it has 57.0 mV, integ3's least at fast.
     - ``headroom`` (integ3_mv), ``tests/test_headroom_post.py``
   * - D9
     - Headroom at the crossings: the servo's vcc source had 49.2 mV at ff, 1.62 V, 125 C, res low
       (``make crossings`` on commit 140c1e4).
     - minor
     - The three level sources (MPb0, MPcn, MPcc) went from W = 16 to 32. ``make crossings`` on commit
       d8323b8 reads 51.5 mV at that crossing.
     - ``headroom`` at that crossing (attempts record on the servo's vcc source)
   * - D10
     - Headroom at the crossings: at ff with res and cap high every cell's steering device M3 misses,
       c5's the worst, because M3 needs about 10 mV more room there while M5 has 2 mV to spare at fast
       (operating points on commit 425ce90).
     - minor
     - c5 runs at three times its k with an Rs scale of 4.85, so its devices match the other cells'. A
       lower vcn met the row at every ff crossing but cost the common-mode row at slow (-1.23 dB, commit
       7fbcf40), so it was reverted. ``make crossings`` on commit d8323b8 reads 35.7 and 42.2 mV on M3 at
       code 31 (integ3's own a3 M3 39.2 and 45.9 mV), and on commit 3b4b1cb 36.7 and 41.7 mV. Open: vcn
       must fall at ff and not at ss.
     - ``headroom`` at the ff crossings (attempts record on the c5 crossing)
   * - D11
     - Headroom at the crossings: at ss, 125 C, vcm 0.85 V the replica's input and its low-side tail share
       87 mV at code 31, so no input common mode gives both 50 mV (operating points on commit 425ce90).
       The buffer's source device has 36.8 and 42.6 mV there at code 31 (``headroom`` at those crossings on
       commit c47d4de).
     - minor
     - Open. ``make crossings`` on commit d8323b8 reads 29.6 mV on the replica's tail at code 0 at both
       crossings. On commit 3b4b1cb, after the steering pairs grew, the least margin there is the
       replica's input device M1 at code 31 (37.0 and 35.0 mV), and the buffer's source devices have 96 mV
       or more. By estimate, tails at twice their W/L would give about 60 mV more, in every gm_cell and in
       integ3's layout.
     - ``headroom`` at those crossings (attempts record on the replica tail)
   * - D12
     - The gm_cell coefficient errors (3.08 % at slow, clean-clone CI runs on commits 6b37a60 and edd2e54)
       come from tail current per W/L, which differs by -2.6 to +4.3 % between cells at their different L
       (scratch decks on commit edd2e54), and from the Rs model's fixed head and length offset.
     - minor
     - Tails as whole stacks of equal fingers with k's fraction in Rs met the row on the cells of that time
       (0.23 % at slow, commit 76afb4e) but doubled integ3's area, cost 2 to 4.5 dB of THD and moved
       integ3's gain row at slow just outside its window, so they are not landed. Since the steering pairs
       grew (D23) the largest error is 3.36 % at slow (a3), 2.48 % at tt and 1.60 % at fast (the
       clean-clone CI run on commit eb167b6). Open.
     - ``gmcell`` (attempts record on the gm_cell coefficients)
   * - D13
     - The cell's output resistance row read 0.67 MOhm at fast code 0 because the bench holds the outputs
       about 110 mV below where the filter's nodes sit, which put M5 in triode. At the real node level the
       cell gave 6.9 to 16 MOhm, against 40 (commit edd2e54).
     - minor
     - Longer cascodes gave about twice at tt and slow and lost the headroom row at fast (attempts on
       commit 131bab8). 40 MOhm needs regulated cascodes. Since the steering pairs grew (D23) the bench
       reads 28.6 and 44.4 MOhm at tt, 41.9 and 113.8 MOhm at slow and 1.27 and 3.01 MOhm at fast for
       codes 0 and 31 (the clean-clone CI run on commit eb167b6). Open.
     - ``gmcell`` (attempts record on the gm_cell output resistance)
   * - D14
     - The integrator nodes sat up to 123 mV above vcm at fast. The cmfb's steering copy ran at 0.93 V vds
       against the cells' 0.12 to 0.15 V, the sense pairs' drains differed, and the load mirror was 10 %
       off at slow (commit edd2e54).
     - minor
     - The cmfb's cascode copy on vcc is in the design. A held drain node for the sense pairs and longer
       loads brought the spread over codes to 8 to 20 mV on the schematic with every row held (attempt 5,
       on commit 131bab8), but integ3's loads and cmfb must be redrawn first. A scratch .op of the
       headroom deck of the run on commit 50b5bae, whose circuit eb167b6 carries unchanged, puts the nodes
       and ys at +27 to +60 mV from vcm at tt, -11 to +24 mV at slow and +88 to +118 mV at fast over codes
       0, 16 and 31. Open.
     - ``headroom`` node levels (attempts record on the node common mode)
   * - D15
     - Output offset, 24.7 mV sigma against the 5 mV stretch goal (clean-clone CI runs on commits 1727620
       and 6b37a60). Input pairs at four times the area only took the schematic's 24.3 mV to 21.9 mV, and
       tails at four times the area broke the filter, because at L = 8 um a tail no longer follows the
       bias mirror (offset bench on commit 7acd046).
     - minor
     - Open at 26.4 mV sigma over 30 seeds at tt (the clean-clone CI run on commit eb167b6). By the
       variance shares the tails dominate, because each side has its own tail. A shared tail with Rs in
       halves, or tails and the vbn reference at one longer L, is the next step.
     - ``offset`` with 30 seeds on the schematic (attempts record on the output offset)
   * - D16
     - The start-up bench cannot see a filter that never started. It judged settling only against each
       net's last sample, so a part stuck at zero current reads 0 us. The 10 ms ramp read exactly 0 us in
       every corner and code run, and with the bias core held off for the whole run the 10 ms ramp and
       forced cases still read 52 and 0 us (the bench before commit 4b1bceb).
     - low
     - At the end of every case, vbn, vcn, vcc, vcp, vtune and the output, x1, x3 and x5 common modes are
       compared with an .op at the same code, corner and common modes, and the worst relative error has
       its own row with a 0.1 % maximum. A working part ended within 4.2e-5 % of its .op at tt, slow and
       fast for codes 0, 16 and 31 (``startup`` on commit 241180f). A scratch copy of that deck with the
       core held off for the whole run read 417 % at tt. The settling figures are unchanged. In the
       clean-clone CI run on commit eb167b6 the worst is 2.4e-4 %, at fast in the late-vcm case.
     - ``startup_final_state`` (``startup``)
   * - D17
     - Blocks not loaded or driven by their neighbours. The buffer bench drove the buffer from ideal
       sources through 1 kOhm a side, while in the filter gL drives ys through about 14.4 kOhm a side into
       the grounded MIM and the cells' outputs. The integ3 bench left x3 without the input pairs of
       integ2's a2, integ4's a3 and the summer's c3.
     - low
     - The buffer bench drives the buffer from its summer on the filter's bias chain. From the summer's
       inputs to the output it gave 16.6, 14.1 and 18.5 MHz at tt, slow and fast against the 20 MHz row,
       while the buffer alone gave 62.6, 56.3 and 69.2 MHz (``buffer`` on commit 241180f). The pole is at
       ys, and the fix waits for the common-mode loop at ys (failure note on the buffer bandwidth in
       place). Open at 8.58, 7.33 and 9.85 MHz at tt, slow and fast, with the buffer alone at 62.7, 56.3
       and 69.3 MHz (the clean-clone CI run on commit eb167b6). The buffer's own HD3 is its output's third
       harmonic less the summer's carried by its gain, -85.4 dBc at worst (slow) in the same run. The
       integ3 bench loads x3 with those three cells. They add 16.6 fF across x3 at tt (a scratch .ac of
       their input current) and moved the schematic's gain by -0.02 dB at every corner, to 1.59, 0.00 and
       3.29 dB on commit 241180f, so the gain window was re-derived from those figures.
     - ``buffer_bandwidth``, ``buffer_hd3`` (``buffer``), ``integ3_gain_500k`` and ``integ3_phase_500k``
       (``signoff/integ3.toml``, extracted and with ``--schematic``)
   * - D18
     - integ3's finger order A B B A A B B A balanced only an even count a side. Magic's extraction put the
       a2 tails' two sides 1.197 um apart (A B B A A B) and a3's loads and load cascodes 0.440 um apart
       (seven a side). The steering, cascode and cmfb rows were laid side by side, 2.08 to 12.48 um apart
       (``signoff run signoff/integ3.toml`` on commit 6c04cc9).
     - medium
     - The script builds each row from the cells' matched groups and its size table: an even count as a
       palindrome, an odd one about a dummy in the middle (B A A - B B A), a matched device of one finger
       in two halves, and the groups of one row nested about its middle. All 27 matched pairs read 0.000
       um on commit 080db4c, and all 31 pairs of the redrawn core within 3 nm in the clean-clone CI run on
       commit eb167b6. A trial of stacked tails, M3 and M4 at twice W and L, a cmfb cascode and other
       grounded MIMs, made by editing only the table and the row lists, passed DRC and LVS with every pair
       within 3 nm (commit a7e29b1). The halved devices run 0.8 to 7.7 % below their one-finger schematics
       at the same bias (a scratch deck on the tt models, failure note on the odd finger counts, commit
       a7e29b1), so their schematics should carry nf = 2.
     - ``python -m majlad.extraction matching`` on the folder of ``signoff run signoff/integ3.toml``,
       ``tests/test_extraction.py``
   * - D19
     - integ3's load, cascode and steering rows ended on live fingers, its six resistor guard rings reached
       VSS only through 10 to 29 um of substrate, and the x3p bus was metal3 2 um from the VDD rail while
       x3n was metal4 4 um away: 45.5 and 10.8 fF to VSS and VDD on x3p against 42.7 and 7.6 fF on x3n,
       143.9 and 135.2 fF in all (commit 6c04cc9).
     - low
     - Every row ends on a dummy tied to its rail, and each guard ring's ends carry metal1 strapped to the
       VSS spine. Both buses are metal4 over one span between VSS shields, the capacitor row and each
       instance's channel banks are mirrored, each row's right half mirrors its left, every other gm_cell
       is drawn with its sides exchanged, the bias lines run the whole width and the cmfb's x3 gate lines
       lie between guard lines. On commit 080db4c x3p and x3n carried 66.14 and 65.73 fF to VSS, 8.56 and
       8.39 fF to VDD, 6.97 and 6.72 fF to vcp, 8.57 and 8.44 fF to their own cascode nodes and 14.74 and
       14.43 fF to their own load nodes (summed over a2 and a3), 156.7 and 155.1 fF in all, and 39.7 fF
       between them (54.9 before). Nets under 1 fF differed by up to 0.2 fF (vcm 0.58 and 0.39 fF). integ3
       grew from 19,410 to 24,932 um2, its gain row read 1.452, -0.210 and 3.171 dB at tt, slow and fast,
       and the whole filter at tt, with the former estimates elsewhere, gave -0.260 dB pass gain and
       55.78 dB at 2 MHz (``function``, same commit). Redrawn for the cells of D23 and D24, in the
       clean-clone CI run on commit eb167b6, x3p and x3n carry 74.38 and 74.30 fF to VSS, 9.06 and 8.84 fF
       to VDD, 169.5 and 167.7 fF in all, and 39.4 fF between them. integ3 is 35,475 um2, its gain row
       reads 1.471, -0.205 and 3.260 dB at tt, slow and fast, and the whole filter at tt gives -0.270 dB
       pass gain and 55.61 dB at 2 MHz. a3's source nodes differ by 12 fF (64.0 against 52.0 fF), which
       is open.
     - ``python -m majlad.extraction wiring RUN integ3 x3p x3n`` on the folder of ``signoff run
       signoff/integ3.toml``, ``function`` at tt
   * - D20
     - The schematic nodes carried 30 fF a side to VSS and nothing between the sides, about 15 fF of
       differential load, against the extracted x3's 143.9 and 135.2 fF with 54.9 fF between the sides,
       about 97 fF (commit 6c04cc9).
     - medium
     - ``make wireload`` runs ``python -m majlad.wireload`` on integ3's extraction and writes
       ``spice/wireload.spice``: x3's wiring scaled by the k of each node's output cells, its floating Cd
       plates by each block's own, the inputs at integ3's x2 and x4 wiring per unit k, and a metal4 route of
       integ3's width to each block a node reaches. The metal4 area over the MIM top plates is taken off, and
       the fringe of its edges inside the plates is left in. On commit ef7c015 that took off 2 x 12.84 fF
       between the sides and 2 x 2.14 fF to VSS at the tech file's 84.03 aF/um2 and left up to 5.94 and 2.54
       fF a MIM, the blocks carried 86, 126, 138, 218 and 216 fF a side for x1, x2, x4, x5 and ys, and the top
       level 14 to 56 fF a side for the inputs and routes. On the same commit integ3's gain row at tt read
       1.4516 dB extracted, 1.5892 dB on its schematic, 1.4604 dB with the schematic carrying its lumped
       extraction (116.2 fF a side, 39.7 fF between, 0.009 dB off) and 1.4955 dB with the MIM overlap taken
       off (0.044 dB). With the new loads the whole filter at tt gave -0.265 dB pass gain and 56.41 dB at 2
       MHz (``function``), and the open buffer bandwidth row fell to 10.6, 12.2 and 13.5 MHz at slow, tt and
       fast (``buffer``), because ys then carried about 0.3 pF more. D17 gives the present buffer figures.
     - ``tests/test_wireload.py``, ``signoff sim signoff/integ3.toml integ3 --corner tt`` with and without
       ``--schematic`` (scratch copies of its schematic with the lumped wiring), ``function`` and
       ``buffer``
   * - D21
     - The stability bench opened each loop with a 1 TH choke and drove the load gates from an ideal
       source, so the cmfb's diode saw only its own gate and the mirror pole of the load gates was left
       out. It printed 72 to 85 deg, while double injection at the same port with every loop closed gave
       36.7 deg on the servo replica's cmfb at fast code 31, 43.1 deg at ys and 46.0 deg at x5
       (``stability`` on commit c72614b). The heavy nodes' crossovers rose with the load width on them
       while their mirror poles fell.
     - high
     - The bench measures every loop by double injection from 0.1 Hz to 1 GHz and takes the worst
       margin over every 0 dB crossing (``benches/stability_post.py``). Each node has its own grounded
       halves, and x5, ys and the replica had two, four and four cmfb_dda in parallel (ys eight since D33; failure note on
       the heavy nodes' loops). On the schematic with the estimated wire loads the worst loop had 64.5
       deg at fast and the servo 72.2 deg, and a 0.5 uA step into each loop's gates, every loop closed,
       overshot by 4.1 % at most at fast (``stability`` and ``cmstep`` on commit 02a9f04). After the
       steering pairs grew (D23, D24) the worst loop has 60.7 deg at fast and the servo 71.0 deg, and the
       step overshoots by 9.2 % at most, at ys at fast code 31 (the clean-clone CI run on commit eb167b6).
     - ``cmfb_stability``, ``servo_stability`` (``stability``), ``cmfb_step`` (``cmstep``)
   * - D22
     - Margins were read at one crossing of a loop gain whose sign was wrong. The servo replica's cmfb
       loop read -180 deg at 0.1 Hz at codes 16 and 31, and x2's cmfb loop 108.2 dB at -179.8 deg at
       fast code 31: each node's common mode was held only while its own cmfb kept its gain (before
       commit e4bfb8b).
     - high
     - The bench counts every loop whose gain at 0.1 Hz lies more than 30 deg from the sign of negative
       feedback. x2's path ran through its neighbours' tails, whose output conductance turned the common
       mode they read into current into the node they drive. The tails are now stacks of two devices a
       finger, and the cmfb's sense tails too. The replica's path ran through the cascode levels, which
       follow its outputs, and the R_ref midpoint now follows them too (failure note on the positive
       common-mode paths). Every loop reads 0 deg at 0.1 Hz at every corner and code (the clean-clone CI
       run on commit eb167b6). The overload and start-up benches run at code 31 as well.
     - ``stability_sign`` (``stability``), ``overload_recovery`` and ``overload_final_gain`` at codes 16
       and 31, ``startup`` at codes 0, 16 and 31
   * - D23
     - The trim ran out of range with mismatch at slow and fast: 10 seeds at each corner trimmed 9 within
       the +-3 % row, and seed 8 was refused at both because its fit residual was over 0.25 dB (``trim``
       on commit c49515e). The corners alone leave about 3.3 % of range at each end, and each cell's
       steering pair moved that cell's beta by its own few percent, so the ladder's coefficients moved
       apart.
     - high
     - The steering pairs are three times as wide and long in every cell, with a lead capacitor across Rs
       for the phase their gate capacitance adds, and R_ref (75.3 um) puts tt at the middle of the range
       (failure note on the trim range with mismatch). fscale_trimmed_mismatch reads -1.57 to +1.78 %
       over 20 seeds at slow and fast, and the spans 25.23 % down and 31.44 % up (the clean-clone CI
       run on commit eb167b6). The untrimmed scale spread at tt reads 0.0169 in that run against 0.01,
       down from 0.0358 (clean-clone CI runs on commits 1727620 and 6b37a60). Open for that spread.
     - ``fscale_trimmed_mismatch`` (``trim`` with 10 seeds at slow and fast), ``trim_span_down``,
       ``trim_span_up``, ``trim_scale_spread``
   * - D24
     - The trim step with mismatch read 2.17 % at tt, 5 of 10 seeds over 2 % (clean-clone CI runs on
       commits 1727620 and 6b37a60): the steering pairs' offset bends the law with beta, and the 100 um2
       DAC units' current spread alone reached 2.006 % over 40 seeds (case 3).
     - high
     - The larger steering pairs of D23 in every cell, ladder and replica alike, and DAC units of two
       devices in series. trim_step_mismatch reads 1.910 % at most over 10 seeds at tt and
       trim_step_mismatch_corners 1.929 % over 10 seeds each at slow and fast, under the 1.95 % design
       target too (the clean-clone CI run on commit eb167b6).
     - ``trim_step_mismatch``, ``trim_step_mismatch_corners`` (``trimdac``)
   * - D25
     - A sweep that stops before the edge left the scale free with a residual near zero, and the trim
       wrote a wrong code with exit status 0: codes 14, 11 and 18 instead of 17 for the tt readings of the
       clean-clone CI run on commit eb167b6 cut at 144, 344 and 691 kHz, and code 6 instead of 2 for the
       fast readings cut at 615 kHz.
     - high
     - A sweep must hold a reading between -6 and -30 dB past the fitted edge, or the trim exits 2 and
       names the last frequency read (failure note on the damaged readings).
     - trim cases ``stops_tt_145k``, ``stops_tt_345k``, ``stops_tt_700k``, ``stops_fast_620k``,
       ``tests/test_trim.py``
   * - D26
     - A code column that changes inside a block was taken as good readings: blocks relabelled as code
       17, 0 or 24 at the start or the end gave codes 16 to 19 and 7 to 11, and the sweep given twice as
       16 and 24 gave code 21, with the law misfit printed (7.74 %) but not judged.
     - high
     - Any two codes must fit the DAC law within the law's own misfit with mismatch at their code
       distance, from the trimdac bench over 10 seeds at every corner (0.124 % at one code apart to
       3.352 % at 31 in the clean-clone CI run on commit eb167b6), plus 1.0 % for the fit's spread.
     - trim cases ``relabel_17_first`` to ``relabel_24_last``, ``stale_16_24`` and ``stale_24_16``,
       ``tests/test_trim.py``
   * - D27
     - Run from the project root with a Python that lacks scipy, the trim stopped with exit status 1,
       which means a part outside +-3 %, so a tester would scrap good parts.
     - medium
     - The numerical imports are guarded, and an import failure or any unexpected fault gives exit status
       3. The documents give the command as it runs, ``build/venv/bin/python -m majlad.trim``.
     - ``tests/test_trim.py`` (a planted module that fails to import, a planted fault, an unwritable code
       file)
   * - D28
     - Another product's readings (a 7th-order elliptic lowpass at 1 MHz) got code 17, because only
       readings above -30 dB were compared. A UTF-8 byte-order mark was refused with a message whose two
       strings looked the same, and a comment line inside the data was reported as a short line.
     - low
     - Every reading below -30 dB must lie within 0.4 % of the passband amplitude of the fitted T(s). A
       byte-order mark is accepted, and a comment line after the header is named as such.
     - trim cases ``elliptic_7th``, ``byte_order_mark``, ``comment_inside``
   * - D29
     - On a fresh clone ``make filter`` stopped with "there is no file build/lvs/integ3.spice", because
       the whole-filter targets depended on the set-up and not on integ3's layout.
     - high
     - ``filter``, every bench target, ``signoff``, ``crossings`` and ``model-records`` depend on
       ``layout``. A fresh clone with an empty HOME ran ``make filter`` through in 2 min 29 s on commit
       b07b93e.
     - ``make filter`` on a fresh clone, and ``.ci/run``
   * - D30
     - ``make filter`` printed nothing for about a minute and then measure names such as ``mos1``.
     - low
     - The target says what runs before it starts, and the function bench's tone integrals carry whole
       words and their unit (``out_sine_100khz_vs``).
     - ``make filter``
   * - D31
     - The README, the datasheet and this table gave figures from older runs, or from no run, as the
       design's.
     - medium
     - Every figure names its run: the design's come from the clean-clone CI run on commit eb167b6, the
       model's THD from ``signoff sim`` on commit 592ac3f, and earlier states carry their own commit.
     - reading the documents against the run's logs
   * - D32
     - The model's cubic term was fitted as a bare cubic, and its tanh then gave 0.5, 1.0 and 0.1 dB less
       HD3 than the cell measured at tt, slow and fast, so the model's THD was optimistic.
     - low
     - The tanh's drive is found by bisection on its own HD3, so the model gives the measured HD3 exactly.
       The model's THD reads -49.5, -42.9 and -61.4 dBc at tt, slow and fast (``signoff sim`` of the
       model bench on commit 592ac3f).
     - ``tests/test_model.py``, ``thd_model`` (``model``)
   * - D33
     - With mismatch, offsets drove gL out of range: THD -14.2 dBc at slow.
     - high
     - b and gL at 1.5 times k, Rs doubled; eight cmfb_dda on ys. Worst seed -37.8 dBc.
     - ``thd_mismatch`` (``thd``)
   * - D34
     - Trim wrote code 31 for a slow seed left at -3.30 %.
     - high
     - Confirming reading when the law's misfit allows a miss; R_ref 74.0 um. Open: fast seed 18 refused for shape.
     - ``fscale_trimmed_mismatch``, trim cases
