import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from majlad import trim
from majlad.response import target_db
from majlad.trim import (DAC_MISFIT_PCT, EXIT_BROKEN, FIT_MARGIN_PCT, MAX_RMS_RESIDUAL_DB, READING_MARGIN_PCT,
                         ReadingsError, check_law, choose_code, dac_law, fit_code, law_misfit_pct, misfit_bound_pct,
                         prediction_margin_pct, read_readings)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TESTER_F = [100e3, 200e3, 400e3, 600e3, 800e3, 900e3, 1.0e6, 1.1e6, 1.2e6, 1.3e6, 1.6e6, 2.0e6]
HEADER = "code,freq_hz,gain_db\n"


def reading_lines(code, scale, noise_db=0.05, seed=7, gain_db=0.0):
    rng = np.random.default_rng(seed)
    gains = target_db(TESTER_F, scale) + gain_db + rng.normal(0, noise_db, len(TESTER_F))
    return [f"{code},{f:.0f},{g:.3f}\n" for f, g in zip(TESTER_F, gains)]


def part_scale(code, scale_at_16):
    """Scale of a part that follows the DAC law, given its scale at code 16."""
    return scale_at_16 * dac_law(code) / dac_law(16)


def wobbled_lines(code, scale, wobble_db):
    """Readings of T(s) with +-wobble_db on alternate points, which leaves wobble_db rms."""
    f = np.geomspace(100e3, 1.6e6, 40)
    gains = target_db(f, scale) + wobble_db * (-1) ** np.arange(len(f))
    return [f"{code},{f:.0f},{g:.4f}\n" for f, g in zip(f, gains)]


def run_command(tmp_path, arguments, stale=True):
    out = tmp_path / "code.txt"
    if stale:
        out.write_text("16\n")
    command = [sys.executable, "-m", "majlad.trim", *arguments, "--out", str(out)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True,
                            check=False)
    return result, out


def run_trim(tmp_path, readings, confirm=None, stale=True):
    readings_path = tmp_path / "readings.csv"
    if readings is not None:
        readings_path.write_text(readings)
    arguments = [str(readings_path)]
    if confirm is not None:
        confirm_path = tmp_path / "confirm.csv"
        confirm_path.write_text(confirm)
        arguments += ["--confirm", str(confirm_path)]
    return run_command(tmp_path, arguments, stale)


def test_dac_law():
    assert dac_law(0) == pytest.approx(92 / 123)
    assert dac_law(16) == pytest.approx(108 / 107)
    assert dac_law(31) == pytest.approx(123 / 92)
    steps = [dac_law(k + 1) / dac_law(k) - 1 for k in range(31)]
    assert min(steps) == pytest.approx(0.01878, abs=1e-5)
    assert max(steps) == pytest.approx(0.01916, abs=1e-5)


def test_code_for_fast_part():
    # scale 1.10 at code 16 needs law(k) = law(16)/1.10 = 0.9176, so k = 10.88:
    # code 11 gives 1.10 x (103/112)/(108/107) = 1.0022 and code 10 gives 0.9837.
    # A law with the wrong sign would pick 21.
    code, predicted, misfit = choose_code({16: 1.10})
    assert code == 11
    assert predicted == pytest.approx(1.10 * (103 / 112) / (108 / 107))
    assert misfit == 0.0


def test_code_for_slow_part():
    # scale 0.90 at code 16 needs law(k) = law(16)/0.90 = 1.1215, so k = 21.66:
    # code 22 gives 0.90 x (114/101)/(108/107) = 1.0064 and code 21 gives 0.9878.
    # A law with the wrong sign would pick 10.
    code, predicted, _ = choose_code({16: 0.90})
    assert code == 22
    assert predicted == pytest.approx(0.90 * (114 / 101) / (108 / 107))


def test_code_falls_as_scale_rises():
    codes = [choose_code({16: scale})[0] for scale in np.geomspace(0.8, 1.25, 40)]
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))
    assert codes[0] > 16 > codes[-1]


def test_several_codes_share_one_offset():
    scales = {code: part_scale(code, 1.10) for code in (4, 16, 28)}
    code, predicted, misfit = choose_code(scales)
    assert code == 11
    assert misfit == pytest.approx(0.0, abs=1e-9)

    # the offset is the mean in log terms
    scales[28] *= 1.02
    code, predicted, misfit = choose_code(scales)
    assert predicted == pytest.approx(part_scale(code, 1.10) * 1.02 ** (1 / 3), rel=1e-9)
    assert misfit == pytest.approx(100 * (1.02 ** (2 / 3) - 1), rel=1e-9)


@pytest.mark.parametrize("scale, code", [(1.10, 11), (0.90, 22), (1.0, 16)])
def test_cli_picks_code(tmp_path, scale, code):
    result, out = run_trim(tmp_path, HEADER + "".join(reading_lines(16, part_scale(16, scale))))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == f"{code}\n"
    assert f"chosen code {code}" in result.stdout
    assert "code 16: scale" in result.stdout
    assert result.stderr == ""


def test_cli_with_gain_error_and_two_codes(tmp_path):
    lines = reading_lines(8, part_scale(8, 1.10), gain_db=0.4, seed=1)
    lines += reading_lines(24, part_scale(24, 1.10), gain_db=0.4, seed=2)
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == "11\n"
    assert "law fit over 2 codes" in result.stdout


def test_cli_confirms(tmp_path):
    readings = HEADER + "".join(reading_lines(16, 1.10))
    confirm = HEADER + "".join(reading_lines(11, part_scale(11, 1.10), seed=3))
    result, out = run_trim(tmp_path, readings, confirm)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == "11\n"
    assert "confirmed code 11" in result.stdout


def test_cli_confirm_out_of_limit(tmp_path):
    readings = HEADER + "".join(reading_lines(16, 1.10))
    confirm = HEADER + "".join(reading_lines(11, 1.045, seed=3))
    result, out = run_trim(tmp_path, readings, confirm)
    assert result.returncode == 1
    assert not out.exists()
    assert "confirmed scale error +4.5" in result.stderr


def test_cli_confirm_at_another_code(tmp_path):
    readings = HEADER + "".join(reading_lines(16, 1.10))
    confirm = HEADER + "".join(reading_lines(12, 1.0, seed=3))
    result, out = run_trim(tmp_path, readings, confirm)
    assert result.returncode == 2
    assert not out.exists()
    assert "readings at code 12, but the trim chose 11" in result.stderr


def test_prediction_margin_grows_with_the_distance_to_the_nearest_reading():
    assert law_misfit_pct(0) == 0.0
    assert law_misfit_pct(16) == pytest.approx(1.736)
    assert prediction_margin_pct(16, [16]) == pytest.approx(READING_MARGIN_PCT)
    # code 31 from code 16 alone: 15 codes of misfit, interpolated between 8 (0.875 %) and 16 (1.736 %)
    assert prediction_margin_pct(31, [16]) == pytest.approx(0.875 + 7 / 8 * (1.736 - 0.875) + READING_MARGIN_PCT)
    for read in ([16, 30], [30, 16]):
        assert prediction_margin_pct(31, read) == pytest.approx(0.124 + READING_MARGIN_PCT)


def test_cli_asks_for_a_reading_at_a_code_the_law_cannot_vouch_for(tmp_path):
    # 0.745 at code 16 predicts -1.3 % at code 31, and the law may be off by 2.18 % over 15 codes
    result, out = run_trim(tmp_path, HEADER + "".join(reading_lines(16, 0.745)))
    assert result.returncode == 2
    assert not out.exists()
    assert "chosen code 31: predicted scale" in result.stdout
    assert "read the part at code 31 and run again with those readings as --confirm" in result.stderr


@pytest.mark.parametrize("scale_31, status", [(0.985, 0), (0.973, 1), (1.027, 1), (1.018, 0)])
def test_cli_confirmed_code_must_sit_inside_the_limit_by_a_fit_margin(tmp_path, scale_31, status):
    # a confirmed scale error is judged against +-(3 - 0.55) %
    readings = HEADER + "".join(reading_lines(16, 0.745))
    confirm = HEADER + "".join(reading_lines(31, scale_31, seed=3))
    result, out = run_trim(tmp_path, readings, confirm)
    assert result.returncode == status, result.stderr
    assert out.exists() == (status == 0)
    if status:
        assert "is not inside +-3 % by the 0.55 % margin of a fit" in result.stderr


def test_cli_rejects_without_a_reading_only_beyond_the_margin(tmp_path):
    # 0.7 at code 16 predicts -7.3 % at code 31, beyond -3 % by more than the law's 2.18 %
    result, out = run_trim(tmp_path, HEADER + "".join(reading_lines(16, 0.70)))
    assert result.returncode == 1
    assert not out.exists()
    assert "beyond +-3 % by more than the 2.18 % it may be off" in result.stderr


def test_cli_part_beyond_trim_range(tmp_path):
    result, out = run_trim(tmp_path, HEADER + "".join(reading_lines(16, 1.6)))
    assert result.returncode == 1
    assert not out.exists()
    assert "chosen code 0" in result.stdout


def _good():
    return HEADER + "".join(reading_lines(16, 1.10))


def _replace_line(number, text):
    lines = _good().splitlines(keepends=True)
    lines[number] = text
    return "".join(lines)


def random_lines(code, seed):
    gains = np.random.default_rng(seed).uniform(-25, 0, len(TESTER_F))
    return [f"{code},{f:.0f},{g:.3f}\n" for f, g in zip(TESTER_F, gains)]


GARBLED = {
    "missing file": (None, "no such file"),
    "empty file": ("", "empty"),
    "blank lines only": ("\n\n \n", "empty"),
    "comments only": ("# trim bench readings\n# more\n", "empty"),
    "comment before readings only": ("# trim bench readings\n" + HEADER, "no readings"),
    "header only": (HEADER, "no readings"),
    "wrong header": (_good().replace("gain_db", "gain"), "header"),
    "no header": ("".join(reading_lines(16, 1.10)), "header"),
    "non-numeric gain": (_replace_line(3, "16,400000,abc\n"), "not numeric"),
    "non-numeric frequency": (_replace_line(3, "16,4e5x,-0.1\n"), "not numeric"),
    "two fields": (_replace_line(3, "16,400000\n"), "2 fields"),
    "four fields": (_replace_line(3, "16,400000,-0.1,3\n"), "4 fields"),
    "code too high": (_replace_line(3, "32,400000,-0.1\n"), "outside 0..31"),
    "code negative": (_replace_line(3, "-1,400000,-0.1\n"), "outside 0..31"),
    "code not integer": (_replace_line(3, "16.5,400000,-0.1\n"), "not an integer"),
    "code as float": (_replace_line(3, "16.0,400000,-0.1\n"), "not an integer"),
    "code missing": (_replace_line(3, ",400000,-0.1\n"), "not an integer"),
    "nan gain": (_replace_line(3, "16,400000,nan\n"), "NaN or infinite"),
    "inf frequency": (_replace_line(3, "16,inf,-0.1\n"), "NaN or infinite"),
    "zero frequency": (_replace_line(3, "16,0,-0.1\n"), "not positive"),
    "negative frequency": (_replace_line(3, "16,-400000,-0.1\n"), "not positive"),
    "duplicate frequency": (_replace_line(3, "16,200000,-0.1\n"), "repeated at code 16"),
    "four readings": (HEADER + "".join(reading_lines(16, 1.10)[:4]), "4 readings"),
    "stopband only": (HEADER + "".join(f"16,{f:.0f},-60\n" for f in TESTER_F), "at or above -30 dB"),
    "not this filter": (HEADER + "".join(random_lines(16, 11)), "do not look like this filter"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_cli_rejects_garbled_readings(tmp_path, name):
    readings, message = GARBLED[name]
    result, out = run_trim(tmp_path, readings)
    assert result.returncode == 2
    assert not out.exists(), "stale code file left behind"
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("majlad.trim: error:")
    assert message in result.stderr


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_code_fails_in_either_order(tmp_path, bad_first):
    good = reading_lines(16, 1.10)
    bad = random_lines(20, 5)
    lines = bad + good if bad_first else good + bad
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == 2
    assert not out.exists()
    assert "code 20: fit residual" in result.stderr


def test_garbled_confirm_fails(tmp_path):
    confirm = HEADER + "".join(reading_lines(11, 1.0))[:-10]
    result, out = run_trim(tmp_path, _good(), confirm)
    assert result.returncode == 2
    assert not out.exists()


def test_missing_out_argument(tmp_path):
    (tmp_path / "readings.csv").write_text(_good())
    result = subprocess.run([sys.executable, "-m", "majlad.trim", "readings.csv"], cwd=tmp_path,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert result.returncode == 2


def test_reader_groups_codes_and_allows_shared_frequencies(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_text(HEADER + "16,1e5,-0.1\n 8 , 1e5 , -0.2 \n16,2e5,-0.3\n\n")
    readings = read_readings(path)
    assert list(readings) == [8, 16]
    assert list(readings[16][0]) == [1e5, 2e5]
    assert list(readings[8][1]) == [-0.2]

    path.write_text(HEADER + "16,1e5,-0.1\n16,1.0e5,-0.2\n")
    with pytest.raises(ReadingsError):
        read_readings(path)


def test_scale_error_after_trim_is_small():
    for scale in np.geomspace(0.76, 1.32, 25):
        _, predicted, _ = choose_code({16: scale})
        assert abs(math.log(predicted)) <= math.log(1.0192) / 2 + 1e-12


def test_reader_skips_leading_comments(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_text("# trim bench readings, tt\n\n  # second note\n" + HEADER + "16,1e5,-0.1\n16,2e5,-0.3\n")
    readings = read_readings(path)
    assert list(readings) == [16]
    assert list(readings[16][1]) == [-0.1, -0.3]


@pytest.mark.parametrize("name, lines", [
    ("flat line, high end", [f"16,{f:.0f},0.0\n" for f in TESTER_F]),
    ("2.5 times the edge", wobbled_lines(16, 2.5, 0.0)),
    ("0.45 times the edge, low end",
     [f"16,{f:.0f},{g:.4f}\n" for f, g in zip(np.geomspace(50e3, 1.5e6, 60),
                                              target_db(np.geomspace(50e3, 1.5e6, 60), 0.45))]),
])
def test_fit_at_edge_of_range_is_a_reading_error(tmp_path, name, lines):
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == 2, result.stdout
    assert not out.exists()
    assert "at the edge of the search range 0.5..2" in result.stderr
    assert "code 16: scale" in result.stdout


@pytest.mark.parametrize("wobble_db, status", [(0.2, 0), (0.3, 2)])
def test_residual_bound(tmp_path, wobble_db, status):
    assert 0.2 < MAX_RMS_RESIDUAL_DB < 0.3
    result, out = run_trim(tmp_path, HEADER + "".join(wobbled_lines(16, 1.10, wobble_db)))
    assert result.returncode == status, result.stderr
    assert out.exists() == (status == 0)
    if status:
        assert "fit residual 0.30 dB rms" in result.stderr
    else:
        assert "chosen code 11: predicted scale" in result.stdout
        assert "fit residual 0.20 dB rms" in result.stdout


@pytest.mark.parametrize("wobbles", [(0.05, 0.15), (0.15, 0.05)])
def test_chosen_line_carries_worst_residual(tmp_path, wobbles):
    lines = wobbled_lines(8, part_scale(8, 1.10), wobbles[0])
    lines += wobbled_lines(24, part_scale(24, 1.10), wobbles[1])
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == 0, result.stderr
    chosen = [line for line in result.stdout.splitlines() if line.startswith("chosen code")]
    assert chosen == [chosen[0]] and chosen[0].startswith("chosen code 11:")
    assert chosen[0].endswith("fit residual 0.15 dB rms")


def case_param(case):
    marks = [pytest.mark.xfail(strict=False, reason=case["miss"])] if "miss" in case else []
    name = case["file"] + (f" --confirm {case['confirm']}" if "confirm" in case else "")
    return pytest.param(case, id=name, marks=marks)


CASE_TABLE = tomllib.loads((CASES / "trim_cases.toml").read_text())["case"]


@pytest.mark.parametrize("case", [case_param(case) for case in CASE_TABLE])
def test_case_file(tmp_path, case):
    arguments = [str(CASES / case["file"])]
    if "confirm" in case:
        arguments += ["--confirm", str(CASES / case["confirm"])]
    result, out = run_command(tmp_path, arguments)
    assert result.returncode == case["exit"], result.stdout + result.stderr
    if case["exit"] == 0:
        assert out.read_text() == f"{case['code']}\n"
        assert result.stderr == ""
    else:
        assert not out.exists(), "stale code file left behind"
        assert case["message"] in result.stderr
    if "code" in case:
        assert f"chosen code {case['code']}: predicted scale" in result.stdout
        assert "fit residual" in result.stdout


SIMULATED = [case for case in CASE_TABLE if Path(case["file"]).name.startswith("readings_")]


@pytest.mark.parametrize("case", SIMULATED, ids=[case["file"] for case in SIMULATED])
def test_simulated_readings_name_their_run_and_code(case):
    first = (CASES / case["file"]).read_text().splitlines()[0]
    corner = Path(case["file"]).stem.split("_")[1]
    assert first.startswith("# trim bench readings at code 16, 27 C, 1.8 V, from the clean-clone CI run on "
                            f"commit eb167b6 at {corner}, ")
    assert first.endswith(f", whose trim picked code {case['code']}")
    assert case["exit"] == 0


def test_every_simulated_part_is_listed():
    assert len(SIMULATED) == 23
    assert {case["file"] for case in SIMULATED} == {
        str(path.relative_to(CASES)) for path in CASES.rglob("readings_*.csv")}


RELABELLED = ["relabel_17_first.csv", "relabel_17_last.csv", "relabel_0_first.csv", "relabel_0_last.csv",
              "relabel_24_first.csv", "relabel_24_last.csv", "stale_16_24.csv", "stale_24_16.csv"]


@pytest.mark.parametrize("name", RELABELLED)
def test_law_check_alone_catches_wrong_codes(name):
    # the skirt check stops most of these first, so the law check is tried on its own here
    scales = {code: fit_code(code, *data).fit.scale for code, data in read_readings(CASES / name).items()}
    with pytest.raises(ReadingsError, match="off the DAC law"):
        check_law(scales)


def test_misfit_bound_covers_the_bench():
    for distance, misfit in DAC_MISFIT_PCT:
        assert misfit_bound_pct(distance) == pytest.approx(misfit + FIT_MARGIN_PCT)
    bounds = [misfit_bound_pct(distance) for distance in range(1, 32)]
    assert all(later > earlier for earlier, later in zip(bounds, bounds[1:]))


@pytest.mark.parametrize("misfit, status", [(0.9, 0), (1.3, 2)])
@pytest.mark.parametrize("high_first", [True, False])
def test_law_bound_between_neighbours(tmp_path, misfit, status, high_first):
    # codes 16 and 17 a code apart may differ from the law by 0.124 + 1.0 %
    low = reading_lines(16, part_scale(16, 1.0), seed=1)
    high = reading_lines(17, part_scale(17, 1.0) * math.exp(misfit / 100), seed=2)
    lines = high + low if high_first else low + high
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == status, result.stderr
    if status:
        assert "codes 16 and 17:" in result.stderr
        assert "over the 1.12 % allowed at a code distance of 1" in result.stderr


@pytest.mark.parametrize("top, status", [(1.0e6, 2), (1.06e6, 2), (1.12e6, 0)])
def test_sweep_must_reach_the_skirt(tmp_path, top, status):
    # T(s) at scale 1 is -0.5 dB at 990.5 kHz, -5.8 dB at 1050.3 kHz and -13.1 dB at 1113.6 kHz
    f_hz = np.geomspace(50e3, 2e6, 64)
    f_hz = f_hz[f_hz <= top]
    lines = [f"16,{f:.1f},{g:.4f}\n" for f, g in zip(f_hz, target_db(f_hz, 1.0))]
    result, out = run_trim(tmp_path, HEADER + "".join(lines))
    assert result.returncode == status, result.stderr
    assert out.exists() == (status == 0)
    if status:
        assert f"code 16: the sweep ends at {f_hz[-1] / 1e3:.1f} kHz with no reading between -6 and -30 dB" \
            in result.stderr


@pytest.mark.parametrize("module", ["numpy", "scipy"])
def test_broken_installation_has_its_own_status(tmp_path, module):
    shadow = tmp_path / "shadow"
    shadow.mkdir()
    (shadow / f"{module}.py").write_text(f"raise ImportError('{module} planted as missing')\n")
    (tmp_path / "readings.csv").write_text(_good())
    out = tmp_path / "code.txt"
    out.write_text("16\n")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(shadow), str(ROOT)]))
    result = subprocess.run([sys.executable, "-m", "majlad.trim", "readings.csv", "--out", str(out)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == EXIT_BROKEN == 3
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("majlad.trim: broken: cannot import (ImportError: ")
    assert f"{module} planted as missing" in result.stderr
    assert not out.exists()


def test_unexpected_exception_has_its_own_status(tmp_path, monkeypatch, capsys):
    def fault(*arguments, **keywords):
        raise ZeroDivisionError("planted fault")

    (tmp_path / "readings.csv").write_text(_good())
    out = tmp_path / "code.txt"
    out.write_text("16\n")
    monkeypatch.setattr(trim, "fit_scale", fault)
    assert trim.main([str(tmp_path / "readings.csv"), "--out", str(out)]) == EXIT_BROKEN
    stderr = capsys.readouterr().err
    assert stderr == "majlad.trim: broken: ZeroDivisionError: planted fault\n"
    assert not out.exists()


def test_unwritable_code_file_is_not_a_reading_error(tmp_path):
    (tmp_path / "readings.csv").write_text(_good())
    result = subprocess.run([sys.executable, "-m", "majlad.trim", "readings.csv", "--out", "absent/code.txt"],
                            cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True,
                            text=True, check=False)
    assert result.returncode == EXIT_BROKEN
    assert result.stderr.startswith("majlad.trim: broken: FileNotFoundError")


def test_usage_names_the_command_as_it_runs():
    result = subprocess.run([sys.executable, "-m", "majlad.trim", "--help"], cwd=ROOT, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0
    assert result.stdout.startswith("usage: build/venv/bin/python -m majlad.trim ")
    assert "Exit status 3 means" in " ".join(result.stdout.split())


def test_byte_order_mark_before_the_header(tmp_path):
    path = tmp_path / "readings.csv"
    path.write_bytes(b"\xef\xbb\xbf" + _good().encode())
    result, out = run_command(tmp_path, [str(path)])
    assert result.returncode == 0, result.stderr
    assert out.read_text() == "11\n"


def test_comment_inside_the_readings(tmp_path):
    result, _ = run_trim(tmp_path, _replace_line(3, "# tester paused\n"))
    assert result.returncode == 2
    assert "comments may only come before it" in result.stderr


def test_confirm_of_another_shape_fails(tmp_path):
    confirm = HEADER + "".join(f"11,{f:.0f},0.0\n" for f in TESTER_F)
    result, out = run_trim(tmp_path, _good(), confirm)
    assert result.returncode == 2
    assert not out.exists()
    assert "confirmed code 11: scale" in result.stdout
    assert "at the edge of the search range" in result.stderr
