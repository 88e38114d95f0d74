"""The datasheet's curves from the output folder of a sign-off run.

Usage: plots.py RUN_FOLDER LABEL OUT_FOLDER, where RUN_FOLDER is the run's build/signoff/majlad and LABEL
names the run (for example "clean-clone CI run on commit abc1234"). Writes response.png, noise.png and
trim-law.png.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from majlad import measure  # noqa: E402
from majlad.response import target_db  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SCALE_LINE = re.compile(r"^code (\d+): scale ([\d.]+),")


def one(pattern_folder, pattern):
    matches = sorted(pattern_folder.glob(pattern))
    if len(matches) != 1:
        raise ValueError(f"{pattern_folder}/{pattern}: expected one match, found {len(matches)}")
    return matches[0]


def finish(figure, axes, ylabel, title, path):
    """Labels, grid and legend of a plot against frequency, then the file."""
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def response(spec, label, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    for corner in CORNERS:
        folder = one(spec / "trim", f"{corner}_temp_27*_vdd_1.8")
        code = int((folder / "code.txt").read_text())
        # the trim bench keeps the reading it took at the written code, or reads that code afterwards
        read = folder / f"readings_{code}.txt"
        f_hz, gain_db = measure.differential_gain_db(read if read.exists() else folder / "trimmed.txt")
        axes.semilogx(f_hz, gain_db, color=COLOURS[corner], label=f"{corner}, code {code}")
    f_hz = np.geomspace(20e3, 10e6, 600)
    axes.semilogx(f_hz, target_db(f_hz), color="black", linestyle="--", linewidth=1, label="T(s)")
    axes.set_ylim(-80, 5)
    finish(figure, axes, "gain, dB", f"Response after the production trim, 27 C, 1.8 V\n{label}",
           out / "response.png")


def noise(spec, label, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    for corner in CORNERS:
        f_hz, (density,) = measure.read_wrdata(one(spec / "noise", corner) / "noise_16", 1)
        axes.loglog(f_hz, density * 1e9, color=COLOURS[corner], label=f"{corner}, code 16")
    finish(figure, axes, "output noise, nV/sqrt(Hz)",
           f"Differential output noise density, 1 kOhm source\n{label}", out / "noise.png")


def scales(post_log):
    values = {}
    for line in post_log.read_text().splitlines():
        match = SCALE_LINE.match(line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(32)):
        raise ValueError(f"{post_log}: scales of codes {sorted(values)}, expected 0..31")
    return np.array([values[code] for code in range(32)])


def trim_law(spec, label, out):
    figure, (law, steps) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=120)
    codes = np.arange(32)
    samples = sorted((spec / "trimdac").glob("tt_sample_*"))
    if not samples:
        raise ValueError(f"{spec}/trimdac holds no mismatch samples")
    for index, folder in enumerate(samples):
        values = scales(folder / "post.log")
        style = dict(color="grey", linewidth=0.8, alpha=0.6, label="tt, mismatch seeds" if index == 0 else None)
        law.plot(codes, values, **style)
        steps.plot(codes[1:], 100 * (values[1:] / values[:-1] - 1), **style)
    for corner in CORNERS:
        values = scales(one(spec / "trimdac", corner) / "post.log")
        law.plot(codes, values, color=COLOURS[corner], label=corner)
        steps.plot(codes[1:], 100 * (values[1:] / values[:-1] - 1), color=COLOURS[corner], label=corner)
    law.axhline(1.0, color="black", linestyle="--", linewidth=1)
    steps.axhline(2.0, color="black", linestyle="--", linewidth=1)
    law.set_xlabel("trim code")
    law.set_ylabel("fitted scale")
    steps.set_xlabel("trim code")
    steps.set_ylabel("step from the code below, %")
    law.grid(True, alpha=0.3)
    steps.grid(True, alpha=0.3)
    law.legend(fontsize=7)
    figure.suptitle("Trim law at tt (27 C, 1.8 V), slow (-40 C, 1.62 V) and fast (125 C, 1.98 V), "
                     f"and mismatch seeds at tt\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "trim-law.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, label, out = Path(argv[1]) / "spec", argv[2], Path(argv[3])
    try:
        response(spec, label, out)
        noise(spec, label, out)
        trim_law(spec, label, out)
    except (ValueError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
