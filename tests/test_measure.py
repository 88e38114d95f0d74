import math
from pathlib import Path

import numpy as np
import pytest

from majlad import measure
from majlad.response import target_db, target_response
from majlad.trim import read_readings

CASES = Path(__file__).resolve().parent / "cases"

# rc_pair_ac.cir: 1 kOhm and 1 nF per side, driven by +-0.5
RC_POLE = 1 / (2 * math.pi * 1e3 * 1e-9)


def rc_side(f_hz):
    return 0.5 / (1 + 1j * np.asarray(f_hz) / RC_POLE)


def write_columns(path, *columns):
    table = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in table))
    return path


def test_read_two_complex_vectors():
    f, (outp, outn) = measure.read_wrdata(CASES / "rc_pair_ac.txt", [2, 2])
    assert len(f) == 21
    assert f[0] == 1e3 and f[-1] == pytest.approx(1e7)
    assert outp == pytest.approx(rc_side(f), rel=1e-6)
    assert outn == pytest.approx(-rc_side(f), rel=1e-6)


def test_read_single_scale_with_names():
    f, (outp, outn_db) = measure.read_wrdata(CASES / "rc_pair_ac_names.txt", [2, 1], single_scale=True)
    assert len(f) == 21
    assert outp == pytest.approx(rc_side(f), rel=1e-6)
    assert outn_db == pytest.approx(20 * np.log10(np.abs(rc_side(f))), abs=1e-6)


def test_read_real_vectors_by_count(tmp_path):
    f = np.array([1.0, 2.0, 3.0])
    path = write_columns(tmp_path / "real.txt", f, 2 * f, f, -f)
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(scale) == [1.0, 2.0, 3.0]
    assert list(first) == [2.0, 4.0, 6.0]
    assert list(second) == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("columns, single_scale", [([2], False), ([1, 1], False), ([1, 1, 1], False),
                                                   ([2, 2], True), ([2, 3], False), ([], False)])
def test_read_wrong_layout(columns, single_scale):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "rc_pair_ac.txt", columns, single_scale)


@pytest.mark.parametrize("text", ["", "\n\n", " frequency v(a) \n", " 1.0 2.0\n 2.0\n",
                                  " 1.0 2.0\n 2.0 abc\n", " 1.0 2.0\n 2.0 nan\n", " 1.0 2.0 3.0\n"])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1)


def test_read_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "nothing.txt", 1)


def test_rms_of_flat_band():
    f = np.linspace(0, 1e6, 101)
    assert measure.rms_from_ac(f, np.full(101, 2.0)) == pytest.approx(2e3)


def test_rms_of_first_order_lowpass():
    pole = 100e3
    f = np.concatenate([[0.0], np.geomspace(1.0, 1e10, 200001)])
    magnitude = np.abs(1 / (1 + 1j * f / pole))
    assert measure.rms_from_ac(f, magnitude) == pytest.approx(math.sqrt(math.pi / 2 * pole), rel=1e-3)


@pytest.mark.parametrize("f, mag", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]),
                                    ([1.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, np.nan])])
def test_rms_rejects(f, mag):
    with pytest.raises(ValueError):
        measure.rms_from_ac(f, mag)


def test_spread_in_either_order():
    assert measure.spread_db([1.0, 2.0]) == pytest.approx(6.0206, abs=1e-4)
    assert measure.spread_db([2.0, 1.0]) == pytest.approx(6.0206, abs=1e-4)
    assert measure.spread_db([1.0, 3.0, 2.0]) == pytest.approx(9.5424, abs=1e-4)
    assert measure.spread_db([3.0, 2.0, 1.0]) == pytest.approx(9.5424, abs=1e-4)
    assert measure.spread_db([5.0]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0, 0.0], [1.0, -2.0], [1.0, np.inf]])
def test_spread_rejects(values):
    with pytest.raises(ValueError):
        measure.spread_db(values)


def test_differential_gain_from_two_vectors():
    f, gain = measure.differential_gain_db(CASES / "rc_pair_ac.txt")
    assert gain == pytest.approx(20 * np.log10(np.abs(2 * rc_side(f))), abs=1e-6)
    assert gain[0] == pytest.approx(0.0, abs=1e-3)

    _, half = measure.differential_gain_db(CASES / "rc_pair_ac.txt", amplitude=2.0)
    assert half == pytest.approx(gain - 20 * math.log10(2), abs=1e-9)


def test_differential_gain_from_one_vector(tmp_path):
    f = np.geomspace(1e4, 3e6, 40)
    response = target_response(f, 0.95)
    path = write_columns(tmp_path / "diff.txt", f, response.real, response.imag)
    _, gain = measure.differential_gain_db(path)
    assert gain == pytest.approx(target_db(f, 0.95), abs=1e-5)


def test_differential_gain_rejects_other_layouts():
    with pytest.raises(ValueError):
        measure.differential_gain_db(CASES / "rc_pair_ac_names.txt")


def test_scale_and_deviation():
    f = np.geomspace(10e3, 3e6, 60)
    gain = target_db(f, 0.93)
    gain[np.argmin(np.abs(f - 500e3))] += 0.4
    figures = measure.scale_and_deviation(f, gain)
    assert figures.scale == pytest.approx(0.93, rel=2e-3)
    assert figures.fscale_err_pct == pytest.approx(-7.0, abs=0.2)
    assert figures.deviation_db == pytest.approx(0.4, abs=0.05)

    # a gain error leaves the scale and shows in the deviation
    shifted = measure.scale_and_deviation(f, target_db(f, 1.04) - 0.3)
    assert shifted.scale == pytest.approx(1.04, rel=1e-4)
    assert shifted.gain_db == pytest.approx(-0.3, abs=1e-3)
    assert shifted.deviation_db == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("scale", [0.45, 2.6])
def test_scale_and_deviation_refuses_a_fit_at_the_edge(scale):
    # a filter outside the 0.5..2 search range can only fit at its edge, which is no figure
    f = np.geomspace(10e3, 3e6, 60)
    with pytest.raises(ValueError, match="edge"):
        measure.scale_and_deviation(f, target_db(f, scale))


def test_stopband_of_the_target():
    f = np.geomspace(20e3, 10e6, 400)
    assert measure.stopband_atten_db(f, target_db(f, 1.0), 1.0) == pytest.approx(53.78, abs=0.1)
    # the same shape at another scale gives the same figure, read at its own edge
    assert measure.stopband_atten_db(f, target_db(f, 1.3), 1.3) == pytest.approx(53.78, abs=0.1)


def test_stopband_takes_the_worst_point_wherever_it_is():
    f = np.geomspace(20e3, 10e6, 400)
    for where in (1.6e6, 4.5e6):
        gain = target_db(f, 1.0)
        gain[np.argmin(np.abs(f - where))] = -30.0
        assert measure.stopband_atten_db(f, gain, 1.0) == pytest.approx(30.0)
    # a point just outside the band does not count
    gain = target_db(f, 1.0)
    gain[np.argmin(np.abs(f - 6e6))] = -10.0
    assert measure.stopband_atten_db(f, gain, 1.0) == pytest.approx(53.78, abs=0.1)


@pytest.mark.parametrize("top", [4e6, 2e6])
def test_stopband_refuses_a_short_sweep(top):
    f = np.geomspace(20e3, top, 100)
    with pytest.raises(ValueError):
        measure.stopband_atten_db(f, target_db(f, 1.0), 1.0)


def test_stopband_refuses_garbled_readings():
    f = np.geomspace(20e3, 10e6, 100)
    gain = target_db(f, 1.0)
    gain[50] = np.nan
    with pytest.raises(ValueError):
        measure.stopband_atten_db(f, gain, 1.0)
    with pytest.raises(ValueError):
        measure.stopband_atten_db(f[::-1], target_db(f, 1.0)[::-1], 1.0)


def test_drift():
    assert measure.drift_pct(1.05, 1.0) == pytest.approx(5.0)
    assert measure.drift_pct(1.0, 1.05) == pytest.approx(-100 * 0.05 / 1.05)


def law_scales():
    return np.array([(92 + k) / (123 - k) for k in range(32)])


def test_trim_dac_figures():
    figures = measure.trim_dac_figures(law_scales())
    assert figures["span_down_pct"] == pytest.approx(100 * (1 - (92 / 123) / (108 / 107)))
    assert figures["span_up_pct"] == pytest.approx(100 * ((123 / 92) / (108 / 107) - 1))
    assert figures["step_max_pct"] == pytest.approx(1.9157, abs=1e-3)
    assert figures["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("early", [True, False])
def test_trim_dac_worst_step_in_either_place(early):
    scales = law_scales()
    k = 3 if early else 27
    scales[k] = scales[k - 1]
    figures = measure.trim_dac_figures(scales)
    assert figures["nonmonotonic_steps"] == 1
    expected = 100 * (scales[k + 1] / scales[k] - 1)
    assert figures["step_max_pct"] == pytest.approx(expected)


def test_trim_dac_rejects():
    with pytest.raises(ValueError):
        measure.trim_dac_figures(law_scales()[:31])


def test_readings_round_trip(tmp_path):
    path = tmp_path / "readings.csv"
    measure.write_readings(path, 16, [1e5, 2e5], [-0.1, -0.2])
    measure.write_readings(path, 12, [1e5, 3e5], [-0.3, -0.4], append=True)
    assert path.read_text().count("code,freq_hz,gain_db") == 1
    readings = read_readings(path)
    assert list(readings[16][1]) == [-0.1, -0.2]
    assert list(readings[12][0]) == [1e5, 3e5]


def test_cli(tmp_path, capsys):
    f = np.geomspace(10e3, 3e6, 60)
    response = target_response(f, 1.05) * 10 ** (0.2 / 20)
    path = write_columns(tmp_path / "ac.txt", f, response.real, response.imag)
    assert measure.main([str(path), "--reference-scale", "1.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["scale"]) == pytest.approx(1.05, rel=1e-4)
    assert float(printed["fscale_err_pct"]) == pytest.approx(5.0, abs=0.01)
    assert float(printed["deviation_db"]) == pytest.approx(0.2, abs=1e-3)
    assert float(printed["fscale_drift_pct"]) == pytest.approx(5.0, abs=0.01)

    assert measure.main([str(tmp_path / "missing.txt")]) == 2


# THD of a transient record

def _tone(amplitudes, f0=1e5, periods=6, points=6000, jitter=False):
    t = np.linspace(0, periods / f0, points)
    if jitter:
        t = np.sort(t + np.random.default_rng(3).uniform(0, 0.2 / f0 / points * periods, points))
    v = sum(a * np.sin(2 * np.pi * (k + 1) * f0 * t) for k, a in enumerate(amplitudes))
    return t, v


def test_thd_known_third_harmonic():
    # 1 % third harmonic is -40 dBc; a factor of 2 in amplitude would read -34 or -46
    t, v = _tone([0.1, 0.0, 0.001])
    assert measure.thd_dbc(t, v, 1e5, 4) == pytest.approx(-40.0, abs=0.05)


def test_thd_adds_harmonics_in_power():
    # 1 % second and 1 % third: 10 log10(2e-4) = -36.99 dBc
    t, v = _tone([0.1, 0.001, 0.001], jitter=True)
    assert measure.thd_dbc(t, v, 1e5, 4) == pytest.approx(-36.99, abs=0.1)


def test_thd_ignores_offset_and_early_transient():
    t, v = _tone([0.1, 0.0, 0.00316])
    v = v + 0.3 + np.where(t < 2e-5, 0.05, 0.0)
    assert measure.thd_dbc(t, v, 1e5, 4) == pytest.approx(-30.0, abs=0.1)


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "mismatch"])
def test_thd_refuses_bad_records(case):
    t, v = _tone([0.1, 0.0, 0.001])
    if case == "short":
        t, v = t[-100:], v[-100:]
    elif case == "nan":
        v[10] = np.nan
    elif case == "backwards":
        t = t[::-1]
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v, 1e5, 4)


# overload recovery: 100 kHz output lagging by 0.3 rad, so its lobe peaks fall 2.977 us, 7.977 us,
# ... after the drop at 40 us, with an excess that decays from the drop
F0 = 1e5
DROP = 40e-6
LAG = 0.3


def _overload(tau=None, offset=0.0, rated=0.1, bumps=()):
    t = np.arange(0, 100e-6, 10e-9)
    after = np.clip(t - DROP, 0, None)
    envelope = np.where(t < DROP, 2 * rated, rated)
    if tau is not None:
        envelope = envelope + np.where(t < DROP, 0.0, rated * np.exp(-after / tau))
    v = envelope * np.sin(2 * np.pi * F0 * t - LAG) + offset
    for where, size in bumps:
        v = v + size * np.exp(-(((t - where) / 0.5e-6) ** 2))
    return t, v


def test_recovery_of_a_known_decay():
    # 1 % is reached 15 us after the drop: peaks at 12.98 us (1.9 % over) and 17.98 us (0.4 %)
    t, v = _overload(tau=15e-6 / math.log(100))
    figures = measure.overload_recovery(t, v, F0, DROP)
    assert figures.recovery_s == pytest.approx(12.977e-6, abs=0.05e-6)
    assert figures.steady_peak == pytest.approx(0.1, rel=1e-4)
    assert figures.overload_peak == pytest.approx(0.2, rel=1e-3)

    # twice the time constant reads 27.98 us (1.4 % over), not 13 or 26
    t, v = _overload(tau=30e-6 / math.log(100))
    assert measure.overload_recovery(t, v, F0, DROP).recovery_s == pytest.approx(27.977e-6, abs=0.05e-6)


def test_recovery_at_once_and_with_an_offset():
    t, v = _overload()
    assert measure.overload_recovery(t, v, F0, DROP).recovery_s == 0.0

    # a 30 mV offset moves both steady peaks, not the recovery or the peak amplitude
    t, v = _overload(tau=15e-6 / math.log(100), offset=0.03)
    figures = measure.overload_recovery(t, v, F0, DROP)
    assert figures.recovery_s == pytest.approx(12.977e-6, abs=0.05e-6)
    assert figures.steady_peak == pytest.approx(0.1, rel=1e-4)
    assert figures.overload_peak == pytest.approx(0.23, rel=1e-3)


@pytest.mark.parametrize("lobe, sign", [(2.977e-6, 1.0), (22.977e-6, -1.0), (7.977e-6, -1.0),
                                        (27.977e-6, 1.0)])
def test_recovery_takes_a_lone_bad_lobe_of_either_sign(lobe, sign):
    # a 2 mV bump on one lobe's peak (2 % of it), growing it or shrinking it, early or late
    t, v = _overload(bumps=[(DROP + lobe, sign * 0.002)])
    assert measure.overload_recovery(t, v, F0, DROP).recovery_s == pytest.approx(lobe, abs=0.05e-6)


@pytest.mark.parametrize("early, late", [(0.005, 0.0015), (0.0015, 0.005)])
def test_recovery_takes_the_last_bad_lobe_not_the_worst(early, late):
    t, v = _overload(bumps=[(DROP + 2.977e-6, early), (DROP + 22.977e-6, late)])
    assert measure.overload_recovery(t, v, F0, DROP).recovery_s == pytest.approx(22.977e-6, abs=0.05e-6)


def test_recovery_ignores_a_small_bump():
    t, v = _overload(bumps=[(DROP + 22.977e-6, 0.0005)])
    assert measure.overload_recovery(t, v, F0, DROP).recovery_s == 0.0


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "mismatch", "late drop", "early drop",
                                  "unsettled", "silent"])
def test_recovery_refuses_bad_records(case):
    t, v = _overload()
    drop = DROP
    if case == "short":
        t, v = t[-1000:], v[-1000:]
    elif case == "nan":
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1]
    elif case == "mismatch":
        v = v[:-1]
    elif case == "late drop":
        drop = 85e-6
    elif case == "early drop":
        drop = -1e-6
    elif case == "unsettled":
        t, v = _overload(tau=40e-6)
    else:
        v = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.overload_recovery(t, v, F0, drop)


def test_tone_fit():
    t = np.arange(0, 40e-6, 10e-9)
    fit = measure.tone_fit(t, 0.07 * np.sin(2 * np.pi * F0 * t - LAG) - 0.01, F0, 2)
    assert fit.amplitude == pytest.approx(0.07, rel=1e-4)
    assert fit.phase == pytest.approx(-LAG, abs=1e-3)
    assert fit.offset == pytest.approx(-0.01, abs=1e-5)
