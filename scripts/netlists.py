"""The netlist that each leaf cell is simulated from: the extraction of a drawn cell (one listed
in signoff/core.toml, written by `signoff extract signoff/core.toml`), else its schematic."""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def drawn_cells(root=ROOT):
    with open(os.path.join(root, "signoff", "core.toml"), "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def cell_netlist(cell, root=ROOT):
    """A drawn cell whose extraction is missing is an error, never a quiet fallback."""
    if cell in drawn_cells(root):
        path = os.path.join(root, "build", "extracted", f"{cell}.spice")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} missing; run make pex")
        return path
    return os.path.join(root, "netlist", f"{cell}.sp")


def describe(cells, root=ROOT):
    """A few words on the netlists, for titles and records."""
    drawn = [cell for cell in cells if cell in drawn_cells(root)]
    if not drawn:
        return "schematic"
    return f"extracted {', '.join(drawn)}, schematic otherwise"
