import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from majlad import measure

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cmstep_post", ROOT / "benches" / "cmstep_post.py")
cmstep_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmstep_post)

T = np.arange(0, 50e-6, 2e-9)
ONSETS = [2e-6, 6e-6, 10e-6, 14e-6, 18e-6, 22e-6, 26e-6, 38e-6]


def second_order(t, start, change, zeta, f_n=5e6):
    """Step response of a second-order loop, zero before start."""
    x = np.clip(t - start, 0, None)
    w = 2 * math.pi * f_n
    wd = w * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * w * x) * (np.cos(wd * x) + zeta * w / wd * np.sin(wd * x))
    return change * np.where(t > start, response, 0.0)


def peak_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def test_known_overshoot_both_directions():
    for change in (-0.036, 0.047):
        for zeta in (0.3, 0.6):
            v = 0.9 + second_order(T, 2e-6, change, zeta)
            step = measure.step_overshoot(T, v, 2e-6, 6e-6)
            assert step.change == pytest.approx(change, rel=1e-3)
            assert step.overshoot_pct == pytest.approx(peak_overshoot_pct(zeta), abs=0.3)


def test_overdamped_step_has_no_overshoot():
    v = 0.9 - 0.01 * (1 - np.exp(-np.clip(T - 2e-6, 0, None) / 50e-9))
    assert measure.step_overshoot(T, v, 2e-6, 6e-6).overshoot_pct == pytest.approx(0, abs=1e-6)


def test_unsettled_or_missing_step_is_an_error():
    creeping = 0.9 + 0.01 * np.clip(T - 2e-6, 0, None) / 4e-6
    with pytest.raises(ValueError, match="not settled"):
        measure.step_overshoot(T, creeping, 2e-6, 6e-6)
    with pytest.raises(ValueError, match="no step"):
        measure.step_overshoot(T, np.full(len(T), 0.9), 2e-6, 6e-6)
    with pytest.raises(ValueError):
        measure.step_overshoot(T, np.full(len(T), np.nan), 2e-6, 6e-6)
    with pytest.raises(ValueError):
        measure.step_overshoot(T, np.full(len(T), 0.9), 40e-6, 60e-6)


def test_onsets():
    current = np.where(T > 6e-6, 0.5e-6, 0.0)
    assert measure.step_onsets(T, current, 0.25e-6) == [pytest.approx(6e-6, abs=3e-9)]


def write_run(folder, code, zetas):
    """The deck's two files: each loop's response a second-order step at its onset, then the currents."""
    write_file(folder / f"cmstep_{code}", cmstep_post.RESPONSES, range(1, 8), ONSETS[:7], zetas)
    write_file(folder / f"cmstep_servo_{code}", cmstep_post.SERVO_RESPONSES, [8], [2e-6], zetas)


def write_file(path, names, loops, onsets, zetas):
    responses = [np.full(len(T), 0.9) for _ in names]
    index = {name: i for i, name in enumerate(names)}
    for loop, onset in zip(loops, onsets):
        name = cmstep_post.JUDGED[loop]
        responses[index[name]] = responses[index[name]] + second_order(T, onset, -0.02, zetas[loop])
        if loop in cmstep_post.COUPLED:
            # the other loop of the pair: a bump pulled back to a third of its peak, not judged
            other = index[cmstep_post.COUPLED[loop]]
            x = np.clip(T - onset, 0, None)
            responses[other] = responses[other] + np.where(T > onset, 0.01 * (1 - np.exp(-x / 20e-9))
                                                           * (1 + 2 * np.exp(-x / 300e-9)), 0.0)
    currents = [np.where(T > onset, 0.5e-6, 0.0) for onset in onsets]
    table = np.column_stack([T] + responses + currents)
    path.write_text("".join(" ".join(f"{x: .10e}" for x in row) + "\n" for row in table))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run_figures(capsys):
    out = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in out if " = " in line)}


def test_post_takes_the_worst_step_in_both_orders(folder, capsys):
    for worst_loop in (2, 7):
        for code in cmstep_post.CODES:
            zetas = {loop: 0.8 for loop in range(1, 9)}
            if code == 16:
                zetas[worst_loop] = 0.4
            write_run(folder, code, zetas)
        assert cmstep_post.main() == 0
        assert run_figures(capsys)["overshoot_max_pct"] == pytest.approx(peak_overshoot_pct(0.4), abs=0.3)


def test_servo_step_is_its_own_figure(folder, capsys):
    for code in cmstep_post.CODES:
        zetas = {loop: 0.8 for loop in range(1, 9)}
        zetas[8] = 0.4 if code == 0 else 0.7
        write_run(folder, code, zetas)
    assert cmstep_post.main() == 0
    values = run_figures(capsys)
    assert values["servo_overshoot_pct"] == pytest.approx(peak_overshoot_pct(0.4), abs=0.3)
    assert values["overshoot_max_pct"] == pytest.approx(peak_overshoot_pct(0.8), abs=0.3)


def test_post_fails_on_a_missing_step(folder, capsys):
    zetas = {loop: 0.8 for loop in range(1, 9)}
    for code in cmstep_post.CODES:
        write_run(folder, code, zetas)
    table = np.loadtxt(folder / "cmstep_servo_31")
    table[:, -1] = 0
    np.savetxt(folder / "cmstep_servo_31", table)
    assert cmstep_post.main() == 1


def test_a_still_coupled_loop_is_printed_but_a_still_judged_loop_fails(folder, capsys):
    zetas = {loop: 0.8 for loop in range(1, 9)}
    for code in cmstep_post.CODES:
        write_run(folder, code, zetas)
    names = list(cmstep_post.SERVO_RESPONSES)
    table = np.loadtxt(folder / "cmstep_servo_31")
    table[:, 1 + names.index("replica")] = 0.9   # the servo's step leaves the replica where it was
    np.savetxt(folder / "cmstep_servo_31", table)
    assert cmstep_post.main() == 0
    assert "code 31 loop 8: replica with it gives no figure: no step" in capsys.readouterr().out
    table[:, 1 + names.index("vtune")] = 0.9     # and the judged response too
    np.savetxt(folder / "cmstep_servo_31", table)
    assert cmstep_post.main() == 1


def test_post_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmstep_post.main() == 2
