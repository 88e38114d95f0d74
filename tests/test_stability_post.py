import importlib.util
from pathlib import Path

import numpy as np
import pytest

from majlad import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stability_post", ROOT / "benches" / "stability_post.py")
stability_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability_post)

F = np.logspace(-1, 9, 201)
S = 2j * np.pi * F


def two_pole(gain=1000, p1=1e4, p2=3e7):
    return gain / ((1 + S / (2 * np.pi * p1)) * (1 + S / (2 * np.pi * p2)))


def injections(t, ratio):
    """Tv and Ti of a loop T = A Zl/(Zl + Zo) split at a port where Zo/Zl = ratio."""
    a = t * (1 + ratio)
    return a + ratio, (1 + a) / ratio


def test_double_injection_recovers_the_loaded_loop():
    t = two_pole()
    for ratio in (1e-3, 0.3, 4.0):
        tv, ti = injections(t, ratio)
        assert measure.double_injection(tv, ti) == pytest.approx(t, rel=1e-9)


def test_voltage_injection_alone_reads_high_when_the_load_is_heavy():
    tv, _ = injections(two_pole(), 0.5)
    assert np.abs(tv[0]) == pytest.approx(1.5 * 1000 + 0.5, rel=1e-6)


def test_two_pole_margin():
    result = measure.loop_margins(F, two_pole())
    # |T| = 1 near 9.53 MHz, where the poles give 89.94 + 17.6 deg of lag
    assert result.lf_gain_db == pytest.approx(60, abs=1e-6)
    assert result.lf_phase_deg == pytest.approx(0, abs=0.01)
    assert len(result.crossings) == 1
    assert result.crossings[0][0] == pytest.approx(9.53e6, rel=0.01)
    assert result.margin_deg == pytest.approx(72.4, abs=0.2)
    assert measure.loop_margins(F, 2 * two_pole()).margin_deg < 62


def test_wrong_sign_shows_in_the_low_frequency_phase():
    result = measure.loop_margins(F, -two_pole())
    assert abs(result.lf_phase_deg) == pytest.approx(180, abs=0.01)


def notched(late_pole=None):
    """An integrator crossing at 20 MHz with a notch at 1 MHz that dips under 0 dB, so three crossings;
    a late pole makes the last crossing the worst."""
    w0 = 2 * np.pi * 1e6
    notch = (S**2 + w0 / 30 * S + w0**2) / (S**2 + w0 * S + w0**2)
    t = 2 * np.pi * 2e7 / S * notch
    if late_pole:
        t = t / (1 + S / (2 * np.pi * late_pole)) ** 2
    return t


def test_worst_of_every_crossing_in_both_orders():
    first_worst = measure.loop_margins(F, notched())
    last_worst = measure.loop_margins(F, notched(late_pole=1.5e7))
    for result in (first_worst, last_worst):
        assert len(result.crossings) == 3
        assert result.margin_deg == min(margin for _, margin in result.crossings)
    assert first_worst.margin_deg == first_worst.crossings[0][1]
    assert last_worst.margin_deg == last_worst.crossings[-1][1]
    # the last crossing of the plain notch: an integrator's 90 deg less the notch's lead there
    f_last = first_worst.crossings[-1][0]
    w0, w = 2 * np.pi * 1e6, 2j * np.pi * f_last
    lead = np.degrees(np.angle((w**2 + w0 / 30 * w + w0**2) / (w**2 + w0 * w + w0**2)))
    assert first_worst.crossings[-1][1] == pytest.approx(90 + lead, abs=0.3)


def test_no_crossing_is_an_error():
    with pytest.raises(ValueError, match="does not cross 0 dB"):
        measure.loop_margins(F, 0.5 / (1 + S / (2 * np.pi * 1e4)))


def test_garbled_loop_gain_is_an_error():
    t = two_pole()
    t[5] = np.nan
    with pytest.raises(ValueError):
        measure.loop_margins(F, t)
    with pytest.raises(ValueError):
        measure.loop_margins(F[:-1], two_pole())
    with pytest.raises(ValueError):
        measure.double_injection(np.ones(3), np.ones(4))


def write_loop(folder, code, loop, t, ratio=0.2):
    """The deck's two files for one loop, from a loop gain and a port impedance ratio."""
    tv, ti = injections(t, ratio)
    lg = np.full(len(F), 0.25 + 0.1j)
    fb = -tv * lg
    into_amplifier = ti / (1 + ti)
    rows_v = np.column_stack([F, fb.real, fb.imag, lg.real, lg.imag])
    rows_i = np.column_stack([F, into_amplifier.real, into_amplifier.imag])
    for suffix, rows in (("v", rows_v), ("i", rows_i)):
        (folder / f"loop_{code}_{loop}_{suffix}").write_text(
            "".join(" ".join(f"{x: .12e}" for x in row) + "\n" for row in rows))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_all(folder, worst_loop=None, worst_code=None, sign_loop=None):
    for code in stability_post.CODES:
        for loop in stability_post.LOOPS:
            t = two_pole()
            if (loop, code) == (worst_loop, worst_code):
                t = 3 * t
            if loop == sign_loop and code == 16:
                t = -t
            write_loop(folder, code, loop, t)


def figures(capsys):
    out = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}


def test_post_picks_the_worst_cmfb_and_servo_loops(folder, capsys):
    write_all(folder, worst_loop=6, worst_code=31)
    assert stability_post.main() == 0
    values = figures(capsys)
    assert values["servo_pm_deg"] == pytest.approx(72.4, abs=0.2)
    assert values["cmfb_pm_deg"] == pytest.approx(measure.loop_margins(F, 3 * two_pole()).margin_deg, abs=1e-3)
    assert values["wrong_sign_loops"] == 0

    write_all(folder, worst_loop=8, worst_code=0)
    assert stability_post.main() == 0
    values = figures(capsys)
    assert values["cmfb_pm_deg"] == pytest.approx(72.4, abs=0.2)
    assert values["servo_pm_deg"] < 60


def test_post_counts_a_wrong_sign(folder, capsys):
    write_all(folder, sign_loop=7)
    assert stability_post.main() == 0
    assert figures(capsys)["wrong_sign_loops"] == 1


def test_post_fails_on_a_missing_file(folder, capsys):
    write_all(folder)
    (folder / "loop_31_8_i").unlink()
    assert stability_post.main() == 1


def test_post_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability_post.main() == 2
