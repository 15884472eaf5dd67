import os

import klayout.db as db
import pya

OUT = globals().get("out", "build/layout")
CELLS = globals().get("cells", "div").split()

KIT = pya.Library.library_by_name("SG13_dev")

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL1: [(8, 2), (8, 25)], METAL2: [(10, 2), (10, 25)]}


def um(value):
    return int(round(value * 1000))


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(um(left), um(bottom), um(right), um(top)))


def place(cell, name, x, y, **params):
    layout = cell.layout()
    device = layout.add_pcell_variant(KIT, KIT.layout().pcell_declaration(name).id(), params)
    cell.insert(db.CellInstArray(device, db.Trans(um(x), um(y))))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def port(cell, layer, name, left, bottom, right, top):
    for pin in LABEL[layer]:
        box(cell, pin, left, bottom, right, top)
        cell.shapes(cell.layout().layer(*pin)).insert(db.Text(name, db.Trans(um((left + right) / 2), um((bottom + top) / 2))))


# DIVIDER
SEGMENTS = 4
SEGMENT_L = 82.0       # four in series make one 328 um unit
SEGMENT_W = 2.0
PITCH = 3.0            # the same pitch across unit boundaries, so every segment sees the same neighbours
HEAD = (-0.41, -0.15)  # Metal1 of a segment's lower contact, from the PCell
RAIL = 0.6             # Metal2 track width
TRACKS = {"top": -2.0, "t1": -3.2, "mid": -4.4}
VSS_RAIL = (-7.4, -6.4)

# Unit order in the row, left to right. The top half (r1, r2) takes the outer slots and the bottom
# half (r3, r4) the inner ones, so both halves share one centroid and a linear gradient along the
# row cancels in mid/top. The dummies give the outer units the same neighbours as the inner ones.
ROW = [
    ("rd1", "vss", "vss"),
    ("r1", "top", "t1"),
    ("r3", "mid", "b1"),
    ("r4", "b1", "vss"),
    ("r2", "t1", "mid"),
    ("rd2", "vss", "vss"),
]


def stub(cell, x, net):
    """Metal1 from a segment's lower head down to the track of its net."""
    left, right = x + 0.7, x + 1.3
    if net == "vss":
        box(cell, METAL1, left, VSS_RAIL[1] - 0.1, right, HEAD[1])
        return
    y = TRACKS[net]
    box(cell, METAL1, left, y - 0.3, right, HEAD[1])
    via(cell, "Metal1", "Metal2", x + 1.0, y, columns=2)


def draw_div(layout):
    cell = layout.create_cell("div")
    ends = {}

    # RESISTOR ROW
    for unit, (_, first, last) in enumerate(ROW):
        for segment in range(SEGMENTS):
            x = (SEGMENTS * unit + segment) * PITCH
            place(cell, "rhigh", x, 0, w=f"{SEGMENT_W:g}u", l=f"{SEGMENT_L:g}u", b="0")

            # series straps, top between segments 0-1 and 2-3, bottom between 1-2
            if segment in (1, 3):
                box(cell, METAL1, x - PITCH + 0.02, SEGMENT_L + 0.15, x + 1.98, SEGMENT_L + 0.41)
            if segment == 2:
                box(cell, METAL1, x - PITCH + 0.02, HEAD[0], x + 1.98, HEAD[1])

        ends.setdefault(first, []).append(SEGMENTS * unit * PITCH)
        ends.setdefault(last, []).append((SEGMENTS * (unit + 1) - 1) * PITCH)

    # b1 joins the adjacent ends of r3 and r4 directly
    left, right = ends.pop("b1")
    box(cell, METAL1, left + 0.02, HEAD[0], right + 1.98, HEAD[1])

    for net, xs in ends.items():
        for x in xs:
            stub(cell, x, net)

    # FEED-FORWARD CAPACITOR
    # top plate is top, bottom plate (Metal5) is mid
    row_end = SEGMENTS * len(ROW) * PITCH
    mim_x, mim_y = row_end + 4.0, 2.0
    place(cell, "cmim", mim_x, mim_y, w="12u", l="12u")
    tab_x = mim_x + 1.0
    box(cell, METAL5, tab_x - 0.6, TRACKS["mid"] - 0.4, tab_x + 0.6, mim_y)
    via(cell, "Metal2", "Metal5", tab_x, TRACKS["mid"], columns=2, rows=2)
    top_x = mim_x + 12.6 + 3.0
    via(cell, "Metal2", "TopMetal1", top_x, TRACKS["top"], columns=2, rows=2)
    box(cell, TOPMETAL1, mim_x + 6.0, mim_y + 5.0, top_x + 1.0, mim_y + 7.0)
    box(cell, TOPMETAL1, top_x - 1.0, TRACKS["top"] - 0.82, top_x + 1.0, mim_y + 7.0)

    # TRACKS
    for net, y in TRACKS.items():
        xs = ends[net] + {"top": [top_x - 1.0], "mid": [tab_x - 1.0], "t1": []}[net]
        box(cell, METAL2, min(xs) + 0.5, y - RAIL / 2, max(xs) + 1.5, y + RAIL / 2)

    # SUBSTRATE TIE
    # ptap1 under the vss rail, across the row, ties the resistors' bulk to vss
    tap_l = VSS_RAIL[1] - VSS_RAIL[0]
    place(cell, "ptap1", 0, VSS_RAIL[0], w=f"{row_end - 1.0:g}u", l=f"{tap_l:g}u")
    box(cell, METAL1, 0, VSS_RAIL[0], row_end - 1.0, VSS_RAIL[1])

    # PORTS
    port(cell, METAL2, "top", ends["top"][0] + 0.5, TRACKS["top"] - RAIL / 2, ends["top"][0] + 1.5, TRACKS["top"] + RAIL / 2)
    port(cell, METAL2, "mid", ends["mid"][0] + 0.5, TRACKS["mid"] - RAIL / 2, ends["mid"][0] + 1.5, TRACKS["mid"] + RAIL / 2)
    port(cell, METAL1, "vss", 0.5, VSS_RAIL[0], 1.5, VSS_RAIL[1])
    return cell


DRAW = {"div": draw_div}

os.makedirs(OUT, exist_ok=True)
for name in CELLS:
    layout = db.Layout(True)
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = DRAW[name](layout)
    layout.write(os.path.join(OUT, f"{name}.gds"))
    print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
