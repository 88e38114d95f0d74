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

Every figure below comes from one `signoff run signoff/majlad.toml` (the command CI runs) on the schematic
netlists, since no block is drawn yet. slow is ss, 1.62 V, -40 C with res and cap high; fast is ff, 1.98 V,
125 C with res and cap low. Rows marked open are listed in `signoff/pending`.

| figure | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| gain at 100 kHz, code 16, from power-up | -1..1 dB | -0.27 dB | -0.43 dB | -0.19 dB | met |
| attenuation at 2 MHz | 40 dB min | 44.1 dB | 43.6 dB | 44.7 dB | met |
| scale error after the production trim (27 C, 1.8 V) | +-3 % | +0.57 % | +0.10 % | -0.35 % | met on the schematic, open until the core is extracted |
| scale drift, code held, -40..125 C, 1.62..1.98 V | +-12 % | -5.3..+3.0 % | -4.5..+2.8 % | -5.9..+3.0 % | met |
| deviation from the scale-fitted T(s), code held, worst point | 1 dB max | 0.36 dB | 0.42 dB | 0.59 dB | met |
| state RMS spread, trimmed code | 2 dB max | 0.21 dB | 0.23 dB | 0.10 dB | met |
| THD, 200 mVpp at 100 kHz, trimmed code | -35 dBc max | -54.2 dBc | -50.8 dBc | -54.8 dBc | met |
| output noise, 10 kHz..2 MHz, worst of codes 0, 16, 31 | 400 uVrms max | 320 uVrms | 264 uVrms | 390 uVrms | met |
| power | 2.2 mW max | 1.32 mW | | | met |
| cmfb / servo phase margin, worst code | 45 deg min | 62 / 72 deg | 64 / 78 deg | 54 / 67 deg | met |
| start-up settling, worst case and code | 100 us max | 26 us | 32 us | 24 us | met |
| trim span down / up from code 16 | 25 % min | 25.8 / 32.4 % | 25.7 / 32.1 % | 26.1 / 33.6 % | met |
| largest trim step | 2 % max | 1.91 % | 1.90 % | 1.99 % | met |
| largest trim step, 10 mismatch seeds | 2 % max | 1.84..2.30 % | | | open |
| output offset sigma, 30 seeds (stretch) | 5 mV | 32.8 mV | | | unmet |

The scale drift, deviation and THD rows hold the code that the production trim picked at 27 C and 1.8 V for
that process corner (17 at tt, 29 at slow, 2 at fast). The project's own block rows (gm_cell output resistance, coefficient
accuracy and HD3, bias core, trim DAC and buffer) are in `signoff/majlad.toml`, and their figures come from
the same run.

## Using it

The project needs the machine's `signoff` command, ngspice, xschem, Magic, GNU make and Python 3.11 with pip
(signoff itself runs KLayout and Netgen for the drawn core's DRC and LVS).
`signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up themselves (Python packages, then the netlists from the xschem cells):

    make filter     # the main job: the whole filter at tt, from power-up, 100 kHz and 2 MHz tones
    make test       # the Python tests (synthesis, response fit, production trim, measurements)

`make BENCH CORNER=slow` runs one bench at one corner (BENCH is one of function, startup, stability,
trimdac, noise, power, offset, headroom, trim, drift, states, thd, gmcell, bias_core, trim_dac, buffer),
`make layout` draws integ3 into build/layout, and `make signoff` runs the whole sign-off. `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges, outside CI (results in
the Crossings document). `.ci/run` is what CI runs on a fresh clone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols, netlisted by `make netlists` |
| `spice/` | the levels above: integ1..integ5, summer, the top `majlad`; `coefficients.spice` is generated by `python3 -m majlad.synthesis --spice spice/coefficients.spice` |
| `majlad/` | synthesis, response fit, production trim program, measurement helpers |
| `benches/` | ngspice testbenches and the command bench for the trimmed rows |
| `layout/` | the Magic script that draws integ3, and its LVS netlist builder |
| `signoff/` | the configurations (whole filter, drawn integ3), the locked limits and the pending list |
| `crossings/` | the configuration that adds the crossings to the whole filter's, outside CI |
| `doc/` | design review table, crossings, design failures, the layout plot |

The production trim is `python3 -m majlad.trim READINGS --out CODE_FILE`: READINGS holds tester-style
lines `code,freq_hz,gain_db` taken at 27 C; the program fits the frequency scale against T(s), picks the code
from the DAC law and writes it. Garbled or missing readings stop it with exit status 2 and no code written.

Design failures met on the way are in `doc/failures/`, one note each with its cause and fix.
