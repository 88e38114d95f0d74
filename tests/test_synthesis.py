import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from majlad import synthesis

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return synthesis.synthesise()


def test_couplings_and_input_weight(design):
    alpha = synthesis.couplings(synthesis.LADDER_R)
    assert np.round(alpha, 4) == pytest.approx([0.7384, 0.4982, 0.5860, 0.7974, 0.9287], abs=1e-9)
    assert design.b == pytest.approx([0, 0, 0, 0, 0.5437], abs=5e-5)


def test_state_equations(design):
    A = design.A
    a = synthesis.couplings(synthesis.LADDER_R)
    for i in range(4):
        assert A[i, i + 1] == a[i]
        assert A[i + 1, i] == -a[i]
    assert A[4, 4] == -a[4]
    assert np.count_nonzero(A) == 9


def test_transfer_function_to_four_digits(design):
    for value, reference in zip(design.numerator, synthesis.TARGET_NUMERATOR):
        assert synthesis.same_to_digits(value, reference)
    for value, reference in zip(design.denominator, synthesis.TARGET_DENOMINATOR):
        assert synthesis.same_to_digits(value, reference)

    # the denominator again by a second route
    assert np.poly(design.A) == pytest.approx(design.denominator, rel=1e-9)


def test_four_digit_comparison():
    assert synthesis.same_to_digits(1.77267, 1.7726)
    assert not synthesis.same_to_digits(1.7736, 1.7726)
    assert synthesis.same_to_digits(0.173870, 0.1739)
    assert not synthesis.same_to_digits(0.17380, 0.1739)
    assert not synthesis.same_to_digits(2 * 0.1739, 0.1739)


def test_output_vector_against_published(design):
    assert design.c[1] == 0 and design.c[3] == 0
    assert design.c == pytest.approx(synthesis.PUBLISHED_C, rel=1e-3)
    assert design.dc_gain == pytest.approx(1.0, abs=1e-3)


def test_gramian_is_identity(design):
    assert np.abs(design.K - np.eye(5)).max() < 1e-3

    # a wrong input weight must show
    K = synthesis.gramian(design.A, design.b * math.sqrt(2))
    assert np.abs(K - np.eye(5)).max() > 0.5


def test_summer_load_gives_unity_gain(design):
    k_gl = design.sizes["gl"]
    assert k_gl > 0
    assert design.g_buf / k_gl * design.dc_gain == pytest.approx(1.0, rel=1e-12)
    assert synthesis.summer_load(design.A, design.b, design.c, 0.7) == pytest.approx(0.7 * design.dc_gain)


def test_gm_table(design):
    assert design.gm_unit == pytest.approx(40.84e-6, abs=0.01e-6)
    gm_us = {name: size * design.gm_unit * 1e6 for name, size in design.sizes.items()}
    expected = {"a1": 30.2, "a2": 20.3, "a3": 23.9, "a4": 32.6, "a5": 37.9, "b": 22.2}
    for name, value in expected.items():
        assert gm_us[name] == pytest.approx(value, abs=0.06)
    assert gm_us["gl"] == pytest.approx(0.85 * 40.84, rel=1e-3)


def test_mim_side(design):
    # x1's floating halves 3.125 pF: sqrt(3.125e-12 / 2e-15) - 0.15 = 39.378 um
    assert design.mim_sides["x1"] == pytest.approx(39.38, abs=1e-9)
    built = synthesis.mim_capacitance(design.mim_sides["x1"], design.mim_sides["x1"])
    assert built == pytest.approx(3.125e-12, rel=1e-4)
    for neighbour in (design.mim_sides["x1"] - 0.01, design.mim_sides["x1"] + 0.01):
        assert abs(synthesis.mim_capacitance(neighbour, neighbour) - 3.125e-12) > abs(built - 3.125e-12)


def test_grounded_mim_sides(design):
    # 0.5 pF to VSS per side on x1: sqrt(0.5e-12 / 2e-15) - 0.15 = 15.661 um, x5 1.5 pF: 27.236 um
    assert design.mim_grounded_sides["x1"] == pytest.approx(15.66, abs=1e-9)
    assert design.mim_grounded_sides["x5"] == pytest.approx(27.24, abs=1e-9)
    assert set(design.mim_grounded_sides) == {"x1", "x2", "x3", "x4", "x5", "ys"}
    assert set(design.mim_sides) == {"x1", "x2", "x3", "x4", "x5"}
    # every ladder node keeps Cd = 6.5 pF, and more to VSS means a smaller floating half
    for node, half in design.mim_sides.items():
        floating = 2 * synthesis.mim_capacitance(half, half)
        grounded = synthesis.mim_capacitance(design.mim_grounded_sides[node], design.mim_grounded_sides[node])
        assert floating + grounded / 2 == pytest.approx(6.5e-12, rel=1e-3)
    assert design.mim_sides["x5"] < design.mim_sides["x4"] < design.mim_sides["x2"] < design.mim_sides["x1"]


def test_noise_integration_against_gramian(design):
    """Over all frequencies the ladder noise follows from the observability Gramian."""
    A, b, c, k_gl = design.A, design.b, design.c, design.sizes["gl"]
    estimate = synthesis.output_noise(A, b, c, k_gl, band=(1e-3, 1e11), points=200001)

    observability = scipy.linalg.solve_continuous_lyapunov(A.T, -np.outer(c, c))
    node_cells = np.abs(A).sum(axis=1) + np.abs(b)
    density = 4 * 1.380649e-23 * synthesis.T_TYPICAL * synthesis.NOISE_FACTOR / (synthesis.W0 * synthesis.CD)
    expected = (synthesis.G_BUF / k_gl) * math.sqrt(
        density * synthesis.F_EDGE * math.pi * (node_cells @ np.diag(observability)))
    assert estimate.ladder == pytest.approx(expected, rel=1e-3)


def test_noise_estimates(design):
    typical, typical_low, hot, hot_low = design.noise
    assert typical.temperature == synthesis.T_TYPICAL and typical.cd == synthesis.CD
    assert hot_low.temperature == synthesis.T_HOT and hot_low.cd == pytest.approx(0.89 * synthesis.CD)
    assert 280e-6 < typical.total < 315e-6
    assert 345e-6 < hot_low.total < 380e-6
    assert typical.total < typical_low.total < hot_low.total
    assert typical.total < hot.total < hot_low.total

    # the ladder goes as kT/Cd
    scale = math.sqrt(synthesis.T_HOT / synthesis.T_TYPICAL / 0.89)
    assert hot_low.ladder == pytest.approx(typical.ladder * scale, rel=1e-6)


def test_committed_coefficients_are_current(design):
    committed = (ROOT / "spice" / "coefficients.spice").read_text()
    assert committed == synthesis.spice_text(design)


def test_coefficients_file_names(design):
    text = synthesis.spice_text(design)
    names = [line.split()[1].split("=")[0] for line in text.splitlines() if line.startswith(".param")]
    assert names == ["k_a1", "k_a2", "k_a3", "k_a4", "k_a5", "k_b", "k_c1", "k_c3", "k_c5", "k_gl",
                     "g_buf", "mim_x1", "mim_x2", "mim_x3", "mim_x4", "mim_x5",
                     "mimg_x1", "mimg_x2", "mimg_x3", "mimg_x4", "mimg_x5", "mimg_ys", "gm_u"]
    assert text.splitlines()[0].startswith("*") and "generated" in text.splitlines()[0]


def test_report_runs():
    result = subprocess.run([sys.executable, "-m", "majlad.synthesis"], cwd=ROOT, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert "checks: T(s) to 4 digits" in result.stdout
    assert "  x1     39.38  3.1252           15.66  0.4999    6.5004" in result.stdout
