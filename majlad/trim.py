"""Production trim: fit the frequency scale from 27 C gain readings and pick the code."""

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from majlad.response import (FIT_FLOOR_DB, MIN_READINGS, SCALE_RANGE, ScaleFit, above_floor, fit_scale,
                             scale_error_pct)

HEADER = ("code", "freq_hz", "gain_db")
COMMENT = "#"
CODES = range(32)
SCALE_LIMIT_PCT = 3.0

# Simulated parts leave 0.10 to 0.13 dB rms and a flat line at least 0.28 dB, because it lacks the
# 1 dB passband ripple. doc/failures/trim-edge-fit.md gives the runs and the margin for tester noise.
MAX_RMS_RESIDUAL_DB = 0.25

EXIT_OUT_OF_LIMIT = 1
EXIT_BAD_READINGS = 2

INTEGER = re.compile(r"[+-]?\d+")


class ReadingsError(Exception):
    """The readings cannot be used."""


class TrimFailure(Exception):
    """The readings are good, but the part misses the scale limit."""


def dac_law(code):
    """Edge frequency at a code, relative to an unscaled DAC (I_N/I_D = (92 + k)/(123 - k))."""
    return (92 + code) / (123 - code)


def read_readings(path):
    """Readings per code as {code: (freq_hz, gain_db)}, or ReadingsError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadingsError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadingsError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1].startswith(COMMENT):
        lines.pop(0)
    if not lines:
        raise ReadingsError(f"{path}: empty")

    header = tuple(field.strip() for field in lines[0][1].split(","))
    if header != HEADER:
        raise ReadingsError(f"{path}:{lines[0][0]}: header is '{lines[0][1]}', expected '{','.join(HEADER)}'")

    readings = {}
    for number, line in lines[1:]:
        where = f"{path}:{number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise ReadingsError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")

        code_text, freq_text, gain_text = fields
        if not INTEGER.fullmatch(code_text):
            raise ReadingsError(f"{where}: code '{code_text}' is not an integer")
        code = int(code_text)
        if code not in CODES:
            raise ReadingsError(f"{where}: code {code} is outside 0..31")

        try:
            freq_hz = float(freq_text)
            gain_db = float(gain_text)
        except ValueError:
            raise ReadingsError(f"{where}: '{line}' is not numeric") from None
        if not (math.isfinite(freq_hz) and math.isfinite(gain_db)):
            raise ReadingsError(f"{where}: NaN or infinite value")
        if freq_hz <= 0:
            raise ReadingsError(f"{where}: frequency {freq_text} is not positive")

        frequencies, gains = readings.setdefault(code, ([], []))
        if freq_hz in frequencies:
            raise ReadingsError(f"{where}: frequency {freq_text} Hz repeated at code {code}")
        frequencies.append(freq_hz)
        gains.append(gain_db)

    if not readings:
        raise ReadingsError(f"{path}: no readings after the header")
    return {code: (np.array(f), np.array(g)) for code, (f, g) in sorted(readings.items())}


@dataclass
class CodeFit:
    code: int
    fit: ScaleFit
    used: int
    total: int

    def describe(self):
        fit = self.fit
        return (f"code {self.code}: scale {fit.scale:.5f} ({scale_error_pct(fit.scale):+.2f} %), "
                f"gain {fit.gain_db:+.2f} dB, residual {fit.rms_residual_db:.2f} dB rms "
                f"{fit.max_residual_db:.2f} dB max, {self.used} of {self.total} readings")

    def check(self):
        """ReadingsError unless the fit is one that this filter could give."""
        fit = self.fit
        if not fit.inside_range:
            low, high = SCALE_RANGE
            raise ReadingsError(f"code {self.code}: scale {fit.scale:.5f} is at the edge of the search range "
                                f"{low:g}..{high:g} (residual {fit.rms_residual_db:.2f} dB rms), so the "
                                f"readings do not look like this filter")
        if fit.rms_residual_db > MAX_RMS_RESIDUAL_DB:
            raise ReadingsError(f"code {self.code}: fit residual {fit.rms_residual_db:.2f} dB rms at scale "
                                f"{fit.scale:.5f} is over {MAX_RMS_RESIDUAL_DB:g} dB, so the readings do not "
                                f"look like this filter")


def fit_code(code, f_hz, gain_db):
    """Scale fit at one code, with a flat gain so that a gain error does not pull the scale.

    The fit is returned unchecked, so that its line can be printed before CodeFit.check.
    """
    if len(f_hz) < MIN_READINGS:
        raise ReadingsError(f"code {code}: {len(f_hz)} readings, at least {MIN_READINGS} needed")

    used_f, used_gain = above_floor(f_hz, gain_db)
    if len(used_f) < MIN_READINGS:
        raise ReadingsError(f"code {code}: {len(used_f)} readings at or above {FIT_FLOOR_DB:g} dB, "
                            f"at least {MIN_READINGS} needed")

    return CodeFit(code, fit_scale(used_f, used_gain, fit_gain=True), len(used_f), len(f_hz))


def choose_code(scales):
    """Pick the code whose predicted scale is closest to 1 in log terms.

    scales maps each measured code to its fitted scale. We fit ln s_k = ln law(k) + offset with
    the slope held at 1, which for one code is just that code's reading moved along the law.
    Returns the code, its predicted scale and the largest misfit of the law in percent.
    """
    codes = sorted(scales)
    log_misfit = np.array([math.log(scales[k]) - math.log(dac_law(k)) for k in codes])
    offset = float(np.mean(log_misfit))
    misfit_pct = float(np.max(np.abs(np.expm1(log_misfit - offset)))) * 100

    code = min(CODES, key=lambda k: abs(offset + math.log(dac_law(k))))
    return code, math.exp(offset) * dac_law(code), misfit_pct


def write_code(path, code):
    """Write the code by rename, so that a reader never sees half a file."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(f"{code}\n")
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def trim(readings_path, out_path, confirm_path=None, stream=None):
    """Run the trim and return the chosen code. Raises ReadingsError or TrimFailure."""
    stream = stream or sys.stdout
    fits = []
    for code, data in read_readings(readings_path).items():
        fit = fit_code(code, *data)
        print(fit.describe(), file=stream)
        fit.check()
        fits.append(fit)

    code, predicted, misfit_pct = choose_code({fit.code: fit.fit.scale for fit in fits})
    residual_db = max(fit.fit.rms_residual_db for fit in fits)
    if len(fits) > 1:
        print(f"law fit over {len(fits)} codes: largest misfit {misfit_pct:.2f} %", file=stream)
    error_pct = scale_error_pct(predicted)
    print(f"chosen code {code}: predicted scale {predicted:.5f} ({error_pct:+.2f} %), "
          f"fit residual {residual_db:.2f} dB rms", file=stream)
    if abs(error_pct) > SCALE_LIMIT_PCT:
        raise TrimFailure(f"code {code} leaves a scale error of {error_pct:+.2f} %, "
                          f"beyond +-{SCALE_LIMIT_PCT:g} %")

    if confirm_path is not None:
        confirmed = read_readings(confirm_path)
        if set(confirmed) != {code}:
            found = ", ".join(str(k) for k in confirmed)
            raise ReadingsError(f"{confirm_path}: readings at code {found}, but the trim chose {code}")
        fit = fit_code(code, *confirmed[code])
        print(f"confirmed {fit.describe()}", file=stream)
        fit.check()
        error_pct = scale_error_pct(fit.fit.scale)
        if abs(error_pct) > SCALE_LIMIT_PCT:
            raise TrimFailure(f"confirmed scale error {error_pct:+.2f} % at code {code} is beyond "
                              f"+-{SCALE_LIMIT_PCT:g} %")

    write_code(out_path, code)
    print(f"code {code} written to {out_path}", file=stream)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m majlad.trim",
        description="Fit the frequency scale from 27 C readings and write the trim code.",
        epilog="CODE_FILE gets the code as one decimal line, only on success, and any old CODE_FILE is "
               "removed first. Exit status 2 means the readings cannot be used (garbled, missing, or "
               "not the shape of this filter), 1 that they are good but the part misses the +-3 % "
               "scale limit. Lines starting with # before the header are skipped.")
    parser.add_argument("readings", type=Path, metavar="READINGS", help="CSV readings: code,freq_hz,gain_db")
    parser.add_argument("--out", type=Path, required=True, metavar="CODE_FILE",
                        help="file that gets the chosen code")
    parser.add_argument("--confirm", type=Path, metavar="READINGS2", help="readings taken at the chosen code")
    args = parser.parse_args(argv)

    try:
        # an old code must not survive a failed run
        args.out.unlink(missing_ok=True)
        trim(args.readings, args.out, args.confirm)
    except (ReadingsError, ValueError) as error:
        print(f"majlad.trim: error: {error}", file=sys.stderr)
        return EXIT_BAD_READINGS
    except TrimFailure as error:
        print(f"majlad.trim: fail: {error}", file=sys.stderr)
        return EXIT_OUT_OF_LIMIT
    except OSError as error:
        print(f"majlad.trim: error: {error}", file=sys.stderr)
        return EXIT_BAD_READINGS
    return 0


if __name__ == "__main__":
    sys.exit(main())
