# lna_core layout

import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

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
DUMMY_FINGERS = 1
GATE_LENGTH = 0.13
RF_SEGMENTS = 6
RF_SEGMENT_LENGTH = 25.0
RF_WIDTH = 0.5
CF_UNITS = 2
CF_UNIT_WIDTH = 75.0
CF_SIDE_SCHEMATIC = 81.65

# Worst-case Metal1 sheet resistance and contact resistance on nSD, from the SG13G2 Process
# Specification, Rev. 1.2, sections 2.13 (RSMET1) and 2.14 (RCM1NSD), maximum column.
METAL1_SHEET = 0.135
CONTACT_RESISTANCE = 22.0

# nmos PCell geometry and the rules the rows are drawn to
GRID = 0.005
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
IREF_BAR = (-1.06, -0.80)
IREF_VIA = -2.40
CROSSBAR = (-3.60, -2.80)
SOURCE_STRAP = (0.30, M1_FINGER_WIDTH - 0.30)
X_BAR = (M1_FINGER_WIDTH + 0.36, M1_FINGER_WIDTH + 1.16)
M2_BOTTOM = X_BAR[1] + 0.46
D_EXIT_WIDTH = 1.2

# bias: Rf below the middle of the input row, Cf beside the rows
RF_ORIGIN = (2.6, -4.5)
RF_BOTTOM = RF_ORIGIN[1] - 2 * (RF_SEGMENTS - 1) - RF_WIDTH - 0.2
BIAS_LINE = (RF_BOTTOM - 1.0, RF_BOTTOM - 0.4)
BIAS_ISLAND = (BIAS_LINE[0] - 0.2, BIAS_LINE[1] + 0.8)
CF_BOTTOM = BIAS_ISLAND[1] + 1.4
CF_GAP = 1.5
CF_SPACE = 1.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


def snap(value):
    return round(value / GRID) * GRID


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


# input row: dummy, half of M1, MB, the other half mirrored, dummy
def input_row():
    half = M1_INSTANCES // 2
    kinds = ["dummy"] + ["m1"] * half + ["mb"] + ["m1"] * (M1_INSTANCES - half) + ["dummy"]
    fingers = {"dummy": DUMMY_FINGERS, "m1": M1_FINGERS, "mb": MB_FINGERS}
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


def cascode_row():
    pitch = activ_width(M2_FINGERS) + ACTIV_SPACE
    start = -(M2_INSTANCES * pitch - ACTIV_SPACE) / 2
    return [{"kind": "m2", "ng": M2_FINGERS, "x0": snap(start + index * pitch), "mirrored": False}
            for index in range(M2_INSTANCES)]


def iref_x():
    # MB's last drain strip carries IREF down past the G bus
    mb = next(device for device in input_row() if device["kind"] == "mb")
    return max(strip_x(mb["x0"], k) for k in range(mb["ng"] + 1) if role(mb, k) == "drain")


# source strap: each source strip of M1 runs down on Metal1 into the ptap crossbar
def source_strips():
    strips = []
    for device in input_row():
        if device["kind"] != "m1":
            continue
        for k in range(device["ng"] + 1):
            if role(device, k) == "source":
                # current enters along the strip, so count from the middle of the diffusion
                length = M1_FINGER_WIDTH / 2 - CROSSBAR[1]
                strips.append({"width": STRIP_WIDTH, "length": length,
                               "contacts": contacts_per_strip(M1_FINGER_WIDTH)})
    return strips


def strap_ohm(strips, sheet=METAL1_SHEET, contact=CONTACT_RESISTANCE):
    # The Metal2 strap over the row is a parallel path and is left out, which errs high.
    conductance = 0.0
    for strip in strips:
        squares = strip["length"] / strip["width"]
        conductance += 1 / (squares * sheet + contact / strip["contacts"])
    return 1 / conductance


# drawing helpers, which need gdstk
class Drawing:
    def __init__(self, name):
        import gdstk
        self.gdstk = gdstk
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1, datatype=None):
        number, purpose = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                          datatype=purpose if datatype is None else datatype))

    def vias(self, layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.05):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = int((x1 - x0 - 2 * margin + space) // (size + space) + 1e-9)
        rows = int((y1 - y0 - 2 * margin + space) // (size + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        left = snap((x0 + x1) / 2 - (columns * (size + space) - space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * (size + space) - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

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

    def strip(self, x, y0, y1):
        self.box("Metal1", x - STRIP_WIDTH / 2, y0, x + STRIP_WIDTH / 2, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        number, _ = LAYERS[layer]
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, x0, y0, x1, y1, datatype=2)
        centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        for texttype in (25, 2):
            self.top.add(self.gdstk.Label(text, centre, layer=number, texttype=texttype))

    def place(self, cell, origin, rotation=0.0):
        self.top.add(self.gdstk.Reference(cell, (snap(origin[0]), snap(origin[1])), rotation=rotation))

    def ptap(self, x0, y0, x1, y1):
        for layer in ("Activ", "Substrate", "Metal1"):
            self.box(layer, x0, y0, x1, y1)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.vias("Cont", x0, y0, x1, y1, size=0.16, space=0.20, margin=0.12)

    def write(self, path):
        self.top.flatten()
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))


# kit PCells, drawn one at a time by the kit's own code
def kit_cells(requests):
    import gdstk
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(pdk), str(pdk / "pycell4klayout-api" / "source" / "python")]
    import pya

    # The kit's library writes its preprocessed modules under one fixed name in the temporary
    # folder and deletes them, so two builds at once break each other. Give each its own folder.
    private = tempfile.mkdtemp(prefix="lna_core_pycell_")
    tempfile.tempdir = private
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    cells = {}
    with tempfile.TemporaryDirectory() as folder:
        for name, (pcell, parameters) in requests.items():
            print(f"lna_core: PCell {pcell} {parameters}", flush=True)
            layout = pya.Layout()
            cell = layout.create_cell(pcell, "SG13_dev", parameters)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"the kit drew nothing for {pcell} {parameters}")
            path = Path(folder) / f"{name}.gds"
            layout.write(str(path))
            found = gdstk.read_gds(str(path)).top_level()
            if len(found) != 1:
                raise RuntimeError(f"{pcell} gave {len(found)} top cells")

            # Drop the PCell's texts, so that no device name becomes a net name.
            device = found[0].copy(f"lna_core_{name}", deep_copy=True)
            device.flatten()
            device.remove(*device.labels)
            cells[name] = device
    # Remove the folder with its contents, because the kit's modules leave __pycache__ in it
    # wherever Python may write bytecode.
    shutil.rmtree(private)
    return cells


def nmos(fingers, finger_width):
    return ("nmos", {"w": f"{fingers * finger_width:.2f}u", "l": f"{GATE_LENGTH}u", "ng": fingers})


def cf_unit():
    # equal units whose areas add up to the schematic's single MIM
    return CF_UNIT_WIDTH, snap(CF_SIDE_SCHEMATIC ** 2 / CF_UNITS / CF_UNIT_WIDTH)


def device_cells():
    width, length = cf_unit()
    return {
        "m1": nmos(M1_FINGERS, M1_FINGER_WIDTH),
        "mb": nmos(MB_FINGERS, M1_FINGER_WIDTH),
        "dummy": nmos(DUMMY_FINGERS, M1_FINGER_WIDTH),
        "m2": nmos(M2_FINGERS, M2_FINGER_WIDTH),
        "rf": ("rhigh", {"w": f"{RF_WIDTH}u", "l": f"{RF_SEGMENT_LENGTH}u", "NumberOfSegments": RF_SEGMENTS}),
        "cf": ("cmim", {"w": f"{width}u", "l": f"{length}u"}),
    }


# input row: sources down to the crossbar, drains up to the X bar, gates to the G bus below
def draw_input_row(drawing, cells):
    devices = input_row()
    top = M1_FINGER_WIDTH
    for device in devices:
        drawing.place(cells[device["kind"]], (device["x0"], 0.0))

    for device in devices:
        x0, ng, kind = device["x0"], device["ng"], device["kind"]

        # run each strip to its net
        for k in range(ng + 1):
            x = strip_x(x0, k)
            drain = role(device, k) == "drain" and kind != "dummy"
            if drain and kind == "mb":
                drawing.strip(x, IREF_BAR[0], top)
            elif drain:
                drawing.strip(x, 0.0, X_BAR[1])
            else:
                # MB's sources reach VSS through the Metal2 strap, to leave room for IREF
                drawing.strip(x, 0.0 if kind == "mb" else CROSSBAR[1] - 0.1, top)
                for y in via_rows(SOURCE_STRAP[0] + 0.05, SOURCE_STRAP[1] - 0.05, 0.55):
                    drawing.via_pad(x, y)

        # tie the dummy's gate to its source and drain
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
            drawing.box("Cont", x - 0.08, GATE_CONTACT[0], x + 0.08, GATE_CONTACT[1])
            if kind == "m1":
                drawing.box("Metal1", x - 0.105, GATE_PAD[0], x + 0.105, GATE_PAD[1])
                drawing.box("Via1", x - 0.095, GATE_VIA, x + 0.095, GATE_VIA + 0.19)

        # join MB's drains to its gate and take IREF down past the G bus
        if kind == "mb":
            drains = [strip_x(x0, k) for k in range(ng + 1) if role(device, k) == "drain"]
            drawing.box("Metal1", min(drains) - STRIP_WIDTH / 2, IREF_BAR[0],
                        max(drains) + STRIP_WIDTH / 2, IREF_BAR[1])
            drawing.strip(iref_x(), IREF_VIA, IREF_BAR[0])
            drawing.via_pad(iref_x(), IREF_VIA)

    # G bus and X bar along the row
    m1 = [device for device in devices if device["kind"] == "m1"]
    left, right = m1[0]["x0"], m1[-1]["x0"] + activ_width(m1[-1]["ng"])
    drawing.box("Metal2", left, G_BUS[0], right, G_BUS[1])
    drawing.stack("Metal1", "Metal2", left, X_BAR[0], right, X_BAR[1])
    return devices[0]["x0"], devices[-1]["x0"] + activ_width(devices[-1]["ng"])


# cascode row: sources down to the X bar, drains up to the D strap, gates to VDD above
def draw_cascode_row(drawing, cells):
    devices = cascode_row()
    top = M2_BOTTOM + M2_FINGER_WIDTH
    drains = []
    for device in devices:
        x0, ng = device["x0"], device["ng"]
        drawing.place(cells["m2"], (x0, M2_BOTTOM))
        drawing.box("GatPoly", finger_x(x0, 0), top - GATE_BAR[1], finger_x(x0, ng - 1) + GATE_LENGTH,
                    top - GATE_BAR[0])
        for k in range(ng + 1):
            x = strip_x(x0, k)
            if role(device, k) == "source":
                drawing.strip(x, X_BAR[0], top)
            else:
                rows = via_rows(M2_BOTTOM + 0.35, top - 0.24, 0.6)
                drawing.box("Metal2", x - 0.105, rows[0] - 0.05, x + 0.105, rows[-1] + 0.24)
                for y in rows:
                    drawing.via_pad(x, y, top="Metal4")
                drains.append(x)
            if 1 <= k < ng:
                drawing.box("Cont", x - 0.08, top - GATE_CONTACT[1], x + 0.08, top - GATE_CONTACT[0])

    # VDD bar over the gate contacts
    left, right = devices[0]["x0"], devices[-1]["x0"] + activ_width(devices[-1]["ng"])
    vdd = (top - GATE_PAD[1], top - GATE_PAD[1] + 0.56)
    drawing.box("Metal1", left, vdd[0], right, vdd[1])

    # D strap on Metal3 and Metal4
    strap = (rows[0] - 0.05, rows[-1] + 0.24)
    for metal in ("Metal3", "Metal4"):
        drawing.box(metal, min(drains) - 0.105, strap[0], max(drains) + 0.105, strap[1])
    return left, right, vdd, strap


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


def draw_bias(drawing, cells, bottom, cf_left):
    drawing.place(cells["rf"], RF_ORIGIN, rotation=-math.pi / 2)
    iref_end, bias_end = rf_terminals()

    # IREF from MB past Rf's first terminal to the lower edge
    x = iref_x()
    drawing.box("Metal1", x - 0.105, iref_end[1], iref_end[2], iref_end[3])
    drawing.via_pad(x, iref_end[1] + 0.135)
    drawing.box("Metal2", x - 0.13, bottom, x + 0.13, IREF_VIA + 0.24)

    # BIAS from Rf's last terminal along Metal3 to an island under Cf, up to Cf's top plates
    width, length = cf_unit()
    landing = (bias_end[0] - 0.6, bias_end[1], bias_end[2], bias_end[3])
    island = (cf_left + 1.0, BIAS_ISLAND[0], cf_left + 4.0, BIAS_ISLAND[1])
    drawing.stack("Metal1", "Metal3", *landing)
    drawing.box("Metal3", landing[0], BIAS_LINE[0], landing[2], landing[3])
    drawing.box("Metal3", landing[0], BIAS_LINE[0], island[2], BIAS_LINE[1])
    drawing.stack("Metal3", "Metal5", island[0], BIAS_LINE[0], island[2], BIAS_LINE[1])
    drawing.box("Metal5", *island)
    drawing.vias("TopVia1", *island, size=0.42, space=0.42, margin=0.1)
    drawing.box("TopMetal1", island[0] - 0.42, island[1] - 0.42, island[2] + 0.42, CF_BOTTOM + 3.0)

    # Cf units in a row, top plates joined on TopMetal1, bottom plates on Metal5
    pitch = width + 1.2 + CF_SPACE
    for unit in range(CF_UNITS):
        drawing.place(cells["cf"], (cf_left + unit * pitch, CF_BOTTOM))
    right = cf_left + (CF_UNITS - 1) * pitch + width
    drawing.box("Metal5", cf_left - 0.6, CF_BOTTOM - 0.6, right + 0.6, CF_BOTTOM + length + 0.6)
    drawing.box("TopMetal1", cf_left + 1.0, CF_BOTTOM + length / 2 - 1.5, right - 1.0, CF_BOTTOM + length / 2 + 1.5)
    return right + 0.6, (landing[0], landing[2] + 1.0)


# ptap ring around the whole core, with a column beside Cf and a crossbar under the input row
def draw_ring(drawing, left, right, bottom, top, column):
    drawing.ptap(left, bottom, right, bottom + TAP_WIDTH)
    drawing.ptap(left, top - TAP_WIDTH, right, top)
    for x in (left, column, right - TAP_WIDTH):
        drawing.ptap(x, bottom + TAP_WIDTH, x + TAP_WIDTH, top - TAP_WIDTH)
    drawing.ptap(left + TAP_WIDTH, CROSSBAR[0], column, CROSSBAR[1])


def draw_core(drawing, cells):
    row_left, row_right = draw_input_row(drawing, cells)
    m2_left, m2_right, vdd, d_strap = draw_cascode_row(drawing, cells)

    # outline
    width, length = cf_unit()
    left = row_left - CLEARANCE - TAP_WIDTH
    column = max(row_right, RF_ORIGIN[0] + RF_SEGMENT_LENGTH + 0.6) + CLEARANCE
    cf_left = column + TAP_WIDTH + CF_GAP
    bottom = BIAS_LINE[0] - 1.4 - TAP_WIDTH
    top = CF_BOTTOM + length + 0.6 + CLEARANCE + TAP_WIDTH
    cf_right, bias_exit = draw_bias(drawing, cells, bottom, cf_left)
    right = cf_right + CLEARANCE + TAP_WIDTH
    draw_ring(drawing, left, right, bottom, top, column)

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

    # X and VDD to the left edge, D to the upper edge, BIAS to the lower edge
    drawing.box("Metal2", left, X_BAR[0], row_left + 2.0, X_BAR[1])
    drawing.box("Metal2", left, vdd[0], m2_right, vdd[1])
    drawing.vias("Via1", m2_left, vdd[0], m2_right, vdd[1])
    drawing.stack("Metal3", "Metal4", -D_EXIT_WIDTH / 2, d_strap[0], D_EXIT_WIDTH / 2, top)
    drawing.box("Metal3", bias_exit[0], bottom, bias_exit[1], BIAS_LINE[1])

    # port labels at the edge
    edge = TAP_WIDTH
    x = iref_x()
    drawing.label("Metal2", "G", G_FEED[0], bottom, G_FEED[1], bottom + edge)
    drawing.label("Metal2", "IREF", x - 0.13, bottom, x + 0.13, bottom + edge)
    drawing.label("Metal3", "BIAS", bias_exit[0], bottom, bias_exit[1], bottom + edge)
    drawing.label("Metal1", "VSS", left, bottom, left + edge, bottom + edge)
    drawing.label("Metal2", "X", left, X_BAR[0], left + edge, X_BAR[1])
    drawing.label("Metal2", "VDD", left, vdd[0], left + edge, vdd[1])
    drawing.label("Metal4", "D", -D_EXIT_WIDTH / 2, top - edge, D_EXIT_WIDTH / 2, top)
    return left, right, bottom, top


def main():
    cells = kit_cells(device_cells())
    drawing = Drawing("lna_core")
    left, right, bottom, top = draw_core(drawing, cells)
    drawing.write(GDS)
    print(f"lna_core: {right - left:.2f} by {top - bottom:.2f} um, source strap {strap_ohm(source_strips()):.3f} ohm")
    print(f"lna_core: wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
