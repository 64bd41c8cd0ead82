# Gain step layout script: sizes and strap resistance

import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]


def load_layout():
    spec = importlib.util.spec_from_file_location("lna_step_layout", REPO / "layout" / "lna_step.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout()


def schematic_devices():
    devices = {}
    for line in (REPO / "ip" / "lna_step.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0].upper()] = {key: float(value.rstrip("u")) for key, value in values.items()}
    return devices


def test_sizes_match_the_schematic():
    devices = schematic_devices()
    print(f"schematic: {devices}")
    assert devices["XSW"] == {"w": layout.SWITCH_WIDTH, "l": layout.GATE_LENGTH, "ng": layout.SWITCH_FINGERS}
    assert devices["XRS"] == {"w": layout.RS_WIDTH, "l": layout.RS_LENGTH}
    assert devices["XCS"] == {"w": layout.CS_SIDE_SCHEMATIC, "l": layout.CS_SIDE_SCHEMATIC}


def test_mim_units_add_up_and_each_stays_under_the_kit_limit():
    width, length = layout.cs_unit()
    print(f"MIM: {layout.CS_UNITS} units of {width} by {length} um")
    assert width * length <= 5625
    assert layout.CS_UNITS * width * length == pytest.approx(layout.CS_SIDE_SCHEMATIC ** 2, rel=1e-3)


def test_strap_path_is_under_0_5_ohm():
    path = layout.strap_path_ohm()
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
