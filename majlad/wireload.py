"""Estimated wire loads of the ladder's nodes, from the extraction of the drawn integ3.

    python -m majlad.wireload RUN [--spice spice] [--tech TECH] [--out spice/wireload.spice]

RUN is a signoff run folder of signoff/integ3.toml (signoff extract or signoff run), which holds
Magic's extraction of integ3: cells/integ3/flat.ext, flat.spice and flat.gds, and netlists/integ3.spice
with the wiring capacitors under the schematic's net names.

Each node gets two estimates, each as the wiring of one side to VSS (side) and between its sides
(across), with the nets other than the node's two sides taken as ground. The block part goes into the
block that drives the node: x3's measured wiring scaled by the k of the gm_cells whose outputs the node
carries, against a2 and a3 in integ3, plus the inputs it feeds in that block at integ3's measured input
wiring per unit k (its x2 and x4 nets). The bottom plates of x3's floating Cd halves are left out of the
share that scales with k, and each block gets them back by its own floating plate area. The top part
goes between the blocks: the inputs the node feeds in other schematic blocks at the same rate, and a
route to each block it reaches, as long as integ3 is wide, of two metal4 lines as integ3's buses.

Magic counts metal4 over a MIM's top plate as wiring to the bottom plate, although the top plate lies
between them at the metal4's potential. The area of that metal4 is taken off at the tech file's
metal4-to-metal3 figure; the fringe of its edges inside the plate is left in and reported.
"""

import argparse
import math
import os
import re
import struct
import sys
from collections import defaultdict
from pathlib import Path

from majlad import extraction

DRAWN = "integ3"
NODE = "x3"
# the routes between blocks: metal4 pairs as integ3's buses, 0.5 um wide with 2 um between the sides
ROUTE_WIDTH_UM = 0.5
ROUTE_GAP_UM = 2.0
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)
FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "sqrt": math.sqrt}


# --- the tech file's figures

def tech_figures(path):
    """Magic's metal4 figures in aF: over metal3 per um2 and per um of edge, to substrate per um2 and
    per um of edge, and the sidewall figure with its distance offset."""
    text = Path(path).read_text()

    def figure(pattern):
        found = re.search(pattern, text, re.MULTILINE)
        if not found:
            raise ValueError(f"{path}: no line like {pattern!r}")
        return [float(v) for v in found.groups()]

    return {
        "over_m3_area": figure(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([\d.]+)")[0],
        "over_m3_edge": figure(r"^\s*defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([\d.]+)")[0],
        "area": figure(r"^\s*defaultareacap\s+allm4\s+metal4\s+([\d.]+)")[0],
        "perimeter": figure(r"^\s*defaultperimeter\s+allm4\s+metal4\s+([\d.]+)")[0],
        "sidewall": figure(r"^\s*defaultsidewall\s+allm4\s+metal4\s+([\d.]+)\s+([\d.]+)"),
        "m3_area": figure(r"^\s*defaultareacap\s+allm3\s+metal3\s+([\d.]+)")[0],
        "m3_perimeter": figure(r"^\s*defaultperimeter\s+allm3\s+metal3\s+([\d.]+)")[0],
    }


# --- a flat GDS: its polygons by layer

def gds_real(data):
    """An 8-byte GDS real (excess-64 base-16)."""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def gds_polygons(path, layers):
    """Polygons of a one-cell GDS in um, as {(layer, datatype): [[(x, y), ...], ...]}."""
    data = Path(path).read_bytes()
    out = {layer: [] for layer in layers}
    position, dbu, element, layer, xy = 0, None, None, None, None
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4:
            raise ValueError(f"{path}: bad record at byte {position}")
        body = data[position + 4:position + length]
        position += length
        if kind == 0x03:
            dbu = gds_real(body[8:16]) * 1e6
        elif kind in (0x0A, 0x0B):
            raise ValueError(f"{path}: not flat (a cell reference)")
        elif kind in (0x08, 0x2D):
            element, layer, xy = "polygon", None, None
        elif kind == 0x0D and element:
            layer = struct.unpack(">h", body[:2])[0]
        elif kind in (0x0E, 0x2E) and element:
            layer = (layer, struct.unpack(">h", body[:2])[0])
        elif kind == 0x10 and element:
            values = struct.unpack(f">{len(body) // 4}i", body)
            xy = list(zip(values[0::2], values[1::2]))
        elif kind == 0x11:
            if element and layer in out:
                if dbu is None or not xy:
                    raise ValueError(f"{path}: a polygon without units or points")
                out[layer].append([(x * dbu, y * dbu) for x, y in xy[:-1]])
            element = None
        elif kind == 0x04:
            break
    if dbu is None:
        raise ValueError(f"{path}: no UNITS record")
    return out


def inside(point, polygon):
    """Whether a point (never on an edge) lies inside a polygon."""
    x, y = point
    count = 0
    for (x1, y1), (x2, y2) in zip(polygon, polygon[1:] + polygon[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            count += 1
    return count % 2 == 1


def on_or_inside(point, polygon):
    x, y = point
    for (x1, y1), (x2, y2) in zip(polygon, polygon[1:] + polygon[:1]):
        if min(x1, x2) - 1e-6 <= x <= max(x1, x2) + 1e-6 and min(y1, y2) - 1e-6 <= y <= max(y1, y2) + 1e-6:
            if abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) < 1e-9:
                return True
    return inside(point, polygon)


def overlap(plate, metal):
    """Area (um2) of the metal polygons over one plate polygon, and the length (um) of the metal's edges
    that lie inside the plate, on a grid of every polygon's coordinates within the plate's box."""
    x0, x1 = min(p[0] for p in plate), max(p[0] for p in plate)
    y0, y1 = min(p[1] for p in plate), max(p[1] for p in plate)
    near = [m for m in metal if min(p[0] for p in m) < x1 and max(p[0] for p in m) > x0
            and min(p[1] for p in m) < y1 and max(p[1] for p in m) > y0]
    xs = sorted({x for poly in [plate] + near for x, _ in poly if x0 <= x <= x1} | {x0, x1})
    ys = sorted({y for poly in [plate] + near for _, y in poly if y0 <= y <= y1} | {y0, y1})
    cells = {}
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            centre = ((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)
            if inside(centre, plate):
                cells[(i, j)] = any(inside(centre, m) for m in near)
    area = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for (i, j), covered in cells.items() if covered)
    edge = 0.0
    for (i, j), covered in cells.items():
        if not covered:
            continue
        for di, dj, length in ((1, 0, ys[j + 1] - ys[j]), (-1, 0, ys[j + 1] - ys[j]),
                               (0, 1, xs[i + 1] - xs[i]), (0, -1, xs[i + 1] - xs[i])):
            if cells.get((i + di, j + dj)) is False:
                edge += length
    return area, edge


# --- integ3's extraction

def shielded_overlap(run, cell, tech):
    """The wiring capacitance (F) that Magic counts between each MIM's plates for the area of metal4 over
    its top plate, as {(net, net): F}, and per MIM: top, bottom, that area (um2), the metal4's edge
    inside the plate (um), the capacitance taken off (F), the plate's area (um2) and its bottom plate's
    own wiring to the substrate (F)."""
    run = Path(run)
    names = extraction.net_names(run / "cells" / cell / "flat.spice", run / "netlists" / f"{cell}.spice")
    raw = extraction.ext_devices(run / "cells" / cell / "flat.ext")
    mims = [d for d in raw if "top" in d]
    flat_mims = [e for e in extraction.spice_elements(run / "cells" / cell / "flat.spice") if "cap_mim" in e[2]]
    if not mims or len(mims) != len(flat_mims):
        raise ValueError(f"{run}: {len(mims)} MIMs in the .ext and {len(flat_mims)} in flat.spice")
    units = {round(a / b, 6) for a, b in zip(sorted(d["w"] for d in mims), sorted(float(e[3]["w"]) for e in flat_mims))}
    if len(units) != 1:
        raise ValueError(f"{run}: the MIMs' widths give Magic's unit as {sorted(units)}")
    unit = units.pop()
    polygons = gds_polygons(run / "cells" / cell / "flat.gds", [MET3, MET4, CAPM])
    plates, metal = polygons[CAPM], polygons[MET4]
    correction = defaultdict(float)
    rows = []
    for d in mims:
        point = (d["x"] / unit, d["y"] / unit)
        candidates = [plate for plate in plates if on_or_inside(point, plate)]
        if len(candidates) != 1:
            raise ValueError(f"{run}: the MIM at {point} lies on {len(candidates)} top plates")
        area, edge = overlap(candidates[0], metal)
        farads = area * tech["over_m3_area"] * 1e-18
        # the bottom plate's own wiring to the substrate: its metal3, which reaches 1.66 um past the
        # top plate on its contact's side
        x0, x1 = min(p[0] for p in candidates[0]) - 1.7, max(p[0] for p in candidates[0]) + 1.7
        y0, y1 = min(p[1] for p in candidates[0]) - 0.5, max(p[1] for p in candidates[0]) + 0.5
        m3_area, m3_edge = overlap([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], polygons[MET3])
        plate = (m3_area * tech["m3_area"] + m3_edge * tech["m3_perimeter"]) * 1e-18
        top, bottom = names.get(d["top"], d["top"]), names.get(d["bottom"], d["bottom"])
        correction[tuple(sorted((top, bottom)))] += farads
        rows.append((top, bottom, area, edge, farads, d["w"] * d["l"] / unit ** 2, plate))
    return dict(correction), rows


def floating_plates(rows, node=NODE):
    """Plate area (um2) and bottom-plate wiring (F) of the MIMs between a node's two sides, from the rows of
    shielded_overlap. Other floating MIMs (the gm_cells' lead capacitors across Rs) are not the node's."""
    sides = {f"{node}p", f"{node}n"}
    mine = [r for r in rows if set(r[:2]) == sides]
    return sum(r[5] for r in mine), sum(r[6] for r in mine)


def lumped(caps, a, b):
    """Side (F, the mean of each side to every net but the other) and across (F) of a pair of nets."""
    side = [sum(v for pair, v in caps.items() if net in pair and other not in pair) for net, other in ((a, b), (b, a))]
    if min(side) <= 0:
        raise ValueError(f"no wiring on {a} or {b}")
    return sum(side) / 2, caps.get(tuple(sorted((a, b))), 0.0)


def flat_width(run, cell):
    """Width (um) of the drawn cell, from its flat GDS."""
    polygons = gds_polygons(Path(run) / "cells" / cell / "flat.gds", [MET4, CAPM, (66, 20), (68, 20)])
    xs = [x for polys in polygons.values() for poly in polys for x, _ in poly]
    if not xs:
        raise ValueError(f"{run}: no geometry in the flat GDS")
    return max(xs) - min(xs)


# --- the blocks' netlists: gm_cell connections per node

def params_of(paths):
    params = {}
    for path in paths:
        for line in extraction.spice_lines(path):
            if line.lower().startswith(".param"):
                for name, text in re.findall(r"(\w+)=(\{[^}]*\}|'[^']*'|\S+)", line[6:]):
                    params[name] = evaluate(text, params)
    return params


def evaluate(text, params):
    text = text.strip("{}'")
    try:
        return float(eval(text, {"__builtins__": {}}, {**FUNCTIONS, **params}))
    except Exception:
        raise ValueError(f"cannot evaluate {text!r}") from None


def subckts(path):
    """Each .subckt of a file: name -> (pins, element lines)."""
    cells, current = {}, None
    for line in extraction.spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return cells


def node_of(net):
    """The node of one side's net: x3p -> x3."""
    if net[-1] not in "pn":
        raise ValueError(f"{net} is no side of a node")
    return net[:-1]


def connections(spice_dir, top="majlad_core"):
    """gm_cell connections and MIMs of the whole filter, as [(block instance, block, 'in' or 'out', node,
    k)] and [(block instance, block, 'mim', (top net, bottom net), um2)], and every block instance's nets
    at the top level."""
    spice_dir = Path(spice_dir)
    files = sorted(spice_dir.glob("*.spice"))
    params = params_of([spice_dir / "coefficients.spice"] + [f for f in files if f.name != "coefficients.spice"])
    cells = {}
    for f in files:
        cells.update(subckts(f))
    if top not in cells:
        raise ValueError(f"no {top} in {spice_dir}")
    out, nets_of = [], {}
    for words in cells[top][1]:
        if words[0][0] not in "Xx":
            continue
        block = words[-1]
        if block not in cells:
            # a leaf cell: its nets are all on the line
            nets_of[words[0]] = (block, set(w for w in words[1:-1] if "=" not in w))
            continue
        pins, elements = cells[block]
        nets = words[1:1 + len(pins)]
        if len(nets) != len(pins):
            raise ValueError(f"{words[0]}: {len(nets)} nets for {len(pins)} pins of {block}")
        outer = dict(zip(pins, nets))
        nets_of[words[0]] = (block, set(nets))
        for element in elements:
            if element[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in element:
                values = dict(w.split("=", 1) for w in element if "=" in w)
                top, bottom = (outer.get(n, n) for n in element[1:3])
                out.append((words[0], block, "mim", (top, bottom),
                            evaluate(values["W"], params) * evaluate(values["L"], params)))
                continue
            if element[0][0] not in "Xx" or "gm_cell" not in element:
                continue
            at = element.index("gm_cell")
            cell_nets = element[1:at]
            if len(cell_nets) < 6:
                raise ValueError(f"{block}: {element[0]} has {len(cell_nets)} nets")
            values = dict(w.split("=", 1) for w in element[at + 1:] if "=" in w)
            if "k" not in values:
                raise ValueError(f"{block}: {element[0]} has no k")
            k = evaluate(values["k"], params)
            inp, outp = (outer.get(cell_nets[i], cell_nets[i]) for i in (2, 4))
            out.append((words[0], block, "in", node_of(inp), k))
            out.append((words[0], block, "out", node_of(outp), k))
    if not any(way != "mim" for _, _, way, _, _ in out):
        raise ValueError(f"no gm_cell in {spice_dir}")
    return out, nets_of


def estimates(caps, correction, plates, width, tech, links, blocks, drawn=DRAWN, node=NODE):
    """{node: (block side, block across, top side, top across)} in F. plates is the drawn block's floating
    plate area (um2) and its bottom plates' own wiring to the substrate (F), which every block's floating
    MIMs take at the same rate a um2 and which the cells' share leaves out."""
    fixed = defaultdict(float, caps)
    for pair, value in correction.items():
        fixed[pair] -= value
        if fixed[pair] < 0:
            raise ValueError(f"the correction on {pair} exceeds its wiring")
    side_x, across_x = lumped(fixed, f"{node}p", f"{node}n")
    drawn_inst = [i for i, (b, _) in blocks.items() if b == drawn]
    if len(drawn_inst) != 1:
        raise ValueError(f"{drawn} is placed {len(drawn_inst)} times")
    drawn_inst = drawn_inst[0]
    cells = [c for c in links if c[2] != "mim"]
    mims = [c for c in links if c[2] == "mim"]

    def floating(inst, n):
        """Floating plate area (um2) a side between a node's two sides in one block."""
        return sum(a for i, _, _, (t, b), a in mims if i == inst and {t, b} == {f"{n}p", f"{n}n"}) / 2

    plate_area, plate_wiring = plates
    if plate_area <= 0 or abs(floating(drawn_inst, node) * 2 - plate_area) > 0.01 * plate_area:
        raise ValueError(f"{drawn}'s netlist and its extraction hold different floating MIMs")
    rate = plate_wiring / plate_area
    cells_x = side_x - rate * floating(drawn_inst, node)

    # integ3's own inputs, on the nodes it reads
    k_out = sum(k for i, _, way, n, k in cells if i == drawn_inst and way == "out" and n == node)
    read = [(n, k) for i, _, way, n, k in cells if i == drawn_inst and way == "in" and n != node]
    if not k_out or not read:
        raise ValueError(f"{drawn} drives no gm_cell output on {node} or reads no other node")
    side_in = sum(lumped(fixed, f"{n}p", f"{n}n")[0] for n, _ in read) / sum(k for _, k in read)
    across_in = sum(lumped(fixed, f"{n}p", f"{n}n")[1] for n, _ in read) / sum(k for _, k in read)

    per_route_side = width * (ROUTE_WIDTH_UM * tech["area"] + 2 * tech["perimeter"]) * 1e-18
    cap, offset = tech["sidewall"]
    per_route_across = width * cap / (ROUTE_GAP_UM + offset) * 1e-18

    out = {}
    for n in sorted({c[3] for c in cells}):
        owners = {i for i, _, way, m, _ in cells if way == "out" and m == n}
        if len(owners) != 1:
            continue
        owner = owners.pop()
        k_node = sum(k for i, _, way, m, k in cells if i == owner and way == "out" and m == n)
        local = sum(k for i, _, way, m, k in cells if i == owner and way == "in" and m == n)
        remote = sum(k for i, _, way, m, k in cells if i not in (owner, drawn_inst) and way == "in" and m == n)
        reached = {i for i, (_, nets) in blocks.items() if i != owner and f"{n}p" in nets}
        if owner == drawn_inst:
            block = (0.0, 0.0)
        else:
            block = (rate * floating(owner, n) + cells_x * k_node / k_out + side_in * local,
                     across_x * k_node / k_out + across_in * local)
        routes = len(reached)
        top = (side_in * remote + per_route_side * routes, across_in * remote + per_route_across * routes)
        out[n] = (*block, *top)
    if node not in out:
        raise ValueError(f"no estimate for {node}")
    return out


def write(path, run, result, text_note):
    lines = [f"* node wiring estimates, generated by python -m majlad.wireload {run}: do not edit",
             "* side: each side to VSS; across: between the sides. cw_* go into the block that drives the",
             "* node, cwt_* between the blocks (inputs in other blocks and the routes to them)"]
    lines += [f"* {line}" for line in text_note]
    for n, (side, across, top_side, top_across) in result.items():
        lines.append(f".param cw_{n}_side={side:.4g} cw_{n}_across={across:.4g} "
                     f"cwt_{n}_side={top_side:.4g} cwt_{n}_across={top_across:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m majlad.wireload")
    parser.add_argument("run")
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--tech", default=None)
    parser.add_argument("--out", default="spice/wireload.spice")
    args = parser.parse_args(argv)

    tech_path = args.tech or Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.tech"
    tech = tech_figures(tech_path)
    run = Path(args.run)
    caps = extraction.wiring(run / "netlists" / f"{DRAWN}.spice")
    correction, rows = shielded_overlap(run, DRAWN, tech)
    links, blocks = connections(args.spice)
    width = flat_width(run, DRAWN)
    plates = floating_plates(rows)
    result = estimates(caps, correction, plates, width, tech, links, blocks)

    side_x, across_x = lumped(caps, f"{NODE}p", f"{NODE}n")
    note = [f"integ3 as extracted: x3 side {side_x * 1e15:.1f} fF, across {across_x * 1e15:.1f} fF; "
            f"routes of {width:.1f} um",
            f"floating Cd halves: {plates[0]:.0f} um2 of plate, {plates[1] * 1e15:.1f} fF of bottom plate "
            f"to the substrate"]
    for top, bottom, area, edge, farads, *_ in rows:
        note.append(f"{top}/{bottom} MIM: {area:.1f} um2 of metal4 over the top plate, {farads * 1e15:.2f} fF "
                    f"taken off; its {edge:.1f} um of edge inside the plate are left in "
                    f"(up to {edge * tech['over_m3_edge'] * 1e-3:.2f} fF by the sideoverlap figure)")
    write(args.out, args.run, result, note)
    print("\n".join(note))
    print("| node | block side (fF) | block across (fF) | top side (fF) | top across (fF) |")
    print("|---|---|---|---|---|")
    for n, values in result.items():
        print(f"| {n} | " + " | ".join(f"{v * 1e15:.1f}" for v in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
