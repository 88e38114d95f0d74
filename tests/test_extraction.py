import pytest

from majlad import extraction

NFET = "sky130_fd_pr__nfet_01v8"


def mos(x, gate, source, drain, w=400, l=400):
    return (f'device msubckt {NFET} {x} 100 {x + 1} 101 l={l} w={w} "VSS" "{gate}" {w} 0 '
            f'"{source}" {w} 8000,440 "{drain}" {w} 8000,440\n')


def run_folder(tmp_path, a_at, b_at, extra_ext="", extra_flat="", extra_named=""):
    """A run with tails on Magic's nodes a_1# (side p) and a_2# (side n) at the given x (Magic's units,
    200 a um here, since w=400 is 2 um)."""
    cell = tmp_path / "cells" / "c"
    cell.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    ext = "tech sky130A\n"
    flat = ".subckt flat\n"
    named = ".subckt c VDD VSS\n"
    for x in a_at:
        ext += mos(x, "a_9#", "VSS", "a_1#")
    for x in b_at:
        ext += mos(x, "a_9#", "VSS", "a_2#")
    flat += f"X0 a_1# a_9# VSS VSS {NFET} w=2 l=2\nX1 a_2# a_9# VSS VSS {NFET} w=2 l=2\n" + extra_flat
    named += f"X0 xa_sp vbn VSS VSS {NFET} w=2 l=2\nX1 xa_sn vbn VSS VSS {NFET} w=2 l=2\n" + extra_named
    (cell / "flat.ext").write_text(ext + extra_ext)
    (cell / "flat.spice").write_text(flat + ".ends\n")
    (tmp_path / "netlists" / "c.spice").write_text(named + "Cw0 xa_sp VSS 1f\n.ends\n")
    return tmp_path


def pairs(run):
    mos_devices, resistors = extraction.devices(run, "c")
    return {(r[0], r[1], r[2]): (r[3], r[4]) for r in extraction.matched_pairs(mos_devices, resistors)}


def test_unbalanced_sides_give_their_centroid_offset(tmp_path):
    # A B B A A B at a 3 um pitch: p at 0, 9, 12 um and n at 3, 6, 15 um
    run = run_folder(tmp_path, [0, 1800, 2400], [600, 1200, 3000])
    dx, dy = pairs(run)[("sides", "vbn:VSS/xa_sn", "vbn:VSS/xa_sp")]
    assert dx == pytest.approx(-1.0)
    assert dy == pytest.approx(0.0)


def test_offset_changes_sign_with_the_sides(tmp_path):
    run = run_folder(tmp_path, [600, 1200, 3000], [0, 1800, 2400])
    assert pairs(run)[("sides", "vbn:VSS/xa_sn", "vbn:VSS/xa_sp")][0] == pytest.approx(1.0)


def test_common_centroid_reads_zero(tmp_path):
    # B A A - B B A with the dummy tied off and so left out
    run = run_folder(tmp_path, [600, 1200, 3600], [0, 2400, 3000], extra_ext=mos(1800, "VSS", "VSS", "VSS"))
    assert pairs(run)[("sides", "vbn:VSS/xa_sn", "vbn:VSS/xa_sp")][0] == pytest.approx(0.0)


def test_pair_across_resistor_halves(tmp_path):
    # two devices on sa1 and sa2, which a resistor in two halves joins through a node of its own
    ext = (mos(0, "a_7#", "a_3#", "VDD") + mos(1200, "a_8#", "a_4#", "VDD")
           + 'device rsubckt sky130_fd_pr__res_high_po 0 0 1 1 l=400 w=200 "VSS" "a_6#" 0 0 "a_3#" 200 0 "a_5#" 200 0\n'
           + 'device rsubckt sky130_fd_pr__res_high_po 0 9 1 10 l=400 w=200 "VSS" "a_6#" 0 0 "a_5#" 200 0 "a_4#" 200 0\n')
    flat = (f"X2 VDD a_7# a_3# VSS {NFET} w=2 l=2\nX3 VDD a_8# a_4# VSS {NFET} w=2 l=2\n"
            "X4 a_3# a_5# VSS sky130_fd_pr__res_high_po w=1 l=2\nX5 a_5# a_4# VSS sky130_fd_pr__res_high_po w=1 l=2\n")
    named = (f"X2 VDD x3p xcm_sa1 VSS {NFET} w=2 l=2\nX3 VDD vcm xcm_sa2 VSS {NFET} w=2 l=2\n"
             "X4 xcm_sa1 net_1 VSS sky130_fd_pr__res_high_po w=1 l=2\nX5 net_1 xcm_sa2 VSS sky130_fd_pr__res_high_po w=1 l=2\n")
    run = run_folder(tmp_path, [2400], [3000], extra_ext=ext, extra_flat=flat, extra_named=named)
    found = pairs(run)
    assert found[("degenerated pair", "vcm:VDD/xcm_sa2", "x3p:VDD/xcm_sa1")][0] == pytest.approx(-6.0)


def test_steering_pair_on_a_shared_node(tmp_path):
    ext = mos(0, "a_7#", "a_3#", "a_4#") + mos(600, "a_8#", "a_3#", "VDD")
    flat = f"X2 a_4# a_7# a_3# VSS {NFET} w=2 l=2\nX3 VDD a_8# a_3# VSS {NFET} w=2 l=2\n"
    named = f"X2 xa_cp vcn xa_dp VSS {NFET} w=2 l=2\nX3 VDD vtune xa_dp VSS {NFET} w=2 l=2\n"
    run = run_folder(tmp_path, [2400], [3000], extra_ext=ext, extra_flat=flat, extra_named=named)
    assert pairs(run)[("steering pair", "vcn:xa_cp/xa_dp", "vtune:VDD/xa_dp")][0] == pytest.approx(3.0)


def test_netlists_of_different_extractions_fail(tmp_path):
    run = run_folder(tmp_path, [0], [600], extra_named=f"X2 VDD vcm xcm_sa2 VSS {NFET} w=2 l=2\n")
    with pytest.raises(ValueError, match="devices"):
        extraction.devices(run, "c")


def test_garbled_device_line_fails(tmp_path):
    run = run_folder(tmp_path, [0], [600], extra_ext=f"device msubckt {NFET} 5 5\n")
    with pytest.raises(ValueError, match="short device line"):
        extraction.devices(run, "c")


def test_missing_extraction_fails(tmp_path):
    run = run_folder(tmp_path, [0], [600])
    (run / "cells" / "c" / "flat.ext").unlink()
    with pytest.raises(FileNotFoundError):
        extraction.devices(run, "c")


def test_wiring_sums_each_pair_in_either_order(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c x3p x3n\nCw0 x3p VSS 1.5e-14\nCw1 VSS x3p 5f\n+\nCw2 x3n x3p 2.5e-15\n"
                    "X0 a b c d m w=1\n.ends\n")
    caps = extraction.wiring(path)
    assert caps[("VSS", "x3p")] == pytest.approx(20e-15)
    assert caps[("x3n", "x3p")] == pytest.approx(2.5e-15)
    assert ("x3p", "VSS") not in caps


def test_wiring_without_capacitors_fails(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c a b\nX0 a b c d m w=1\n.ends\n")
    with pytest.raises(ValueError, match="no wiring"):
        extraction.wiring(path)
