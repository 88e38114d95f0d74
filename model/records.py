"""Records too long for CI, on the model: drift over supply and temperature, THD and IM3 against amplitude.

Reads the folders that `make model-records` fills with model bench runs, writes doc/model_records.rst and
the THD plot. Usage: records.py RUNS_FOLDER LABEL CODES_FROM RST PNG
"""
import re
import sys
from pathlib import Path

import numpy as np

from majlad import measure, model

PROCESSES = ("tt", "slow", "fast")
AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 400, 500, 600)
IM3_TONES_HZ = (400e3, 500e3)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
POINT = re.compile(r"^(\w+)_code_([\d.]+)_temp_([-\d.]+)_vdd_([\d.]+)$")


def figures(folder):
    """The name = value lines that the model bench printed in one run folder."""
    log = folder / "command.log"
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("code", "fscale_model", "fscale_transistors", "fscale_agree_pct", "deviation_model_db"):
        if name not in values:
            raise ValueError(f"{log}: no {name}")
    return values


def read_params(folder):
    card = (folder / "model_params.txt").read_text().split()
    if card[:3] != [".model", "majlad_model", "majlad"]:
        raise ValueError(f"{folder}/model_params.txt is not a model card")
    return {key: float(value) for key, value in (field.split("=") for field in card[3:])}


def drift_points(runs):
    """Rows per drift point: process, temperature, supply, code, scales, agreement, drift and deviation."""
    rows = []
    for process in PROCESSES:
        points = {}
        for folder in sorted((runs / process / "spec" / "model").iterdir()):
            match = POINT.match(folder.name)
            if not match or match.group(1) != process:
                raise ValueError(f"{folder}: not a drift point of {process}")
            points[(float(match.group(3)), float(match.group(4)))] = figures(folder)
        if (27.0, 1.8) not in points or len(points) != 9:
            raise ValueError(f"{process}: expected nine points with 27 C and 1.8 V among them, found {sorted(points)}")
        reference = points[(27.0, 1.8)]
        for (temp, vdd), values in sorted(points.items()):
            rows.append(dict(process=process, temp=temp, vdd=vdd, code=int(values["code"]),
                             fscale_model=values["fscale_model"], fscale_transistors=values["fscale_transistors"],
                             agree_pct=values["fscale_agree_pct"],
                             drift_pct=measure.drift_pct(values["fscale_model"], reference["fscale_model"]),
                             deviation_db=values["deviation_model_db"]))
    return rows


def linearity(runs, work):
    """THD and IM3 against amplitude on the model at the nominal corners."""
    model.compile_model(work)
    rows = []
    for process in PROCESSES:
        folders = sorted((runs / f"nominal-{process}" / "spec" / "model").iterdir())
        if len(folders) != 1:
            raise ValueError(f"{process}: expected one nominal run, found {len(folders)}")
        folder = folders[0]
        params = read_params(folder)
        code = int(figures(folder)["code"])
        for mvpp in AMPLITUDES_MVPP:
            peak = mvpp / 2000
            time_s, output = model.tone_response(work, f"thd_{process}_{mvpp}", params, [(1e5, peak)], 200e-6)
            thd = measure.thd_dbc(time_s, output, 1e5, 4)
            tones = [(frequency, peak / 2) for frequency in IM3_TONES_HZ]
            time_s, output = model.tone_response(work, f"im3_{process}_{mvpp}", params, tones, 200e-6)
            # the tones and their third-order products sit on a 100 kHz grid: 300, 400, 500 and 600 kHz
            levels = measure.periodic_spectrum(time_s, output, 1e5, 10, 6)
            im3 = 20 * np.log10(max(levels[3], levels[6]) / min(levels[4], levels[5]))
            rows.append(dict(process=process, code=code, mvpp=mvpp, thd_dbc=thd, im3_dbc=float(im3)))
    return rows


def table(headers, rows):
    widths = [max(len(header), *(len(row[i]) for row in rows)) for i, header in enumerate(headers)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(header.ljust(width) for header, width in zip(headers, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def write_rst(path, label, codes_from, drift, lines):
    drift_table = table(
        ["process", "temp (C)", "vdd (V)", "code", "scale, model", "scale, transistors", "agreement (%)",
         "drift, model (%)", "deviation, model (dB)"],
        [[row["process"], f"{row['temp']:g}", f"{row['vdd']:g}", str(row["code"]), f"{row['fscale_model']:.4f}",
          f"{row['fscale_transistors']:.4f}", f"{row['agree_pct']:+.2f}", f"{row['drift_pct']:+.2f}",
          f"{row['deviation_db']:.2f}"] for row in drift])
    linear_table = table(
        ["process", "code", "input (mVpp)", "THD (dBc)", "IM3 (dBc)"],
        [[row["process"], str(row["code"]), str(row["mvpp"]), f"{row['thd_dbc']:.1f}", f"{row['im3_dbc']:.1f}"]
         for row in lines])
    path.write_text(f"""Model records
=============

.. Generated by model/records.py from the runs of `make model-records`; do not edit by hand.

These records come from {label}. Each model bench run takes the model's parameters from block
simulations at its own process, temperature and supply, with the code held at the one that the
production trim picked for that process at 27 C and 1.8 V in {codes_from}, and prints the model's and
the transistors' fitted scale there. The drift is the model's scale against its own at 27 C and 1.8 V.

Response at the drift points
----------------------------

{drift_table}

THD and IM3 against amplitude
-----------------------------

THD is taken with one 100 kHz tone, IM3 with two equal tones at 400 and 500 kHz, each at half the input
amplitude, as the larger product (300 or 600 kHz) against the smaller tone. The model's parameters come
from the nominal corners (tt, slow and fast) at the trimmed code.

{linear_table}
""")


def write_plot(path, label, lines):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    for process in PROCESSES:
        rows = [row for row in lines if row["process"] == process]
        axes.plot([row["mvpp"] for row in rows], [row["thd_dbc"] for row in rows], marker="o", label=process)
    axes.axhline(-35, color="grey", linestyle="--", linewidth=1)
    axes.axvline(200, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("input, mVpp differential (100 kHz)")
    axes.set_ylabel("THD, dBc")
    axes.set_title(f"THD on the model, {label}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    runs, label, codes_from, rst, png = Path(argv[1]), argv[2], argv[3], Path(argv[4]), Path(argv[5])
    work = runs / "linearity"
    work.mkdir(parents=True, exist_ok=True)
    try:
        drift = drift_points(runs)
        lines = linearity(runs, work)
    except (ValueError, OSError, model.ModelError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    write_rst(rst, label, codes_from, drift, lines)
    write_plot(png, label, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
