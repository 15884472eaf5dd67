#!/usr/bin/env python3
"""Device area of the cells still drawn only as schematics: gate area of every MOS (the hv PMOS
accumulation capacitor C_z too), body area of every rhigh and plate area of every MIM, with m.

    python3 scripts/device_area.py CELL ...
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


def cell_area(cell):
    """Device area of one cell in um2, with its subcircuit instances of other cells left out."""
    total = 0.0
    with open(os.path.join(ROOT, "netlist", f"{cell}.sp")) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = next((word for word in words if word in DEVICES), None)
            if model is None:
                continue
            values = {key.lower(): (number, suffix) for key, number, suffix in PARAM.findall(line)}
            width = micrometres(*values["w"])
            length = micrometres(*values["l"])
            count = float(values["m"][0]) if "m" in values else 1.0
            total += width * length * count
    return total


def main(argv):
    if len(argv) < 2:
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
