"""Production trim at 27 C and 1.8 V, then one figure with the code held at the run's corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from majlad import measure
from majlad.ngspice import SimulationError, run_deck

TRIM_TEMP = 27
TRIM_VDD = 1.8
READING_CODE = 16
STATES = ("x1", "x2", "x3", "x4", "x5")

# ngspice settings of the sign-off's own runs; sourcepath lets the fixture find spice/
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

DUT = """vvcm vcm_src 0 {vref}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad
"""
SOURCES_AC = DUT + "vsp sp 0 dc {incm} ac 0.5\nvsn sn 0 dc {incm} ac -0.5\n"
SOURCES_TONE = DUT + "vsp sp 0 dc {incm} sin({incm} 0.05 100k)\nvsn sn 0 dc {incm} sin({incm} -0.05 100k)\n"

# an operating point first, so the log carries the supply the run really used
OP_SUPPLY = "op\nlet vdd_used = v(vdd)\necho \"run_vdd: $&vdd_used\"\n"


class BenchError(Exception):
    pass


def required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


class Run:
    def __init__(self):
        self.root = Path.cwd()
        self.folder = Path(required("SIGNOFF_DIR"))
        self.netlist = Path(required("SIGNOFF_NETLIST"))
        self.header = Path(required("SIGNOFF_HEADER")).read_text()
        extracted_core(self.netlist.read_text())
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=self.root))

    def header_at(self, temp=None, vdd=None):
        """The corner's header, with its temperature and supply replaced where given."""
        text = self.header
        for key, value, pattern in (("temp", temp, r"^\.temp[ \t]+\S+[ \t]*$"),
                                    ("vdd", vdd, r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")):
            if not re.search(pattern, text, flags=re.M):
                raise BenchError(f"the corner header has no {key} line")
            if value is not None:
                line = f".temp {value}" if key == "temp" else f".param vdd={value}"
                text = re.sub(pattern, line, text, flags=re.M)
        return text

    def simulate(self, name, header, body, control):
        # The netlist comes first, so its integ3 wins over the schematic one in spice/integ3.spice.
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"majlad {name}\n{header}\n.include {self.netlist}\n"
                        f".include {self.root}/benches/fixture.spice\n{body}\n"
                        f".control\n{control}\n.endc\n.end\n")
        try:
            return run_deck(deck)
        except SimulationError as error:
            raise BenchError(str(error)) from None

    def conditions(self, name, log):
        temps = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
        supply = re.search(r"^run_vdd: (\S+)", log, flags=re.M)
        if len(temps) != 1 or not supply:
            raise BenchError(f"{name}: cannot read the temperature and supply the run used")
        return float(temps.pop()), float(supply.group(1))

    def gain(self, name, header, code):
        """Differential gain in dB from .ac at one code, and the temperature and supply used."""
        log = self.simulate(name, header, f".param code={code}\n" + SOURCES_AC,
                            OP_SUPPLY + "save outp outn\nac dec 40 20k 10Meg\n"
                            f"wrdata {name}.txt v(outp) v(outn)")
        f_hz, gain_db = measure.differential_gain_db(self.folder / f"{name}.txt")
        return f_hz, gain_db, self.conditions(name, log)

    def trim(self):
        """The tester's flow at 27 C and 1.8 V: readings at the reading code, the trim program's code, and
        where the program asks for it a confirming reading at that code; then the response there."""
        header = self.header_at(TRIM_TEMP, TRIM_VDD)
        responses = {}

        def read(code, path):
            f_hz, gain_db, used = self.gain(f"readings_{code}", header, code)
            print(f"readings at code {code} ran at {used[0]:g} C and {used[1]:g} V")
            responses[code] = f_hz, gain_db, used
            band = (f_hz >= 50e3) & (f_hz <= 1.5e6)
            measure.write_readings(path, code, f_hz[band], gain_db[band])
            return path

        readings = read(READING_CODE, self.folder / "readings.csv")
        code_file = self.folder / "code.txt"
        arguments = [str(readings), "--out", str(code_file)]
        result = self.run_program(arguments)
        asked = re.search(r"read the part at code (\d+) and run again", result.stderr)
        if result.returncode == 2 and asked:
            confirm = read(int(asked.group(1)), self.folder / "confirm.csv")
            result = self.run_program(arguments + ["--confirm", str(confirm)])
        if result.returncode != 0 or not code_file.exists():
            raise BenchError(f"production trim failed ({result.returncode}): {result.stderr.strip()}")
        code = int(code_file.read_text().strip())

        if code not in responses:
            f_hz, gain_db, used = self.gain("trimmed", header, code)
            responses[code] = f_hz, gain_db, used
        f_hz, gain_db, used = responses[code]
        figures = measure.scale_and_deviation(f_hz, gain_db)
        return code, figures, used, (f_hz, gain_db)

    def run_program(self, arguments):
        result = subprocess.run([sys.executable, "-m", "majlad.trim", *arguments],
                                capture_output=True, text=True, check=False)
        sys.stdout.write(result.stdout.replace(" = ", ": "))
        if result.returncode == 2:
            sys.stdout.write(result.stderr)
        return result


def extracted_core(netlist):
    """The trimmed scale is asked with the core extracted, so a schematic integ3 fails the run."""
    body = re.search(r"^\.subckt\s+integ3\s.*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if not body:
        raise BenchError("$SIGNOFF_NETLIST holds no integ3; list it in the bench's cell")
    lines = body.group(0).splitlines()[1:-1]
    hierarchy = [line for line in lines if re.search(r"\s(gm_cell|cmfb_dda)\w*(\s|$)", line)]
    wiring = [line for line in lines if line[:1].lower() == "c"]
    if hierarchy or not wiring:
        raise BenchError("$SIGNOFF_NETLIST holds the schematic integ3, not its extraction")


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report_held(code, used, here, **figures):
    """Figures at the held code, with the trim step's and this run's temperature and supply."""
    report(code=code, trim_temp_c=used[0], trim_vdd_v=used[1], run_temp_c=here[0], run_vdd_v=here[1], **figures)


def trim_only(run):
    code, figures, used, response = run.trim()
    stopband = measure.stopband_atten_db(*response, figures.scale)
    report(code=code, fscale_err_pct=figures.fscale_err_pct, stopband_atten_db=stopband,
           trim_temp_c=used[0], trim_vdd_v=used[1])


def drift(run):
    code, trimmed, used, _ = run.trim()
    f_hz, gain_db, here = run.gain("held", run.header_at(), code)
    figures = measure.scale_and_deviation(f_hz, gain_db)
    report_held(code, used, here, fscale_drift_pct=measure.drift_pct(figures.scale, trimmed.scale),
                deviation_db=figures.deviation_db)


def states(run):
    code, _, used, _ = run.trim()
    nodes = " ".join(f"xdut.xcore.{x}p xdut.xcore.{x}n" for x in STATES)
    log = run.simulate("states", run.header_at(), f".param code={code}\n" + SOURCES_AC,
                       OP_SUPPLY + f"save {nodes}\nac dec 50 1k 100Meg\n"
                       "wrdata states.txt " + " ".join(f"v(xdut.xcore.{x}p,xdut.xcore.{x}n)" for x in STATES))
    here = run.conditions("states", log)
    f_hz, vectors = measure.read_wrdata(run.folder / "states.txt", [2] * len(STATES))
    rms = [measure.rms_from_ac(f_hz, np.abs(vector)) for vector in vectors]
    for name, value in zip(STATES, rms):
        print(f"{name} rms per unit input density: {value:.5g}")
    report_held(code, used, here, spread_db=measure.spread_db(rms))


def thd(run):
    code, _, used, _ = run.trim()
    log = run.simulate("thd", run.header_at(), f".param code={code}\n" + SOURCES_TONE,
                       "save vdd outp outn\ntran 20n 200u 0 20n\n"
                       "let vdd_used = v(vdd)[length(time) - 1]\necho \"run_vdd: $&vdd_used\"\n"
                       "wrdata thd.txt v(outp) v(outn)")
    here = run.conditions("thd", log)
    time_s, (outp, outn) = measure.read_wrdata(run.folder / "thd.txt", 2)
    report_held(code, used, here, thd_dbc=measure.thd_dbc(time_s, outp - outn, 1e5, 4))


MODES = {"trim": trim_only, "drift": drift, "states": states, "thd": thd}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: trimmed.py {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        MODES[argv[1]](Run())
    except (BenchError, ValueError, OSError) as error:
        print(f"trimmed.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
