import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("headroom_post", ROOT / "benches" / "headroom_post.py")
headroom_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom_post)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# extracted form: flat, renumbered, one diode and one dummy
EXTRACTED = f"""* integ3, extracted
.subckt integ3 VDD VSS x3p x3n
X0 x3n vcc xa3_cn VSS {NFET} ad=2.5 pd=18
+ w=8.79 l=0.75
X1 xa2_ln lg VDD VDD {PFET} w=2.49 l=1.5
X2 fb fb VDD VDD {PFET} w=2.5 l=1.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
X4 xcm_sb2 net_1 VSS sky130_fd_pr__res_high_po w=1 l=110
.ends integ3
"""

# schematic form: integ3 made of a cell
SCHEMATIC = f"""* integ3 from the cells
.subckt pair VDD VSS inp out
XM1 out inp s VSS {NFET} L=0.5 W=3
XMT s vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2
.ends
.subckt integ3 VDD VSS x3p x3n
xa2 VDD VSS x3p x3n pair k=0.5
.ends
"""


def block(name, vds, vdsat):
    return f"{name}:\n    model              = whatever:nlowvt_model.5\n        vds  {vds:>20g}\n      vdsat  {vdsat:>20g}\n"


def extracted_dump(n_margin, p_margin, diode_margin=-0.2):
    # the p device's values are negative, as ngspice gives them
    return (block(f"m.xdut.xcore.xi3.x0.m{NFET}", 0.08 + n_margin, 0.08)
            + block(f"m.xdut.xcore.xi3.x1.m{PFET}", -(0.1 + p_margin), -0.1)
            + block(f"m.xdut.xcore.xi3.x2.m{PFET}", -(0.1 + diode_margin), -0.1)
            + block("m.xdut.xcore.xi3.x3.msky130_fd_pr__nfet_01v8", 0.0, 0.05)
            + block("m.xdut.xcore.xbuf.xmsn.msky130_fd_pr__nfet_01v8", 0.01, 0.1))


def write_run(folder, netlist=EXTRACTED, dumps=None, others_mv=200.0):
    (folder / "cells.spice").write_text(netlist)
    if dumps is None:
        dumps = {0: extracted_dump(0.120, 0.070), 16: extracted_dump(0.090, 0.100), 31: extracted_dump(0.110, 0.130)}
    for code, text in dumps.items():
        (folder / f"headroom-op{code}").write_text(text)
    if others_mv is not None:
        (folder / "run.log").write_text(f"op run\nop3.others_mv = {others_mv:.10e}\ngm_cell_mv = 1.0e+02\n")


def printed(capsys):
    values, lines = {}, []
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
        else:
            lines.append(line)
    return values, lines


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_least_margin_over_devices_and_codes(folder, capsys):
    # the p device sets code 0, the n device code 16, and code 0 is the worst
    write_run(folder)
    assert headroom_post.main() == 0
    values, lines = printed(capsys)
    assert values["integ3_mv"] == pytest.approx(70.0, abs=1e-6)
    assert values["min_mv"] == pytest.approx(70.0, abs=1e-6)
    assert "xi3.x1 (xa2_ln lg VDD)".lower() in lines[0]
    assert "xi3.x0 (x3n vcc xa3_cn)" in lines[1]


def test_worst_in_the_other_order(folder, capsys):
    dumps = {0: extracted_dump(0.060, 0.090), 16: extracted_dump(0.150, 0.140), 31: extracted_dump(0.100, 0.080)}
    write_run(folder, dumps=dumps)
    assert headroom_post.main() == 0
    values, lines = printed(capsys)
    assert values["integ3_mv"] == pytest.approx(60.0, abs=1e-6)
    assert "xi3.x0 " in lines[0] and "xi3.x1 " in lines[2]


def test_the_deck_figure_when_it_is_lower(folder, capsys):
    write_run(folder, others_mv=45.5)
    assert headroom_post.main() == 0
    values, _ = printed(capsys)
    assert values["integ3_mv"] == pytest.approx(70.0, abs=1e-6)
    assert values["min_mv"] == pytest.approx(45.5, abs=1e-6)


def test_schematic_integ3_is_flattened(folder, capsys):
    dump = (block(f"m.xdut.xcore.xi3.xa2.xm1.m{NFET}", 0.2, 0.08)
            + block("m.xdut.xcore.xi3.xa2.xmt.msky130_fd_pr__nfet_01v8", 0.15, 0.1))
    write_run(folder, netlist=SCHEMATIC, dumps={code: dump for code in (0, 16, 31)})
    assert headroom_post.main() == 0
    values, lines = printed(capsys)
    assert values["integ3_mv"] == pytest.approx(50.0, abs=1e-6)
    assert "xi3.xa2.xmt (xa2.s xa2.vbn vss)" in lines[0]


def test_device_missing_from_the_dump(folder):
    write_run(folder)
    text = extracted_dump(0.12, 0.07).replace("xi3.x0.", "xi3.x9.")
    (folder / "headroom-op16").write_text(text)
    assert headroom_post.main() != 0


def test_missing_dump(folder):
    write_run(folder)
    (folder / "headroom-op31").unlink()
    assert headroom_post.main() != 0


def test_garbled_dump(folder):
    write_run(folder)
    text = extracted_dump(0.12, 0.07).replace("vdsat  ", "vdsat  0.1.2 ", 1)
    (folder / "headroom-op0").write_text(text)
    assert headroom_post.main() != 0


def test_deck_figure_missing(folder):
    write_run(folder, others_mv=None)
    (folder / "run.log").write_text("Error: op failed\n")
    assert headroom_post.main() != 0


def test_no_integ3_in_the_netlist(folder):
    write_run(folder, netlist=SCHEMATIC.replace("integ3", "integ9"))
    assert headroom_post.main() != 0


def test_unknown_cell_in_integ3(folder):
    write_run(folder, netlist=SCHEMATIC.replace("xa2 VDD VSS x3p x3n pair", "xa2 VDD VSS x3p x3n gm_cell"))
    assert headroom_post.main() != 0


STACKED = f"""* integ3 from the cells, stacked tail
.subckt pair VDD VSS inp out
XM1 out inp s VSS {NFET} L=0.5 W=3
XMT s vbn t VSS sky130_fd_pr__nfet_01v8 L=2 W=4
XMB t vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
.ends
.subckt integ3 VDD VSS x3p x3n
xa2 VDD VSS x3p x3n pair k=0.5
.ends
"""


def test_lower_device_of_a_stack_is_left_out(folder, capsys):
    # the stack's lower device sits in triode (-90 mV); the upper one sets the figure
    dump = (block(f"m.xdut.xcore.xi3.xa2.xm1.m{NFET}", 0.2, 0.08)
            + block("m.xdut.xcore.xi3.xa2.xmt.msky130_fd_pr__nfet_01v8", 0.16, 0.1)
            + block("m.xdut.xcore.xi3.xa2.xmb.msky130_fd_pr__nfet_01v8", 0.01, 0.1))
    write_run(folder, netlist=STACKED, dumps={code: dump for code in (0, 16, 31)})
    assert headroom_post.main() == 0
    values, lines = printed(capsys)
    assert values["integ3_mv"] == pytest.approx(60.0, abs=1e-6)
    assert "xi3.xa2.xmt (xa2.s xa2.vbn xa2.t)" in lines[0]


def test_series_devices_on_different_gates_are_both_judged():
    devices = [("a", NFET, "d", "g1", "m"), ("b", NFET, "m", "g2", "s")]
    assert len(headroom_post.saturated(devices)) == 2
    stacked = [("a", NFET, "d", "g", "m"), ("b", NFET, "m", "g", "s")]
    assert [d[0] for d in headroom_post.saturated(stacked)] == ["a"]
    # a middle net with a third device on it is no stack
    tapped = stacked + [("c", NFET, "x", "y", "m")]
    assert len(headroom_post.saturated(tapped)) == 3


def test_stack_drawn_as_fingers():
    # two fingers below, two above, as the extraction gives them
    fingers = [("l1", NFET, "m", "g", "s"), ("l2", NFET, "m", "g", "s"),
               ("u1", NFET, "d", "g", "m"), ("u2", NFET, "d", "g", "m")]
    assert sorted(d[0] for d in headroom_post.saturated(fingers)) == ["u1", "u2"]
    # a middle net that also feeds a gate is no stack
    gated = fingers + [("c", NFET, "x", "m", "y")]
    assert len(headroom_post.saturated(gated)) == 5
