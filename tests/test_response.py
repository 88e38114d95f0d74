import numpy as np
import pytest

from majlad.response import (SCALE_GRID_POINTS, above_floor, deviation_db, fit_scale, scale_error_pct,
                             scale_grid, target_db, target_response)

TESTER_F = np.array([100e3, 200e3, 400e3, 600e3, 800e3, 900e3, 1.0e6, 1.1e6, 1.2e6, 1.3e6])


def test_target_known_points():
    assert target_response(0.0) == pytest.approx(1.0, abs=2e-4)
    assert target_db(1e6) == pytest.approx(-0.993, abs=0.01)
    assert target_db(2e6) < -40


def test_target_scale_moves_frequency():
    f = np.geomspace(1e4, 3e6, 50)
    assert target_response(1.1 * f, 1.1) == pytest.approx(target_response(f))
    assert target_db(1.2e6, 1.3) > -1.0 > target_db(1.2e6, 1.0)


def test_fit_scale_with_noise():
    rng = np.random.default_rng(20240)
    f = np.geomspace(50e3, 1.4e6, 30)
    gain = target_db(f, 1.07) + rng.normal(0, 0.1, len(f))
    fit = fit_scale(f, gain)
    assert fit.scale == pytest.approx(1.07, rel=3e-3)
    assert fit.gain_db == 0.0
    assert fit.rms_residual_db < 0.2
    assert fit.max_residual_db >= fit.rms_residual_db


@pytest.mark.parametrize("scale", [0.55, 0.75, 0.9, 1.25, 1.8])
def test_fit_scale_across_range(scale):
    fit = fit_scale(TESTER_F * scale, target_db(TESTER_F * scale, scale))
    assert fit.scale == pytest.approx(scale, rel=1e-4)
    assert fit.max_residual_db < 1e-3


@pytest.mark.parametrize("index, inside", [(0, False), (1, False), (2, True), (SCALE_GRID_POINTS - 3, True),
                                           (SCALE_GRID_POINTS - 2, False), (SCALE_GRID_POINTS - 1, False)])
def test_fit_scale_inside_range(index, inside):
    scale = scale_grid()[index]
    f = np.geomspace(50e3, 3e6, 80)
    fit = fit_scale(*above_floor(f, target_db(f, scale)))
    assert fit.scale == pytest.approx(scale, rel=1e-5)
    assert fit.inside_range is inside


def test_fit_scale_with_gain():
    gain = target_db(TESTER_F, 0.93) + 0.5
    fit = fit_scale(TESTER_F, gain, fit_gain=True)
    assert fit.scale == pytest.approx(0.93, rel=1e-4)
    assert fit.gain_db == pytest.approx(0.5, abs=1e-3)

    fit = fit_scale(TESTER_F, gain - 1.0, fit_gain=True)
    assert fit.gain_db == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("case", ["short", "nan", "inf", "zero", "negative", "duplicate", "lengths"])
def test_fit_scale_rejects(case):
    f = TESTER_F.copy()
    gain = target_db(f)
    if case == "short":
        f, gain = f[:4], gain[:4]
    elif case == "nan":
        gain[3] = np.nan
    elif case == "inf":
        f[2] = np.inf
    elif case == "zero":
        f[0] = 0.0
    elif case == "negative":
        f[0] = -100e3
    elif case == "duplicate":
        f[5] = f[4]
    elif case == "lengths":
        gain = gain[:-1]
    with pytest.raises(ValueError):
        fit_scale(f, gain)


def test_deviation_picks_the_worst_in_either_order():
    f = np.array([5e3, 10e3, 200e3, 800e3, 1.0e6, 1.5e6])
    gain = target_db(f)
    first = gain.copy()
    first[[2, 3]] += [0.3, -0.7]
    second = gain.copy()
    second[[2, 3]] += [-0.7, 0.3]
    assert deviation_db(f, first, 1.0) == pytest.approx(0.7, abs=1e-9)
    assert deviation_db(f, second, 1.0) == pytest.approx(0.7, abs=1e-9)


def test_deviation_band():
    f = np.array([5e3, 10e3, 200e3, 1.0e6, 1.5e6])
    gain = target_db(f)
    gain[0] += 3.0
    gain[1] += 0.2
    gain[3] -= 0.4
    gain[4] += 5.0

    # below 10 kHz and above 1 MHz are left out at scale 1
    assert deviation_db(f, gain, 1.0) == pytest.approx(0.4, abs=1e-9)

    # the fitted edge at 1.6 MHz takes in 1.5 MHz
    gain_wide = target_db(f, 1.6)
    gain_wide[4] += 5.0
    assert deviation_db(f, gain_wide, 1.6) == pytest.approx(5.0, abs=1e-9)

    with pytest.raises(ValueError):
        deviation_db([1e3, 2e6], [0.0, -50.0], 1.0)


def test_scale_error_and_floor():
    assert scale_error_pct(1.07) == pytest.approx(7.0)
    assert scale_error_pct(0.9) == pytest.approx(-10.0)

    f, gain = above_floor([1e5, 1e6, 2e6, 3e6], [0.0, -1.0, -30.0, -55.0])
    assert list(f) == [1e5, 1e6, 2e6]
    assert list(gain) == [0.0, -1.0, -30.0]
