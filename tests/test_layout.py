# Core layout script: source strap and sizes

import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


def load_layout():
    spec = importlib.util.spec_from_file_location("lna_core_layout", REPO / "layout" / "lna_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout()


def schematic_devices():
    devices = {}
    for line in (REPO / "ip" / "lna_core.sp").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        # group the instances of M1 and M2 under one name each (XM1A, XM1B, ... as XM1)
        name = words[0].upper()
        name = name[:3] if name[:3] in ("XM1", "XM2") else name
        values = dict(word.split("=", 1) for word in words if "=" in word)
        devices.setdefault(name, []).append(
            {key: float(value[:-1]) if value.endswith("u") else value for key, value in values.items()})
    return devices


def test_source_strap_is_under_0_2_ohm():
    # Metal1 135 mohm/sq and 22 ohm a contact are the maxima of the SG13G2 Process
    # Specification, Rev. 1.2, sections 2.13 (RSMET1) and 2.14 (RCM1NSD).
    assert layout.METAL1_SHEET == pytest.approx(0.135)
    assert layout.CONTACT_RESISTANCE == pytest.approx(22.0)
    strips = layout.source_strips()
    resistance = layout.strap_ohm(strips)
    print(f"source strap: {len(strips)} strips, {resistance * 1e3:.1f} mohm")
    assert len(strips) == layout.M1_INSTANCES * (layout.M1_FINGERS + 1) // 2
    assert resistance < 0.2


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

    # Rf in equal segments, Cf in equal units of the same total area
    rf, = devices["XRF"]
    assert rf["w"] == pytest.approx(layout.RF_WIDTH)
    assert rf["l"] == pytest.approx(layout.RF_SEGMENTS * layout.RF_SEGMENT_LENGTH)
    cf, = devices["XCF"]
    width, length = layout.cf_unit()
    assert layout.CF_UNITS * width * length == pytest.approx(cf["w"] * cf["l"], rel=1e-3)
    assert width * length <= 5625
