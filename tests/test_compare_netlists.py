import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "compare_netlists", Path(__file__).resolve().parent.parent / "cells" / "compare_netlists.py")
compare_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_netlists)

NETLIST = """** sch_path: /somewhere/cells/buffer.sch
.subckt buffer VDD VSS vbn inp inn outp outn

*.PININFO VDD:B VSS:B vbn:I inp:I inn:I outp:O outn:O
XMFP VDD inp outp VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1
+ mult=1 m=1
XMSP outp vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=30 nf=1
+ mult=1 m=1
.ends
"""


def run(tmp_path, reference, netlist, cell="buffer"):
    for folder, text in (("reference", reference), ("netlist", netlist)):
        (tmp_path / folder).mkdir(exist_ok=True)
        if text is not None:
            (tmp_path / folder / f"{cell}.spice").write_text(text)
    return compare_netlists.main([str(tmp_path / "reference"), "--netlists", str(tmp_path / "netlist"), cell])


def test_same_lines_other_path_and_order_and_wrapping(tmp_path, capsys):
    moved = NETLIST.replace("/somewhere/", "/elsewhere/")
    lines = moved.splitlines()
    reordered = "\n".join(lines[:4] + lines[6:8] + lines[4:6] + lines[8:]) + "\n"
    rewrapped = reordered.replace("nf=1\n+ mult=1 m=1", "nf=1 mult=1\n+ m=1")
    assert run(tmp_path, NETLIST, rewrapped) == 0
    assert "same (in a different order)" in capsys.readouterr().out


def test_changed_parameter_fails_both_ways(tmp_path):
    wider = NETLIST.replace("W=30", "W=31")
    assert run(tmp_path, NETLIST, wider) == 1
    assert run(tmp_path, wider, NETLIST) == 1


def test_swapped_nodes_fail(tmp_path, capsys):
    assert run(tmp_path, NETLIST, NETLIST.replace("XMFP VDD inp outp", "XMFP outp inp VDD")) == 1
    assert "+ XMFP outp inp VDD" in capsys.readouterr().out


def test_dropped_or_repeated_device_fails(tmp_path):
    lines = NETLIST.splitlines(keepends=True)
    assert run(tmp_path, NETLIST, "".join(lines[:6] + lines[8:])) == 1
    assert run(tmp_path, NETLIST, "".join(lines[:8] + lines[6:8] + lines[8:])) == 1


def test_missing_or_garbled_netlist_fails(tmp_path):
    assert run(tmp_path, NETLIST, None) == 2
    assert run(tmp_path, NETLIST, "+ nf=1\n.ends\n") == 2
    assert run(tmp_path, NETLIST, NETLIST.replace(".subckt buffer", ".subckt other")) == 2
    assert run(tmp_path, NETLIST, NETLIST.replace(".ends\n", "")) == 2
