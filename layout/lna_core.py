# lna_core layout

import math
from pathlib import Path

from kit import LAYERS, Drawing, snap, via_grid

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lna_core.gds"

# device sizes, as in ip/lna_core.sp
M1_INSTANCES = 12
M1_FINGERS = 9
M1_FINGER_WIDTH = 2.18
M2_INSTANCES = 8
M2_FINGERS = 8
M2_FINGER_WIDTH = 3.28
MB_FINGERS = 3
MB_DUMMIES = 3
DUMMY_FINGERS = 1
GATE_LENGTH = 0.13
RF_SEGMENTS = 6
RF_SEGMENT_LENGTH = 25.0
RF_WIDTH = 0.5
CF_UNITS = 2
CF_UNIT_WIDTH = 75.0
CF_SIDE_SCHEMATIC = 81.65

# Worst-case sheet, contact and via resistances, from the SG13G2 Process Specification, Rev. 1.2,
# sections 2.13 (RSMET1, RSMET2, RSMET3, RSTM1) and 2.14 (RCM1NSD, RVIA1, RVIA2), maximum column
METAL1_SHEET = 0.135
METAL2_SHEET = 0.103
METAL3_SHEET = 0.103
TOPMETAL1_SHEET = 0.021
CONTACT_RESISTANCE = 22.0
VIA1_RESISTANCE = 20.0
VIA2_RESISTANCE = 20.0

# nmos PCell geometry and the rules the rows are drawn to
FINGER_PITCH = 0.51
ACTIV_END = 0.15
ACTIV_SPACE = 0.21
POLY_OFFSET = 0.34
STRIP_WIDTH = 0.16
CONTACT_PITCH = 0.34
TAP_WIDTH = 0.8
CLEARANCE = 1.2

# heights in um from the lower edge of M1's diffusion; those above it follow the finger widths
GATE_BAR = (-0.56, -0.18)
GATE_CONTACT = (-0.46, -0.30)
GATE_PAD = (-0.81, -0.25)
GATE_VIA = -0.76
G_BUS = (-1.90, -0.52)
G_FEED = (-1.55, -0.75)
MG_BAR = (-1.06, -0.80)
MG_VIA = -2.50
# The crossbar's Metal2 and Metal3 stop short of its upper edge, away from the G bus on Metal2.
CROSSBAR = (-6.80, -2.80)
CROSSBAR_STACK = (CROSSBAR[0], CROSSBAR[1] - 1.0)
CROSSBAR_GAP_MARGIN = 0.5
SOURCE_STRAP = (0.30, M1_FINGER_WIDTH - 0.30)
X_BAR = (M1_FINGER_WIDTH + 0.36, M1_FINGER_WIDTH + 1.16)
M2_BOTTOM = X_BAR[1] + 0.46
M2_TOP = M2_BOTTOM + M2_FINGER_WIDTH
CASCODE_SOURCE_CONTACTS = 5
VDD_BAR = (M2_TOP - GATE_PAD[1], M2_TOP - GATE_PAD[1] + 1.0)
D_STRAP = (VDD_BAR[1] + 0.3, VDD_BAR[1] + 2.3)
D_EXIT_WIDTH = 3.0
LABEL_WIDTH = 1.0

# Bias: Rf below the input row, Cf beside the rows. Rf ends just short of the input row's end,
# so that XSI fits between the G feed and Rf's first terminal and the row alone places the ptap
# column, as it does with two mirror fingers.
RF_ORIGIN = (8.2, CROSSBAR[0] - 0.9)
RF_BOTTOM = RF_ORIGIN[1] - 2 * (RF_SEGMENTS - 1) - RF_WIDTH - 0.2
BIAS_LINE = (RF_BOTTOM - 1.0, RF_BOTTOM - 0.4)
BIAS_ISLAND = (BIAS_LINE[0] - 0.2, BIAS_LINE[1] + 0.8)
BIAS_STRAP_WIDTH = 12.0
CF_BOTTOM = BIAS_ISLAND[1] + 1.4
CF_GAP = 1.5
CF_SPACE = 1.8
# cmim PCell: the top plate on TopMetal1 starts this far above the cell's origin
CF_PLATE_INSET = 0.17

# switches, as in ip/lna_core.sp: PCell, total width, length, fingers
SWITCHES = {
    "XSI": ("pmos", 60.0, 0.13, 12),
    "XTP": ("pmos", 4.0, 0.13, 1),
    "XTN": ("nmos", 2.0, 0.13, 1),
    "XPM": ("nmos", 1.0, 0.5, 1),
    "XPB": ("nmos", 1.0, 0.5, 1),
}

# Lower left corners of the switches' diffusions. XSI fills the width between the G feed and Rf
# and hangs from the MG line. Below it are the transmission gate, XPM and both ntaps, and XPB
# sits under Rf's far end, below the BIAS line.
SWITCH_ORIGINS = {"XSI": (0.55, -13.4), "XTP": (4.75, -18.7), "XTN": (3.32, -16.7),
                  "XPM": (1.1, -17.8), "XPB": (8.5, -19.8)}
NTAP_ORIGINS = {"XSI": (1.05, -15.5), "XTP": (5.8, -15.6)}
NTAP_SIDE = 1.0
NWELL_ENCLOSURE = 0.31
NTAP_NWELL_ENCLOSURE = 0.24

# nets of each switch's strips from the left
SWITCH_STRIPS = {"XSI": ["IREF", "MG"] * 6 + ["IREF"], "XTP": ["MG", "BIAS"], "XTN": ["BIAS", "MG"],
                 "XPM": ["VSS", "MG"], "XPB": ["VSS", "BIAS"]}

# XSI's IREF strips carry Via1 at this pitch up to a Metal2 plate over the device
IREF_VIA_PITCH = 0.6
# MG line from MB to Rf, widened above Rf's terminal to carry XSI's current
MG_LINE_TOP = -7.30
MG_LINE_WIDE_END = 7.4
MG_LINE_PAD = 1.365
# MG's Metal2 drop from MB, and the row of Via1 where it leaves MB
MG_DROP_WIDTH = 0.5
MG_VIA_ROW = 1.25
# transmission gate: MG joined between the devices, BIAS on a bar under both
TG_MG_JOIN = (-15.3, -15.0)
TG_BIAS_BAR = (-20.05, -19.75)
# XPM's MG and the transmission gate's MG reach the MG line on one Metal3 riser
MG_BUS = (-16.7, -16.4)
XPM_MG_VIA = MG_BUS[1] - 0.45
XPB_BIAS_VIA = BIAS_LINE[0] + 0.05

# Each control keeps to one metal, so that the drops cross each other freely. Metal3 is left
# free along the ring because Rf's BIAS line runs on it, and FASTB shares Metal5 with VDD,
# which stays above the ntaps.
CONTROL_METALS = {"ENB": "Metal2", "FAST": "Metal4", "FASTB": "Metal5"}
CONTROL_DROP_X = 7.4
ENB_DROP_X = 2.62
SUPPLY_WIDTH = 0.6
SUPPLY_RUN = (CROSSBAR_STACK[0] + 0.5, CROSSBAR_STACK[0] + 1.3)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")

# NoMetFiller keeps every metal's fill away. The kit's nofill datatypes are left out, because
# Magic reads them as obstructions that erase the transistors or change the extracted capacitance.
FILL_BLOCKS = ("NoMetFiller",)


def activ_width(fingers):
    return 2 * ACTIV_END + FINGER_PITCH * fingers


def strip_x(x0, k):
    # centre of the k-th contact strip
    return x0 + ACTIV_END + FINGER_PITCH * k


def finger_x(x0, j):
    return x0 + POLY_OFFSET + FINGER_PITCH * j


def contacts_per_strip(finger_width):
    return int((finger_width - 2 * 0.07 + 0.18) // CONTACT_PITCH)


def via_rows(bottom, top, pitch):
    # lower edges of single vias from bottom up, each with 0.05 of pad above and below
    count = int((top - bottom - 0.29) // pitch) + 1
    return [bottom + 0.05 + row * pitch for row in range(count)]


# input row: dummy, half of M1, MB with its dummies, the other half mirrored, dummy
def input_row():
    half = M1_INSTANCES // 2
    kinds = ["dummy"] + ["m1"] * half + ["mb"] + ["m1"] * (M1_INSTANCES - half) + ["dummy"]
    fingers = {"dummy": DUMMY_FINGERS, "m1": M1_FINGERS, "mb": MB_FINGERS + 2 * MB_DUMMIES}
    devices = []
    x = 0.0
    for index, kind in enumerate(kinds):
        devices.append({"kind": kind, "ng": fingers[kind], "x0": x, "mirrored": index > half + 1})
        x += activ_width(fingers[kind]) + ACTIV_SPACE

    # centre the row on MB
    mb = next(device for device in devices if device["kind"] == "mb")
    shift = -(mb["x0"] + activ_width(mb["ng"]) / 2)
    for device in devices:
        device["x0"] = snap(device["x0"] + shift)
    return devices


def role(device, k):
    # With an odd finger count a mirrored instance swaps its end strips, so the row is
    # symmetric about MB.
    position = device["ng"] - k if device["mirrored"] else k
    return "source" if position % 2 == 0 else "drain"


def mirror_net(k):
    # MB's fingers sit between strips MB_DUMMIES and MB_DUMMIES + MB_FINGERS. The dummies on
    # each side take the net of MB's end strip beside them, gate included, so LVS drops them as
    # shorted. With three fingers the right-hand end strip is MG, so those dummies sit at MG:
    # an odd finger count can't have VSS at both ends.
    first, last = MB_DUMMIES, MB_DUMMIES + MB_FINGERS
    position = min(max(k, first), last) - first
    return "VSS" if position % 2 == 0 else "MG"


def mirror_gates():
    # gate bars of the mirror diffusion as (first finger, last finger, net), neighbours of one
    # net merged
    first, last = MB_DUMMIES, MB_DUMMIES + MB_FINGERS
    groups = [(0, first - 1, "VSS"), (first, last - 1, "MG"),
              (last, last + MB_DUMMIES - 1, mirror_net(last))]
    bars = [list(groups[0])]
    for group in groups[1:]:
        if group[2] == bars[-1][2]:
            bars[-1][1] = group[1]
        else:
            bars.append(list(group))
    return [tuple(bar) for bar in bars]


def cascode_row():
    pitch = activ_width(M2_FINGERS) + ACTIV_SPACE
    start = -(M2_INSTANCES * pitch - ACTIV_SPACE) / 2
    return [{"kind": "m2", "ng": M2_FINGERS, "x0": snap(start + index * pitch), "mirrored": False}
            for index in range(M2_INSTANCES)]


def mirror():
    return next(device for device in input_row() if device["kind"] == "mb")


def mirror_x():
    # MB's last drain strip carries MG down past the G bus to Rf and the switches
    mb = mirror()
    last = MB_DUMMIES + MB_FINGERS
    return max(strip_x(mb["x0"], k) for k in range(last + 1) if mirror_net(k) == "MG")


def mg_via_row_end():
    # MG's Via1 row runs from MB's last MG strip towards the row's end. It stops short of MB's
    # edge and of any VSS strip that runs down past it to the crossbar, as with two mirror fingers.
    mb = mirror()
    first, last = MB_DUMMIES, MB_DUMMIES + MB_FINGERS
    x = mirror_x()
    limits = [x - 0.13 + MG_VIA_ROW, mb["x0"] + activ_width(mb["ng"])]
    for k in range(mb["ng"] + 1):
        if mirror_net(k) == "VSS" and not first < k < last and strip_x(mb["x0"], k) > x:
            limits.append(strip_x(mb["x0"], k) - STRIP_WIDTH / 2 - 0.18)
    return min(limits)


# outline of the core, from the rows, Rf and Cf
def frame():
    devices = input_row()
    m1 = [device for device in devices if device["kind"] == "m1"]
    row_left, row_right = devices[0]["x0"], devices[-1]["x0"] + activ_width(devices[-1]["ng"])
    width, length = cf_unit()
    left = row_left - CLEARANCE - TAP_WIDTH
    column = max(row_right, RF_ORIGIN[0] + RF_SEGMENT_LENGTH + 0.6) + CLEARANCE
    cf_left = column + TAP_WIDTH + CF_GAP
    pitch = width + 1.2 + CF_SPACE
    cf_right = cf_left + (CF_UNITS - 1) * pitch + width
    return {
        "row_left": row_left, "row_right": row_right,
        "m1_left": m1[0]["x0"], "m1_right": m1[-1]["x0"] + activ_width(m1[-1]["ng"]),
        "left": left, "column": column, "cf_left": cf_left, "cf_pitch": pitch,
        "cf_right": cf_right, "right": cf_right + 0.6 + CLEARANCE + TAP_WIDTH,
        "bottom": BIAS_LINE[0] - 1.4 - TAP_WIDTH,
        "top": CF_BOTTOM + length + 0.6 + CLEARANCE + TAP_WIDTH,
    }


# source path: each source strip of M1 runs down on Metal1 into the ptap crossbar, which is
# Metal1 to Metal3 and carries the VSS labels
def source_strips():
    strips = []
    for device in input_row():
        if device["kind"] != "m1":
            continue
        for k in range(device["ng"] + 1):
            if role(device, k) == "source":
                # current enters along the strip, so count from the middle of the diffusion
                length = M1_FINGER_WIDTH / 2 - CROSSBAR[1]
                strips.append({"x": strip_x(device["x0"], k), "width": STRIP_WIDTH, "length": length,
                               "contacts": contacts_per_strip(M1_FINGER_WIDTH)})
    return strips


def strap_ohm(strips, sheet=METAL1_SHEET, contact=CONTACT_RESISTANCE):
    # The Metal2 strap over the row is a parallel path and is left out, which errs high.
    conductance = 0.0
    for strip in strips:
        squares = strip["length"] / strip["width"]
        conductance += 1 / (squares * sheet + contact / strip["contacts"])
    return 1 / conductance


def crossbar_pieces():
    # Metal2 and Metal3 of the crossbar, left and right of the gap where G and MG cross it
    outline = frame()
    gap = (min(G_FEED[0], mirror_x() - 0.13) - CROSSBAR_GAP_MARGIN,
           max(G_FEED[1], mirror_x() + 0.13) + CROSSBAR_GAP_MARGIN)
    return [(outline["left"], gap[0]), (gap[1], outline["column"])]


def vss_labels():
    # one VSS label over the crossbar at the middle of every M1 instance
    return [device["x0"] + activ_width(device["ng"]) / 2 for device in input_row() if device["kind"] == "m1"]


def crossbar_ohm(pieces, labels, strips, width=CROSSBAR_STACK[1] - CROSSBAR_STACK[0]):
    # Via1 and Via2 arrays of the pieces in parallel, then the spread along the bar: the current
    # enters evenly over the row and leaves at the labels, so the source farthest from a label,
    # h away, sits at sheet * h^2 / (2 * width * length) per ampere of the whole row. The three
    # metals are joined by vias every 0.48 um, so their sheets add in parallel.
    via1 = via2 = 0
    for x0, x1 in pieces:
        columns, rows, _, _ = via_grid(x0, CROSSBAR_STACK[0], x1, CROSSBAR_STACK[1])
        via1 += columns * rows
        via2 += columns * rows
    sheet = 1 / (1 / METAL1_SHEET + 1 / METAL2_SHEET + 1 / METAL3_SHEET)
    xs = [strip["x"] for strip in strips]
    reach = max(min(abs(x - label) for label in labels) for x in xs)
    length = max(xs) - min(xs)
    return {"via1": via1, "via2": via2, "reach": reach, "length": length,
            "vias_ohm": VIA1_RESISTANCE / via1 + VIA2_RESISTANCE / via2,
            "spread_ohm": sheet * reach ** 2 / (2 * width * length)}


def source_path_ohm():
    strips = source_strips()
    crossbar = crossbar_ohm(crossbar_pieces(), vss_labels(), strips)
    strap = strap_ohm(strips)
    return {"strips": len(strips), "strap_ohm": strap, **crossbar,
            "total_ohm": strap + crossbar["vias_ohm"] + crossbar["spread_ohm"]}


# BIAS: a TopMetal1 strap from the pin at the lower edge up into both of Cf's top plates
def bias_strap():
    outline = frame()
    width, _ = cf_unit()
    centre = outline["cf_left"] + width + (outline["cf_pitch"] - width) / 2
    return (centre - BIAS_STRAP_WIDTH / 2, outline["bottom"], centre + BIAS_STRAP_WIDTH / 2, CF_BOTTOM + 3.0)


def bias_path_ohm():
    x0, bottom, x1, _ = bias_strap()
    length = CF_BOTTOM + CF_PLATE_INSET - (bottom + TAP_WIDTH)
    squares = length / (x1 - x0)
    return {"length": length, "width": x1 - x0, "squares": squares, "total_ohm": squares * TOPMETAL1_SHEET}


# drawing helpers, which need gdstk
class CoreDrawing(Drawing):
    def stack(self, bottom, top, x0, y0, x1, y1):
        # metal and vias from one metal up to another over the same box
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            self.vias(VIAS[level], x0, y0, x1, y1)

    def via_pad(self, x, y, top="Metal2"):
        # a single via1 (and any vias above it) with its own pads, lower edge at y
        self.box("Metal1", x - 0.105, y - 0.05, x + 0.105, y + 0.24)
        for level in range(1, METALS.index(top) + 1):
            self.box(METALS[level], x - 0.105, y - 0.05, x + 0.105, y + 0.24)
            self.box(VIAS[level - 1], x - 0.095, y, x + 0.095, y + 0.19)

    def via_stack(self, x, y, top):
        # Like via_pad, but the pads above Metal1 are wide enough to stand alone (M2.d and up).
        self.box("Metal1", x - 0.105, y - 0.05, x + 0.105, y + 0.24)
        for level in range(1, METALS.index(top) + 1):
            self.box(METALS[level], x - 0.15, y - 0.05, x + 0.15, y + 0.45)
            self.box(VIAS[level - 1], x - 0.095, y, x + 0.095, y + 0.19)

    def strip(self, x, y0, y1):
        self.box("Metal1", x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1)

    def no_fill(self, x0, y0, x1, y1):
        for layer in FILL_BLOCKS:
            self.box(layer, x0, y0, x1, y1)


def nmos(fingers, finger_width):
    return ("nmos", {"w": f"{fingers * finger_width:.2f}u", "l": f"{GATE_LENGTH}u", "ng": fingers})


def switch_cell(name):
    kind, width, length, fingers = SWITCHES[name]
    return (kind, {"w": f"{width:.2f}u", "l": f"{length}u", "ng": fingers})


def cf_unit():
    # equal units whose areas add up to the schematic's single MIM
    return CF_UNIT_WIDTH, snap(CF_SIDE_SCHEMATIC ** 2 / CF_UNITS / CF_UNIT_WIDTH)


def device_cells():
    width, length = cf_unit()
    return {
        "m1": nmos(M1_FINGERS, M1_FINGER_WIDTH),
        "mb": nmos(MB_FINGERS + 2 * MB_DUMMIES, M1_FINGER_WIDTH),
        "dummy": nmos(DUMMY_FINGERS, M1_FINGER_WIDTH),
        "m2": nmos(M2_FINGERS, M2_FINGER_WIDTH),
        "rf": ("rhigh", {"w": f"{RF_WIDTH}u", "l": f"{RF_SEGMENT_LENGTH}u", "NumberOfSegments": RF_SEGMENTS}),
        "cf": ("cmim", {"w": f"{width}u", "l": f"{length}u"}),
        **{name: switch_cell(name) for name in SWITCHES},
        "ntap": ("ntap1", {"w": f"{NTAP_SIDE}u", "l": f"{NTAP_SIDE}u"}),
    }


def gate_contact(drawing, x):
    drawing.box("Cont", x - 0.08, GATE_CONTACT[0], x + 0.08, GATE_CONTACT[1])


def source_vias(drawing, x):
    for y in via_rows(SOURCE_STRAP[0] + 0.05, SOURCE_STRAP[1] - 0.05, 0.55):
        drawing.via_pad(x, y)


# mirror diffusion: MB's fingers in the middle, dummies with shorted source and drain beside them
def draw_mirror(drawing, device):
    x0, ng = device["x0"], device["ng"]
    first, last = MB_DUMMIES, MB_DUMMIES + MB_FINGERS
    top = M1_FINGER_WIDTH

    # MG strips down to the MG bar, VSS strips to the Metal2 strap and, outside MB, the crossbar
    for k in range(ng + 1):
        x = strip_x(x0, k)
        if mirror_net(k) == "MG":
            drawing.strip(x, MG_BAR[0], top)
            continue
        drawing.strip(x, 0.0 if first < k < last else CROSSBAR[1] - 0.1, top)
        source_vias(drawing, x)

    # gate bars below the diffusion, each contacted where a strip of its own net crosses it
    for start, end, net in mirror_gates():
        drawing.box("GatPoly", finger_x(x0, start), GATE_BAR[0], finger_x(x0, end) + GATE_LENGTH, GATE_BAR[1])
        contacts = [k for k in range(start + 1, end + 1) if mirror_net(k) == net]
        if not contacts:
            raise ValueError(f"the mirror's {net} gate bar over fingers {start} to {end} has no contact")
        for k in contacts:
            gate_contact(drawing, strip_x(x0, k))

    # join the MG strips and take MG down past the G bus
    strips = [strip_x(x0, k) for k in range(ng + 1) if mirror_net(k) == "MG"]
    drawing.box("Metal1", min(strips) - STRIP_WIDTH / 2, MG_BAR[0], max(strips) + STRIP_WIDTH / 2, MG_BAR[1])
    x = mirror_x()
    drawing.strip(x, MG_VIA - 0.05, MG_BAR[0])
    drawing.stack("Metal1", "Metal2", x - 0.13, MG_VIA - 0.05, mg_via_row_end(), MG_VIA + 0.24)


# input row: sources down to the crossbar, drains up to the X bar, gates to the G bus below
def draw_input_row(drawing, cells):
    devices = input_row()
    top = M1_FINGER_WIDTH
    for device in devices:
        drawing.place(cells[device["kind"]], (device["x0"], 0.0))

    for device in devices:
        x0, ng, kind = device["x0"], device["ng"], device["kind"]
        if kind == "mb":
            draw_mirror(drawing, device)
            continue

        # run each strip to its net
        for k in range(ng + 1):
            x = strip_x(x0, k)
            if role(device, k) == "drain" and kind == "m1":
                drawing.strip(x, 0.0, X_BAR[1])
            else:
                drawing.strip(x, CROSSBAR[1] - 0.1, top)
                source_vias(drawing, x)

        # tie the end dummy's gate to its source and drain
        if kind == "dummy":
            x = finger_x(x0, 0) + GATE_LENGTH / 2
            drawing.box("GatPoly", x - 0.15, GATE_BAR[0], x + 0.15, GATE_BAR[1])
            drawing.box("Cont", x - 0.08, GATE_CONTACT[0], x + 0.08, GATE_CONTACT[1])
            drawing.box("Metal1", strip_x(x0, 0) - STRIP_WIDTH / 2, GATE_CONTACT[0] - 0.05,
                        strip_x(x0, 1) + STRIP_WIDTH / 2, GATE_CONTACT[1] + 0.05)
            continue

        # contact the gates below the diffusion, between the fingers
        drawing.box("GatPoly", finger_x(x0, 0), GATE_BAR[0], finger_x(x0, ng - 1) + GATE_LENGTH, GATE_BAR[1])
        for k in range(1, ng):
            if role(device, k) != "drain":
                continue
            x = strip_x(x0, k)
            gate_contact(drawing, x)
            drawing.box("Metal1", x - 0.105, GATE_PAD[0], x + 0.105, GATE_PAD[1])
            drawing.box("Via1", x - 0.095, GATE_VIA, x + 0.095, GATE_VIA + 0.19)

    # G bus and X bar along the row
    outline = frame()
    left, right = outline["m1_left"], outline["m1_right"]
    drawing.box("Metal2", left, G_BUS[0], right, G_BUS[1])
    drawing.stack("Metal1", "Metal2", left, X_BAR[0], right, X_BAR[1])


def split_cascode(cell):
    # M2's sources keep the lower contacts of their strips and its drains the upper ones, so no
    # D strip faces an X strip. The PCell's full-length Metal1 strips put about 22 fF between
    # D and X. The silicided diffusion carries each finger's current along the strip.
    contacts = sorted({round(polygon.bounding_box()[0][1], 3) for polygon in cell.polygons
                       if (polygon.layer, polygon.datatype) == LAYERS["Cont"]})
    kept = []
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if polygon.layer == LAYERS["Metal1"][0]:
            continue
        if key == LAYERS["Cont"]:
            (x0, y0), (x1, _) = polygon.bounding_box()
            k = round(((x0 + x1) / 2 - ACTIV_END) / FINGER_PITCH)
            lower = contacts.index(round(y0, 3)) < CASCODE_SOURCE_CONTACTS
            if lower != (k % 2 == 0):
                continue
        kept.append(polygon)
    cell.remove(*cell.polygons)
    cell.add(*kept)

    # ends of the strips, from the lower edge of the diffusion, with the PCell's end enclosure
    source_top = contacts[CASCODE_SOURCE_CONTACTS - 1] + 0.16 + 0.07
    drain_bottom = contacts[CASCODE_SOURCE_CONTACTS] - 0.07
    return source_top, drain_bottom


# cascode row: sources down to the X bar, drains up past the gates to the D strap
def draw_cascode_row(drawing, cells):
    source_top, drain_bottom = split_cascode(cells["m2"])
    devices = cascode_row()
    drains = []
    for device in devices:
        x0, ng = device["x0"], device["ng"]
        drawing.place(cells["m2"], (x0, M2_BOTTOM))
        drawing.box("GatPoly", finger_x(x0, 0), M2_TOP - GATE_BAR[1], finger_x(x0, ng - 1) + GATE_LENGTH,
                    M2_TOP - GATE_BAR[0])
        for k in range(ng + 1):
            x = strip_x(x0, k)
            if role(device, k) == "source":
                drawing.strip(x, X_BAR[0], M2_BOTTOM + source_top)
            else:
                # Drains stop at Metal2, which runs up over the VDD bar, so no D metal lies over X.
                drawing.strip(x, M2_BOTTOM + drain_bottom, M2_TOP)
                rows = via_rows(M2_BOTTOM + drain_bottom, M2_TOP - 0.24, 0.6)
                for y in rows:
                    drawing.via_pad(x, y)
                drawing.box("Metal2", x - 0.105, rows[0] - 0.05, x + 0.105, D_STRAP[1])
                drains.append(x)
            if 1 <= k < ng:
                drawing.box("Cont", x - 0.08, M2_TOP - GATE_CONTACT[1], x + 0.08, M2_TOP - GATE_CONTACT[0])

    # D strap beyond the finger ends, on Metal2 and Metal3
    drawing.stack("Metal2", "Metal3", min(drains) - 0.105, D_STRAP[0], max(drains) + 0.105, D_STRAP[1])
    return devices[0]["x0"], devices[-1]["x0"] + activ_width(devices[-1]["ng"])


def rf_terminals():
    # Turned a quarter clockwise, segment k runs along x at y = -2k. With an even count both
    # terminals sit at the left end.
    x, y = RF_ORIGIN
    last = -2 * (RF_SEGMENTS - 1)
    first = (x - 0.41, y - 0.48, x - 0.15, y - 0.02)
    if RF_SEGMENTS % 2 == 0:
        return first, (x - 0.41, y + last - 0.48, x - 0.15, y + last - 0.02)
    end = x + RF_SEGMENT_LENGTH
    return first, (end + 0.15, y + last - 0.48, end + 0.41, y + last - 0.02)


def draw_bias(drawing, cells, outline):
    drawing.place(cells["rf"], RF_ORIGIN, rotation=-math.pi / 2)
    mg_end, bias_end = rf_terminals()

    # MG from MB down past the G bus, then along Metal1 over XSI to Rf's first terminal
    x = mirror_x()
    drawing.box("Metal1", x - 0.105, mg_end[1], mg_end[2], mg_end[3])
    drawing.box("Metal1", x - 0.105, mg_end[3], MG_LINE_WIDE_END, MG_LINE_TOP)
    drawing.stack("Metal1", "Metal2", x - 0.13, mg_end[1], x - 0.13 + MG_LINE_PAD, MG_LINE_TOP)
    drawing.box("Metal2", x - 0.13, mg_end[1], x - 0.13 + MG_DROP_WIDTH, MG_VIA + 0.24)

    # Cf units in a row, top plates joined on TopMetal1, bottom plates on Metal5
    width, length = cf_unit()
    cf_left, cf_right = outline["cf_left"], outline["cf_right"]
    for unit in range(CF_UNITS):
        drawing.place(cells["cf"], (cf_left + unit * outline["cf_pitch"], CF_BOTTOM))
    drawing.box("Metal5", cf_left - 0.6, CF_BOTTOM - 0.6, cf_right + 0.6, CF_BOTTOM + length + 0.6)
    drawing.box("TopMetal1", cf_left + 1.0, CF_BOTTOM + length / 2 - 1.5, cf_right - 1.0,
                CF_BOTTOM + length / 2 + 1.5)

    # BIAS strap from the lower edge into the top plates
    strap = bias_strap()
    drawing.box("TopMetal1", *strap)

    # Rf's far end along Metal3 to an island under the strap, which carries only Rf's DC
    centre = (strap[0] + strap[2]) / 2
    landing = (bias_end[0] - 0.6, bias_end[1], bias_end[2], bias_end[3])
    island = (centre - 1.5, BIAS_ISLAND[0], centre + 1.5, BIAS_ISLAND[1])
    drawing.stack("Metal1", "Metal3", *landing)
    drawing.box("Metal3", landing[0], BIAS_LINE[0], landing[2], landing[3])
    drawing.box("Metal3", landing[0], BIAS_LINE[0], island[2], BIAS_LINE[1])
    drawing.stack("Metal3", "Metal5", island[0], BIAS_LINE[0], island[2], BIAS_LINE[1])
    drawing.box("Metal5", *island)
    drawing.vias("TopVia1", *island, size=0.42, space=0.42, margin=0.1)
    return strap


def switch_pitch(name):
    return SWITCHES[name][2] + FINGER_PITCH - GATE_LENGTH


def switch_box(name):
    # a switch's diffusion
    _, width, _, fingers = SWITCHES[name]
    x0, y0 = SWITCH_ORIGINS[name]
    return x0, y0, x0 + 2 * ACTIV_END + switch_pitch(name) * fingers, y0 + width / fingers


def switch_strips(name):
    # centres of a switch's contact strips, from the left
    x0, _ = SWITCH_ORIGINS[name]
    return [x0 + ACTIV_END + switch_pitch(name) * k for k in range(SWITCHES[name][3] + 1)]


def nwell_boxes(name):
    # A PMOS's well: the PCell's own around the diffusion, and the script's from it over the ntap.
    # An ntap below the device gets a neck only as wide as the ntap's own well, so that other
    # devices fit beside it under the PMOS.
    x0, y0, x1, y1 = switch_box(name)
    device = (x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x1 + NWELL_ENCLOSURE, y1 + NWELL_ENCLOSURE)
    tap_x, tap_y = NTAP_ORIGINS[name]
    tap = (tap_x - NTAP_NWELL_ENCLOSURE, tap_y - NTAP_NWELL_ENCLOSURE,
           tap_x + NTAP_SIDE + NTAP_NWELL_ENCLOSURE, tap_y + NTAP_SIDE + NTAP_NWELL_ENCLOSURE)
    if tap[3] < device[1]:
        return [device, (tap[0], tap[1], tap[2], y0)]
    return [device, (min(device[0], tap[0]), min(device[1], tap[1]), max(device[2], tap[2]), max(device[3], tap[3]))]


def xsi_path():
    # contacts and vias in series with XSI's current, from IREF's plate to MB
    _, bottom, _, top = switch_box("XSI")
    _, width, _, fingers = SWITCHES["XSI"]
    nets = SWITCH_STRIPS["XSI"]
    mg_end, _ = rf_terminals()
    line_columns, line_rows, _, _ = via_grid(0.0, mg_end[1], MG_LINE_PAD, MG_LINE_TOP)
    mirror_columns, mirror_rows, _, _ = via_grid(mirror_x() - 0.13, MG_VIA - 0.05, mg_via_row_end(), MG_VIA + 0.24)
    return {
        "iref_contacts": nets.count("IREF") * contacts_per_strip(width / fingers),
        "mg_contacts": nets.count("MG") * contacts_per_strip(width / fingers),
        "iref_vias": nets.count("IREF") * len(via_rows(bottom, top, IREF_VIA_PITCH)),
        "mg_line_vias": line_columns * line_rows,
        "mirror_vias": mirror_columns * mirror_rows,
    }


def control_line(outline):
    # the controls run over the lower ring to the right edge, one above another
    return outline["bottom"] + 0.1, outline["bottom"] + 0.35


def supply_riser(outline):
    # Bring VDD down at the end of the input row, 0.6 um from the wide Metal5 of Cf's bottom
    # plates (M5.f).
    right = outline["column"] - 0.65
    return right - SUPPLY_WIDTH, right


def switch_gate(drawing, name, contacts):
    # join the fingers below the diffusion, contact them at each x, and give each contact a Metal1 pad
    _, _, length, fingers = SWITCHES[name]
    x0, y0, _, _ = switch_box(name)
    first = x0 + POLY_OFFSET
    last = first + switch_pitch(name) * (fingers - 1) + length
    drawing.box("GatPoly", min([first] + [x - 0.15 for x in contacts]), y0 + GATE_BAR[0],
                max([last] + [x + 0.15 for x in contacts]), y0 + GATE_BAR[1])
    for x in contacts:
        drawing.box("Cont", x - 0.08, y0 + GATE_CONTACT[0], x + 0.08, y0 + GATE_CONTACT[1])
        drawing.box("Metal1", x - 0.105, y0 + GATE_PAD[0], x + 0.105, y0 + GATE_PAD[1])
    return y0 + GATE_VIA


def draw_switches(drawing, cells, outline):
    mg_end, bias_end = rf_terminals()
    for name in SWITCHES:
        drawing.place(cells[name], SWITCH_ORIGINS[name])
    for name, origin in NTAP_ORIGINS.items():
        drawing.place(cells["ntap"], origin)
        for box in nwell_boxes(name)[1:]:
            drawing.box("NWell", *box)
    strips = {name: dict(zip(SWITCH_STRIPS[name], switch_strips(name))) for name in ("XTP", "XTN", "XPM", "XPB")}

    # XSI: MG strips up into the MG line, IREF strips through Via1 to a Metal2 plate
    _, bottom, _, top = switch_box("XSI")
    rows = via_rows(bottom, top, IREF_VIA_PITCH)
    irefs = []
    for x, net in zip(switch_strips("XSI"), SWITCH_STRIPS["XSI"]):
        if net == "MG":
            drawing.strip(x, top, mg_end[3])
            continue
        for y in rows:
            drawing.via_pad(x, y)
        irefs.append(x)
    x = mirror_x()
    drawing.box("Metal2", min(min(irefs) - 0.105, x - 0.13), bottom, max(irefs) + 0.105, rows[-1] + 0.24)

    # IREF from the plate down to the lower edge, below the place where MG came down from MB
    drawing.box("Metal2", x - 0.13, outline["bottom"], x + 0.13, bottom + 0.3)

    # transmission gate: MG strips joined between the devices, BIAS strips down to a bar under
    # both, and BIAS on to Rf's far end
    mgs = sorted(strips[name]["MG"] for name in ("XTN", "XTP"))
    biases = sorted(strips[name]["BIAS"] for name in ("XTN", "XTP"))
    drawing.box("Metal1", mgs[0] - STRIP_WIDTH / 2, TG_MG_JOIN[0], mgs[1] + STRIP_WIDTH / 2, TG_MG_JOIN[1])
    for name in ("XTP", "XTN"):
        drawing.strip(strips[name]["BIAS"], TG_BIAS_BAR[0], switch_box(name)[1])
    drawing.box("Metal1", biases[0] - STRIP_WIDTH / 2, TG_BIAS_BAR[0], biases[1] + STRIP_WIDTH / 2, TG_BIAS_BAR[1])
    drawing.box("Metal1", biases[1] - STRIP_WIDTH / 2, bias_end[1], bias_end[0] - 0.6, bias_end[3])

    # pull-downs: VSS strips down to the ring, XPB's BIAS strip up into Rf's BIAS line above it
    ring = outline["bottom"] + TAP_WIDTH
    for name in ("XPM", "XPB"):
        drawing.strip(strips[name]["VSS"], ring, switch_box(name)[1])
    drawing.via_stack(strips["XPB"]["BIAS"], XPB_BIAS_VIA, "Metal3")

    # XPM's MG along a Metal3 bus to a riser between the transmission gate's devices, which
    # takes both up over XSI to the MG line
    riser = sum(mgs) / 2
    drawing.via_stack(strips["XPM"]["MG"], XPM_MG_VIA, "Metal3")
    drawing.via_stack(riser, TG_MG_JOIN[0] + 0.05, "Metal3")
    drawing.via_stack(riser, mg_end[1] + 0.05, "Metal3")
    drawing.box("Metal3", strips["XPM"]["MG"] - 0.15, MG_BUS[0], riser + 0.1, MG_BUS[1])
    drawing.box("Metal3", riser - 0.1, MG_BUS[0], riser + 0.1, mg_end[1] + 0.5)


def draw_controls(drawing, outline):
    line = control_line(outline)
    right = outline["right"]

    # ENB: XSI's gate pads joined on Metal1 under the device, then one drop; the pull-downs'
    # gates straight down
    xs = [x for x, net in zip(switch_strips("XSI"), SWITCH_STRIPS["XSI"]) if net == "MG"]
    via = switch_gate(drawing, "XSI", xs)
    bottom = switch_box("XSI")[1]
    drawing.box("Metal1", xs[0] - 0.105, bottom + GATE_PAD[0], xs[-1] + 0.105, bottom + GATE_PAD[1])
    drawing.via_stack(ENB_DROP_X, via, "Metal2")
    drawing.box("Metal2", ENB_DROP_X - 0.1, line[0], ENB_DROP_X + 0.1, via + 0.24)
    drops = [ENB_DROP_X]
    for name in ("XPM", "XPB"):
        x = SWITCH_ORIGINS[name][0] + POLY_OFFSET + SWITCHES[name][2] / 2
        via = switch_gate(drawing, name, [x])
        drawing.via_stack(x, via, "Metal2")
        drawing.box("Metal2", x - 0.1, line[0], x + 0.1, via)
        drops.append(x)
    drawing.box("Metal2", min(drops) - 0.1, line[0], right, line[1])

    # FAST and FASTB from the gate contacts on the MG side over to one drop, a metal apart
    for name, net in (("XTN", "FAST"), ("XTP", "FASTB")):
        x = switch_strips(name)[SWITCH_STRIPS[name].index("MG")]
        via = switch_gate(drawing, name, [x])
        metal = CONTROL_METALS[net]
        drawing.via_stack(x, via, metal)
        drawing.box(metal, min(x - 0.15, CONTROL_DROP_X - 0.1), via - 0.05, max(x + 0.15, CONTROL_DROP_X + 0.1),
                    via + 0.25)
        drawing.box(metal, CONTROL_DROP_X - 0.1, line[0], CONTROL_DROP_X + 0.1, via + 0.25)
        drawing.box(metal, CONTROL_DROP_X - 0.1, line[0], right, line[1])


def draw_supply(drawing, outline):
    riser = supply_riser(outline)
    taps = sorted(NTAP_ORIGINS.values())
    middle = (taps[0][0] + NTAP_SIDE + taps[1][0]) / 2
    drop = (middle - 0.2, middle + 0.2)

    # VDD bar up to Metal5, down beside the input row and along the crossbar
    drawing.stack("Metal1", "Metal5", riser[0], VDD_BAR[0], riser[1], VDD_BAR[1])
    drawing.box("Metal5", riser[0], SUPPLY_RUN[0], riser[1], VDD_BAR[1])
    drawing.box("Metal5", drop[0], SUPPLY_RUN[0], riser[1], SUPPLY_RUN[1])

    # down over XSI between the ntaps, and across both
    pads = []
    for tap_x, tap_y in taps:
        pad = (tap_x + 0.08, tap_y + 0.03, tap_x + 0.92, tap_y + 0.97)
        drawing.stack("Metal1", "Metal5", *pad)
        pads.append(pad)
    join = (max(pad[1] for pad in pads), min(pad[3] for pad in pads))
    drawing.box("Metal5", pads[0][0], join[0], pads[-1][2], join[1])
    drawing.box("Metal5", drop[0], join[0], drop[1], SUPPLY_RUN[1])


# ptap ring around the whole core, with a column beside Cf and a crossbar under the input row
def draw_ring(drawing, outline):
    left, right, bottom, top, column = (outline[key] for key in ("left", "right", "bottom", "top", "column"))
    drawing.ptap(left, bottom, right, bottom + TAP_WIDTH)
    drawing.ptap(left, top - TAP_WIDTH, right, top)
    for x in (left, column, right - TAP_WIDTH):
        drawing.ptap(x, bottom + TAP_WIDTH, x + TAP_WIDTH, top - TAP_WIDTH)
    drawing.ptap(left + TAP_WIDTH, CROSSBAR[0], column, CROSSBAR[1])

    # crossbar up to Metal3, open where G and MG cross it on Metal2
    for x0, x1 in crossbar_pieces():
        drawing.stack("Metal1", "Metal3", x0, CROSSBAR_STACK[0], x1, CROSSBAR_STACK[1])


def draw_core(drawing, cells):
    outline = frame()
    left, right, bottom, top, column = (outline[key] for key in ("left", "right", "bottom", "top", "column"))
    cf_left, cf_right = outline["cf_left"], outline["cf_right"]
    draw_input_row(drawing, cells)
    m2_left, m2_right = draw_cascode_row(drawing, cells)
    strap = draw_bias(drawing, cells, outline)
    draw_switches(drawing, cells, outline)
    draw_controls(drawing, outline)
    draw_supply(drawing, outline)
    draw_ring(drawing, outline)

    # Cf's bottom plates down to the ring
    drawing.box("Metal5", column, BIAS_LINE[1] + 1.0, cf_left, top - TAP_WIDTH)
    drawing.stack("Metal1", "Metal5", column, BIAS_LINE[1] + 1.0, column + TAP_WIDTH, top - TAP_WIDTH)
    drawing.box("Metal5", cf_right, CF_BOTTOM - 0.6, right, top - TAP_WIDTH)
    drawing.stack("Metal1", "Metal5", right - TAP_WIDTH, CF_BOTTOM - 0.6, right, top - TAP_WIDTH)

    # Metal2 source strap over the row, joined to the ring at both ends
    drawing.box("Metal2", left, SOURCE_STRAP[0], column + TAP_WIDTH, SOURCE_STRAP[1])
    drawing.vias("Via1", left, SOURCE_STRAP[0], left + TAP_WIDTH, SOURCE_STRAP[1])

    # G from the middle of its bus to the lower edge
    drawing.box("Metal2", G_FEED[0], bottom, G_FEED[1], G_BUS[1])

    # VDD bar over M2's gate contacts on Metal1, which D crosses on Metal2, out to the left edge on
    # Metal2 and on to the switches' riser
    vdd_left = left + TAP_WIDTH + 0.6
    drawing.box("Metal1", vdd_left, VDD_BAR[0], max(m2_right, supply_riser(outline)[1]), VDD_BAR[1])
    drawing.stack("Metal1", "Metal2", vdd_left, VDD_BAR[0], vdd_left + 1.0, VDD_BAR[1])
    drawing.box("Metal2", left, VDD_BAR[0], vdd_left + 1.0, VDD_BAR[1])

    # X to the left edge, D to the upper edge
    drawing.box("Metal2", left, X_BAR[0], outline["row_left"] + 2.0, X_BAR[1])
    drawing.stack("Metal3", "Metal4", -D_EXIT_WIDTH / 2, D_STRAP[0], D_EXIT_WIDTH / 2, top)

    # port labels, VSS along the crossbar, the controls at the right edge
    edge = TAP_WIDTH
    x = mirror_x()
    drawing.label("Metal2", "G", G_FEED[0], bottom, G_FEED[1], bottom + edge)
    drawing.label("Metal2", "IREF", x - 0.13, bottom, x + 0.13, bottom + edge)
    drawing.label("TopMetal1", "BIAS", strap[0], bottom, strap[2], bottom + edge)
    drawing.label("Metal2", "X", left, X_BAR[0], left + edge, X_BAR[1])
    drawing.label("Metal2", "VDD", left, VDD_BAR[0], left + edge, VDD_BAR[1])
    drawing.label("Metal4", "D", -D_EXIT_WIDTH / 2, top - edge, D_EXIT_WIDTH / 2, top)
    for centre in vss_labels():
        drawing.label("Metal3", "VSS", centre - LABEL_WIDTH / 2, CROSSBAR_STACK[0], centre + LABEL_WIDTH / 2,
                      CROSSBAR_STACK[1])
    line = control_line(outline)
    for net, metal in CONTROL_METALS.items():
        drawing.label(metal, net, right - edge, line[0], right, line[1])

    # keep the kit's filler off the rows and the RF routes
    drawing.no_fill(outline["row_left"] - CLEARANCE, CROSSBAR[0], outline["row_right"] + CLEARANCE, D_STRAP[1])
    drawing.no_fill(G_FEED[0] - 1.0, bottom, G_FEED[1] + 1.0, CROSSBAR[0])
    drawing.no_fill(left, X_BAR[0] - 1.0, outline["row_left"], X_BAR[1] + 1.0)
    drawing.no_fill(-D_EXIT_WIDTH / 2 - 1.0, D_STRAP[1], D_EXIT_WIDTH / 2 + 1.0, top)
    drawing.no_fill(strap[0] - 1.0, bottom, strap[2] + 1.0, strap[3])
    return left, right, bottom, top


def main():
    from kit import kit_cells

    cells = kit_cells("lna_core", device_cells())
    drawing = CoreDrawing("lna_core")
    left, right, bottom, top = draw_core(drawing, cells)
    drawing.write(GDS)
    source, bias = source_path_ohm(), bias_path_ohm()
    print(f"lna_core: {right - left:.2f} by {top - bottom:.2f} um")
    print(f"lna_core: source to VSS {source['total_ohm']:.3f} ohm, BIAS to Cf {bias['total_ohm']:.3f} ohm")
    path = xsi_path()
    print(f"lna_core: XSI {path['iref_contacts']} contacts on IREF and {path['mg_contacts']} on MG, "
          f"{path['iref_vias']} Via1 to IREF's plate, {path['mg_line_vias']} and {path['mirror_vias']} Via1 "
          f"on MG's way to MB")
    print(f"lna_core: wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
