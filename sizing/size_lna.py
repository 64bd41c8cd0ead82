#!/usr/bin/env python3
# SPANLO device sizes from gm/ID tables

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

import gmid

GRID_UM = 0.01

# The devices were sized at 0.4 mA of IREF. The design now runs the same devices from 0.44 mA,
# which puts M1 at 12.8 mA and a lower gm/ID at typ for more Gm at the slow corners.
REF_CURRENT = 0.4e-3

# M1 runs at 12 mA, not the 14.4 mA of its 1:36 area ratio, because its drain sits near
# 0.4 V against the mirror's 0.7 V. Narrow 2.18 um fingers at gm/ID 7.4 leave the slow corners
# enough drain voltage and keep Cgg inside the gate budget.
MIRROR_RATIO = 36
M1_CURRENT = 12e-3
M1_GM_ID = 7.4
M1_FINGER_UM = 2.18

# M2 at gm/ID 7.05 rather than 9: the width that gm/ID 9 needs pulls K below 1 at fast_cold.
M2_CURRENT = 12e-3
M2_GM_ID_MIN = 7.05
M2_FINGER_UM = 3.28

MIXER_GM = 20e-3
MIXER_GM_ID = 6.67
MIXER_FINGER_UM = 2.5
REF_FINGER_UM = 3.0

# Bias the reference at gm/ID 5, below MB's 5.6, so that its gm stays under MB's after
# rounding and the supply rejection rests on the bias filter alone.
REF_GM_ID = 5.0

GATE_BUDGET_F = 380e-15


class TableError(RuntimeError):
    pass


class Table:
    def __init__(self, path):
        self.path = Path(path)
        self.data = read_columns(self.path)

    def at_vgs(self, vgs):
        column = self.data["vgs_V"]
        if not column[0] <= vgs <= column[-1]:
            raise TableError(f"VGS {vgs:.4g} V is outside {self.path.name}")
        return {name: float(np.interp(vgs, column, values)) for name, values in self.data.items()}

    def at_gm_id(self, gm_id):
        # use only the falling side of gm/ID, above its weak inversion peak
        values = self.data["gm_id_per_V"]
        peak = int(np.argmax(values))
        falling = values[peak:]
        if np.any(np.diff(falling) >= 0):
            raise TableError(f"gm/ID is not monotonic above its peak in {self.path.name}")
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"gm/ID {gm_id:.4g} /V is outside {self.path.name}")
        vgs = np.interp(gm_id, falling[::-1], self.data["vgs_V"][peak:][::-1])
        return self.at_vgs(float(vgs))

    def at_id_w(self, id_w):
        values = self.data["id_w_A_per_um"]
        if np.any(np.diff(values) <= 0):
            raise TableError(f"ID/W is not monotonic in {self.path.name}")
        if not values[0] <= id_w <= values[-1]:
            raise TableError(f"ID/W {id_w:.4g} A/um is outside {self.path.name}")
        return self.at_vgs(float(np.interp(id_w, values, self.data["vgs_V"])))


def read_columns(path):
    if not path.is_file():
        raise TableError(f"missing table {path}, run python3 sizing/gmid.py first")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines or tuple(lines[0][1].split(",")) != gmid.COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(gmid.COLUMNS)}")

    rows = []
    for number, line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(gmid.COLUMNS):
            raise TableError(f"{path}: line {number} has {len(cells)} cells")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError as error:
            raise TableError(f"{path}: line {number}: {error}") from error
    data = np.array(rows, dtype=float)

    if len(rows) < 2:
        raise TableError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TableError(f"{path}: VGS is not increasing")
    return {name: data[:, index] for index, name in enumerate(gmid.COLUMNS)}


@dataclass
class Sizing:
    model: str
    role: str
    w_um: float
    l_um: float
    ng: int
    wf_um: float
    id_a: float
    gm_s: float
    gm_id: float
    vgs_v: float
    ft_hz: float
    cgg_f: float
    gm_gds: float


def finger_count(width_um, multiple, finger_um):
    counts = [multiple * k for k in range(1, 1000)]
    return min(counts, key=lambda count: abs(width_um / count - finger_um))


def round_to_grid(value_um, direction):
    steps = value_um / GRID_UM
    if direction == "up":
        count = math.ceil(steps - 1e-9)
    elif direction == "down":
        count = math.floor(steps + 1e-9)
    else:
        count = round(steps)
    return round(count * GRID_UM, 2)


def operating_point(table, model, role, l_um, ng, wf_um, current):
    w_um = round(ng * wf_um, 2)
    row = table.at_id_w(current / w_um)
    return Sizing(
        model=model,
        role=role,
        w_um=w_um,
        l_um=l_um,
        ng=ng,
        wf_um=round(wf_um, 2),
        id_a=current,
        gm_s=row["gm_id_per_V"] * current,
        gm_id=row["gm_id_per_V"],
        vgs_v=row["vgs_V"],
        ft_hz=row["ft_Hz"],
        cgg_f=row["cgg_w_F_per_um"] * w_um,
        gm_gds=row["gm_gds"],
    )


def size_device(table, model, role, l_um, current, gm_id, multiple, direction, finger_um):
    width_um = current / table.at_gm_id(gm_id)["id_w_A_per_um"]
    ng = finger_count(width_um, multiple, finger_um)
    wf_um = round_to_grid(width_um / ng, direction)
    return operating_point(table, model, role, l_um, ng, wf_um, current)


def size_all(nmos, pmos_long):
    sizes = {}

    # input device and its mirror share one finger
    sizes["M1"] = size_device(
        nmos, "sg13_lv_nmos", "CS input", 0.13, M1_CURRENT, M1_GM_ID, MIRROR_RATIO, "nearest", M1_FINGER_UM
    )
    m1 = sizes["M1"]
    sizes["MB"] = operating_point(nmos, "sg13_lv_nmos", "mirror diode", 0.13, m1.ng // MIRROR_RATIO, m1.wf_um, REF_CURRENT)

    # cascode rounded up so gm/ID stays at or above its floor
    sizes["M2"] = size_device(
        nmos, "sg13_lv_nmos", "CG cascode", 0.13, M2_CURRENT, M2_GM_ID_MIN, 2, "up", M2_FINGER_UM
    )

    mixer_current = MIXER_GM / MIXER_GM_ID
    sizes["MMIX"] = size_device(
        nmos, "sg13_lv_nmos", "mixer CG input", 0.13, mixer_current, MIXER_GM_ID, 2, "nearest", MIXER_FINGER_UM
    )

    # reference rounded down so its gm cannot grow past MB's
    sizes["MREF"] = size_device(
        pmos_long, "sg13_lv_pmos", "reference source", 1.0, REF_CURRENT, REF_GM_ID, 2, "down", REF_FINGER_UM
    )

    check_sizes(sizes)
    return sizes


def check_sizes(sizes):
    problems = []
    if sizes["M1"].ng != MIRROR_RATIO * sizes["MB"].ng:
        problems.append(f"M1 does not have {MIRROR_RATIO} times the fingers of MB")
    if sizes["M2"].gm_id < M2_GM_ID_MIN:
        problems.append(f"M2 gm/ID {sizes['M2'].gm_id:.2f} is below {M2_GM_ID_MIN}")
    if sizes["MREF"].gm_s > sizes["MB"].gm_s:
        problems.append("MREF gm exceeds MB gm")
    if sizes["M1"].cgg_f > GATE_BUDGET_F:
        problems.append("M1 Cgg alone exceeds the gate budget")
    if problems:
        raise TableError("; ".join(problems))


def print_sizes(sizes):
    header = (
        f"{'device':<6} {'model':<13} {'role':<17} {'L um':>5} {'ng':>4} {'Wf um':>6} {'W um':>7} "
        f"{'ID mA':>6} {'gm mS':>6} {'gm/ID':>6} {'|VGS| V':>7} {'fT GHz':>6} {'Cgg fF':>7} {'gm/gds':>6}"
    )
    print(header)
    print("-" * len(header))
    for name, size in sizes.items():
        print(
            f"{name:<6} {size.model:<13} {size.role:<17} {size.l_um:>5.2f} {size.ng:>4d} {size.wf_um:>6.2f} "
            f"{size.w_um:>7.2f} {size.id_a * 1e3:>6.2f} {size.gm_s * 1e3:>6.2f} {size.gm_id:>6.2f} "
            f"{size.vgs_v:>7.3f} {size.ft_hz / 1e9:>6.1f} {size.cgg_f * 1e15:>7.1f} {size.gm_gds:>6.1f}"
        )
    print()
    print("Finger widths are rounded to 0.01 um (M1, MB and MMIX to the nearest step, M2 up, MREF down).")
    print("W is ng times the finger width. |VGS| is taken with source and bulk tied (VSB = 0).")
    m1 = sizes["M1"]
    print(
        f"M1 Cgg is {m1.cgg_f * 1e15:.1f} fF of the {GATE_BUDGET_F * 1e15:.0f} fF gate budget, "
        f"leaving {(GATE_BUDGET_F - m1.cgg_f) * 1e15:.1f} fF for Miller and wiring."
    )
    print(f"MREF gm is {sizes['MREF'].gm_s * 1e3:.2f} mS against {sizes['MB'].gm_s * 1e3:.2f} mS for MB.")


def main():
    print(f"reading gm/ID tables from {gmid.OUT_DIR}", flush=True)
    try:
        nmos = Table(gmid.table_path("sg13_lv_nmos", 0.13))
        pmos_long = Table(gmid.table_path("sg13_lv_pmos", 1.0))
        sizes = size_all(nmos, pmos_long)
    except TableError as error:
        print(f"size_lna: {error}", file=sys.stderr)
        return 1

    print()
    print_sizes(sizes)

    sizes_file = gmid.OUT_DIR / "sizes.json"
    sizes_file.write_text(json.dumps({name: asdict(size) for name, size in sizes.items()}, indent=2) + "\n")
    print()
    print(f"wrote {sizes_file}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
