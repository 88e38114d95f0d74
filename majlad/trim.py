"""Production trim: fit the frequency scale from 27 C gain readings and pick the code."""

from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

# A tester must never take a broken installation for a bad part, so a failure here is kept for main to
# report with its own exit status. Only the standard library is imported above this point.
try:
    import numpy as np

    from majlad.response import (F_EDGE, FIT_FLOOR_DB, MIN_READINGS, SCALE_RANGE, ScaleFit, above_floor,
                                 fit_scale, scale_error_pct, target_response)
except Exception as error:
    IMPORT_FAILURE = error
else:
    IMPORT_FAILURE = None

HEADER = ("code", "freq_hz", "gain_db")
COMMENT = "#"
CODES = range(32)
SCALE_LIMIT_PCT = 3.0

# Simulated parts leave 0.10 to 0.13 dB rms and a flat line at least 0.28 dB, because it lacks the
# 1 dB passband ripple. doc/failures/trim-edge-fit.md gives the runs and the margin for tester noise.
MAX_RMS_RESIDUAL_DB = 0.25

# skirt readings
# Passband readings alone leave the scale almost free, so a sweep must go on down the skirt past the fitted
# edge. 6 dB down is clear of the 1 dB ripple wherever the fit puts the edge. The 23 trim bench files of
# the clean-clone CI run on commit eb167b6 (tt, slow and fast, and 10 mismatch seeds at slow and at fast)
# have two or more such readings, fast seed 9 the fewest (-6.02 and -13.48 dB). Cut short after each of
# their readings in turn, they moved the scale by at most 0.2 % while one such reading was left and by up
# to 34 % once none was.
SKIRT_LEVEL_DB = -6.0
SKIRT_READINGS = 1

# stopband readings
# Below the fit floor each reading is compared with the fitted T(s) in amplitude, as a fraction of the
# passband, because the notches of T(s) (inside the sweep at slow, where the scale is 0.75 to 0.8) and the
# tester's own floor make a figure in dB meaningless there. The same 23 files stay within 0.17 % (slow
# seed 3, beside the first notch), and a 7th-order elliptic lowpass at 1 MHz misses by 44 % at 1.04 MHz.
MAX_STOPBAND_DEVIATION_PCT = 0.4

# law misfit
# Largest misfit between two codes' fitted scales and the DAC law in percent of log scale, by code
# distance: the trimdac bench (400 readings a decade) in the clean-clone CI run on commit eb167b6, nominal
# and 10 mismatch seeds at each of tt, slow and fast.
DAC_MISFIT_PCT = ((1, 0.124), (2, 0.236), (4, 0.463), (8, 0.875), (16, 1.736), (31, 3.352))

# The same responses read at the trim bench's frequencies (40 a decade up to 1.5 MHz) fit up to 0.34 % away
# from the bench's own fits at a code that passes the skirt rule, and 0.1 dB rms of tester noise moves a fit
# by 0.07 % sigma. Two codes' fits can therefore disagree by 2 x 0.34 % and, at three sigma, by another 0.3 %.
FIT_MARGIN_PCT = 1.0

# One fit can stand 0.34 % and, at three sigma of tester noise, another 0.21 % from the bench's own fit.
# A code is written only when its scale error is inside +-3 % by this margin, and by the law's misfit too
# when the code was not read itself.
READING_MARGIN_PCT = 0.55

EXIT_OUT_OF_LIMIT = 1
EXIT_BAD_READINGS = 2
EXIT_BROKEN = 3

INTEGER = re.compile(r"[+-]?\d+")


class ReadingsError(Exception):
    """The readings cannot be used."""


class TrimFailure(Exception):
    """The readings are good, but the part misses the scale limit."""


class ReadAgain(ReadingsError):
    """The readings are good, but they do not place the chosen code inside the limit; read that code."""


def dac_law(code):
    """Edge frequency at a code, relative to an unscaled DAC (I_N/I_D = (92 + k)/(123 - k))."""
    return (92 + code) / (123 - code)


def read_readings(path):
    """Readings per code as {code: (freq_hz, gain_db)}, or ReadingsError."""
    path = Path(path)
    try:
        # utf-8-sig, because a spreadsheet's CSV UTF-8 export starts with a byte-order mark
        text = path.read_text(encoding="utf-8-sig")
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
        if line.startswith(COMMENT):
            raise ReadingsError(f"{where}: comment line after the header; comments may only come before it")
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
    f_hz: np.ndarray
    gain_db: np.ndarray

    def describe(self):
        fit = self.fit
        return (f"code {self.code}: scale {fit.scale:.5f} ({scale_error_pct(fit.scale):+.2f} %), "
                f"gain {fit.gain_db:+.2f} dB, residual {fit.rms_residual_db:.2f} dB rms "
                f"{fit.max_residual_db:.2f} dB max, {self.used} of {len(self.f_hz)} readings")

    def check(self):
        """ReadingsError unless the fit is one that this filter could give, from a sweep that pins it."""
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
        self.check_stopband()
        self.check_skirt()

    def check_stopband(self):
        fit = self.fit
        below = self.gain_db < FIT_FLOOR_DB
        measured = 10 ** ((self.gain_db[below] - fit.gain_db) / 20)
        expected = np.abs(target_response(self.f_hz[below], fit.scale))
        deviation_pct = 100 * np.abs(measured - expected)
        if np.any(deviation_pct > MAX_STOPBAND_DEVIATION_PCT):
            worst = int(np.argmax(deviation_pct))
            f_hz = self.f_hz[below][worst]
            expected_db = 20 * math.log10(max(float(expected[worst]), 1e-15)) + fit.gain_db
            raise ReadingsError(f"code {self.code}: {self.gain_db[below][worst]:.1f} dB at {f_hz / 1e3:.1f} kHz "
                                f"against {expected_db:.1f} dB from T(s) at scale {fit.scale:.5f}, "
                                f"{deviation_pct[worst]:.2g} % of the passband apart (at most "
                                f"{MAX_STOPBAND_DEVIATION_PCT:g} % below {FIT_FLOOR_DB:g} dB), so the readings "
                                f"do not look like this filter")

    def check_skirt(self):
        edge_hz = self.fit.scale * F_EDGE
        skirt = (self.f_hz > edge_hz) & (self.gain_db <= SKIRT_LEVEL_DB) & (self.gain_db >= FIT_FLOOR_DB)
        if np.count_nonzero(skirt) < SKIRT_READINGS:
            raise ReadingsError(f"code {self.code}: the sweep ends at {self.f_hz.max() / 1e3:.1f} kHz with no "
                                f"reading between {SKIRT_LEVEL_DB:g} and {FIT_FLOOR_DB:g} dB past the fitted "
                                f"edge at {edge_hz / 1e3:.0f} kHz, so the scale is not pinned down and the "
                                f"sweep must go on into the stopband")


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

    return CodeFit(code, fit_scale(used_f, used_gain, fit_gain=True), len(used_f), f_hz, gain_db)


def law_misfit_pct(distance):
    """Largest misfit of the DAC law between two codes this far apart, in percent (0 for one code)."""
    distances, misfits = zip(*DAC_MISFIT_PCT)
    return float(np.interp(distance, (0,) + distances, (0.0,) + misfits))


def misfit_bound_pct(distance):
    """Largest misfit to the DAC law allowed between two codes this far apart, in percent."""
    return law_misfit_pct(distance) + FIT_MARGIN_PCT


def prediction_margin_pct(code, read_codes):
    """How far the scale error predicted at code may lie from the part's, in percent: the law's misfit
    over the distance to the nearest code read, and the margin of one fit."""
    distance = min(abs(code - read) for read in read_codes)
    return law_misfit_pct(distance) + READING_MARGIN_PCT


def check_law(scales):
    """ReadingsError when two codes' fitted scales disagree with the DAC law by more than the bound.

    A stale code column, or one that changes inside a code's sweep, shows up here.
    """
    def misfit_pct(low, high):
        return 100 * (math.log(scales[high] / scales[low]) - math.log(dac_law(high) / dac_law(low)))

    pairs = list(itertools.combinations(sorted(scales), 2))
    if not pairs:
        return
    low, high = max(pairs, key=lambda pair: abs(misfit_pct(*pair)) / misfit_bound_pct(pair[1] - pair[0]))
    misfit, bound = misfit_pct(low, high), misfit_bound_pct(high - low)
    if abs(misfit) > bound:
        raise ReadingsError(f"codes {low} and {high}: scales {scales[low]:.5f} and {scales[high]:.5f} are "
                            f"{misfit:+.2f} % off the DAC law between them, over the {bound:.2f} % allowed "
                            f"at a code distance of {high - low}, so the code column does not match the sweeps")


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

    scales = {fit.code: fit.fit.scale for fit in fits}
    code, predicted, misfit_pct = choose_code(scales)
    residual_db = max(fit.fit.rms_residual_db for fit in fits)
    if len(fits) > 1:
        print(f"law fit over {len(fits)} codes: largest misfit {misfit_pct:.2f} %", file=stream)
        check_law(scales)
    error_pct = scale_error_pct(predicted)
    margin_pct = prediction_margin_pct(code, scales)
    print(f"chosen code {code}: predicted scale {predicted:.5f} ({error_pct:+.2f} % +-{margin_pct:.2f} %), "
          f"fit residual {residual_db:.2f} dB rms", file=stream)
    if abs(error_pct) - margin_pct > SCALE_LIMIT_PCT:
        raise TrimFailure(f"code {code} leaves a scale error of {error_pct:+.2f} %, "
                          f"beyond +-{SCALE_LIMIT_PCT:g} % by more than the {margin_pct:.2f} % it may be off")

    if confirm_path is not None:
        confirmed = read_readings(confirm_path)
        if set(confirmed) != {code}:
            found = ", ".join(str(k) for k in confirmed)
            raise ReadingsError(f"{confirm_path}: readings at code {found}, but the trim chose {code}")
        fit = fit_code(code, *confirmed[code])
        print(f"confirmed {fit.describe()}", file=stream)
        fit.check()
        error_pct = scale_error_pct(fit.fit.scale)
        if abs(error_pct) + READING_MARGIN_PCT > SCALE_LIMIT_PCT:
            raise TrimFailure(f"confirmed scale error {error_pct:+.2f} % at code {code} is not inside "
                              f"+-{SCALE_LIMIT_PCT:g} % by the {READING_MARGIN_PCT:g} % margin of a fit")
    elif abs(error_pct) + margin_pct > SCALE_LIMIT_PCT:
        raise ReadAgain(f"code {code}: the predicted scale error {error_pct:+.2f} % may be off by "
                        f"{margin_pct:.2f} %, which could take it beyond +-{SCALE_LIMIT_PCT:g} %, so read the "
                        f"part at code {code} and run again with those readings as --confirm")

    write_code(out_path, code)
    print(f"code {code} written to {out_path}", file=stream)
    return code


def broken(message):
    """Report a fault of the program or its installation on one line, and return its exit status."""
    print(f"majlad.trim: broken: {' '.join(message.split())}", file=sys.stderr)
    return EXIT_BROKEN


def main(argv=None):
    """Exit status 0 with the code written, 1 for a part out of limit, 2 for unusable readings, 3 when broken."""
    parser = argparse.ArgumentParser(
        prog="build/venv/bin/python -m majlad.trim",
        description="Fit the frequency scale from 27 C readings and write the trim code.",
        epilog="CODE_FILE gets the code as one decimal line, only on success, and any old CODE_FILE is "
               "removed first. Exit status 1 means that the readings are good but the part misses the "
               "+-3 % scale limit. Exit status 2 means that the readings cannot be used: garbled or "
               "missing, not the shape of this filter, a sweep that stops before the skirt, or codes whose "
               "scales do not follow the DAC law. It also means that the chosen code's predicted scale lies "
               "too near the limit for the DAC law to vouch for it; the message names the code, and the "
               "part is read at that code and the program run again with those readings as --confirm. A "
               "code is written only when its scale error, predicted or confirmed, is inside +-3 % by the "
               "margin it may be off. Exit status 3 means that the program or its installation "
               "is broken (a missing module, a CODE_FILE that cannot be written, or any other fault), and "
               "says nothing about the part. Lines starting with # may come before the header.")
    parser.add_argument("readings", type=Path, metavar="READINGS", help="CSV readings: code,freq_hz,gain_db")
    parser.add_argument("--out", type=Path, required=True, metavar="CODE_FILE",
                        help="file that gets the chosen code")
    parser.add_argument("--confirm", type=Path, metavar="READINGS2", help="readings taken at the chosen code")
    args = parser.parse_args(argv)

    try:
        # an old code must not survive a failed run
        args.out.unlink(missing_ok=True)
        if IMPORT_FAILURE is not None:
            return broken(f"cannot import ({type(IMPORT_FAILURE).__name__}: {IMPORT_FAILURE}); "
                          f"run make setup and use build/venv/bin/python")
        trim(args.readings, args.out, args.confirm)
    except ReadingsError as error:
        print(f"majlad.trim: error: {error}", file=sys.stderr)
        return EXIT_BAD_READINGS
    except TrimFailure as error:
        print(f"majlad.trim: fail: {error}", file=sys.stderr)
        return EXIT_OUT_OF_LIMIT
    except Exception as error:
        return broken(f"{type(error).__name__}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
