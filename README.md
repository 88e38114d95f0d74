# majlad

majlad is a hard-macro baseband channel-select filter for a SKY130 receiver. It is a fully differential
fifth-order elliptic gm-C lowpass with a 1 MHz edge, built as an orthonormal ladder (Johns, Snelgrove and
Sedra, "Orthonormal Ladder Filters"). A 5-bit code on pins trims its frequency scale once at 27 C, and the
code is then held from -40 to 125 C on a 1.62 to 1.98 V supply. Every block is designed at transistor level
in the kit under `$PDK_ROOT/sky130A`. One core is drawn: the interior integrator integ3 (node x3, its a2 and
a3 cells, its cmfb_dda and Cd), by the Magic script `layout/integ3.tcl`, and every whole-filter bench
simulates its extraction. The other blocks are still schematics, and their integrators carry estimated wire
loads. The figures that are not met yet are listed in `signoff/pending`.

![integ3 as drawn](doc/integ3-layout.png)

## Block diagram

```
 inp/inn --[b]--> x5 <--[-a5]--            every arrow is one gm_cell sized by its coefficient
                  |  [-a4]^ [+a4]v         (a minus sign is a crossed input pair); every node xi
                  x4                       has a floating Cd of 6.5 pF and its own cmfb_dda
                  |  [-a3]^ [+a3]v
                  x3
                  |  [-a2]^ [+a2]v
                  x2
                  |  [-a1]^ [+a1]v
                  x1
 x1 --[c1]--+
 x3 --[c3]--+--> ys (diode-connected gL cell, cmfb_dda) --> buffer --> outp/outn (2 pF per side)
 x5 --[c5]--+

 bias_core (constant gm on res_high_po, start-up) --> trim_dac (trim[4:0]) --> tune_servo
 (replica of four k = 1 cells, R_ref, error amplifier) --> vtune, vcn, vcc, vcp to every cell
```

The servo sets the share beta of each cell's current that reaches its output, so that
Gm_u = (I_N/I_D)/R_ref. The trim code sets I_N/I_D = (92 + k)/(123 - k), and R_ref and the MIM track over the
corners, so the edge follows the code alone once the part is trimmed.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62..1.98 V | VSS is the substrate |
| inp, inn | input | common mode 0.85..0.95 V, 200 mVpp differential | gates only |
| vcm | input | 0.9 V +-50 mV | common-mode reference, gates only |
| trim4..trim0 | input | 0 or VDD, static | code k = 0..31; code 16 when the pins float |
| outp, outn | output | common mode 0.15..0.45 V | source followers, 2 pF per side, 0 dB passband |

## Results

Every figure below comes from the sign-off run on commit ce5f362 (`signoff run signoff/majlad.toml`, as
`.ci/run` ends). The whole filter runs with integ3 extracted and every other block from its schematic, with
wire loads estimated from integ3's extraction. The datasheet gives the same figures with their sources, the
main curves and the area. slow is ss, 1.62 V, -40 C with res and cap high; fast is ff, 1.98 V, 125 C with res
and cap low. Rows marked open are listed in `signoff/pending`.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain at 100 kHz, code 16, from power-up | -1..1 dB | -0.14 dB | -0.37 dB | +0.01 dB | met |
| same, inputs and vcm at either end of 0.85..0.95 V | -1..1 dB | -0.31 dB | -0.86 dB | -0.08 dB | met |
| attenuation at 2 MHz | 40 dB min | 54.6 dB | 61.2 dB | 53.4 dB | met |
| least attenuation from 1.5 to 5 times the edge, trimmed code | 48 dB min | 51.4 dB | 52.0 dB | 50.9 dB | met |
| scale error after the production trim (27 C, 1.8 V), core extracted | +-3 % | +0.04 % | -1.26 % | -0.24 % | met |
| same, 30 mismatch seeds at slow and fast | +-3 % | | -1.71..+1.00 % | -0.53..+1.86 % in 29 seeds | open: fast seed 18 refused for its shape |
| scale drift, code held, -40..125 C, 1.62..1.98 V | +-12 % | -5.9..+3.4 % | -6.0..+3.7 % | -5.8..+3.2 % | met |
| deviation from the scale-fitted T(s), code held, worst point | 1 dB max | 0.49 dB | 0.54 dB | 0.60 dB | met |
| state RMS spread, trimmed code | 2 dB max | 0.17 dB | 0.11 dB | 0.29 dB | met |
| THD, 200 mVpp at 100 kHz, trimmed code, nominal devices | -35 dBc max | -50.5 dBc | -47.1 dBc | -53.7 dBc | met |
| same, worst of 10 mismatch seeds, each trimmed | -35 dBc max | -41.1 dBc | -37.8 dBc | -46.7 dBc | met |
| output noise, 10 kHz..2 MHz, worst of codes 0, 16, 31 | 400 uVrms max | 264 uVrms | 212 uVrms | 338 uVrms | met |
| power | 2.2 mW max | 1.66 mW | | | met |
| cmfb / servo phase margin, worst loop and code, measured loaded | 45 deg min | 66.6 / 76.1 deg | 73.0 / 77.1 deg | 61.4 / 72.1 deg | met |
| common-mode step overshoot, worst loop, codes 0, 16, 31 | 10 % max | 3.7 % | 6.5 % | 9.4 % | met |
| start-up settling, worst code | 100 us max | 44 us | 77 us | 27 us | met |
| trim span down / up from code 16 | 25 % min | 25.25 / 31.45 % | 25.27 / 31.48 % | 25.25 / 31.53 % | met |
| largest trim step | 2 % max | 1.86 % | 1.86 % | 1.89 % | met |
| largest trim step, 10 mismatch seeds | 2 % max | 1.83..1.90 % | 1.83..1.92 % | 1.85..1.93 % | met |
| untrimmed code 16 scale spread, 10 mismatch seeds (sigma/mean) | 0.01 max | 0.0171 | | | open |
| headroom, least vds - vdsat, codes 0, 16, 31 | 50 mV min | 55.1 mV | 57.2 mV | 53.5 mV | met |
| model's fitted scale against the transistors', code 16 | +-2 % | +1.01 % | +0.92 % | +1.09 % | met |
| THD on the model, 200 mVpp at 100 kHz, code 16 (stretch) | -40 dBc | -50.5 dBc | -43.7 dBc | -63.0 dBc | met |
| PSRR at 100 kHz / 1 MHz, least of 10 mismatch seeds | 40 / 30 dB min | 48.9 / 38.1 dB | | | met |
| CMRR at 100 kHz / 1 MHz, least of 10 mismatch seeds | 50 / 40 dB min | 68.4 / 68.3 dB | | | met |
| recovery from a 2x overload to within 1 % | 20 us max | 0 us | 0 us | 0 us | met |
| buffer bandwidth, driven by its summer | 20 MHz min | 8.5 MHz | 7.3 MHz | 9.6 MHz | open |
| output offset sigma, 30 seeds (stretch) | 5 mV | 26.1 mV | | | unmet |

The scale drift, deviation and THD rows hold the code that the production trim picked at 27 C and 1.8 V for
that process corner (16 at tt, 28 at slow, 1 at fast), and each mismatch seed of the THD row its own code.
The trim refuses fast seed 18 at its code 16 reading, because its response peaks 1.1 dB over T(s) at the last
ripple (attempts record on fscale_trimmed_mismatch). The project's own block rows (gm_cell output
resistance, coefficient accuracy and HD3, bias core, trim DAC and buffer) are in `signoff/majlad.toml`, and
their figures come from the same run. integ3 has not changed since the clean-clone CI run on commit eb167b6,
which signs it off as drawn (zero DRC errors, LVS match, its gain and phase at 500 kHz against the
schematic's). It is 248.6 by 142.7 um (35,475 um2), and its extraction adds 1,748 fF of wiring capacitance,
of which 169.5 and 167.7 fF sit on the two integrator nodes.
The crossings of the specification's ranges were last run on commit 3b4b1cb, before b, gL and R_ref took
their present sizes, and are recorded in the Crossings document.

## Using it

The project needs the machine's `signoff` command, ngspice, xschem, Magic, GNU make and Python 3.11 or later with its venv module
(signoff itself runs KLayout and Netgen for the drawn core's DRC and LVS).
`signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up themselves. They make a virtual environment under `build/venv` with the Python
packages (numpy, scipy, control, pytest and matplotlib), so they also work where the system's Python refuses
`pip install`, and then the netlists from the xschem cells. Every bench and test runs in that environment.

    make filter     # the main job: the whole filter at tt, from power-up, 100 kHz and 2 MHz tones
    make test       # the Python tests (synthesis, response fit, production trim, measurements)

`make BENCH CORNER=slow` runs one bench at one corner (BENCH is one of function, startup, stability,
trimdac, noise, power, offset, headroom, psrr, overload, trim, drift, states, thd, model, gmcell,
bias_core, trim_dac, buffer), `make layout` draws integ3 into build/layout, `make wireload` writes the
other nodes' wire loads from integ3's extraction into `spice/wireload.spice`, and `make signoff` runs the
whole sign-off. Two longer records run outside CI: `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges (results in the Crossings document), and `make model-records`
runs the model at the 27 drift points and sweeps THD and IM3 against amplitude (results in the Model
records document). `.ci/run` is what CI runs on a fresh clone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, netlisted by `make netlists` |
| `spice/` | the levels above: integ1..integ5, summer, the top `majlad`; `coefficients.spice` is generated by `python3 -m majlad.synthesis --spice spice/coefficients.spice` and `wireload.spice` by `make wireload` |
| `majlad/` | synthesis, response fit, production trim program, model parameters, measurement helpers |
| `model/` | the Verilog-A model for OpenVAF, and the script of the records made on it |
| `benches/` | ngspice testbenches, and the command benches for the trimmed rows and the model |
| `layout/` | the Magic script that draws integ3, and its LVS netlist builder |
| `signoff/` | the configurations (whole filter, drawn integ3), the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossings to the whole filter's, outside CI |
| `tests/` | the Python tests, their cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, crossings, model records, design failures, plots and their scripts |

The production trim is `build/venv/bin/python -m majlad.trim READINGS --out CODE_FILE`. READINGS holds
tester-style lines `code,freq_hz,gain_db` taken at 27 C (a UTF-8 byte-order mark is accepted), and `#`
comment lines may come only before the header. The program fits the frequency scale against T(s), picks the
code from the DAC law and predicts the scale error there, and the chosen code's line gives that prediction,
the margin it may be off and the fit's rms residual. The margin is the law's misfit over the distance to the
nearest code read (up to 1.74 % over 16 codes) and 0.55 % for one fit.

Exit status 0 writes the code, which happens only when the predicted error is inside +-3 % by that margin.
When the prediction is nearer the limit, the program exits with status 2 and names the code. The tester then
reads the part at that code and runs the program again with those readings as `--confirm READINGS2`,
and the code is written only if the confirmed error is inside +-3 % by 0.55 %. Status 1 rejects the part:
its predicted error is beyond +-3 % by more than the margin, or its confirmed error misses. Otherwise status
2 means readings that cannot be used, with a message that says what to fix: garbled or missing lines, a fit
at the edge of the 0.5 to 2 scale search or over 0.25 dB rms residual, a sweep with no reading between -6
and -30 dB past the fitted edge, a reading below -30 dB further than 0.4 % of the passband amplitude from
the fitted T(s), or codes whose scales disagree with the DAC law by more than the law's own mismatch
allows. Status 3 means the program could not run (a broken installation or an unexpected fault) and says
nothing about the part. No code file is left unless the status is 0.

Three planted faults, each a patch that the sign-off applies to a copy of the project, check that the
rows catch a designer's slip: a coefficient cell sized with its neighbour's k (caught by the model row), an
input pair that should be crossed left straight (caught by the typical function row) and a missing via on
integ3's capacitor plates (caught by LVS). Their first lines say that they are deliberate test bugs.

Design failures met on the way are in `doc/failures/`, one note each with its cause and fix.
