import math

import numpy as np
import pytest

from majlad import measure
from majlad.model import (BLOCK_VECTORS, CELLS, NODE_CURRENT, ac_response, compile_model, cubic_from_hd3,
                          excess_delay, model_parameters, output_resistance, read_blocks, tone_response)
from majlad.synthesis import CD

GM_U = 2 * math.pi * 1e6 * CD
COEFFICIENTS = {"a1": 0.738372, "a2": 0.498242, "a3": 0.586009, "a4": 0.797383, "a5": 0.928678,
                "b": 0.543698, "c1": 1.31684, "c3": 0.349066, "c5": 0.0242966, "gl": 0.850146}
F_TEST = np.array([1e4, 1e6])


def ideal_params(**changes):
    params = {f"gm_{cell}": GM_U * k for cell, k in COEFFICIENTS.items()}
    params.update({f"c_x{i}": CD for i in range(1, 6)})
    params.update({f"g_x{i}": 0.0 for i in range(1, 6)})
    params.update(c_ys=0.0, g_ys=0.0, g_buf=0.85, k3=0.0, k3_wide=0.0, tau=0.0)
    params.update(changes)
    return params


def blocks(tau=0.0, capacitance=6.5e-12, conductance=50e-9, self_gm=None):
    """Vectors that cells and nodes with known values would give at F_TEST."""
    omega = 2 * math.pi * F_TEST
    lag = np.exp(-1j * omega * tau)
    vectors = {}
    for cell in CELLS:
        vectors[f"gm_{cell}"] = GM_U * COEFFICIENTS[cell] * lag
        vectors[f"go_{cell}"] = -np.full(2, 1 / (2 * 20e6 / COEFFICIENTS[cell]), dtype=complex)
    vectors["gm_unit"] = GM_U * lag
    for node in ("x1", "x2", "x3", "x4", "x5", "ys"):
        admittance = conductance + 1j * omega * capacitance
        if node == "x5":
            admittance = admittance + GM_U * COEFFICIENTS["a5"] * (1 - 1j * omega * tau)
        if node == "ys":
            admittance = admittance + GM_U * COEFFICIENTS["gl"] * (1 - 1j * omega * tau)
        vectors[f"v{node}"] = NODE_CURRENT / admittance
    vectors["vbuf"] = 0.85 * vectors["vys"]
    return vectors


def tanh_hd3_dbc_by_fft(k3, amplitude):
    """HD3 of v_lin tanh(A sin / v_lin), by an FFT of one period, for a check independent of the model's."""
    v_lin = 1 / math.sqrt(3 * k3)
    wave = v_lin * np.tanh(amplitude * np.sin(2 * np.pi * np.arange(1024) / 1024) / v_lin)
    spectrum = np.abs(np.fft.rfft(wave))
    return 20 * math.log10(spectrum[3] / spectrum[1])


def test_cubic_from_hd3_round_trip_through_the_tanh():
    for k3, amplitude in ((3.0, 0.12), (0.75, 0.12), (6.0, 0.12), (3.0, 0.24)):
        hd3 = tanh_hd3_dbc_by_fft(k3, amplitude)
        assert cubic_from_hd3(hd3, amplitude) == pytest.approx(k3, rel=1e-6)


def test_cubic_from_hd3_small_swings_follow_the_cubic():
    # i = v - k3 v^3 at a small peak: HD3 = k3 A^2/4 / (1 - 3 k3 A^2/4), the tanh's fifth term negligible
    k3 = 3.0
    amplitude = 0.01
    third = k3 * amplitude**2 / 4
    hd3 = 20 * math.log10(third / (1 - 3 * third))
    assert cubic_from_hd3(hd3, amplitude) == pytest.approx(k3, rel=1e-3)


def test_cubic_from_hd3_rejects_impossible():
    with pytest.raises(ValueError):
        cubic_from_hd3(-3.0, 0.12)
    with pytest.raises(ValueError):
        cubic_from_hd3(-40.0, 0.0)


def test_excess_delay_known_and_sign():
    tau = 1e-9
    lagging = GM_U * np.exp(-1j * 2 * math.pi * F_TEST * tau)
    assert excess_delay(lagging, F_TEST) == pytest.approx(tau, rel=1e-4)
    # a lead is no delay
    assert excess_delay(np.conj(lagging), F_TEST) == 0.0


def test_parameters_from_known_blocks():
    params = model_parameters(F_TEST, blocks(tau=1e-9, capacitance=6.6e-12, conductance=40e-9), 3.1, 0.8)
    assert params["gm_a2"] == pytest.approx(GM_U * 0.498242, rel=1e-9)
    assert params["tau"] == pytest.approx(1e-9, rel=1e-4)
    for node in ("x1", "x3", "x5", "ys"):
        assert params[f"c_{node}"] == pytest.approx(6.6e-12, rel=1e-3)
        assert params[f"g_{node}"] == pytest.approx(40e-9, rel=1e-2)
    assert params["g_buf"] == pytest.approx(0.85)
    assert params["k3"] == 3.1
    assert params["k3_wide"] == 0.8


def test_parameters_reject_a_dead_node():
    vectors = blocks()
    vectors["vx3"] = np.zeros(2, dtype=complex)
    with pytest.raises(ValueError, match="x3"):
        model_parameters(F_TEST, vectors, 0.0, 0.0)


def test_output_resistance_per_side():
    resistance = output_resistance(blocks())
    assert resistance["a1"] == pytest.approx(20e6 / 0.738372)
    assert resistance["c1"] < resistance["a1"] < resistance["c3"]


def test_read_blocks_round_trip(tmp_path):
    vectors = blocks()
    rows = []
    for index, frequency in enumerate([1e4, 1e5, 1e6]):
        fields = []
        for name in BLOCK_VECTORS:
            value = vectors[name][min(index, 1)]
            fields += [frequency, value.real, value.imag]
        rows.append(" ".join(f"{field:.10e}" for field in fields))
    path = tmp_path / "model_cells.txt"
    path.write_text("\n".join(rows) + "\n")
    f_hz, read = read_blocks(path)
    assert list(f_hz) == [1e4, 1e6]
    assert read["gm_a1"][1] == pytest.approx(vectors["gm_a1"][1])


def test_read_blocks_garbled_and_missing(tmp_path):
    path = tmp_path / "model_cells.txt"
    path.write_text("1e4 2e-5 nonsense\n")
    with pytest.raises(ValueError):
        read_blocks(path)
    with pytest.raises((ValueError, OSError)):
        read_blocks(tmp_path / "absent.txt")


def run_model(tmp_path, params):
    compile_model(tmp_path)
    return measure.scale_and_deviation(*ac_response(tmp_path, "ac", params))


def test_model_with_ideal_parameters_is_the_target(tmp_path):
    figures = run_model(tmp_path, ideal_params())
    assert figures.scale == pytest.approx(1.0, abs=2e-4)
    assert figures.deviation_db < 0.02
    assert figures.gain_db == pytest.approx(0.0, abs=0.01)


def test_model_scale_follows_capacitance(tmp_path):
    # every node at 1.25 times its capacitance moves the edge to 0.8
    larger = {f"c_x{i}": 1.25 * CD for i in range(1, 6)}
    assert run_model(tmp_path, ideal_params(**larger)).scale == pytest.approx(0.8, abs=1e-3)


def test_model_hd3_follows_the_square_of_the_swing(tmp_path):
    # a cubic term gives HD3 in proportion to the square of the swing: 12 dB less at half the amplitude
    compile_model(tmp_path)
    levels = []
    for peak in (0.2, 0.1):
        time_s, output = tone_response(tmp_path, "tone", ideal_params(k3=3.0, k3_wide=3.0), [(1e5, peak)],
                                        200e-6)
        levels.append(measure.harmonic_dbc(time_s, output, 1e5, 4, 3))
    assert levels[0] - levels[1] == pytest.approx(12.0, abs=0.5)

    time_s, output = tone_response(tmp_path, "linear", ideal_params(), [(1e5, 0.2)], 200e-6)
    assert measure.harmonic_dbc(time_s, output, 1e5, 4, 3) < -90


def test_b_and_gl_take_the_wide_cubic(tmp_path):
    # With k3_wide alone only b and gL bend. At 0.1 V peak b compresses by about k3 A^2/4 = 0.75 % and gL,
    # which sees about 0.1/0.85 V, expands by about 1.04 %, so the two nearly cancel. This model reads
    # -49.8 dBc; the same model with the wide cubic on gL alone read -39.5 dBc, and on b alone -43.4 dBc.
    compile_model(tmp_path)
    time_s, output = tone_response(tmp_path, "wide", ideal_params(k3_wide=3.0), [(1e5, 0.1)], 200e-6)
    assert measure.harmonic_dbc(time_s, output, 1e5, 4, 3) == pytest.approx(-49.8, abs=1.0)
