import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trimmed", ROOT / "benches" / "trimmed.py")
trimmed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trimmed)

HEADER = """* ss
.include /kit/models_fet.spice
.option seed=1
.temp -40
.param vdd=1.62
"""

EXTRACTED = """* integ3, extracted by Magic
.subckt integ3 VDD VSS x3p x3n
X0 x3n vcc xa3_cn VSS sky130_fd_pr__nfet_01v8_lvt w=8.79 l=0.75
C0 x3p VSS 45f
.ends
"""
SCHEMATIC = """* integ3
.subckt integ3 VDD VSS x3p x3n
xa2 VDD VSS x2n x2p x3p x3n vbn vcn vcc vtune vcp lg gm_cell_1
xcm VDD VSS x3p x3n vcm vbn vcn vtune vcp fb cmfb_dda
.ends
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n" + EXTRACTED)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return trimmed.Run()


def test_trim_header_replaces_temperature_and_supply(run):
    text = run.header_at(27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.62" not in text
    assert ".include /kit/models_fet.spice" in text and ".option seed=1" in text


def test_corner_header_is_kept(run):
    assert run.header_at() == HEADER


@pytest.mark.parametrize("drop", [".temp -40\n", ".param vdd=1.62\n"])
def test_header_without_a_condition_fails(run, drop):
    run.header = HEADER.replace(drop, "")
    with pytest.raises(trimmed.BenchError):
        run.header_at(27, 1.8)


def test_conditions_read_from_the_log(run):
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nrun_vdd: 1.98\n"
    assert run.conditions("held", log) == (125.0, 1.98)


@pytest.mark.parametrize("log", [
    "run_vdd: 1.98\n",
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nrun_vdd: 1.8\n",
])
def test_conditions_missing_or_mixed_fail(run, log):
    with pytest.raises(trimmed.BenchError):
        run.conditions("held", log)


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trimmed.BenchError):
        trimmed.Run()


@pytest.mark.parametrize("netlist", ["* cells\n", SCHEMATIC, EXTRACTED.replace("C0 x3p VSS 45f\n", "")])
def test_core_not_extracted_fails(run, netlist):
    with pytest.raises(trimmed.BenchError):
        trimmed.extracted_core(netlist)


def fake_part(run, monkeypatch, scale_16, bend_pct=0.0):
    """A part that follows the DAC law from scale_16 at code 16, bent by bend_pct at the far codes."""
    from majlad.response import target_db
    from majlad.trim import dac_law

    f_hz = np.geomspace(20e3, 10e6, 40 * 3 + 1)
    asked = []

    def gain(name, header, code):
        asked.append(code)
        scale = scale_16 * dac_law(code) / dac_law(16) * (1 + bend_pct / 100 * abs(code - 16) / 15)
        return f_hz, target_db(f_hz, scale), (27.0, 1.8)

    monkeypatch.setattr(run, "gain", gain)
    monkeypatch.chdir(ROOT)
    return asked


def test_trim_mid_range_needs_no_confirming_reading(run, monkeypatch):
    asked = fake_part(run, monkeypatch, 1.0)
    code, figures, _, _ = run.trim()
    assert code == 16 and asked == [16]
    assert abs(figures.fscale_err_pct) < 1


def test_trim_near_the_limit_reads_the_chosen_code(run, monkeypatch):
    # 0.7365 at code 16 predicts -2.4 % at code 31, too near -3 % for the law alone
    asked = fake_part(run, monkeypatch, 0.7365, bend_pct=1.0)
    code, figures, _, _ = run.trim()
    assert code == 31 and asked == [16, 31]
    assert figures.fscale_err_pct == pytest.approx(-1.4, abs=0.2)


def test_trim_refuses_a_part_its_confirming_reading_leaves_out(run, monkeypatch):
    # the same part bent 1 % the other way is -3.4 % at code 31, so no code may be written
    asked = fake_part(run, monkeypatch, 0.7365, bend_pct=-1.0)
    with pytest.raises(trimmed.BenchError, match="confirmed scale error"):
        run.trim()
    assert asked == [16, 31]
