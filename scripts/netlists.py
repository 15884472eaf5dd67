"""The netlist that each leaf cell is simulated from: the extraction of a cell drawn in
signoff/core.toml as make extract reduces it (scripts/reduce_extraction.py), else its schematic, as
the layout and extracted keys of signoff/witra.toml make signoff do."""

import functools
import os
import tomllib

from benchrun import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACRO_CONFIG = "signoff/witra.toml"
LAYOUT_CONFIG = "signoff/core.toml"
EXTRACTED = "build/extracted/{cell}.reduced.spice"


def read_config(path):
    """A configuration of the project, read once per process for each place it is read from."""
    return _load(os.path.join(ROOT, path))


@functools.cache
def _load(absolute):
    with open(absolute, "rb") as handle:
        return tomllib.load(handle)


def leaf_netlists():
    """(cell, path, kind) for every leaf cell of the macro, in the order signoff lists them. A cell
    drawn in the layout configuration is taken from its extraction, and that extraction must
    exist."""
    library = read_config(MACRO_CONFIG)["library"]
    drawn = set(read_config(LAYOUT_CONFIG)["library"]["cells"])
    leaves = []
    for cell in library["cells"]:
        if cell in drawn:
            path = EXTRACTED.format(cell=cell)
            if not os.path.exists(os.path.join(ROOT, path)):
                raise BenchError(f"{cell} is drawn ({LAYOUT_CONFIG}) but {path} is missing; run"
                                 f" make extract")
            leaves.append((cell, path, "extracted"))
        else:
            leaves.append((cell, library["schematic"].format(cell=cell), "schematic"))
    return leaves


def cell_netlist(cell):
    """The absolute path of a cell's netlist; parents that are not leaves are schematics."""
    for name, path, _ in leaf_netlists():
        if name == cell:
            return os.path.join(ROOT, path)
    return os.path.join(ROOT, "netlist", f"{cell}.sp")


def describe(leaves):
    """Which cells are extracted, in words, such as 'extracted div and ota, schematic otherwise'."""
    extracted = [cell for cell, _, kind in leaves if kind == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(leaves):
        return "extracted"
    names = extracted[-1]
    if len(extracted) > 1:
        names = ", ".join(extracted[:-1]) + " and " + names
    return f"extracted {names}, schematic otherwise"
