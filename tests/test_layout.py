# Layout scripts: series resistances, mirror and sizes

import importlib.util
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


def load_layout(block):
    # The scripts import their shared primitives from layout/, as they do when run.
    if str(REPO / "layout") not in sys.path:
        sys.path.insert(0, str(REPO / "layout"))
    spec = importlib.util.spec_from_file_location(f"{block}_layout", REPO / "layout" / f"{block}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout("lna_core")
step = load_layout("lna_step")
import kit  # noqa: E402  the scripts' shared primitives, on the path that load_layout set


def schematic_devices(block="lna_core"):
    devices = {}
    for line in (REPO / "ip" / f"{block}.sp").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        # group the instances of M1 and M2 under one name each (XM1A, XM1B, ... as XM1)
        name = words[0].upper()
        name = name[:3] if name[:3] in ("XM1", "XM2") else name
        values = dict(word.split("=", 1) for word in words if "=" in word)
        device = {key: float(value[:-1]) if value.endswith("u") else value for key, value in values.items()}
        device["model"] = [word for word in words if "=" not in word][-1]
        devices.setdefault(name, []).append(device)
    return devices


def test_kit_resistances():
    # maxima of the SG13G2 Process Specification, Rev. 1.2, sections 2.13 (RSMET1, RSMET2,
    # RSMET3, RSTM1) and 2.14 (RCM1NSD, RVIA1, RVIA2)
    assert layout.METAL1_SHEET == pytest.approx(0.135)
    assert layout.METAL2_SHEET == pytest.approx(0.103)
    assert layout.METAL3_SHEET == pytest.approx(0.103)
    assert layout.TOPMETAL1_SHEET == pytest.approx(0.021)
    assert layout.CONTACT_RESISTANCE == pytest.approx(22.0)
    assert layout.VIA1_RESISTANCE == pytest.approx(20.0)
    assert layout.VIA2_RESISTANCE == pytest.approx(20.0)


def test_source_path_is_under_0_2_ohm():
    path = layout.source_path_ohm()
    print(f"source path: {path['strips']} strips {path['strap_ohm'] * 1e3:.1f} mohm, "
          f"{path['via1']} Via1 and {path['via2']} Via2 {path['vias_ohm'] * 1e3:.1f} mohm, "
          f"spread over {path['reach']:.3f} um {path['spread_ohm'] * 1e3:.2f} mohm, "
          f"total {path['total_ohm'] * 1e3:.1f} mohm")

    # Strips: 60 sources, each 1.09 + 2.80 = 3.89 um of 0.16 um Metal1 (24.3125 squares,
    # 3.2822 ohm) and six contacts (3.6667 ohm), 6.9489 ohm a strip, 0.11581 ohm in parallel.
    assert path["strips"] == 60
    assert path["strap_ohm"] == pytest.approx(6.9489 / 60, rel=1e-4)

    # Crossbar: 846 Via1 and 846 Via2 at 20 ohm, 0.04728 ohm. Spread: Metal1 to Metal3 in
    # parallel is 0.037282 ohm/sq, 3.0 um wide, the farthest source 2.295 um from a label over a
    # 65.79 um row: 0.037282 * 2.295^2 / (2 * 3.0 * 65.79) = 0.000497 ohm.
    assert (path["via1"], path["via2"]) == (846, 846)
    assert path["vias_ohm"] == pytest.approx(2 * 20 / 846, rel=1e-4)
    assert path["reach"] == pytest.approx(2.295, abs=1e-6)
    assert path["spread_ohm"] == pytest.approx(0.037282 * 2.295 ** 2 / (2 * 3.0 * 65.79), rel=1e-3)

    # whole path: 0.11581 + 0.04728 + 0.00050 = 0.16359 ohm
    assert path["total_ohm"] == pytest.approx(0.16359, rel=1e-3)
    assert path["total_ohm"] <= 0.2


def test_bias_path_is_under_0_5_ohm():
    path = layout.bias_path_ohm()
    print(f"BIAS to Cf: {path['length']:.3f} by {path['width']:.1f} um of TopMetal1, "
          f"{path['total_ohm'] * 1e3:.2f} mohm")

    # 4.37 um from the pin's upper edge to the plates' lower edge, 12 um wide:
    # 0.36417 squares at 0.021 ohm/sq, 0.0076475 ohm
    assert path["length"] == pytest.approx(4.37, abs=1e-6)
    assert path["width"] == pytest.approx(12.0)
    assert path["total_ohm"] == pytest.approx(4.37 / 12.0 * 0.021, rel=1e-6)
    assert path["total_ohm"] <= 0.5


def test_strap_arithmetic_known_answer():
    # Two strips of 10 squares with two contacts each: 10 * 0.135 + 22 / 2 = 12.35 ohm a
    # strip, 6.175 ohm for the pair. A lost or doubled factor of 2 misses by far more than 1e-9.
    strip = {"width": 0.16, "length": 1.6, "contacts": 2}
    resistance = layout.strap_ohm([strip, dict(strip)])
    print(f"known answer: {resistance:.6f} ohm against 6.175 ohm")
    assert resistance == pytest.approx(6.175, abs=1e-9)

    # one strip of 20 squares and four contacts: 2.7 + 5.5 ohm, which fails if width and length swap
    single = layout.strap_ohm([{"width": 0.2, "length": 4.0, "contacts": 4}])
    assert single == pytest.approx(8.2, abs=1e-9)


def test_crossbar_arithmetic_known_answer():
    # A 4.9 um piece holds 10 by 6 vias on each level: 2 * 20 / 60 = 0.66667 ohm. Sources at
    # 0 and 4 um with one label at 0: 0.037282 * 4^2 / (2 * 3.0 * 4) = 0.024855 ohm.
    crossbar = layout.crossbar_ohm([(0.0, 4.9)], [0.0], [{"x": 0.0}, {"x": 4.0}])
    print(f"known answer: {crossbar['vias_ohm']:.5f} and {crossbar['spread_ohm']:.6f} ohm")
    assert (crossbar["via1"], crossbar["via2"]) == (60, 60)
    assert crossbar["vias_ohm"] == pytest.approx(0.66667, rel=1e-4)
    assert crossbar["spread_ohm"] == pytest.approx(0.024855, rel=1e-3)


def test_mirror_sits_in_the_middle_between_shorted_dummies():
    # each finger of the mirror diffusion as (source, gate, drain)
    gates = {}
    for start, end, net in layout.mirror_gates():
        gates.update({finger: net for finger in range(start, end + 1)})
    mb = layout.mirror()
    fingers = [(layout.mirror_net(j), gates[j], layout.mirror_net(j + 1)) for j in range(mb["ng"])]
    print(f"mirror diffusion: {fingers}")

    assert mb["ng"] == layout.MB_FINGERS + 2 * layout.MB_DUMMIES == 9
    active = [j for j, (source, _, drain) in enumerate(fingers) if source != drain]
    assert active == list(range(layout.MB_DUMMIES, layout.MB_DUMMIES + layout.MB_FINGERS))
    for j, (source, gate, drain) in enumerate(fingers):
        if j in active:
            assert gate == "MG" and {source, drain} == {"MG", "VSS"}
        else:
            assert source == gate == drain
    assert all(net == "VSS" for net in fingers[0])

    # MB in the middle of M1's row
    devices = layout.input_row()
    index = devices.index(next(device for device in devices if device["kind"] == "mb"))
    assert [device["kind"] for device in devices[:index]].count("m1") == layout.M1_INSTANCES // 2
    assert mb["x0"] + layout.activ_width(mb["ng"]) / 2 == pytest.approx(0.0, abs=kit.GRID)


def test_script_sizes_match_schematic():
    devices = schematic_devices()
    print(f"schematic devices: {', '.join(f'{name} x{len(found)}' for name, found in devices.items())}")

    # transistors
    for name, instances, fingers, finger_width in (
        ("XM1", layout.M1_INSTANCES, layout.M1_FINGERS, layout.M1_FINGER_WIDTH),
        ("XM2", layout.M2_INSTANCES, layout.M2_FINGERS, layout.M2_FINGER_WIDTH),
        ("XMB", 1, layout.MB_FINGERS, layout.M1_FINGER_WIDTH),
    ):
        found = devices[name]
        assert len(found) == instances, name
        for device in found:
            assert int(device["ng"]) == fingers, name
            assert device["w"] == pytest.approx(fingers * finger_width), name
            assert device["l"] == pytest.approx(layout.GATE_LENGTH), name

    # switches, one instance each
    for name, (kind, width, length, fingers) in layout.SWITCHES.items():
        device, = devices[name]
        assert device["w"] == pytest.approx(width), name
        assert device["l"] == pytest.approx(length), name
        assert int(device.get("ng", 1)) == fingers, name
        assert device["model"] == f"sg13_lv_{kind}", name

    # Rf in equal segments, Cf in equal units of the same total area
    rf, = devices["XRF"]
    assert rf["w"] == pytest.approx(layout.RF_WIDTH)
    assert rf["l"] == pytest.approx(layout.RF_SEGMENTS * layout.RF_SEGMENT_LENGTH)
    cf, = devices["XCF"]
    width, length = layout.cf_unit()
    assert layout.CF_UNITS * width * length == pytest.approx(cf["w"] * cf["l"], rel=1e-3)
    assert width * length <= 5625


def test_each_pmos_has_its_own_nwell_and_ntap():
    wells = {name: layout.nwell_boxes(name) for name in layout.NTAP_ORIGINS}
    for name, boxes in wells.items():
        print(f"NWell of {name}: {', '.join(str(tuple(round(value, 3) for value in box)) for box in boxes)}")

    def holds(boxes, x0, y0, x1, y1):
        return any(a <= x0 and b <= y0 and x1 <= c and y1 <= d for a, b, c, d in boxes)

    # every PMOS switch has a well, and each well holds its own PMOS and ntap in one piece
    assert sorted(wells) == sorted(name for name, (kind, *_) in layout.SWITCHES.items() if kind == "pmos")
    for name, boxes in wells.items():
        left, bottom, right, top = layout.switch_box(name)
        assert holds(boxes, left - 0.31, bottom - 0.31, right + 0.31, top + 0.31), name
        tap_x, tap_y = layout.NTAP_ORIGINS[name]
        side = layout.NTAP_SIDE
        assert holds(boxes, tap_x - 0.24, tap_y - 0.24, tap_x + side + 0.24, tap_y + side + 0.24), name
        first = boxes[0]
        for box in boxes[1:]:
            assert min(first[2], box[2]) > max(first[0], box[0]) and min(first[3], box[3]) > max(first[1], box[1]), name

    # the wells stay apart by the NWell spacing of 0.62 um (NW.b)
    (name_a, boxes_a), (name_b, boxes_b) = wells.items()
    for ax0, ay0, ax1, ay1 in boxes_a:
        for bx0, by0, bx1, by1 in boxes_b:
            gap_x = max(bx0 - ax1, ax0 - bx1)
            gap_y = max(by0 - ay1, ay0 - by1)
            assert max(gap_x, gap_y) >= 0.62, (name_a, name_b)


# gain step

def test_step_sizes_match_the_schematic():
    devices = {name: found[0] for name, found in schematic_devices("lna_step").items()}
    print(f"schematic: {devices}")
    assert devices["XSW"] == {"w": step.SWITCH_WIDTH, "l": step.GATE_LENGTH, "ng": str(step.SWITCH_FINGERS), "model": "sg13_lv_nmos"}
    assert devices["XRS"] == {"w": step.RS_WIDTH, "l": step.RS_LENGTH, "model": "rppd"}
    assert devices["XCS"] == {"w": step.CS_SIDE_SCHEMATIC, "l": step.CS_SIDE_SCHEMATIC, "model": "cap_cmim"}


def test_step_mim_units_add_up_and_each_stays_under_the_kit_limit():
    width, length = step.cs_unit()
    print(f"MIM: {step.CS_UNITS} units of {width} by {length} um")
    assert width * length <= 5625
    assert step.CS_UNITS * width * length == pytest.approx(step.CS_SIDE_SCHEMATIC ** 2, rel=1e-3)


def test_step_strap_path_is_under_0_5_ohm():
    path = step.strap_path_ohm()
    parts = path["parts"]
    print("strap path: " + ", ".join(f"{key} {value * 1e3:.1f} mohm" for key, value in parts.items()))
    print(f"strap path: total {path['total_ohm'] * 1e3:.1f} mohm, "
          f"switch contacts apart {path['contacts_ohm'] * 1e3:.1f} mohm")

    # Landing: 71 columns over the rppd's 34 um and 6 rows, 426 vias a level, four levels at
    # 20 ohm: 0.18779 ohm.
    assert path["landing_vias"] == 426
    assert parts["vias"] == pytest.approx(4 * 20 / 426, rel=1e-4)

    # Strips: 0.3 um past the diffusion plus a third of the 2.5 um finger, 7.0833 squares of
    # Metal1 at 0.135 ohm, 0.95625 ohm a strip, over 16 drains and 17 sources.
    assert (path["drains"], path["sources"]) == (16, 17)
    assert parts["drain_strips"] == pytest.approx(0.95625 / 16, rel=1e-4)
    assert parts["source_strips"] == pytest.approx(0.95625 / 17, rel=1e-4)

    # whole path, and the switch's own contacts apart: 7 a strip at 22 ohm
    assert path["total_ohm"] == pytest.approx(0.3357, abs=5e-4)
    assert path["total_ohm"] < 0.5
    assert path["contacts_ohm"] == pytest.approx(22 / 7 * (1 / 16 + 1 / 17), rel=1e-4)
