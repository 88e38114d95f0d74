"""Loop gains from the stability deck's double injections, their margins and low-frequency signs."""
import os
import sys
from pathlib import Path

import numpy as np

from majlad.measure import double_injection, loop_margins, read_wrdata

CODES = (0, 16, 31)
LOOPS = {1: "x1", 2: "x2", 3: "x3", 4: "x4", 5: "x5", 6: "ys", 7: "replica", 8: "servo"}
SERVO = 8

# a loop gain at 0.1 Hz further than this from 0 degrees feeds back with the wrong sign
SIGN_TOLERANCE_DEG = 30.0


def loop_gain(folder, code, loop):
    f_v, (fb, lg) = read_wrdata(folder / f"loop_{code}_{loop}_v", [2, 2], single_scale=True)
    f_i, (into_amplifier,) = read_wrdata(folder / f"loop_{code}_{loop}_i", [2], single_scale=True)
    if not np.array_equal(f_v, f_i):
        raise ValueError(f"loop {loop} code {code}: the two injections have different frequencies")
    if np.any(lg == 0) or np.any(into_amplifier == 1):
        raise ValueError(f"loop {loop} code {code}: an injection reached nothing")
    # the current source puts 1 A into lg: part goes through the series source into the amplifier
    tv = -fb / lg
    ti = into_amplifier / (1 - into_amplifier)
    return f_v, double_injection(tv, ti)


def figures(folder):
    worst = {"cmfb": None, "servo": None}
    wrong_sign = 0
    lines = []
    for code in CODES:
        for loop, name in LOOPS.items():
            f_hz, t = loop_gain(folder, code, loop)
            result = loop_margins(f_hz, t)
            crossings = ", ".join(f"{f / 1e6:.3g} MHz at {margin:.1f} deg" for f, margin in result.crossings)
            wrong = abs(result.lf_phase_deg) > SIGN_TOLERANCE_DEG
            wrong_sign += wrong
            lines.append(f"loop {loop} ({name}) code {code}: {result.lf_gain_db:.1f} dB at "
                         f"{result.lf_phase_deg:.1f} deg from 0.1 Hz{', wrong sign' if wrong else ''}; "
                         f"crossings {crossings}")
            group = "servo" if loop == SERVO else "cmfb"
            if worst[group] is None or result.margin_deg < worst[group]:
                worst[group] = result.margin_deg
    return lines, {"cmfb_pm_deg": worst["cmfb"], "servo_pm_deg": worst["servo"],
                   "wrong_sign_loops": wrong_sign}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability_post.py: SIGNOFF_DIR is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        lines, values = figures(Path(folder))
    except ValueError as error:
        print(f"stability_post.py: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
