#!/usr/bin/env python3
"""Device area of the cells still drawn only as schematics: gate area of every MOS (the hv PMOS
accumulation capacitor C_z too), body area of every rhigh and plate area of every MIM, with m.

    python3 scripts/device_area.py CELL ...
        each cell's own devices, with its subcircuit instances of other cells left out
    python3 scripts/device_area.py --top CELL [--drawn A,B,...]
        every cell under CELL with its instance count; the cells named by --drawn are counted
        but not summed, since their area is the drawn cell's (signoff's figure)
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}
PARAM = re.compile(r"\b(w|l|m|ng)=([0-9.]+)([a-z]?)", re.IGNORECASE)
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim")


def micrometres(number, suffix):
    return float(number) * SCALE[suffix.lower()]


def cell_lines(cell):
    """The instance lines of a cell's netlist, as word lists."""
    with open(os.path.join(ROOT, "netlist", f"{cell}.sp")) as handle:
        return [line.split() for line in handle if line[:1].lower() == "x"]


def cell_area(cell):
    """Device area of one cell in um2, with its subcircuit instances of other cells left out."""
    total = 0.0
    for words in cell_lines(cell):
        model = next((word for word in words if word in DEVICES), None)
        if model is None:
            continue
        values = {key.lower(): (number, suffix) for key, number, suffix in PARAM.findall(" ".join(words))}
        width = micrometres(*values["w"])
        length = micrometres(*values["l"])
        count = float(values["m"][0]) if "m" in values else 1.0
        total += width * length * count
    return total


def subcells(cell):
    """The cells a cell places, one entry per instance: the instance's last word without '='."""
    placed = []
    for words in cell_lines(cell):
        if any(word in DEVICES for word in words):
            continue
        name = [word for word in words if "=" not in word][-1]
        if os.path.exists(os.path.join(ROOT, "netlist", f"{name}.sp")):
            placed.append(name)
    return placed


def instance_counts(top):
    """How many times every cell under top (top included) is placed."""
    counts = {}

    def walk(cell, times):
        counts[cell] = counts.get(cell, 0) + times
        for child in subcells(cell):
            walk(child, times)

    walk(top, 1)
    return counts


def main(argv):
    if len(argv) >= 3 and argv[1] == "--top":
        drawn = set(argv[4].split(",")) if len(argv) == 5 and argv[3] == "--drawn" else set()
        if len(argv) not in (3, 5) or (len(argv) == 5 and argv[3] != "--drawn"):
            print(__doc__, file=sys.stderr)
            return 2
        grand = 0.0
        for cell, count in sorted(instance_counts(argv[2]).items()):
            if cell in drawn:
                print(f"{cell} x{count} drawn")
                continue
            area = cell_area(cell)
            grand += area * count
            print(f"{cell} x{count} {area:.0f} each, {area * count:.0f}")
        print(f"total {grand:.0f}")
        return 0
    if len(argv) < 2 or argv[1].startswith("-"):
        print(__doc__, file=sys.stderr)
        return 2
    grand = 0.0
    for cell in argv[1:]:
        area = cell_area(cell)
        grand += area
        print(f"{cell} {area:.0f}")
    print(f"total {grand:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
