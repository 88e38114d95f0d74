#!/usr/bin/env python3
"""Compare the cells' xschem netlists with a saved reference set.

    build/venv/bin/python cells/compare_netlists.py REFERENCE_DIR [--netlists DIR] [CELL ...]

Every line of each netlist is compared after joining '+' continuation lines, in any order, except the
sch_path comment, which names the schematic's folder. The exit status is 1 on any difference and 2 when a
netlist is missing or has no .subckt line for its cell.
"""

import argparse
import sys
from pathlib import Path

CELLS = ["gm_cell", "cmfb_dda", "bias_core", "trim_dac", "tune_servo", "buffer"]


class NetlistError(Exception):
    pass


def netlist_lines(path, cell):
    """The netlist's logical lines, continuations joined and whitespace collapsed."""
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        line = " ".join(raw.split())
        if not line or line.startswith("** sch_path:"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    subckts = [line for line in lines if line.lower().startswith(".subckt ")]
    if len(subckts) != 1 or subckts[0].split()[1] != cell:
        raise NetlistError(f"{path}: expected one .subckt {cell}, found {len(subckts)}")
    if lines[-1].lower() != ".ends":
        raise NetlistError(f"{path}: does not end with .ends")
    return lines


def compare(reference_path, netlist_path, cell):
    """Differences as (lines only in the reference, lines only in the netlist, same order)."""
    reference = netlist_lines(reference_path, cell)
    netlist = netlist_lines(netlist_path, cell)
    only_reference = sorted(set(reference) - set(netlist))
    only_netlist = sorted(set(netlist) - set(reference))
    if not only_reference and not only_netlist and sorted(reference) != sorted(netlist):
        only_reference = only_netlist = ["(a line repeated a different number of times)"]
    return only_reference, only_netlist, reference == netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", type=Path)
    parser.add_argument("--netlists", type=Path, default=Path("build/netlist"))
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_intermixed_args(argv)

    status = 0
    for cell in args.cells:
        name = f"{cell}.spice"
        try:
            only_reference, only_netlist, same_order = compare(args.reference / name, args.netlists / name, cell)
        except NetlistError as error:
            print(f"{cell}: {error}")
            status = 2
            continue
        if only_reference or only_netlist:
            print(f"{cell}: DIFFERENT")
            for line in only_reference:
                print(f"  - {line}")
            for line in only_netlist:
                print(f"  + {line}")
            status = max(status, 1)
        else:
            print(f"{cell}: same" + ("" if same_order else " (in a different order)"))
    return status


if __name__ == "__main__":
    sys.exit(main())
