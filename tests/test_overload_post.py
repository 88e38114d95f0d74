import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from majlad.response import target_db

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("overload_post", ROOT / "benches" / "overload_post.py")
overload_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(overload_post)

F0 = 1e5
DROP = 40e-6
GAIN = 10 ** (target_db(np.array([F0]))[0] / 20)


def write_run(folder, drop=DROP, tau=15e-6 / math.log(100), gain=GAIN, other=None):
    """Both codes' files; other gives code 31 its own (tau, gain), else it repeats code 16."""
    write_code(folder, 16, drop, tau, gain)
    write_code(folder, 31, drop, *(other or (tau, gain)))


def write_code(folder, code, drop, tau, gain):
    # 1 % is reached 15 us after the drop, so the output's last peak off by more is 12.98 us after it
    t = np.arange(0, 100e-6, 10e-9)
    vin = np.where(t < drop, 0.2, 0.1) * np.sin(2 * np.pi * F0 * t)
    excess = np.where(t < DROP, 0.0, 0.1 * np.exp(-np.clip(t - DROP, 0, None) / tau))
    vout = gain * (np.where(t < DROP, 0.2, 0.1) + excess) * np.sin(2 * np.pi * F0 * t - 0.3) + 0.004
    table = np.column_stack([t, vin, t, vout])
    (folder / f"overload_{code}").write_text("".join(" ".join(f"{x: .10e}" for x in row) + "\n" for row in table))


def figures(capsys):
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {name: float(value) for name, value in printed.items()}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_figures_of_a_known_run(folder, capsys):
    write_run(folder)
    assert overload_post.main() == 0
    values = figures(capsys)
    assert values["recovery_us"] == pytest.approx(12.977, abs=0.05)
    assert values["overload_peak_mv"] == pytest.approx(1e3 * (0.2 * GAIN + 0.004), rel=1e-3)
    assert values["steady_peak_mv"] == pytest.approx(100 * GAIN, rel=1e-3)
    assert values["final_gain_err_db"] == pytest.approx(0.0, abs=0.01)


def test_a_latched_output_shows_in_the_gain(folder, capsys):
    write_run(folder, gain=GAIN / 2)
    assert overload_post.main() == 0
    assert figures(capsys)["final_gain_err_db"] == pytest.approx(-6.02, abs=0.01)


def test_missing_run(folder):
    assert overload_post.main() != 0


@pytest.mark.parametrize("text", ["", " 1.0 2.0 1.0\n", " 0.0 0.1 0.0 abc\n"])
def test_garbled_run(folder, text):
    write_run(folder)
    (folder / "overload_31").write_text(text)
    assert overload_post.main() != 0


def test_stimulus_other_than_the_deck(folder):
    write_run(folder, drop=50e-6)
    assert overload_post.main() != 0


def test_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert overload_post.main() != 0


def test_worst_of_the_two_codes_in_both_orders(folder, capsys):
    # code 31 recovers later and code 16 has the larger gain error, then the other way round
    slow_tau = 25e-6 / math.log(100)
    write_run(folder, gain=GAIN * 0.9, other=(slow_tau, GAIN))
    assert overload_post.main() == 0
    values = figures(capsys)
    assert values["recovery_us"] > 20
    assert values["final_gain_err_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)

    write_code(folder, 16, DROP, slow_tau, GAIN)
    write_code(folder, 31, DROP, 15e-6 / math.log(100), GAIN * 0.9)
    assert overload_post.main() == 0
    values = figures(capsys)
    assert values["recovery_us"] > 20
    assert values["final_gain_err_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
