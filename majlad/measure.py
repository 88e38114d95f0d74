"""Figures from ngspice output for the benches."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from majlad.response import F_EDGE, above_floor, checked_readings, deviation_db, fit_scale, scale_error_pct


def read_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file into (scale, [vector, ...]).

    columns gives each vector's width in the order they were written: 1 for a real vector and
    2 for a complex one, which wrdata writes as real and imaginary parts. An int n stands for n real
    vectors. Unless wr_singlescale was set (single_scale), wrdata repeats the scale column before
    every vector, and those copies must agree. A first line of names (wr_vecnames) is skipped.
    Complex vectors come back as complex arrays.
    """
    widths = [1] * columns if isinstance(columns, int) else list(columns)
    if not widths or any(width not in (1, 2) for width in widths):
        raise ValueError(f"columns must be vector widths of 1 or 2, not {columns!r}")
    expected = 1 + sum(widths) if single_scale else sum(1 + width for width in widths)

    lines = _data_lines(path)
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != expected:
            raise ValueError(f"{path}: row {number} has {len(fields)} columns, expected {expected}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")

    scale = table[:, 0]
    vectors = []
    position = 1 if single_scale else 0
    for width in widths:
        if not single_scale:
            if not np.array_equal(table[:, position], scale):
                raise ValueError(f"{path}: column {position + 1} does not repeat the scale, "
                                 "so the vector widths are wrong")
            position += 1
        if width == 1:
            vectors.append(table[:, position])
        else:
            vectors.append(table[:, position] + 1j * table[:, position + 1])
        position += width
    return scale, vectors


def _data_lines(path):
    """Whitespace-split rows of a wrdata file, without its name line."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data")
    return lines


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rms_from_ac(f_hz, mag):
    """RMS for a white input of unit density, from an .ac magnitude over f_hz."""
    f_hz = np.asarray(f_hz, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != mag.shape or len(f_hz) < 2:
        raise ValueError("need two or more frequencies with one magnitude each")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(mag))):
        raise ValueError("NaN or infinite value")
    if np.any(np.diff(f_hz) <= 0):
        raise ValueError("frequencies must rise")
    return math.sqrt(np.trapezoid(mag**2, f_hz))


def spread_db(values):
    """20 log10(max/min) of RMS values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("need one or more values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("RMS values must be positive and finite")
    return 20 * math.log10(values.max() / values.min())


def differential_gain_db(path, amplitude=1.0):
    """Frequency and differential gain in dB from a wrdata file of an .ac run.

    The file holds either v(outp,outn) or v(outp) v(outn), as complex vectors. amplitude is the
    differential input's ac magnitude.
    """
    count = len(_data_lines(path)[0])
    widths = {3: [2], 6: [2, 2]}.get(count)
    if widths is None:
        raise ValueError(f"{path}: expected 3 or 6 columns (one or two complex vectors), found {count}")

    f_hz, vectors = read_wrdata(path, widths)
    output = vectors[0] if len(vectors) == 1 else vectors[0] - vectors[1]
    magnitude = np.abs(output) / amplitude
    if np.any(magnitude <= 0):
        raise ValueError(f"{path}: zero output")
    return f_hz, 20 * np.log10(magnitude)


class AcFigures(NamedTuple):
    scale: float
    fscale_err_pct: float
    gain_db: float
    rms_residual_db: float
    deviation_db: float


def fit_inside(f_hz, gain_db):
    """Scale fit with a flat gain over the readings above the fit floor; a fit at the edge of the
    search range is no figure, so it raises ValueError."""
    fit = fit_scale(*above_floor(f_hz, gain_db), fit_gain=True)
    if not fit.inside_range:
        raise ValueError(f"the scale fit ended at the edge of its search range ({fit.scale:.4f})")
    return fit


def scale_and_deviation(f_hz, gain_db):
    """Fitted scale, its error, and the deviation from T(s) at that scale.

    The deviation keeps the gain error, since it measures against the ideal response at the
    fitted scale.
    """
    fit = fit_inside(f_hz, gain_db)
    return AcFigures(fit.scale, scale_error_pct(fit.scale), fit.gain_db, fit.rms_residual_db,
                     deviation_db(f_hz, gain_db, fit.scale))


def stopband_atten_db(f_hz, gain_db, scale, low=1.5, high=5.0):
    """Least attenuation, in dB below the input, from low to high times the fitted edge.

    The band's ends are interpolated in log frequency, because the response is highest at the
    lower end, between sweep points.
    """
    f_hz, gain_db = checked_readings(f_hz, gain_db, 2)
    if np.any(np.diff(f_hz) <= 0):
        raise ValueError("readings must rise in frequency")
    start, stop = low * scale * F_EDGE, high * scale * F_EDGE
    if f_hz[0] > start or f_hz[-1] < stop:
        raise ValueError(f"readings span {f_hz[0]:.4g}..{f_hz[-1]:.4g} Hz, not the stopband {start:.4g}..{stop:.4g} Hz")
    inside = gain_db[(f_hz > start) & (f_hz < stop)]
    ends = np.interp(np.log([start, stop]), np.log(f_hz), gain_db)
    return float(-np.max(np.concatenate([inside, ends])))


def drift_pct(scale, reference_scale):
    """Scale change from the trim point, in percent."""
    return 100.0 * (scale / reference_scale - 1.0)


def trim_dac_figures(scales):
    """Span, largest step and non-rising steps from the fitted scale of every code 0..31."""
    scales = np.asarray(scales, dtype=float)
    if scales.shape != (32,) or not np.all(np.isfinite(scales)) or np.any(scales <= 0):
        raise ValueError("need 32 positive scales, codes 0 to 31")
    steps = scales[1:] / scales[:-1] - 1
    return {
        "span_down_pct": 100.0 * (1 - scales[0] / scales[16]),
        "span_up_pct": 100.0 * (scales[31] / scales[16] - 1),
        "step_max_pct": 100.0 * float(np.max(np.abs(steps))),
        "nonmonotonic_steps": int(np.sum(steps <= 0)),
    }


def _checked_record(time_s, voltage, f0_hz, periods):
    """Time and voltage as arrays, refused unless they hold the last 'periods' periods of f0_hz."""
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_s.ndim != 1 or time_s.shape != voltage.shape or len(time_s) < 16:
        raise ValueError("need equal, one-dimensional time and voltage records of 16 points or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(voltage))):
        raise ValueError("record holds a NaN or infinite value")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time does not rise")
    if periods < 1 or f0_hz <= 0:
        raise ValueError("need one or more periods of a positive frequency")
    if time_s[-1] - time_s[0] < periods / f0_hz:
        raise ValueError(f"record is shorter than {periods} periods")
    return time_s, voltage


def periodic_spectrum(time_s, voltage, f0_hz, periods, harmonics):
    """Magnitudes of harmonics 0..harmonics of the last whole periods of a transient.

    The record is resampled on a uniform grid of whole periods ending at its last point, so each
    harmonic falls on one FFT bin.
    """
    time_s, voltage = _checked_record(time_s, voltage, f0_hz, periods)
    span = periods / f0_hz
    points = 64 * periods * (harmonics + 1)
    grid = time_s[-1] - span + np.arange(points) * span / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time_s, voltage))) / points
    harmonic_levels = spectrum[[k * periods for k in range(harmonics + 1)]]
    if harmonic_levels[1] <= 0:
        raise ValueError("no fundamental")
    return harmonic_levels


def thd_dbc(time_s, voltage, f0_hz, periods, harmonics=9):
    """THD in dBc of the last whole periods of a transient, harmonics 2 to 'harmonics'."""
    levels = periodic_spectrum(time_s, voltage, f0_hz, periods, harmonics)
    distortion = float(np.sum(levels[2:] ** 2))
    return 10 * math.log10(max(distortion, 1e-30) / levels[1] ** 2)


def harmonic_dbc(time_s, voltage, f0_hz, periods, harmonic):
    """One harmonic's level in dBc over the last whole periods of a transient."""
    if harmonic < 2:
        raise ValueError("a harmonic is 2 or higher")
    levels = periodic_spectrum(time_s, voltage, f0_hz, periods, harmonic)
    return 20 * math.log10(max(levels[harmonic], 1e-15) / levels[1])


class Tone(NamedTuple):
    amplitude: float
    phase: float
    offset: float


def tone_fit(time_s, voltage, f0_hz, periods):
    """Fundamental of the last whole periods, as amplitude A, phase and offset c of A sin(wt + phase) + c."""
    time_s, voltage = _checked_record(time_s, voltage, f0_hz, periods)
    span = periods / f0_hz
    points = 256 * periods
    grid = time_s[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time_s, voltage)
    angle = 2 * math.pi * f0_hz * grid
    in_phase = 2 * np.mean(samples * np.sin(angle))
    quadrature = 2 * np.mean(samples * np.cos(angle))
    return Tone(math.hypot(in_phase, quadrature), math.atan2(quadrature, in_phase), float(np.mean(samples)))


class Recovery(NamedTuple):
    recovery_s: float
    overload_peak: float
    steady_peak: float


def overload_recovery(time_s, voltage, f0_hz, drop_s, reference_periods=2, tolerance=0.01):
    """Recovery of a tone's output after its input amplitude drops at drop_s.

    Each half period of the fundamental (fitted over the last reference_periods) is a lobe, and its
    peak is the largest excursion of the lobe's own sign. The steady peaks are the means of the
    positive and of the negative lobes over the reference periods, so an output offset does not
    count. The recovery is the time from the drop to the peak of the last lobe that starts after the
    drop and is off its steady peak by more than 'tolerance' of the steady peak, or zero if none is.
    """
    time_s, voltage = _checked_record(time_s, voltage, f0_hz, reference_periods)
    reference_start = time_s[-1] - reference_periods / f0_hz
    if not time_s[0] < drop_s < reference_start:
        raise ValueError("the drop must fall inside the record, before the reference periods")
    if not 0 < tolerance < 1:
        raise ValueError("tolerance must be a fraction")

    # lobe k starts where w t + phase = k pi, and is positive for even k
    tone = tone_fit(time_s, voltage, f0_hz, reference_periods)
    half = 0.5 / f0_hz
    shift = tone.phase / math.pi
    lobes = np.arange(math.ceil(time_s[0] / half + shift), math.floor(time_s[-1] / half + shift))
    starts = (lobes - shift) * half
    signs = np.where(lobes % 2 == 0, 1.0, -1.0)

    peaks, peak_times = [], []
    for start, sign in zip(starts, signs):
        inside = (time_s >= start) & (time_s <= start + half)
        if np.count_nonzero(inside) < 3:
            raise ValueError("record too sparse to find a lobe's peak")
        index = np.argmax(sign * voltage[inside])
        peaks.append(sign * voltage[inside][index])
        peak_times.append(time_s[inside][index])
    peaks, peak_times = np.array(peaks), np.array(peak_times)

    reference = starts >= reference_start - 1e-6 * half
    steady = {}
    for sign in (1.0, -1.0):
        chosen = peaks[reference & (signs == sign)]
        if len(chosen) == 0:
            raise ValueError("the reference periods hold no lobe of one sign")
        steady[sign] = float(np.mean(chosen))
    steady_peak = (steady[1.0] + steady[-1.0]) / 2
    if steady_peak <= 0:
        raise ValueError("no tone at the end of the record")

    # the reference must itself be steady, well inside the band, or the figure means nothing
    band = tolerance * steady_peak
    error = np.abs(peaks - np.where(signs > 0, steady[1.0], steady[-1.0]))
    if np.any(error[reference] > band / 4):
        raise ValueError("the output is not steady over the reference periods")

    after = (starts >= drop_s) & ~reference
    if not np.any(after):
        raise ValueError("no whole lobe between the drop and the reference periods")
    late = after & (error > band)
    recovery = float(np.max(peak_times[late]) - drop_s) if np.any(late) else 0.0
    return Recovery(recovery, float(np.max(np.abs(voltage[time_s < drop_s]))), steady_peak)


class LoopGain(NamedTuple):
    lf_gain_db: float
    lf_phase_deg: float
    crossings: list
    margin_deg: float


def double_injection(tv, ti):
    """Loop gain from a voltage and a current injection at one port, loops closed.

    tv is -v(driver side)/v(load side) with a series voltage source between them, and ti the current
    into the driver side over the current into the load with a current injected at the port. Together
    they give the loaded loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook, "Measurement of loop
    gain in feedback systems").
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1:
        raise ValueError("need one-dimensional voltage and current injection ratios of one length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("injection ratio holds a NaN or infinite value")
    return (tv * ti - 1) / (tv + ti + 2)


def wrapped_deg(phase_deg):
    """Phase in (-180, 180] degrees."""
    return 180.0 - (180.0 - np.asarray(phase_deg, dtype=float)) % 360.0


def loop_margins(f_hz, loop_gain):
    """Low-frequency gain and phase of a loop gain, and its phase margin at every 0 dB crossing.

    The margin at a crossing is the phase's distance from 180 degrees, and the loop's margin is the
    worst of them. A loop gain that never crosses 0 dB has no margin, so it raises ValueError.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f_hz.ndim != 1 or f_hz.shape != loop_gain.shape or len(f_hz) < 3:
        raise ValueError("need three or more frequencies with one loop gain each")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(loop_gain))) or np.any(loop_gain == 0):
        raise ValueError("loop gain holds a zero, NaN or infinite value")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise ValueError("frequencies must be positive and rise")

    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = []
    for i in np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:])):
        x = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        at = phase[i] + x * (phase[i + 1] - phase[i])
        f_cross = f_hz[i] * (f_hz[i + 1] / f_hz[i]) ** x
        crossings.append((float(f_cross), float(180.0 - abs(wrapped_deg(at)))))
    if not crossings:
        raise ValueError(f"loop gain does not cross 0 dB between {f_hz[0]:.3g} and {f_hz[-1]:.3g} Hz "
                         f"(it starts at {gain_db[0]:.1f} dB)")
    return LoopGain(float(gain_db[0]), float(wrapped_deg(phase[0])), crossings,
                    min(margin for _, margin in crossings))


class Step(NamedTuple):
    change: float
    peak: float
    overshoot_pct: float


def step_onsets(time_s, current, threshold):
    """Times at which a current steps up through threshold, one for each rising edge."""
    time_s = np.asarray(time_s, dtype=float)
    above = np.asarray(current, dtype=float) > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:])
    return [float(time_s[i + 1]) for i in edges]


def step_overshoot(time_s, voltage, start_s, stop_s, settle_fraction=0.1, settled_pct=2.0):
    """A step response's final change, its peak in the same direction and the overshoot in percent.

    The change is taken from the sample before start_s to the mean of the last settle_fraction of
    the window. A window that holds no response, or whose response still moves by more than
    settled_pct of its change over that last part, gives no figure, so it raises ValueError.
    """
    time_s = np.asarray(time_s, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_s.ndim != 1 or time_s.shape != voltage.shape or len(time_s) < 16:
        raise ValueError("need equal, one-dimensional time and voltage records of 16 points or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time_s) <= 0):
        raise ValueError("record holds a NaN or infinite value, or its time does not rise")
    if not time_s[0] < start_s < stop_s <= time_s[-1]:
        raise ValueError(f"window {start_s:.4g}..{stop_s:.4g} s is not inside the record")

    before = voltage[np.searchsorted(time_s, start_s) - 1]
    window = (time_s >= start_s) & (time_s <= stop_s)
    tail = window & (time_s >= stop_s - settle_fraction * (stop_s - start_s))
    if np.count_nonzero(tail) < 4:
        raise ValueError("the window's settled part holds fewer than four samples")
    change = float(np.mean(voltage[tail]) - before)
    if abs(change) < 1e-5:
        raise ValueError(f"no step in the window {start_s:.4g}..{stop_s:.4g} s ({change:.3g} V)")
    drift = np.ptp(voltage[tail])
    if drift > settled_pct / 100 * abs(change):
        raise ValueError(f"the response has not settled by {stop_s:.4g} s: it still moves "
                         f"{100 * drift / abs(change):.1f} % of its step")
    excursion = voltage[window] - before
    peak = float(np.max(excursion) if change > 0 else np.min(excursion))
    return Step(change, peak, max(0.0, 100.0 * (peak - change) / change))


def write_readings(path, code, f_hz, gain_db, append=False):
    """Write tester-style readings (code,freq_hz,gain_db) for majlad.trim."""
    path = Path(path)
    new = not append or not path.exists() or path.stat().st_size == 0
    with path.open("a" if append else "w") as stream:
        if new:
            stream.write("code,freq_hz,gain_db\n")
        for f, gain in zip(f_hz, gain_db):
            stream.write(f"{int(code)},{f:.6g},{gain:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m majlad.measure",
                                     description="Print scale and deviation figures from an .ac wrdata file.")
    parser.add_argument("wrdata", type=Path, help="wrdata of v(outp,outn), or of v(outp) v(outn)")
    parser.add_argument("--amplitude", type=float, default=1.0, help="differential ac input magnitude")
    parser.add_argument("--reference-scale", type=float, help="scale at the trim point, for the drift")
    args = parser.parse_args(argv)

    try:
        figures = scale_and_deviation(*differential_gain_db(args.wrdata, args.amplitude))
    except ValueError as error:
        print(f"majlad.measure: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures._asdict().items():
        print(f"{name} = {value:.6g}")
    if args.reference_scale is not None:
        print(f"fscale_drift_pct = {drift_pct(figures.scale, args.reference_scale):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
