# lna_step layout

from pathlib import Path

from kit import Drawing, snap, via_grid

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "lna_step.gds"

# device sizes, as in ip/lna_step.sp
SWITCH_WIDTH = 80.0
SWITCH_FINGERS = 32
GATE_LENGTH = 0.13
RS_WIDTH = 34.0
RS_LENGTH = 0.5
CS_SIDE_SCHEMATIC = 81.65
CS_UNITS = 2
CS_UNIT_WIDTH = 75.0

# Worst-case sheet, contact and via resistances, from the kit's technology LEF
# (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef), which gives every via from Via1 to Via4 20 ohm
METAL1_SHEET = 0.135
METAL5_SHEET = 0.103
TOPMETAL1_SHEET = 0.021
CONTACT_RESISTANCE = 22.0
VIA_RESISTANCE = 20.0

# nmos PCell geometry
FINGER_PITCH = 0.51
ACTIV_END = 0.15
POLY_OFFSET = 0.34
STRIP_WIDTH = 0.16
CONTACT_PITCH = 0.34

# heights in um from the lower edge of the switch's diffusion
GATE_BAR = (-0.56, -0.18)
GATE_CONTACT = (-0.45, -0.29)
GATE_REACH = 1.0
GATE_PAD = (0.30, 0.90)
STRIP_GAP = 0.3
VSS_TOP = -0.3
PTAP = (-1.9, -1.1)
RS_GAP = 1.2

# rppd PCell: its heads' Metal1 from the body's lower edge
RS_LOWER_HEAD = (-0.43, -0.13)
RS_UPPER_HEAD = (0.63, 0.93)
RS_HEAD_INSET = 0.02
RS_VIA_START = 1.0

# Via1 to Via4 from the rppd's upper head up to the MIM's bottom plate
LANDING_HEIGHT = 3.5
CS_CLEARANCE = 1.0
CS_SPACE = 1.2
CS_PLATE_ENCLOSURE = 0.6
# cmim PCell: TopMetal1's inset in the MIM (0.17 um at the lower edge)
CS_TOP_INSET = (0.33, 0.175)
OUT_WIDTH = 10.0
OUT_LENGTH = 1.5
LABEL_WIDTH = 1.0

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


def finger_width():
    return SWITCH_WIDTH / SWITCH_FINGERS


def row_width():
    return 2 * ACTIV_END + FINGER_PITCH * SWITCH_FINGERS


def cs_unit():
    # equal units whose areas add up to the schematic's single MIM; one MIM may cover at most 5625 um2
    return CS_UNIT_WIDTH, snap(CS_SIDE_SCHEMATIC ** 2 / CS_UNITS / CS_UNIT_WIDTH)


# Placement from the switch up: switch, rppd, via landing, then the MIM units
def frame():
    width = row_width()
    height = finger_width()
    rs_y = snap(height + RS_GAP)
    landing = (rs_y + RS_UPPER_HEAD[0], rs_y + RS_UPPER_HEAD[0] + LANDING_HEIGHT)
    unit_width, unit_length = cs_unit()
    cs_y = [snap(landing[1] + CS_CLEARANCE + unit * (unit_length + CS_SPACE)) for unit in range(CS_UNITS)]
    plate_edge = cs_y[-1] + unit_length + CS_PLATE_ENCLOSURE
    top_plate = cs_y[-1] + unit_length - CS_TOP_INSET[1]
    return {
        "x0": snap(-width / 2), "width": width, "height": height,
        "rs_x": snap(-RS_WIDTH / 2), "rs_y": rs_y, "landing": landing,
        "cs_x": snap(-unit_width / 2), "cs_y": cs_y,
        "left": snap(-unit_width / 2) - CS_PLATE_ENCLOSURE,
        "right": snap(unit_width / 2) + CS_PLATE_ENCLOSURE,
        "bottom": PTAP[0] - 0.1, "top_plate": top_plate, "top": plate_edge + OUT_LENGTH,
    }


def strip_x(k):
    return frame()["x0"] + ACTIV_END + FINGER_PITCH * k


def role(k):
    return "source" if k % 2 == 0 else "drain"


def landing_box():
    outline = frame()
    x0 = outline["rs_x"] + RS_HEAD_INSET
    return x0, outline["landing"][0], outline["rs_x"] + RS_WIDTH - RS_HEAD_INSET, outline["landing"][1]


def landing_vias():
    x0, _, x1, y1 = landing_box()
    columns, rows, _, _ = via_grid(x0, frame()["rs_y"] + RS_VIA_START, x1, y1)
    return columns * rows


# Series resistance of the drawn wiring from the OUT label to the VSS label. The MIM's plates
# and the rppd's heads are in their models. The switch's contacts are returned apart, because
# the kit's MOS model carries its own source and drain series resistance (RSW1).
def strap_path_ohm():
    outline = frame()
    height = outline["height"]
    drains = sum(1 for k in range(SWITCH_FINGERS + 1) if role(k) == "drain")
    sources = SWITCH_FINGERS + 1 - drains

    # OUT tab, and the join to the lower unit as if it carried all the current
    out_tab = TOPMETAL1_SHEET * (outline["top"] - LABEL_WIDTH / 2 - outline["top_plate"]) / OUT_WIDTH
    join_width = cs_unit()[0] - 2 * CS_TOP_INSET[0]
    cs_join = (CS_UNITS - 1) * TOPMETAL1_SHEET * (CS_SPACE + 2 * CS_TOP_INSET[1]) / join_width

    # bottom plate down to the landing, the four via levels, Metal1 over half the landing
    x0, y0, x1, y1 = landing_box()
    plate = METAL5_SHEET * (outline["cs_y"][0] - CS_PLATE_ENCLOSURE - (y0 + y1) / 2) / (x1 - x0)
    vias = len(VIAS) * VIA_RESISTANCE / landing_vias()
    landing = METAL1_SHEET * (y1 - y0) / 2 / (x1 - x0)

    # drain plate between the rppd's lower head and the drain strips
    head = outline["rs_y"] + RS_LOWER_HEAD[1]
    narrow = (strip_x(SWITCH_FINGERS - 1) - strip_x(1)) + STRIP_WIDTH
    drain_plate = METAL1_SHEET * (STRIP_GAP / narrow + (head - height - 2 * STRIP_GAP) / RS_WIDTH)

    # Each strip takes its current evenly along the finger, so it counts a third of its length.
    drain_strips = METAL1_SHEET * (STRIP_GAP + height / 3) / STRIP_WIDTH / drains
    source_strips = METAL1_SHEET * (-VSS_TOP + height / 3) / STRIP_WIDTH / sources

    # VSS plate from the source strips to the middle of the label over the ptap
    vss_plate = METAL1_SHEET * (VSS_TOP - (PTAP[0] + PTAP[1]) / 2) / outline["width"]

    parts = {"out_tab": out_tab, "cs_join": cs_join, "plate": plate, "vias": vias, "landing": landing,
             "drain_plate": drain_plate, "drain_strips": drain_strips, "source_strips": source_strips,
             "vss_plate": vss_plate}
    contacts = int((height - 2 * 0.07 + 0.18) // CONTACT_PITCH)
    return {"parts": parts, "total_ohm": sum(parts.values()), "landing_vias": landing_vias(),
            "drains": drains, "sources": sources, "contacts_per_strip": contacts,
            "contacts_ohm": CONTACT_RESISTANCE / contacts * (1 / drains + 1 / sources)}


# drawing helpers, which need gdstk
def device_cells():
    width, length = cs_unit()
    return {
        "switch": ("nmos", {"w": f"{SWITCH_WIDTH:.2f}u", "l": f"{GATE_LENGTH}u", "ng": SWITCH_FINGERS}),
        "rs": ("rppd", {"w": f"{RS_WIDTH}u", "l": f"{RS_LENGTH}u"}),
        "cs": ("cmim", {"w": f"{width}u", "l": f"{length}u"}),
    }


# switch: drains up to the drain plate, sources down to the VSS plate, gates joined below
def draw_switch(drawing, cells, outline):
    x0, width, height = outline["x0"], outline["width"], outline["height"]
    drawing.place(cells["switch"], (x0, 0.0))
    for k in range(SWITCH_FINGERS + 1):
        x = strip_x(k)
        if role(k) == "drain":
            drawing.box("Metal1", x - STRIP_WIDTH / 2, height - 0.1, x + STRIP_WIDTH / 2, height + STRIP_GAP)
        else:
            drawing.box("Metal1", x - STRIP_WIDTH / 2, VSS_TOP, x + STRIP_WIDTH / 2, 0.1)

    # drain plate, narrow over the row, then as wide as the rppd's head
    head = outline["rs_y"] + RS_LOWER_HEAD[1]
    drawing.box("Metal1", strip_x(1) - STRIP_WIDTH / 2, height + STRIP_GAP,
                strip_x(SWITCH_FINGERS - 1) + STRIP_WIDTH / 2, height + 2 * STRIP_GAP)
    drawing.box("Metal1", outline["rs_x"] + RS_HEAD_INSET, height + 2 * STRIP_GAP,
                outline["rs_x"] + RS_WIDTH - RS_HEAD_INSET, head)

    # Contact the gate bar only beyond the row's ends, so the source strips cross it on Metal1.
    drawing.box("GatPoly", x0 - GATE_REACH, GATE_BAR[0], x0 + width + GATE_REACH, GATE_BAR[1])
    pads = ((x0 - GATE_PAD[1], x0 - GATE_PAD[0]), (x0 + width + GATE_PAD[0], x0 + width + GATE_PAD[1]))
    for left, right in pads:
        middle = (left + right) / 2
        for x in (middle - 0.17, middle + 0.17):
            drawing.box("Cont", x - 0.08, GATE_CONTACT[0], x + 0.08, GATE_CONTACT[1])
        drawing.box("Metal1", left, GATE_BAR[0], right, GATE_BAR[1])
        drawing.vias("Via1", left, GATE_BAR[0], right, GATE_BAR[1])

    # LG bus under the row on Metal2, out to the left edge
    drawing.box("Metal2", outline["left"], GATE_BAR[0], x0 + width + GATE_PAD[1], GATE_BAR[1])

    # VSS plate over the ptap
    drawing.ptap(x0, PTAP[0], x0 + width, PTAP[1])
    drawing.box("Metal1", x0, PTAP[0], x0 + width, VSS_TOP)


# rppd and the via landing from its upper head to the bottom plate
def draw_resistor(drawing, cells, outline):
    drawing.place(cells["rs"], (outline["rs_x"], outline["rs_y"]))
    x0, y0, x1, y1 = landing_box()
    via_bottom = outline["rs_y"] + RS_VIA_START
    for level, metal in enumerate(METALS[:-1]):
        drawing.box(metal, x0, y0, x1, y1)
        drawing.vias(VIAS[level], x0, via_bottom, x1, y1)
    drawing.box("Metal5", x0, y0, x1, outline["cs_y"][0])


# MIM units in a column, bottom plates abutting, top plates joined on TopMetal1
def draw_capacitor(drawing, cells, outline):
    width, length = cs_unit()
    x = outline["cs_x"]
    for y in outline["cs_y"]:
        drawing.place(cells["cs"], (x, y))

    # Join the top plates over their whole width, because a narrower join leaves a notch under
    # TopMetal1's 1.64 um rule.
    for lower, upper in zip(outline["cs_y"], outline["cs_y"][1:]):
        drawing.box("Metal5", outline["left"], lower + length, outline["right"], upper)
        drawing.box("TopMetal1", x + CS_TOP_INSET[0], lower + length - CS_TOP_INSET[1] - 1.0,
                    x + width - CS_TOP_INSET[0], upper + CS_TOP_INSET[1] + 1.0)

    # OUT tab from the upper unit's top plate past the bottom plate's edge
    drawing.box("TopMetal1", -OUT_WIDTH / 2, outline["top_plate"] - 1.0, OUT_WIDTH / 2, outline["top"])


def draw_step(drawing, cells):
    outline = frame()
    draw_switch(drawing, cells, outline)
    draw_resistor(drawing, cells, outline)
    draw_capacitor(drawing, cells, outline)

    # port labels
    x0, width = outline["x0"], outline["width"]
    top = outline["top"]
    drawing.label("TopMetal1", "OUT", -OUT_WIDTH / 2, top - LABEL_WIDTH, OUT_WIDTH / 2, top)
    drawing.label("Metal2", "LG", outline["left"], GATE_BAR[0], outline["left"] + LABEL_WIDTH, GATE_BAR[1])
    drawing.label("Metal1", "VSS", x0, PTAP[0], x0 + width, PTAP[1])

    # Keep the filler out of the whole block, because fill under the bottom plate adds to the
    # capacitance that the switched-off shunt leaves at OUT.
    drawing.box("NoMetFiller", outline["left"], outline["bottom"], outline["right"], outline["top"])
    return outline


def main():
    from kit import kit_cells

    cells = kit_cells("lna_step", device_cells())
    drawing = Drawing("lna_step")
    outline = draw_step(drawing, cells)
    drawing.write(GDS)
    path = strap_path_ohm()
    width, height = outline["right"] - outline["left"], outline["top"] - outline["bottom"]
    print(f"lna_step: {width:.2f} by {height:.2f} um, {width * height:.0f} um2")
    print(f"lna_step: OUT to VSS straps {path['total_ohm']:.3f} ohm, "
          f"{path['landing_vias']} vias a level from the rppd to the bottom plate, "
          f"switch contacts {path['contacts_ohm']:.3f} ohm apart")
    print(f"lna_step: wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
