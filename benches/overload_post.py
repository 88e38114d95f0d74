"""Recovery from a 2x overload, from the overload deck's transient."""
import os
import sys
from pathlib import Path

import numpy as np

from majlad.measure import overload_recovery, read_wrdata, tone_fit
from majlad.response import target_db

# as in benches/overload.sp
TONE_HZ = 1e5
DROP_S = 40e-6
REFERENCE_PERIODS = 2
CODES = (16, 31)


def figures(path):
    time_s, (vin, vout) = read_wrdata(path, 2)

    # the input must halve at DROP_S, or the deck and this script disagree
    stimulus = overload_recovery(time_s, vin, TONE_HZ, DROP_S, REFERENCE_PERIODS)
    ratio = stimulus.overload_peak / stimulus.steady_peak
    if stimulus.recovery_s != 0 or abs(ratio - 2) > 0.01:
        raise ValueError(f"{path}: the input does not drop to half at {DROP_S * 1e6:g} us "
                         f"(ratio {ratio:.4g})")

    output = overload_recovery(time_s, vout, TONE_HZ, DROP_S, REFERENCE_PERIODS)
    gain_db = 20 * np.log10(tone_fit(time_s, vout, TONE_HZ, REFERENCE_PERIODS).amplitude
                            / tone_fit(time_s, vin, TONE_HZ, REFERENCE_PERIODS).amplitude)
    expected_db = float(target_db(np.array([TONE_HZ]))[0])
    return {
        "recovery_us": output.recovery_s * 1e6,
        "overload_peak_mv": output.overload_peak * 1e3,
        "steady_peak_mv": output.steady_peak * 1e3,
        "final_gain_db": gain_db,
        "final_gain_err_db": gain_db - expected_db,
    }


def worst(by_code):
    """The slowest recovery, and the other figures of the code whose final gain is furthest from T(s)."""
    slowest = max(by_code.values(), key=lambda values: values["recovery_us"])
    furthest = max(by_code.values(), key=lambda values: abs(values["final_gain_err_db"]))
    return {**furthest, "recovery_us": slowest["recovery_us"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overload_post.py: SIGNOFF_DIR is not set; run this through signoff", file=sys.stderr)
        return 2
    by_code = {}
    try:
        for code in CODES:
            by_code[code] = figures(Path(folder) / f"overload_{code}")
    except ValueError as error:
        print(f"overload_post.py: error: {error}", file=sys.stderr)
        return 1
    for code, values in by_code.items():
        print(f"code {code}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    for name, value in worst(by_code).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
