"""Headroom of integ3's own devices, from the headroom deck's operating-point dumps and the run's netlist."""
import math
import os
import re
import sys
from pathlib import Path

# as in benches/fixture.spice and spice/majlad.spice
INTEG3_PATH = "xdut.xcore.xi3"
CODES = (0, 16, 31)
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HeadroomError(ValueError):
    pass


def read_subckts(text):
    """Every .subckt of a netlist as name -> (ports, element lines), names in lower case as ngspice keeps them."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HeadroomError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise HeadroomError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise HeadroomError(f".subckt {current[0]} has no .ends")
    return subckts


def flatten(subckts, name, path="", nets=None):
    """The MOS devices under subckt name as (path, model, drain, gate, source), nets named from the top."""
    ports, elements = subckts[name]
    nets = nets or {}

    def net(local):
        if local in nets:
            return nets[local]
        return f"{path}.{local}" if path else local

    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1], nodes[:-1]
        where = f"{path}.{words[0]}" if path else words[0]
        if MOS_MODEL.match(model):
            if len(nodes) != 4:
                raise HeadroomError(f"{where}: a MOS needs four nodes, found {len(nodes)}")
            drain, gate, source, _ = (net(n) for n in nodes)
            devices.append((where, model, drain, gate, source))
        elif model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(nodes):
                raise HeadroomError(f"{where}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
            devices += flatten(subckts, model, where, {p: net(n) for p, n in zip(inner_ports, nodes)})
        elif not model.startswith("sky130_fd_pr__"):
            raise HeadroomError(f"{where}: no .subckt {model}")
    return devices


def saturated(devices):
    """Leave out diode-connected devices (always saturated), gate capacitors, the layout's dummies and
    the lower device of each stack.

    A stack is devices in series on one gate, drawn as fingers in parallel or not: a middle net that
    touches only the drains of the lower devices and the sources of the upper ones, every one on the
    same gate. The lower devices work in triode under the upper ones by design, and the upper ones are
    judged for the stack.
    """
    devices = [d for d in devices if d[2] != d[4] and d[3] not in (d[2], d[4])]
    terminals = {}
    for index, (_, _, drain, gate, source) in enumerate(devices):
        for role, net in (("drain", drain), ("gate", gate), ("source", source)):
            terminals.setdefault(net, []).append((role, index))

    def middle(net):
        roles = {role for role, _ in terminals[net]}
        gates = {devices[i][3] for _, i in terminals[net]}
        return roles == {"drain", "source"} and len(gates) == 1
    return [d for d in devices if not middle(d[2])]


def read_dump(path):
    """An ngspice 'show' dump with altshow set, as instance -> {parameter: value}."""
    if not path.is_file():
        raise HeadroomError(f"{path}: no operating-point dump")
    devices = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not line[0].isspace() and line.endswith(":"):
            current = devices.setdefault(line[:-1].lower(), {})
            continue
        words = line.split()
        if current is not None and len(words) >= 3 and words[0] == "model" and words[1] == "=":
            continue
        if current is not None and len(words) == 2 and re.fullmatch(NUMBER, words[1]):
            current[words[0]] = float(words[1])
            continue
        raise HeadroomError(f"{path}:{number}: cannot read {line.strip()!r}")
    if not devices:
        raise HeadroomError(f"{path}: no devices")
    return devices


def worst_device(devices, dump):
    """The least |vds| - |vdsat| over devices, in volts, with its device."""
    worst = None
    for device in devices:
        where, model = device[0], device[1]
        name = f"m.{INTEG3_PATH}.{where}.m{model}"
        values = dump.get(name)
        if values is None:
            raise HeadroomError(f"{name} is not in the dump")
        if "vds" not in values or "vdsat" not in values:
            raise HeadroomError(f"{name}: vds or vdsat missing from the dump")
        margin = abs(values["vds"]) - abs(values["vdsat"])
        if not math.isfinite(margin):
            raise HeadroomError(f"{name}: margin {margin}")
        if worst is None or margin < worst[0]:
            worst = (margin, device)
    if worst is None:
        raise HeadroomError("no saturated devices in integ3")
    return worst


def deck_figure(run_log, name):
    """A figure that the deck printed as 'name = value' (ngspice may put its plot in front of the name)."""
    if not run_log.is_file():
        raise HeadroomError(f"{run_log}: no deck log")
    found = re.findall(rf"^\s*(?:\w+\.)?{name}\s*=\s*({NUMBER})\s*$", run_log.read_text(), re.M)
    if len(found) != 1:
        raise HeadroomError(f"{run_log}: {name} printed {len(found)} times, expected once")
    return float(found[0])


def figures(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise HeadroomError(f"{cells}: no netlist")
    subckts = read_subckts(cells.read_text())
    if "integ3" not in subckts:
        raise HeadroomError(f"{cells}: no .subckt integ3")
    devices = saturated(flatten(subckts, "integ3"))

    lines = []
    integ3_v = math.inf
    for code in CODES:
        margin, (where, _, drain, gate, source) = worst_device(devices, read_dump(folder / f"headroom-op{code}"))
        lines.append(f"code {code} integ3 worst xi3.{where} ({drain} {gate} {source}) mv {1000 * margin:.4f}")
        integ3_v = min(integ3_v, margin)

    others_mv = deck_figure(folder / "run.log", "others_mv")
    integ3_mv = 1000 * integ3_v
    return lines, {"integ3_mv": integ3_mv, "min_mv": min(integ3_mv, others_mv)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("headroom_post.py: SIGNOFF_DIR is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        lines, values = figures(Path(folder))
    except HeadroomError as error:
        print(f"headroom_post.py: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
