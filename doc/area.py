"""Estimate of the whole macro's area from its device and MIM areas, scaled by the drawn integ3.

Usage: area.py RUN_FOLDER INTEG3_AREA_UM2, where RUN_FOLDER is one run of a sign-off (it holds the
corner's header.spice and the cells.spice it simulated, integ3 extracted). Prints an rst table.
We sum gate areas (W L m) of every MOS device, body areas of every resistor, and MIM plate areas from the
synthesis' sizes, per block. integ3's drawn area over its own sum gives the layout factor, and every
other block but the DAC's unit array is taken at that factor. The factor holds for a block of MIMs and
gm cells, and the bias nets' wiring between blocks is left out.
"""
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("xi1", "xi2", "xi3", "xi4", "xi5", "xsum", "xbuf", "xbias", "xdac", "xservo")
# The DAC is an array of large unit devices (W=5 L=20) that abut with little wiring between them, so
# it is taken at its device area plus 30 % rather than at integ3's factor.
ARRAY_FACTOR = 1.3
ARRAY_BLOCKS = ("xdac",)
NAMES = {"xi1": "integ1", "xi2": "integ2", "xi3": "integ3 (drawn)", "xi4": "integ4", "xi5": "integ5",
         "xsum": "summer", "xbuf": "buffer", "xbias": "bias_core", "xdac": "trim_dac", "xservo": "tune_servo"}
DECK = """majlad area
{header}
.include {cells}
.include {root}/benches/fixture.spice
vvcm vcm_src 0 {{vref}}
vsp sp 0 {{incm}}
vsn sn 0 {{incm}}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad
.control
op
show m : w l m
show r : w l m
.endc
.end
"""


def device_areas(log):
    """Sum of W L in um2 per block and kind ('mos' or 'res'), from ngspice's show tables."""
    areas = defaultdict(float)
    kind = None
    names, widths, lengths = [], [], []
    for line in log.splitlines():
        if line.startswith(" BSIM"):
            kind = "mos"
        elif line.startswith(" Resistor"):
            kind = "res"
        fields = line.split()
        if not fields or kind is None:
            continue
        if fields[0] == "device":
            names = fields[1:]
        elif fields[0] == "w":
            widths = [float(value) for value in fields[1:]]
        elif fields[0] == "l":
            lengths = [float(value) for value in fields[1:]]
        elif fields[0] == "m":
            counts = [float(value) for value in fields[1:]]
            if not len(names) == len(widths) == len(lengths) == len(counts):
                raise ValueError(f"show table with {len(names)} names, {len(widths)} w, {len(lengths)} l "
                                 f"and {len(counts)} m")
            for name, width, length, count in zip(names, widths, lengths, counts):
                parts = name.split(".")
                if parts[1:3] != ["xdut", "xcore"]:
                    continue  # the testbench's own source and pin resistors
                if len(parts) < 4 or parts[3] not in BLOCKS:
                    raise ValueError(f"device {name} is not in a known block")
                areas[(parts[3], kind)] += width * length * count * 1e12
            names, widths, lengths = [], [], []
    return areas


def mim_areas():
    """MIM plate area in um2 per block, from the synthesis' sizes in spice/coefficients.spice."""
    text = (ROOT / "spice" / "coefficients.spice").read_text()
    size = {name: float(value) for name, value in re.findall(r"^\.param (mim\w*)=(\S+)", text, flags=re.M)}
    areas = {f"xi{i}": 2 * size[f"mim_x{i}"] ** 2 + 2 * size[f"mimg_x{i}"] ** 2 for i in range(1, 6)}
    areas["xsum"] = 2 * size["mimg_ys"] ** 2
    return areas


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, drawn = Path(argv[1]), float(argv[2])
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "area.sp"
        deck.write_text(DECK.format(header=(run / "header.spice").read_text(), cells=run / "cells.spice",
                                    root=ROOT))
        (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\n"
                                                 f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                check=False)
    if result.returncode != 0:
        print(f"area.py: ngspice failed: {result.stderr.strip()[-400:]}", file=sys.stderr)
        return 1
    devices = device_areas(result.stdout)
    mims = mim_areas()

    totals = {block: devices[(block, "mos")] + devices[(block, "res")] + mims.get(block, 0.0) for block in BLOCKS}
    if not all(totals.values()):
        print(f"area.py: a block has no devices: {totals}", file=sys.stderr)
        return 1
    factor = drawn / totals["xi3"]
    print(f"layout factor from integ3: {factor:.2f}\n")
    rule = "=" * 16 + "  " + "  ".join(["=" * 11] * 5)
    print(rule)
    print(f"{'block':16}  {'MOS (um2)':11}  {'res (um2)':11}  {'MIM (um2)':11}  {'sum (um2)':11}  {'est. (um2)':11}")
    print(rule)
    estimates = {block: totals[block] * (ARRAY_FACTOR if block in ARRAY_BLOCKS else factor) for block in BLOCKS}
    estimates["xi3"] = drawn
    for block in BLOCKS:
        estimate = estimates[block]
        print(f"{NAMES[block]:16}  {devices[(block, 'mos')]:11.0f}  {devices[(block, 'res')]:11.0f}  "
              f"{mims.get(block, 0.0):11.0f}  {totals[block]:11.0f}  {estimate:11.0f}")
    print(f"{'macro':16}  {'':11}  {'':11}  {'':11}  {sum(totals.values()):11.0f}  "
          f"{sum(estimates.values()):11.0f}")
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
