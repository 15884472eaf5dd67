import os

import klayout.db as db
import pya

OUT = globals().get("out", "build/layout")
CELLS = globals().get("cells", "div").split()

KIT = pya.Library.library_by_name("SG13_dev")

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
CONT = (6, 0)
POLY = (5, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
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


# OTA
TRACK = 1.0            # Metal2 track and Metal3 channel pitch
WIRE = 0.4
CHANNEL = ["vin", "vss", "inp", "inn", "innf", "out", "en_h", "ib", "pb", "vbnc", "vbn",
           "tail", "f1", "f2", "x", "p5", "p6"]
ROW_X = len(CHANNEL) * TRACK + 3.0


def via1(cell, x, y):
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def channel_x(net):
    return (CHANNEL.index(net) + 0.5) * TRACK


class Row:
    """Devices on one baseline, Metal2 tracks below for sources and drains, above for gates."""

    def __init__(self, cell, rails, y, below, above, height):
        self.cell, self.rails = cell, rails
        self.below = {net: y - 0.8 - TRACK * index for index, net in enumerate(below)}
        self.above = {net: y + height + 1.6 + TRACK * index for index, net in enumerate(above)}
        self.y = y
        self.reach = {}

    def drop(self, x, top, net):
        track = self.below[net]
        box(self.cell, METAL1, x - 0.08, track, x + 0.08, top)
        via1(self.cell, x, track)
        self.reach.setdefault(("below", net), []).append(x)

    def lift(self, x, bottom, net):
        track = self.above[net]
        box(self.cell, METAL1, x - 0.1, bottom, x + 0.1, track)
        via1(self.cell, x, track)
        self.reach.setdefault(("above", net), []).append(x)

    def mos(self, model, x, w, l, ng, gate, columns):
        cell, y = self.cell, self.y
        place(cell, model, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        finger = w / ng
        pitch = l + 0.38
        for index, net in enumerate(columns):
            self.drop(x + 0.15 + index * pitch, y + 0.2, net)

        # The kit's MOS PCells leave the gate poly bare, so a poly strap with one contact per
        # finger is drawn above the active area.
        top = y + finger
        left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
        for index in range(ng):
            poly = x + 0.34 + index * pitch
            box(cell, POLY, poly, top, poly + l, top + 0.8)
            centre = poly + l / 2
            box(cell, CONT, centre - 0.08, top + 0.47, centre + 0.08, top + 0.63)
        box(cell, POLY, left, top + 0.3, right, top + 0.8)
        box(cell, METAL1, min(left, x + 0.34 + l / 2 - 0.15), top + 0.39, max(right, x + 0.34 + l / 2 + 0.15), top + 0.71)
        self.lift(x + 0.34 + l / 2, top + 0.5, gate)
        return x + ng * pitch + 0.3

    def tap(self, model, x, height, net):
        place(self.cell, model, x, self.y, w="1u", l=f"{height:g}u")
        self.drop(x + 0.5, self.y + 0.3, net)
        return x + 1.0

    def tracks(self):
        for (side, net), xs in self.reach.items():
            y = (self.below if side == "below" else self.above)[net]
            start = channel_x(net)
            box(self.cell, METAL2, start - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
            self.rails.setdefault(net, []).append(y)


def well(cell, left, bottom, right, top):
    box(cell, NWELL, left, bottom, right, top)


def oxide(cell, left, bottom, right, top):
    box(cell, THICK_OXIDE, left, bottom, right, top)


def resistor(row, x, length, segments, first, last):
    """rhigh chain of equal segments with both ends at the bottom."""
    cell, y = row.cell, row.y
    segment = length / segments
    for index in range(segments):
        sx = x + index * 1.5
        place(cell, "rhigh", sx, y, w="0.5u", l=f"{segment:g}u", b="0")
        if index % 2 == 1:
            box(cell, METAL1, sx - 1.5 + 0.02, y + segment + 0.15, sx + 0.48, y + segment + 0.41)
        if index % 2 == 0 and index > 0:
            box(cell, METAL1, sx - 1.5 + 0.02, y - 0.41, sx + 0.48, y - 0.15)
    row.drop(x + 0.25, y - 0.2, first)
    row.drop(x + (segments - 1) * 1.5 + 0.25, y - 0.2, last)
    return x + segments * 1.5 + 1.5


def draw_ota(layout):
    cell = layout.create_cell("ota")
    rails = {}

    # RESISTORS
    # Each chain folds in equal segments at a 1.5 um pitch, with both ends at the bottom.
    row = Row(cell, rails, 0.0, ["vss", "vin", "pb", "ib", "vbnc", "vbn", "inn", "innf"], [], 0)
    place(cell, "ptap1", ROW_X, 0.0, w="1u", l="20u")
    row.drop(ROW_X + 0.5, 0.3, "vss")
    x = ROW_X + 3.0
    x = resistor(row, x, 3676.0, 40, "vin", "pb")       # rpb
    x = resistor(row, x, 68.0, 2, "pb", "ib")           # rp
    x = resistor(row, x, 432.0, 6, "vbnc", "vbn")       # rn
    x = resistor(row, x, 735.0, 10, "inn", "innf")      # rf

    # filter capacitor, top plate innf on TopMetal1, bottom plate vss on Metal5
    mim_x, mim_y = x + 3.0, 2.0
    place(cell, "cmim", mim_x, mim_y, w="36.5u", l="36.5u")
    tab_x = mim_x + 1.0
    box(cell, METAL5, tab_x - 0.6, row.below["vss"] - 0.4, tab_x + 0.6, mim_y)
    via(cell, "Metal2", "Metal5", tab_x, row.below["vss"], columns=2, rows=2)
    top_x = mim_x + 36.5 + 3.6
    via(cell, "Metal2", "TopMetal1", top_x, row.below["innf"], columns=2, rows=2)
    box(cell, TOPMETAL1, mim_x + 20.0, mim_y + 20.0, top_x + 1.0, mim_y + 22.0)
    box(cell, TOPMETAL1, top_x - 1.0, row.below["innf"] - 0.82, top_x + 1.0, mim_y + 22.0)
    row.reach[("below", "vss")].append(tab_x + 0.5)
    row.reach[("below", "innf")].append(top_x + 0.5)
    row.tracks()

    # NMOS
    # The folding sinks xmn1 and xmn2 sit side by side in the same orientation, so a gradient
    # along the row and the source-drain asymmetry shift both sinks alike.
    y = 100.0
    row = Row(cell, rails, y, ["vss", "vbn", "f1", "f2", "x", "out"], ["vbn", "vbnc"], 5.0)
    # A tie sits between every pair of devices, to keep every active area within the 20 um of
    # LU.a and LU.b.
    x = ROW_X
    for model, w, l, ng, gate, columns in [
        ("nmosHV", 1.5, 15.0, 1, "vbn", ["vbn", "vss"]),          # xmnb
        ("nmosHV", 10.0, 15.0, 2, "vbn", ["vss", "f1", "vss"]),   # xmn1
        ("nmosHV", 10.0, 15.0, 2, "vbn", ["vss", "f2", "vss"]),   # xmn2
        ("nmosHV", 4.0, 3.0, 1, "vbnc", ["f1", "x"]),             # xmn3
        ("nmosHV", 4.0, 3.0, 1, "vbnc", ["f2", "out"]),           # xmn4
    ]:
        x = row.tap("ptap1", x, 5.0, "vss") + 2.0
        x = row.mos(model, x, w, l, ng, gate, columns) + 2.0
    x = row.tap("ptap1", x, 5.0, "vss")
    # One ThickGateOx over the whole row, because the devices' own boxes would sit closer than
    # TGO.e and leave the ties' active too near their edges (TGO.b).
    oxide(cell, ROW_X - 0.5, y - 0.6, x + 0.5, y + 5.6)
    row.tracks()

    # PMOS
    # The mirror xmp5 and xmp6 sit side by side in the same orientation, for the same reason
    # as the sinks. Every device here has its bulk on vin, in one well, with ties placed as in
    # the NMOS row.
    y = 120.0
    row = Row(cell, rails, y, ["vin", "out", "pb", "vbnc", "tail", "p5", "p6", "x"], ["en_h", "pb", "x", "ib"], 8.0)
    start = ROW_X
    x = start
    for model, w, l, ng, gate, columns in [
        ("pmosHV", 1.0, 0.5, 1, "en_h", ["out", "vin"]),                # xmsout
        ("pmosHV", 8.0, 2.0, 2, "pb", ["vin", "pb", "vin"]),            # xmpb
        ("pmosHV", 2.0, 2.0, 1, "pb", ["vin", "vbnc"]),                 # xmpl
        ("pmosHV", 24.0, 2.0, 6, "pb", ["vin", "tail"] * 3 + ["vin"]),  # xmpt
        ("pmosHV", 16.0, 8.0, 2, "x", ["vin", "p5", "vin"]),            # xmp5
        ("pmosHV", 16.0, 8.0, 2, "x", ["vin", "p6", "vin"]),            # xmp6
        ("pmosHV", 4.0, 1.0, 1, "ib", ["p5", "x"]),                     # xmp7
        ("pmosHV", 4.0, 1.0, 1, "ib", ["p6", "out"]),                   # xmp8
    ]:
        x = row.tap("ntap1", x, 8.0, "vin") + 1.5
        x = row.mos(model, x, w, l, ng, gate, columns) + 1.5
    x = row.tap("ntap1", x, 8.0, "vin")
    well(cell, start - 0.7, y - 0.7, x + 0.7, y + 8.7)
    oxide(cell, start - 0.7, y - 0.7, x + 0.7, y + 8.7)
    row.tracks()

    # INPUT PAIR
    # xmp1 (A) and xmp2 (B) in two rows, D A B B A D over D B A A B D, so both sides share one
    # centroid in x and in y. The tail-tied dummies give the outer fingers the same
    # neighbours as the inner ones. Every finger has its own well and tap on the tail.
    for index, order in enumerate(["DABBAD", "DBAABD"]):
        y = 145.0 + index * 15.0
        row = Row(cell, rails, y, ["tail", "f1", "f2"], ["inp", "innf", "tail"], 5.0)
        for slot, side in enumerate(order):
            x = ROW_X + slot * 10.0
            drain, gate = {"A": ("f1", "inp"), "B": ("f2", "innf"), "D": ("tail", "tail")}[side]
            row.tap("ntap1", x, 5.0, "tail")
            row.mos("pmosHV", x + 2.0, 5.0, 4.0, 1, gate, ["tail", drain])
            well(cell, x - 0.7, y - 0.7, x + 7.3, y + 5.7)
            oxide(cell, x - 0.7, y - 0.7, x + 7.3, y + 5.7)
        row.tracks()

    # CHANNEL
    # one Metal3 line per net at the left edge joins that net's tracks in every row
    for net, ys in rails.items():
        if len(ys) > 1:
            x = channel_x(net)
            for y in ys:
                via2(cell, x, y)
            box(cell, METAL3, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)

    # PORTS
    for net in ["vin", "vss", "inp", "inn", "out", "en_h", "ib"]:
        y = min(rails[net])
        x = channel_x(net)
        port(cell, METAL2, net, x + 0.3, y - WIRE / 2, x + 1.0, y + WIRE / 2)
    return cell


DRAW = {"div": draw_div, "ota": draw_ota}

os.makedirs(OUT, exist_ok=True)
for name in CELLS:
    layout = db.Layout(True)
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = DRAW[name](layout)
    layout.write(os.path.join(OUT, f"{name}.gds"))
    print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
