"""Figures from a drawn cell's extraction: device centroids of its matched groups and its wiring capacitance.

A signoff run folder (signoff run or signoff extract) holds the cell's Magic extraction as
cells/CELL/flat.ext and flat.spice, with nets named by Magic, and netlists/CELL.spice, the same devices
in the same order with the schematic's net names and the wiring capacitors.

    python -m majlad.extraction matching RUN CELL
    python -m majlad.extraction wiring RUN CELL NET...
"""

import argparse
import shlex
import sys
from collections import defaultdict
from pathlib import Path

# nets that no side of a matched group owns
GLOBAL = {"VDD", "VSS", "vcm", "vbn", "vcn", "vcc", "vtune", "vcp", "fb", "lg"}
MOS = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")


def spice_lines(path):
    """Element lines of a SPICE file, continuations joined, comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            if not out:
                raise ValueError(f"{path}: continuation before any line")
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def spice_elements(path):
    """(name, nets, model, params) of every X line of the one subcircuit in a file."""
    elements = []
    for line in spice_lines(path):
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        positional = [w for w in words[1:] if "=" not in w]
        if len(positional) < 2:
            raise ValueError(f"{path}: element line without nets: {line}")
        elements.append((words[0], positional[:-1], positional[-1], params))
    if not elements:
        raise ValueError(f"{path}: no devices")
    return elements


def spice_value(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


def wiring(path):
    """Wiring capacitors of an extracted netlist as {(net, net): farads}, each pair in sorted order."""
    caps = defaultdict(float)
    found = False
    for line in spice_lines(path):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor line without a value: {line}")
        a, b = sorted(words[1:3])
        caps[(a, b)] += spice_value(words[3])
        found = True
    if not found:
        raise ValueError(f"{path}: no wiring capacitors")
    return dict(caps)


def net_names(flat_spice, named_spice):
    """Magic's node names to the schematic's, from the two netlists' devices line by line."""
    flat, named = spice_elements(flat_spice), spice_elements(named_spice)
    if len(flat) != len(named):
        raise ValueError(f"{flat_spice} has {len(flat)} devices and {named_spice} {len(named)}")
    names = {}
    for (_, nets_a, model_a, params_a), (_, nets_b, model_b, params_b) in zip(flat, named):
        if model_a != model_b or params_a != params_b or len(nets_a) != len(nets_b):
            raise ValueError(f"the netlists differ at a {model_a} and a {model_b}: not the same extraction")
        for a, b in zip(nets_a, nets_b):
            if names.setdefault(a, b) != b:
                raise ValueError(f"Magic's node {a} is both {names[a]} and {b}")
    return names


def ext_devices(path):
    """MOS, MIM and resistor devices of a Magic .ext file as dicts with the model, position, w and l
    (Magic's units) and the terminal nodes: gate and then the others for a MOS, the plates for a MIM
    and the two ends for a resistor."""
    devices = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("device "):
            continue
        words = shlex.split(line)
        if len(words) < 8:
            raise ValueError(f"{path}: short device line: {line}")
        model = words[2]
        x, y = int(words[3]), int(words[4])
        params = {}
        i = 7
        while i < len(words) and "=" in words[i]:
            key, value = words[i].split("=", 1)
            params[key] = value
            i += 1
        rest = words[i:]
        terminals = [rest[j] for j in range(1, len(rest), 3)]
        if model.startswith(MOS):
            if len(terminals) < 2:
                raise ValueError(f"{path}: MOS without its terminals: {line}")
            devices.append({"model": model, "x": x, "y": y, "w": float(params["w"]), "l": float(params["l"]),
                            "gate": terminals[0], "sd": terminals[1:]})
        elif "cap_mim" in model:
            if len(terminals) < 2:
                raise ValueError(f"{path}: capacitor without its plates: {line}")
            devices.append({"model": model, "x": x, "y": y, "w": float(params["w"]), "l": float(params["l"]),
                            "top": terminals[0], "bottom": terminals[1]})
        elif "res" in model:
            if len(terminals) < 3:
                raise ValueError(f"{path}: resistor without its ends: {line}")
            devices.append({"model": model, "x": x, "y": y, "ends": terminals[1:3]})
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


def mirror_net(net, nets):
    """The other side's net: one letter p/n or a/b exchanged, if that net exists and neither is global."""
    if net in GLOBAL:
        return None
    for i, letter in enumerate(net):
        other = {"p": "n", "n": "p", "a": "b", "b": "a"}.get(letter)
        if other:
            candidate = net[:i] + other + net[i + 1:]
            if candidate in nets and candidate not in GLOBAL:
                return candidate
    return None


def devices(run, cell):
    """The cell's MOS devices with the schematic's net names and positions in um."""
    run = Path(run)
    names = net_names(run / "cells" / cell / "flat.spice", run / "netlists" / f"{cell}.spice")
    raw = ext_devices(run / "cells" / cell / "flat.ext")
    flat = spice_elements(run / "cells" / cell / "flat.spice")

    # Magic's length unit from the devices' widths in the two files
    widths = defaultdict(set)
    for _, nets, model, params in flat:
        if model.startswith(MOS):
            widths[(model, nets[1], frozenset((nets[0], nets[2])))].add(float(params["w"]))
    ratios = []
    for d in raw:
        if d["model"].startswith(MOS):
            key = (d["model"], d["gate"], frozenset(d["sd"]))
            for w in widths.get(key, ()):
                ratios.append(d["w"] / w)
    if not ratios:
        raise ValueError(f"{run}: no device of the .ext is in flat.spice")
    unit = sorted(ratios)[len(ratios) // 2]

    out = []
    resistors = []
    for d in raw:
        if "ends" in d:
            resistors.append([names.get(n, n) for n in d["ends"]])
        if not d["model"].startswith(MOS):
            continue
        try:
            gate = names[d["gate"]]
            sd = [names[n] for n in d["sd"]]
        except KeyError as missing:
            raise ValueError(f"{run}: node {missing} of the .ext is in no netlist") from None
        out.append({"model": d["model"], "w": round(d["w"] / unit, 3), "l": round(d["l"] / unit, 3),
                    "gate": gate, "sd": frozenset(sd), "x": d["x"] / unit, "y": d["y"] / unit})
    return out, resistors


def resistor_ends(resistors, others=()):
    """End pairs of each resistor after joining halves in series through a node that nothing else uses
    (others: the nodes of every other device)."""
    count = defaultdict(int)
    for a, b in resistors:
        count[a] += 1
        count[b] += 1
    for n in others:
        count[n] += 2
    pairs = [tuple(r) for r in resistors]
    joined = True
    while joined:
        joined = False
        for i, (a, b) in enumerate(pairs):
            for j, (c, d) in enumerate(pairs[i + 1:], i + 1):
                shared = {a, b} & {c, d}
                if len(shared) == 1 and count[next(iter(shared))] == 2:
                    mid = next(iter(shared))
                    ends = tuple(n for n in (a, b, c, d) if n != mid)
                    pairs = [p for k, p in enumerate(pairs) if k not in (i, j)] + [ends]
                    joined = True
                    break
            if joined:
                break
    return pairs


def matched_pairs(mos, resistors):
    """Centroid offsets of matched device pairs: each device against its mirror on the other side, the two
    devices of a pair whose sources a resistor joins, and two devices of one size on a shared node with
    different gates (a steering pair). Returns [(name a, name b, dx um, dy um, fingers a, fingers b)]."""
    classes = defaultdict(list)
    for d in mos:
        nets = {d["gate"], *d["sd"]}
        if len(nets) == 1:
            continue
        classes[(d["model"], d["w"], d["l"], d["gate"], d["sd"])].append(d)
    nets = {n for key in classes for n in (key[3], *key[4])}

    def centroid(key):
        members = classes[key]
        return (sum(d["x"] for d in members) / len(members), sum(d["y"] for d in members) / len(members))

    def label(key):
        return f"{key[3]}:{'/'.join(sorted(key[4]))}"

    keys = list(classes)
    found = {}
    for key in keys:
        model, w, l, gate, sd = key
        mapped = [mirror_net(n, nets) or n for n in (gate, *sd)]
        twin = (model, w, l, mapped[0], frozenset(mapped[1:]))
        if twin != key and twin in classes:
            found[frozenset((key, twin))] = "sides"
    ends = resistor_ends(resistors, nets)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            if a[:3] != b[:3] or frozenset((a, b)) in found:
                continue
            if any((x in a[4] and y in b[4]) or (y in a[4] and x in b[4]) for x, y in ends):
                found[frozenset((a, b))] = "degenerated pair"
            elif a[3] != b[3] and a[4] & b[4] and a[4] != b[4]:
                found[frozenset((a, b))] = "steering pair"
    rows = []
    for pair, kind in found.items():
        a, b = sorted(pair, key=label)
        (xa, ya), (xb, yb) = centroid(a), centroid(b)
        rows.append((kind, label(a), label(b), xb - xa, yb - ya, len(classes[a]), len(classes[b]), a[0], a[1], a[2]))
    return sorted(rows, key=lambda r: (r[7], r[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m majlad.extraction")
    sub = parser.add_subparsers(dest="command", required=True)
    m = sub.add_parser("matching", help="centroid offset of every matched pair")
    m.add_argument("run")
    m.add_argument("cell")
    c = sub.add_parser("wiring", help="wiring capacitance of nets to every other net")
    c.add_argument("run")
    c.add_argument("cell")
    c.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)

    if args.command == "matching":
        mos, resistors = devices(args.run, args.cell)
        print("| pair | model | W x L (um) | fingers | a | b | dx (um) | dy (um) |")
        print("|---|---|---|---|---|---|---|---|")
        for kind, a, b, dx, dy, na, nb, model, w, l in matched_pairs(mos, resistors):
            short = model.replace("sky130_fd_pr__", "")
            print(f"| {kind} | {short} | {w:g} x {l:g} | {na} / {nb} | {a} | {b} | {round(dx, 3) + 0.0:+.3f} | {round(dy, 3) + 0.0:+.3f} |")
        return 0

    caps = wiring(Path(args.run) / "netlists" / f"{args.cell}.spice")
    nets = args.nets
    others = sorted({n for pair in caps for n in pair if any(x in pair for x in nets)} - set(nets))
    print("| net | " + " | ".join(nets) + " |")
    print("|---|" + "---|" * len(nets))
    for other in others + [n for n in nets]:
        values = []
        for net in nets:
            value = caps.get(tuple(sorted((net, other))), 0.0) if net != other else None
            values.append("" if value is None else f"{value * 1e15:.2f}")
        print(f"| {other} | " + " | ".join(values) + " |")
    totals = [sum(v for pair, v in caps.items() if net in pair) for net in nets]
    print("| total | " + " | ".join(f"{t * 1e15:.2f}" for t in totals) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
