import math
import struct

import pytest

from majlad import wireload

TECH = """extract
 defaultsidewall    allm4 metal4 94.0	0.57
 defaultareacap     allm4 metal4 8.42
 defaultperimeter   allm4 metal4 36.68
 defaultareacap     allm3 metal3 12.37
 defaultperimeter   allm3 metal3 40.99
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
end
"""
FIGURES = {"over_m3_area": 84.03, "over_m3_edge": 70.52, "area": 8.42, "perimeter": 36.68, "sidewall": [94.0, 0.57],
           "m3_area": 12.37, "m3_perimeter": 40.99}


def real8(value):
    """An 8-byte GDS real."""
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def record(kind, datatype, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, datatype) + body


def write_gds(path, shapes):
    """A one-cell GDS of rectangles {(layer, datatype): [(x1, y1, x2, y2) um, ...]} at 1 nm."""
    out = record(0x00, 2, struct.pack(">h", 600)) + record(0x01, 2, bytes(24)) + record(0x02, 6, b"lib\0")
    out += record(0x03, 5, real8(1e-3) + real8(1e-9)) + record(0x05, 2, bytes(24)) + record(0x06, 6, b"flat")
    for (layer, datatype), rects in shapes.items():
        for x1, y1, x2, y2 in rects:
            points = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
            xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in points)
            out += record(0x08, 0) + record(0x0D, 2, struct.pack(">h", layer))
            out += record(0x0E, 2, struct.pack(">h", datatype)) + record(0x10, 3, xy) + record(0x11, 0)
    out += record(0x07, 0) + record(0x04, 0)
    path.write_bytes(out)


def test_gds_real_reads_units():
    assert wireload.gds_real(real8(1e-9)) == pytest.approx(1e-9)
    assert wireload.gds_real(real8(0.001)) == pytest.approx(0.001)


def test_overlap_of_a_strip_on_a_plate():
    plate = [(0, 0), (10, 0), (10, 10), (0, 10)]
    strip = [(-1, 0), (2, 0), (2, 12), (-1, 12)]
    away = [(20, 0), (30, 0), (30, 5), (20, 5)]
    area, edge = wireload.overlap(plate, [strip, away])
    assert area == pytest.approx(20.0)
    # only the strip's right edge lies inside the plate
    assert edge == pytest.approx(10.0)


def test_gds_polygons_in_um(tmp_path):
    path = tmp_path / "flat.gds"
    write_gds(path, {(89, 44): [(0, 0, 10, 10)], (71, 20): [(1, 1, 3, 9)], (68, 20): [(0, 0, 1, 1)]})
    polygons = wireload.gds_polygons(path, [(89, 44), (71, 20)])
    assert polygons[(89, 44)] == [[(0.0, 0.0), (10.0, 0.0), (10.0, 10.0), (0.0, 10.0)]]
    assert len(polygons[(71, 20)]) == 1


def test_gds_with_a_cell_reference_fails(tmp_path):
    path = tmp_path / "flat.gds"
    path.write_bytes(record(0x03, 5, real8(1e-3) + real8(1e-9)) + record(0x0A, 0) + record(0x04, 0))
    with pytest.raises(ValueError, match="not flat"):
        wireload.gds_polygons(path, [(71, 20)])


def test_tech_figures_and_a_missing_one(tmp_path):
    path = tmp_path / "t.tech"
    path.write_text(TECH)
    assert wireload.tech_figures(path) == FIGURES
    path.write_text(TECH.replace("defaultareacap", "areacap"))
    with pytest.raises(ValueError, match="defaultareacap"):
        wireload.tech_figures(path)


def mim_run(tmp_path, strip_width):
    """A run of two MIMs, 10 um square: x3p over x3n with a metal4 strip on its top plate, and x3n over VSS
    with none."""
    cell = tmp_path / "cells" / "integ3"
    cell.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    mim = "sky130_fd_pr__cap_mim_m3_1"
    (cell / "flat.ext").write_text(
        f'device csubckt {mim} 0 0 1 1 w=2000 l=2000 "None" "a_1#" 4000 0 "a_2#" 0 100,40\n'
        f'device csubckt {mim} 4000 0 4001 1 w=2000 l=2000 "None" "a_2#" 4000 0 "VSUBS" 0 100,40\n')
    (cell / "flat.spice").write_text(f"X0 a_1# a_2# {mim} l=10 w=10\nX1 a_2# VSUBS {mim} l=10 w=10\n")
    (tmp_path / "netlists" / "integ3.spice").write_text(
        f"X0 x3p x3n {mim} l=10 w=10\nX1 x3n VSS {mim} l=10 w=10\nCw0 x3p x3n 10f\n")
    write_gds(cell / "flat.gds", {(89, 44): [(0, 0, 10, 10), (20, 0, 30, 10)],
                                  (71, 20): [(-1, 0, strip_width, 10), (31, 0, 35, 10)],
                                  (70, 20): [(-0.2, -0.2, 10.2, 10.2), (19.8, -0.2, 30.2, 10.2)]})
    return tmp_path


def test_shielded_overlap_takes_the_strip_area(tmp_path):
    run = mim_run(tmp_path, 1.5)
    correction, rows = wireload.shielded_overlap(run, "integ3", FIGURES)
    assert correction[("x3n", "x3p")] == pytest.approx(15.0 * 84.03e-18)
    assert correction[("VSS", "x3n")] == pytest.approx(0.0)
    top, bottom, area, edge, _, plate_area, plate = rows[0]
    assert (top, bottom, area, edge) == ("x3p", "x3n", pytest.approx(15.0), pytest.approx(10.0))
    assert plate_area == pytest.approx(100.0)
    assert plate == pytest.approx((10.4 ** 2 * 12.37 + 4 * 10.4 * 40.99) * 1e-18)


def test_shielded_overlap_needs_its_plates(tmp_path):
    run = mim_run(tmp_path, 1.5)
    write_gds(run / "cells" / "integ3" / "flat.gds", {(89, 44): [(50, 50, 60, 60)], (71, 20): []})
    with pytest.raises(ValueError, match="top plates"):
        wireload.shielded_overlap(run, "integ3", FIGURES)


def test_floating_plates_are_the_nodes_own():
    rows = [("x3p", "x3n", 15.0, 10.0, 1e-15, 1500.0, 30e-15),
            ("x3n", "x3p", 15.0, 10.0, 1e-15, 1500.0, 31e-15),
            ("x3p", "VSS", 5.0, 4.0, 1e-16, 300.0, 9e-15),
            ("xa2_sn", "xa2_sp", 2.0, 3.0, 1e-16, 195.0, 4e-15)]
    area, wiring = wireload.floating_plates(rows)
    assert area == pytest.approx(3000.0)
    assert wiring == pytest.approx(61e-15)
    assert wireload.floating_plates(rows, node="x2") == (0, 0)


def test_lumped_sides_and_across():
    caps = {("VSS", "x3p"): 10e-15, ("VDD", "x3p"): 2e-15, ("VSS", "x3n"): 8e-15, ("x3n", "x3p"): 5e-15}
    side, across = wireload.lumped(caps, "x3p", "x3n")
    assert side == pytest.approx(10e-15)
    assert across == pytest.approx(5e-15)


SPICE = {
    "coefficients.spice": ".param k_a=0.5\n.param k_b=1.5\n",
    "blocks.spice": """* two integrators and a reader
.subckt ia VDD VSS xap xan xbp xbn
xa1 VDD VSS xbp xbn xap xan vbn vcn vcc vtune vcp lg gm_cell k={k_a} rsk=1
xc1 xap xan sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xc2 xan xap sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xg1 xap VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
.ends
.subckt ib VDD VSS xbp xbn xap xan
xb1 VDD VSS xap xan xbp xbn vbn vcn vcc vtune vcp lg gm_cell k={k_b} rsk=1
xb2 VDD VSS xbn xbp xbp xbn vbn vcn vcc vtune vcp lg gm_cell k={2*k_a} rsk=1
xc1 xbp xbn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xc2 xbn xbp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends
.subckt reader VDD VSS inp inn outp outn
xr VDD VSS inp inn outp outn vbn vcn vcc vtune vcp lg gm_cell k=1 rsk=1
.ends
.subckt majlad_core VDD VSS
xi1 VDD VSS x1p x1n x2p x2n ia
xi2 VDD VSS x2p x2n x1p x1n ib
xr VDD VSS x1p x1n yp yn reader
xleaf VDD VSS x2p x2n leaf
.ends
""",
}


def spice_dir(tmp_path, files=SPICE):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def test_connections_count_each_cell_with_its_k(tmp_path):
    links, blocks = wireload.connections(spice_dir(tmp_path))
    assert ("xi2", "ib", "out", "x2", 1.0) in links
    assert ("xi2", "ib", "in", "x2", 1.0) in links
    assert ("xi1", "ia", "in", "x2", 0.5) in links
    assert ("xr", "reader", "in", "x1", 1.0) in links
    assert blocks["xi1"][0] == "ia"


def test_a_cell_without_k_fails(tmp_path):
    files = dict(SPICE, **{"blocks.spice": SPICE["blocks.spice"].replace(" k={k_a} rsk=1", " rsk=1")})
    with pytest.raises(ValueError, match="no k"):
        wireload.connections(spice_dir(tmp_path, files))


def test_estimates_scale_outputs_and_inputs(tmp_path):
    # xi1 stands for the drawn block: it drives x1 with k 0.5 and reads x2 with k 0.5
    links, blocks = wireload.connections(spice_dir(tmp_path))
    caps = {("VSS", "x1p"): 100e-15, ("VSS", "x1n"): 100e-15, ("x1n", "x1p"): 20e-15,
            ("VSS", "x2p"): 6e-15, ("VSS", "x2n"): 6e-15, ("x2n", "x2p"): 1e-15}
    correction = {("x1n", "x1p"): 10e-15}
    # the drawn block's floating plates: 200 um2 in all, 20 fF of bottom plate, so 0.1 fF a um2
    plates = (200.0, 20e-15)
    result = wireload.estimates(caps, correction, plates, 100.0, FIGURES, links, blocks, drawn="ia", node="x1")
    route_side = 100.0 * (0.5 * 8.42 + 2 * 36.68) * 1e-18
    route_across = 100.0 * 94.0 / 2.57 * 1e-18
    # x2 is driven by xi2 (k 1.5 and 1.0, against 0.5 on x1), which also reads it (k 1.0) and holds
    # 25 um2 of floating plate a side; x1's cells carry its 100 fF less its own 10 fF of plate
    side, across, top_side, top_across = result["x2"]
    assert side == pytest.approx(25 * 0.1e-15 + 90e-15 * 2.5 / 0.5 + 6e-15 / 0.5 * 1.0)
    assert across == pytest.approx(10e-15 * 2.5 / 0.5 + 1e-15 / 0.5 * 1.0)
    # x2's other readers: the drawn block, whose wiring is extracted, and a leaf cell, so two routes
    assert top_side == pytest.approx(2 * route_side)
    assert top_across == pytest.approx(2 * route_across)
    # x1 is drawn; its readers xi2 (k 1.5) and xr (k 1) are schematics, reached by two routes
    assert result["x1"][:2] == (0.0, 0.0)
    assert result["x1"][2] == pytest.approx(6e-15 / 0.5 * 2.5 + 2 * route_side)


def test_correction_larger_than_the_wiring_fails(tmp_path):
    links, blocks = wireload.connections(spice_dir(tmp_path))
    caps = {("VSS", "x1p"): 1e-15, ("VSS", "x1n"): 1e-15, ("x1n", "x1p"): 2e-15,
            ("VSS", "x2p"): 1e-15, ("VSS", "x2n"): 1e-15}
    with pytest.raises(ValueError, match="exceeds"):
        wireload.estimates(caps, {("x1n", "x1p"): 3e-15}, (200.0, 2e-15), 100.0, FIGURES, links, blocks,
                           drawn="ia", node="x1")


def test_plates_not_in_the_netlist_fail(tmp_path):
    links, blocks = wireload.connections(spice_dir(tmp_path))
    caps = {("VSS", "x1p"): 10e-15, ("VSS", "x1n"): 10e-15, ("VSS", "x2p"): 1e-15, ("VSS", "x2n"): 1e-15}
    with pytest.raises(ValueError, match="different floating MIMs"):
        wireload.estimates(caps, {}, (300.0, 2e-15), 100.0, FIGURES, links, blocks, drawn="ia", node="x1")


def test_generated_file_says_what_made_it(tmp_path):
    path = tmp_path / "w.spice"
    wireload.write(path, "build/x", {"x1": (1e-14, 2e-15, 3e-14, 4e-15)}, ["a note"])
    text = path.read_text()
    assert text.startswith("* node wiring estimates, generated by python -m majlad.wireload build/x")
    assert ".param cw_x1_side=1e-14 cw_x1_across=2e-15 cwt_x1_side=3e-14 cwt_x1_across=4e-15" in text
    assert math.isclose(float(text.split("cwt_x1_side=")[1].split()[0]), 3e-14)
