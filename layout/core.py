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
           "tail", "f1", "f2", "x", "p5", "p6", "ss"]
ROW_X = len(CHANNEL) * TRACK + 3.0


def via1(cell, x, y):
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def channel_x(net, channel=CHANNEL):
    return (channel.index(net) + 0.5) * TRACK


def join(cell, rails, channel):
    """One Metal3 line per net in the channel at the left edge, with a via to each track."""
    for net, ys in rails.items():
        if len(ys) > 1:
            x = channel_x(net, channel)
            for y in ys:
                via2(cell, x, y)
            box(cell, METAL3, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)


class Row:
    """Devices on one baseline, Metal2 tracks below for sources and drains, above for gates."""

    def __init__(self, cell, rails, y, below, above, height, channel=CHANNEL):
        self.cell, self.rails, self.channel = cell, rails, channel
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
        # Under 0.3 um the PCell draws a dog-bone active with 0.3 um heads, and its gate starts
        # 0.03 um further in.
        gate_x = 0.34 if finger >= 0.3 else 0.37
        pitch = l + 2 * gate_x - 0.3
        for index, net in enumerate(columns):
            self.drop(x + 0.15 + index * pitch, y + 0.2, net)

        # The kit's MOS PCells leave the gate poly bare, so a poly strap with one contact per
        # finger is drawn above the active area.
        top = y + max(finger, 0.3)
        left, right = x + gate_x, x + gate_x + (ng - 1) * pitch + l
        for index in range(ng):
            poly = x + gate_x + index * pitch
            box(cell, POLY, poly, top, poly + l, top + 0.8)
            centre = poly + l / 2
            if l < 0.3:
                box(cell, POLY, centre - 0.17, top + 0.3, centre + 0.17, top + 0.8)
            box(cell, CONT, centre - 0.08, top + 0.47, centre + 0.08, top + 0.63)
        box(cell, POLY, left, top + 0.3, right, top + 0.8)
        box(cell, METAL1, min(left, x + gate_x + l / 2 - 0.15), top + 0.39, max(right, x + gate_x + l / 2 + 0.15), top + 0.71)
        self.lift(x + gate_x + l / 2, top + 0.5, gate)
        return x + ng * pitch + 0.3

    def tap(self, model, x, height, net):
        place(self.cell, model, x, self.y, w="1u", l=f"{height:g}u")
        self.drop(x + 0.5, self.y + 0.3, net)
        return x + 1.0

    def tracks(self):
        for (side, net), xs in self.reach.items():
            y = (self.below if side == "below" else self.above)[net]
            # a net that stays on one track needs no channel slot
            start = channel_x(net, self.channel) if net in self.channel else min(xs)
            box(self.cell, METAL2, start - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
            self.rails.setdefault(net, []).append(y)


def well(cell, left, bottom, right, top):
    box(cell, NWELL, left, bottom, right, top)


def oxide(cell, left, bottom, right, top):
    box(cell, THICK_OXIDE, left, bottom, right, top)


def resistor(row, x, length, segments, first, last, gap=1.5):
    """rhigh chain of equal segments with both ends at the bottom."""
    cell, y = row.cell, row.y
    segment = round(length / segments, 2)
    for index in range(segments):
        sx = x + index * 1.5
        place(cell, "rhigh", sx, y, w="0.5u", l=f"{segment:g}u", b="0")
        if index % 2 == 1:
            box(cell, METAL1, sx - 1.5 + 0.02, y + segment + 0.15, sx + 0.48, y + segment + 0.41)
        if index % 2 == 0 and index > 0:
            box(cell, METAL1, sx - 1.5 + 0.02, y - 0.41, sx + 0.48, y - 0.15)
    row.drop(x + 0.25, y - 0.2, first)
    row.drop(x + (segments - 1) * 1.5 + 0.25, y - 0.2, last)
    return x + segments * 1.5 + gap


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
    row = Row(cell, rails, y, ["vin", "out", "pb", "vbnc", "tail", "p5", "p6", "x", "ss"], ["en_h", "pb", "x", "ib"], 8.0)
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
        ("pmosHV", 0.5, 2.0, 1, "pb", ["vin", "ss"]),                   # xmpss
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

    # SOFT-START INPUT
    # xmp_ss sits in a row of its own above the pair, so the pair keeps its common centroid.
    y = 175.0
    row = Row(cell, rails, y, ["tail", "f2"], ["ss"], 5.0)
    row.tap("ntap1", ROW_X, 5.0, "tail")
    row.mos("pmosHV", ROW_X + 2.0, 2.5, 4.0, 1, "ss", ["tail", "f2"])
    well(cell, ROW_X - 0.7, y - 0.7, ROW_X + 7.3, y + 5.7)
    oxide(cell, ROW_X - 0.7, y - 0.7, ROW_X + 7.3, y + 5.7)
    row.tracks()

    # CHANNEL
    join(cell, rails, CHANNEL)

    # PORTS
    for net in ["vin", "vss", "inp", "inn", "out", "en_h", "ib", "ss"]:
        y = min(rails[net])
        x = channel_x(net)
        port(cell, METAL2, net, x + 0.3, y - WIRE / 2, x + 1.0, y + WIRE / 2)
    return cell


# REFERENCE
REF_CHANNEL = [
    "vka", "vss", "en", "trim0", "trim1", "trim2", "trim3", "vref", "vhi", "vtap", "ready",
    "ib_ota1", "ib_ota2", "ib_pass1", "ib_pass2", "ib_bleed",
    "ib_cmp1", "ib_cmp2", "ib_cmp3", "ib_cmp4", "ib_cmp5", "ib_cmp6", "ib_cmp7",
    "en_b", "pbias", "nbias", "core_src", "kick", "idle", "vcore", "vbias", "core_diode", "amp_tail",
    "amp_mirror", "amp_out", "fb", "ready_tap"] + [f"tap{code}" for code in range(16)] + [
    "trim0_b", "trim1_b", "trim2_b", "trim3_b", "sink_gate", "cmp_tail", "cmp_a", "cmp_b",
    "settle_b", "dly_src", "delay", "ready_b"]
REF_X = len(REF_CHANNEL) * TRACK + 3.0
REF_PORTS = ["vka", "vss", "en", "trim0", "trim1", "trim2", "trim3", "vref", "vhi", "vtap",
             "ready", "ib_ota1", "ib_ota2", "ib_pass1", "ib_pass2", "ib_bleed",
             "ib_cmp1", "ib_cmp2", "ib_cmp3", "ib_cmp4", "ib_cmp5", "ib_cmp6", "ib_cmp7"]

# Tap string, top to bottom, as (length, segments, upper net, lower net)
STRING = [
    (38.56, 2, "vhi", "vref"),        # xrs_top
    (77.11, 2, "vref", "vtap"),       # xrs0
    (77.11, 2, "vtap", "ready_tap"),  # xrs1
    (124.52, 2, "ready_tap", "tap0"), # xrs2
    (19.60, 2, "tap0", "tap1"),       # xrs3
    (19.28, 2, "tap1", "tap2"),       # xrs4
    (18.98, 2, "tap2", "tap3"),       # xrs5
    (18.70, 2, "tap3", "tap4"),       # xrs6
    (18.40, 2, "tap4", "tap5"),       # xrs7
    (18.12, 2, "tap5", "tap6"),       # xrs8
    (17.84, 2, "tap6", "tap7"),       # xrs9
    (17.56, 2, "tap7", "tap8"),       # xrs10
    (17.28, 2, "tap8", "tap9"),       # xrs11
    (17.02, 2, "tap9", "tap10"),      # xrs12
    (16.76, 2, "tap10", "tap11"),     # xrs13
    (16.50, 2, "tap11", "tap12"),     # xrs14
    (16.24, 2, "tap12", "tap13"),     # xrs15
    (15.98, 2, "tap13", "tap14"),     # xrs16
    (15.74, 2, "tap14", "tap15"),     # xrs17
    (999.36, 24, "tap15", "vss"),     # xrs18
]

# Trim mux, as (gate, source, drain): a bit's switch pairs take the even input on the bit's
# complement and the odd one on the bit itself.
MUX = [
    ("trim0_b", "tap0", "mux0_0"),    # xmsel0_0
    ("trim0", "tap1", "mux0_0"),      # xmsel0_1
    ("trim0_b", "tap2", "mux0_1"),    # xmsel0_2
    ("trim0", "tap3", "mux0_1"),      # xmsel0_3
    ("trim0_b", "tap4", "mux0_2"),    # xmsel0_4
    ("trim0", "tap5", "mux0_2"),      # xmsel0_5
    ("trim0_b", "tap6", "mux0_3"),    # xmsel0_6
    ("trim0", "tap7", "mux0_3"),      # xmsel0_7
    ("trim0_b", "tap8", "mux0_4"),    # xmsel0_8
    ("trim0", "tap9", "mux0_4"),      # xmsel0_9
    ("trim0_b", "tap10", "mux0_5"),   # xmsel0_10
    ("trim0", "tap11", "mux0_5"),     # xmsel0_11
    ("trim0_b", "tap12", "mux0_6"),   # xmsel0_12
    ("trim0", "tap13", "mux0_6"),     # xmsel0_13
    ("trim0_b", "tap14", "mux0_7"),   # xmsel0_14
    ("trim0", "tap15", "mux0_7"),     # xmsel0_15
    ("trim1_b", "mux0_0", "mux1_0"),  # xmsel1_0
    ("trim1", "mux0_1", "mux1_0"),    # xmsel1_1
    ("trim1_b", "mux0_2", "mux1_1"),  # xmsel1_2
    ("trim1", "mux0_3", "mux1_1"),    # xmsel1_3
    ("trim1_b", "mux0_4", "mux1_2"),  # xmsel1_4
    ("trim1", "mux0_5", "mux1_2"),    # xmsel1_5
    ("trim1_b", "mux0_6", "mux1_3"),  # xmsel1_6
    ("trim1", "mux0_7", "mux1_3"),    # xmsel1_7
    ("trim2_b", "mux1_0", "mux2_0"),  # xmsel2_0
    ("trim2", "mux1_1", "mux2_0"),    # xmsel2_1
    ("trim2_b", "mux1_2", "mux2_1"),  # xmsel2_2
    ("trim2", "mux1_3", "mux2_1"),    # xmsel2_3
    ("trim3_b", "mux2_0", "fb"),      # xmsel3_0
    ("trim3", "mux2_1", "fb"),        # xmsel3_1
]


# Bias divider in slot order, as (length, segments, upper net, lower net)
DIVIDER_NETS = ["vbias"] + [f"div_{index}" for index in range(1, 6)] + ["vcore"] + [
    f"div_{index}" for index in range(7, 16)] + ["vss"]
DIVIDER_SLOTS = [7, 8, 1, 9, 10, 2, 11, 3, 4, 12, 5, 13, 14, 6, 15, 16]  # xrd of each slot
DIVIDER = [(87.5, 2, DIVIDER_NETS[unit - 1], DIVIDER_NETS[unit]) for unit in DIVIDER_SLOTS]


def fingers(source, drain, count):
    """Source and drain columns of a multi-finger device, source at both ends for even count."""
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def sink(drain, count):
    """hv NMOS sink of 1 x 4 um fingers, the finger of xmsink_ref, in pieces of at most five
    with a tie before each piece."""
    pieces = []
    while count > 0:
        size = min(count, 5)
        pieces += ["tap", ("nmosHV", float(size), 4.0, size, "sink_gate", fingers("vss", drain, size))]
        count -= size
    return pieces


def lay(row, x, items, tie, net, height, gap):
    """Devices left to right, with a tie of the row's bulk wherever the list says 'tap'."""
    for item in items:
        if item == "tap":
            x = row.tap(tie, x, height, net) + gap
        else:
            x = row.mos(item[0], x, *item[1:]) + gap
    return x


def rows_top(row, height):
    return max(row.above.values()) + 0.5 if row.above else row.y + height + 0.5


def next_y(top, below):
    return top + 2.0 + 0.8 + TRACK * (len(below) - 1) + 0.5


def mim(cell, row, x, size, top_net, bottom_net):
    """cmim beside a row, bottom plate (Metal5) and top plate (TopMetal1) down to their tracks."""
    mim_y = row.y + 2.0
    place(cell, "cmim", x, mim_y, w=f"{size:g}u", l=f"{size:g}u")
    tab_x = x + 1.0
    box(cell, METAL5, tab_x - 0.6, row.below[bottom_net] - 0.4, tab_x + 0.6, mim_y)
    via(cell, "Metal2", "Metal5", tab_x, row.below[bottom_net], columns=2, rows=2)
    top_x = x + size + 3.6
    via(cell, "Metal2", "TopMetal1", top_x, row.below[top_net], columns=2, rows=2)
    middle = mim_y + size / 2
    box(cell, TOPMETAL1, x + size / 2, middle - 1.0, top_x + 1.0, middle + 1.0)
    box(cell, TOPMETAL1, top_x - 1.0, row.below[top_net] - 0.82, top_x + 1.0, middle + 1.0)
    row.reach.setdefault(("below", bottom_net), []).append(tab_x + 0.5)
    row.reach.setdefault(("below", top_net), []).append(top_x + 0.5)
    return top_x + 4.0


def draw_ref(layout):
    cell = layout.create_cell("ref")
    rails = {}

    # RESISTORS
    below = ["vss", "vhi", "vref", "vtap", "ready_tap"] + [f"tap{code}" for code in range(16)] + [
        "amp_out", "comp_mid", "vbias", "bias_1", "core_diode", "vcore"] + [
        f"div_{index}" for index in range(1, 16)] + ["core_src", "core_mid", "kick", "delay"]
    y = TRACK * len(below) + 1.0
    row = Row(cell, rails, y, below, [], 0, REF_CHANNEL)
    place(cell, "ptap1", REF_X, y, w="1u", l="20u")
    row.drop(REF_X + 0.5, y + 0.3, "vss")

    # The capacitors, xrz and the top of the string come first, next to the channel, so the
    # tracks of the ready delay node and of the buffer's output stay short.
    x = mim(cell, row, REF_X + 3.0, 14.0, "delay", "vss")         # xcdly
    x = mim(cell, row, x, 25.0, "comp_mid", "vhi")                # xcc
    x = resistor(row, x, 400.0, 8, "amp_out", "comp_mid")         # xrz

    # The string's units sit side by side at one 1.5 um pitch, every segment 0.5 um wide and
    # in the same direction, so the tap ratios depend on lengths alone and track over process
    # and gradients. A shorted pair at each end gives the end units the same neighbours.
    x = resistor(row, x, 38.56, 2, "vss", "vss", gap=0)
    for length, segments, upper, lower in STRING:
        x = resistor(row, x, length, segments, upper, lower, gap=0)
    x = resistor(row, x, 83.28, 2, "vss", "vss")

    x = resistor(row, x, 3086.0, 52, "kick", "vss")               # xrkick
    x = resistor(row, x, 200.0, 4, "core_src", "core_mid")        # xrc1
    x = resistor(row, x, 200.0, 4, "core_mid", "vss")             # xrc2
    x = resistor(row, x, 116.0, 4, "vbias", "bias_1")             # xrb1
    x = resistor(row, x, 116.0, 4, "bias_1", "core_diode")        # xrb2

    # The divider's units sit side by side at the string's pitch, the six above vcore in
    # slots 2, 5, 7, 8, 10 and 13 of the sixteen, so both parts share one centroid, and a
    # shorted unit closes each end.
    x = resistor(row, x, 87.5, 2, "vss", "vss", gap=0)
    for length, segments, upper, lower in DIVIDER:
        x = resistor(row, x, length, segments, upper, lower, gap=0)
    x = resistor(row, x, 87.5, 2, "vss", "vss")
    row.tracks()
    top = y + 60.0  # above the 59.35 um segments of xrkick
    start = REF_X

    # PMOS MIRRORS
    # Every pbias and amp_out mirror sits in this row in one orientation, between shorted
    # dummies, so the core's currents and their copies track. The core mirrors are 6 x 12 um,
    # because their mismatch sets much of the spread of vref, and the four units of xmp3 sit two
    # on either side of xmp2 and xmp1. The row lies right above the resistors, with xmout next
    # to the channel, to keep vhi light.
    below = ["vka", "nbias", "pbias", "vbias", "kick", "cmp_tail", "dly_src", "settle_b",
             "amp_mirror", "amp_out", "sink_gate", "vhi"]
    above = ["vka", "pbias", "amp_mirror", "amp_out"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 7.0, REF_CHANNEL)
    dummy = ("pmos", 2.0, 4.0, 1, "vka", ["vka", "vka"])
    x = lay(row, start, [
        "tap", dummy,
        ("pmos", 7.0, 4.0, 1, "amp_out", ["vka", "vhi"]),         # xmout
        ("pmos", 6.9, 4.0, 1, "amp_out", ["vka", "sink_gate"]),   # xmmir
        "tap",
        ("pmos", 2.0, 4.0, 1, "amp_mirror", ["vka", "amp_out"]),     # xmload_b
        ("pmos", 2.0, 4.0, 1, "amp_mirror", ["vka", "amp_mirror"]),  # xmload_a
        "tap",
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "vbias"]),        # xmp3a
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "vbias"]),        # xmp3b
        "tap",
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "pbias"]),        # xmp2
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "nbias"]),        # xmp1
        "tap",
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "vbias"]),        # xmp3c
        ("pmos", 6.0, 12.0, 1, "pbias", ["vka", "vbias"]),        # xmp3d
        "tap",
        ("pmos", 8.0, 4.0, 2, "pbias", ["vka", "kick", "vka"]),   # xmkick_up
        "tap",
        ("pmos", 1.0, 4.0, 1, "pbias", ["vka", "cmp_tail"]),      # xmcmp_tail
        ("pmos", 1.0, 4.0, 1, "pbias", ["vka", "dly_src"]),       # xmdly_src
        ("pmos", 0.5, 4.0, 1, "pbias", ["vka", "settle_b"]),      # xmlow_p
        dummy, "tap",
    ], "ntap1", "vka", 7.0, 1.5) - 1.5
    well(cell, start - 0.7, y - 0.7, x + 0.7, y + 7.7)
    row.tracks()
    top = rows_top(row, 7.0)

    # PMOS SWITCHES
    below = ["vka", "en_b", "pbias", "kick_src", "nbias", "idle", "amp_out", "trim0_b", "trim1_b",
             "trim2_b", "trim3_b", "cmp_tail", "cmp_a", "cmp_b", "settle_b", "dly_src", "delay",
             "ready_b", "ready"]
    above = ["en", "en_b", "kick", "trim0", "trim1", "trim2", "trim3", "ready_tap", "vcore",
             "settle_b", "delay", "ready_b"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 2.0, REF_CHANNEL)
    x = lay(row, start, [
        "tap",
        ("pmos", 0.3, 0.13, 1, "settle_b", ["dly_src", "delay"]),   # xmdly_sw
        ("pmos", 0.3, 1.0, 1, "delay", ["ready_b", "vka"]),         # xmrdy1_p
        ("pmos", 0.6, 0.13, 1, "ready_b", ["ready", "vka"]),        # xmrdy2_p
        "tap",
        ("pmos", 0.3, 0.13, 1, "en", ["en_b", "vka"]),            # xmen_p
        ("pmos", 0.3, 0.13, 1, "en", ["pbias", "vka"]),           # xmoff_p
        ("pmos", 0.3, 0.13, 1, "en", ["amp_out", "vka"]),         # xmout_off
        ("pmos", 0.3, 0.13, 1, "en", ["settle_b", "vka"]),        # xmlow_off
        "tap",
        ("pmos", 0.3, 0.13, 1, "en_b", ["vka", "kick_src"]),      # xmkick_en
        ("pmos", 0.3, 2.0, 1, "kick", ["kick_src", "nbias"]),     # xmkick
        ("pmos", 0.3, 0.13, 1, "kick", ["idle", "vka"]),          # xmidle_p
        ("pmos", 0.3, 0.13, 1, "kick", ["amp_out", "vka"]),       # xmout_hold
        "tap",
        ("pmos", 0.3, 0.13, 1, "trim0", ["trim0_b", "vka"]),      # xmtinv0_p
        ("pmos", 0.3, 0.13, 1, "trim1", ["trim1_b", "vka"]),      # xmtinv1_p
        ("pmos", 0.3, 0.13, 1, "trim2", ["trim2_b", "vka"]),      # xmtinv2_p
        ("pmos", 0.3, 0.13, 1, "trim3", ["trim3_b", "vka"]),      # xmtinv3_p
        "tap",
        # ready comparator pair side by side, one orientation
        ("pmos", 2.0, 2.0, 1, "ready_tap", ["cmp_tail", "cmp_a"]),  # xmcmp_tap
        ("pmos", 2.0, 2.0, 1, "vcore", ["cmp_tail", "cmp_b"]),      # xmcmp_core
        "tap",
    ], "ntap1", "vka", 2.0, 1.5) - 1.5
    well(cell, start - 0.7, y - 0.7, x + 0.7, y + 2.7)
    row.tracks()
    top = rows_top(row, 2.0)

    # LV NMOS
    below = ["vss", "en_b", "nbias", "kick", "sink_gate", "cmp_b", "idle", "vhi", "trim0_b",
             "trim1_b", "trim2_b", "trim3_b", "amp_tail", "amp_mirror", "amp_out",
             "cmp_a", "settle_b", "delay", "ready_b", "ready"]
    above = ["en", "en_b", "vss", "kick", "idle", "trim0", "trim1", "trim2", "trim3",
             "fb", "vcore", "cmp_a", "cmp_b", "settle_b", "delay", "ready_b"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 2.0, REF_CHANNEL)
    # The ready detector comes first, next to the channel, to keep the delay node light.
    x = lay(row, REF_X, [
        "tap",
        ("nmos", 0.5, 1.0, 1, "cmp_b", ["settle_b", "vss"]),      # xmlow_n
        ("nmos", 0.3, 0.13, 1, "settle_b", ["delay", "vss"]),     # xmdly_rst
        ("nmos", 0.3, 1.0, 1, "delay", ["ready_b", "vss"]),       # xmrdy1_n
        ("nmos", 0.3, 0.13, 1, "ready_b", ["ready", "vss"]),      # xmrdy2_n
        "tap",
        ("nmos", 0.3, 0.13, 1, "en", ["en_b", "vss"]),            # xmen_n
        ("nmos", 0.3, 0.13, 1, "en_b", ["nbias", "vss"]),         # xmoff_n
        ("nmos", 0.3, 0.13, 1, "en_b", ["kick", "vss"]),          # xmkick_rst
        ("nmos", 0.3, 0.13, 1, "en_b", ["sink_gate", "vss"]),     # xmsink_off
        ("nmos", 0.3, 0.13, 1, "en_b", ["cmp_b", "vss"]),         # xmcmp_off
        "tap",
        ("nmos", 0.15, 10.0, 1, "vss", ["nbias", "vss"]),         # xmleak
        "tap",
        ("nmos", 0.3, 0.13, 1, "kick", ["idle", "vss"]),          # xmidle_n
        ("nmos", 0.3, 0.13, 1, "idle", ["vhi", "vss"]),           # xmclamp
        ("nmos", 0.3, 0.13, 1, "trim0", ["trim0_b", "vss"]),      # xmtinv0_n
        ("nmos", 0.3, 0.13, 1, "trim1", ["trim1_b", "vss"]),      # xmtinv1_n
        ("nmos", 0.3, 0.13, 1, "trim2", ["trim2_b", "vss"]),      # xmtinv2_n
        ("nmos", 0.3, 0.13, 1, "trim3", ["trim3_b", "vss"]),      # xmtinv3_n
        "tap",
        # Buffer input pair side by side in one orientation, between shorted dummies, so both
        # halves see the same neighbours and a gradient along the row moves them alike.
        ("nmos", 2.0, 2.0, 1, "vss", ["vss", "vss"]),
        ("nmos", 4.0, 2.0, 1, "fb", ["amp_tail", "amp_mirror"]),    # xmin_fb
        ("nmos", 4.0, 2.0, 1, "vcore", ["amp_tail", "amp_out"]),    # xmin_ref
        ("nmos", 2.0, 2.0, 1, "vss", ["vss", "vss"]),
        "tap",
        ("nmos", 1.0, 4.0, 1, "cmp_a", ["cmp_a", "vss"]),         # xmcmp_ma
        ("nmos", 1.0, 4.0, 1, "cmp_a", ["cmp_b", "vss"]),         # xmcmp_mb
        "tap",
    ], "ptap1", "vss", 4.0, 1.0)
    row.tracks()
    top = rows_top(row, 4.0)

    # TRIM MUX
    below = ["vss"] + [f"tap{code}" for code in range(16)] + [f"mux0_{index}" for index in range(8)] + [
        f"mux1_{index}" for index in range(4)] + ["mux2_0", "mux2_1", "fb"]
    above = ["trim0", "trim1", "trim2", "trim3", "trim0_b", "trim1_b", "trim2_b", "trim3_b"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 1.0, REF_CHANNEL)
    items = []
    for index, (gate, source, drain) in enumerate(MUX):
        if index % 6 == 0:
            items.append("tap")
        items.append(("nmos", 0.3, 0.3, 1, gate, [source, drain]))
    x = lay(row, REF_X, items + ["tap"], "ptap1", "vss", 1.0, 1.0)
    row.tracks()
    top = rows_top(row, 1.0)

    # HV NMOS
    # Four rows under one ThickGateOx each: the core pair with the buffer tail and the CTAT
    # diode, one half of xmbleed, the other sinks, and the other half of xmbleed. Every sink is
    # built from the 1 x 4 um finger of xmsink_ref, in pieces of at most five between ties
    # (LU.b), all in one orientation, so the mirror ratios are finger counts. xmsink_ref sits in
    # the middle of the sink row with the pieces of each larger sink split evenly to both sides,
    # and the bleed halves lie below and above, so every sink's centroid falls near xmsink_ref.
    # Shorted dummies close each row.
    sink_dummy = ("nmosHV", 1.0, 4.0, 1, "vss", ["vss", "vss"])

    below = ["vss", "nbias", "pbias", "core_src", "amp_tail", "core_diode"]
    above = ["nbias", "vss", "core_diode"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 6.0, REF_CHANNEL)
    # xmn1 is two 6 x 6 um fingers and xmn2 eight pieces of two such fingers (LU.b), with xmn1
    # in the middle, so the 1:8 pair shares one centroid. xmtail is one more such piece.
    xmn2 = ("nmosHV", 12.0, 6.0, 2, "nbias", ["core_src", "pbias", "core_src"])
    dummy = ("nmosHV", 6.0, 6.0, 1, "vss", ["vss", "vss"])
    x = lay(row, start, [
        "tap", dummy, "tap", xmn2, "tap", xmn2, "tap", xmn2, "tap", xmn2, "tap",
        ("nmosHV", 12.0, 6.0, 2, "nbias", ["vss", "nbias", "vss"]),  # xmn1
        "tap", xmn2, "tap", xmn2, "tap", xmn2, "tap", xmn2, "tap", dummy, "tap",
        ("nmosHV", 12.0, 6.0, 2, "nbias", ["vss", "amp_tail", "vss"]),         # xmtail
        "tap",
        ("nmosHV", 6.0, 12.0, 2, "core_diode", ["vss", "core_diode", "vss"]),  # xmn3
        "tap",
    ], "ptap1", "vss", 6.0, 1.0) - 1.0
    oxide(cell, start - 0.5, y - 0.6, x + 0.5, y + 6.6)
    row.tracks()
    top = rows_top(row, 6.0)

    below = ["vss", "ib_bleed"]
    above = ["sink_gate", "vss"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 2.0, REF_CHANNEL)
    x = lay(row, start, ["tap", sink_dummy] + sink("ib_bleed", 40) + ["tap", sink_dummy, "tap"],
            "ptap1", "vss", 2.0, 1.0) - 1.0
    oxide(cell, start - 0.5, y - 0.6, x + 0.5, y + 2.6)
    row.tracks()
    top = rows_top(row, 2.0)

    below = ["vss", "sink_gate", "ib_ota1", "ib_ota2", "ib_pass1", "ib_pass2",
             "ib_cmp1", "ib_cmp2", "ib_cmp3", "ib_cmp4", "ib_cmp5", "ib_cmp6", "ib_cmp7"]
    above = ["sink_gate", "vss"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 2.0, REF_CHANNEL)
    x = lay(row, start, ["tap", sink_dummy] + sink("ib_ota1", 10) + sink("ib_ota2", 5)
            + sink("ib_pass1", 5) + sink("ib_pass2", 5) + [
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp1", "vss"]),     # xmcmp1
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp2", "vss"]),     # xmcmp2
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "sink_gate", "vss"]),   # xmsink_ref
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp3", "vss"]),     # xmcmp3
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp4", "vss"]),     # xmcmp4
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp5", "vss"]),     # xmcmp5
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp6", "vss"]),     # xmcmp6
        "tap", ("nmosHV", 2.0, 4.0, 2, "sink_gate", ["vss", "ib_cmp7", "vss"]),     # xmcmp7
    ] + sink("ib_pass1", 5) + sink("ib_ota2", 5) + sink("ib_ota1", 10) + ["tap", sink_dummy, "tap"],
        "ptap1", "vss", 2.0, 1.0) - 1.0
    # One ThickGateOx over the row keeps the ties' active clear of oxide edges (TGO.b).
    oxide(cell, start - 0.5, y - 0.6, x + 0.5, y + 2.6)
    row.tracks()
    top = rows_top(row, 2.0)

    below = ["vss", "ib_bleed"]
    above = ["sink_gate", "vss"]
    y = next_y(top, below)
    row = Row(cell, rails, y, below, above, 2.0, REF_CHANNEL)
    x = lay(row, start, ["tap", sink_dummy] + sink("ib_bleed", 40) + ["tap", sink_dummy, "tap"],
            "ptap1", "vss", 2.0, 1.0) - 1.0
    oxide(cell, start - 0.5, y - 0.6, x + 0.5, y + 2.6)
    row.tracks()

    # CHANNEL
    for net, ys in rails.items():
        if len(ys) > 1 and net not in REF_CHANNEL:
            raise ValueError(f"ref: net {net} has {len(ys)} tracks and no channel slot")
    join(cell, rails, REF_CHANNEL)

    # PORTS
    for net in REF_PORTS:
        y = min(rails[net])
        x = channel_x(net, REF_CHANNEL)
        port(cell, METAL2, net, x + 0.3, y - WIRE / 2, x + 1.0, y + WIRE / 2)
    return cell


DRAW = {"div": draw_div, "ota": draw_ota, "ref": draw_ref}

os.makedirs(OUT, exist_ok=True)
for name in CELLS:
    layout = db.Layout(True)
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = DRAW[name](layout)
    layout.write(os.path.join(OUT, f"{name}.gds"))
    print(f"{name}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
