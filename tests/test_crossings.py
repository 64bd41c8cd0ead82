# Crossings record tables

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import crossings  # noqa: E402

ROWS = [
    {"name": "s21", "figure": "sp.s21_min_db", "min": 10, "unit": "dB"},
    {"name": "s11", "figure": "sp.s11_max_db", "max": -8, "unit": "dB"},
    {"name": "s21_to_9g25", "figure": "sp.s21_min_9g25_db", "min": 10, "unit": "dB", "stretch": True},
]
FIGURES = "sp fast_hot: s21_min_db=9.6443, s11_max_db=-8.9766, s21_min_9g25_db=8.3807, s21_1575_db=-25.46"
S21 = "row s21, missed on the schematic: 9.644253 dB (at least 10) at fast_hot; 1 value, 1 outside"
S11 = "row s11, met on the schematic: -8.976626 dB (at most -8) at fast_hot"
STRETCH = "row s21_to_9g25, missed on the schematic: 8.380703 dB (at least 10) at fast_hot"
CLOSING = "Not a sign-off. Schematic of lna_core; runs in build/crossings/fast_hot/sp/spec"


def table(lines, status=1):
    result = crossings.build_table("sp", "fast_hot", ROWS, "\n".join(lines), status)
    for line in result:
        print(f"table: {line.row or '-'} {line.figure or '-'} {line.value} ({line.limit}): {line.status}")
    return {line.figure or line.status: line for line in result}


def test_known_output_gives_each_row():
    lines = table([FIGURES, S21, S11, STRETCH, CLOSING])
    assert lines["s21_min_db"].value == "9.644253 dB"
    assert lines["s21_min_db"].limit == "at least 10 dB"
    assert lines["s21_min_db"].missed and not lines["s21_min_db"].failed
    assert lines["s11_max_db"].status == "met on the schematic"
    assert not lines["s11_max_db"].missed
    assert lines["s21_min_9g25_db"].status == "missed on the schematic (stretch)"
    assert not lines["s21_min_9g25_db"].missed
    assert lines["s21_1575_db"].status == "no row"
    assert not any(line.failed for line in lines.values())


def test_missing_figure_fails():
    lines = table([FIGURES, S21, STRETCH, CLOSING])
    assert lines["s11_max_db"].failed
    assert lines["s11_max_db"].status == "failed: no figure"


def test_garbled_line_fails():
    lines = table([FIGURES, S21, S11.replace("-8.976626", "minus nine"), STRETCH, CLOSING])
    assert lines["s11_max_db"].failed
    assert any(line.failed and "unread line: row s11" in line.status for line in lines.values())


def test_row_at_another_corner_fails():
    lines = table([FIGURES, S21, S11.replace("at fast_hot", "at typ"), STRETCH, CLOSING])
    assert lines["s11_max_db"].failed


def test_failed_run_fails_every_row():
    reason = "1 of 1 runs gave no value: at fast_hot, the post of bench sp exited with 1"
    output = ["sp fast_hot: the post of bench sp exited with 1"]
    output += [f"row {row['name']}, not measured: {reason}" for row in ROWS]
    lines = table(output)
    assert all(lines[row["figure"][3:]].failed for row in ROWS)
    assert lines["s21_min_db"].status == f"failed: {reason}"
    assert any("post of bench sp exited" in line.status for line in lines.values() if not line.figure)


def test_silent_run_fails():
    lines = table([], status=2)
    assert all(lines[row["figure"][3:]].failed for row in ROWS)
    assert "failed: signoff exited with 2" not in lines


def test_unexplained_status_fails():
    lines = table([FIGURES, S21.replace("missed", "met"), S11, STRETCH.replace("missed", "met"), CLOSING])
    assert lines["failed: signoff exited with 1"].failed


def test_configuration_crosses_every_corner():
    corners = {corner["name"]: corner for corner in crossings.own_corners()}
    print(f"crossings: {', '.join(corners)}")
    assert corners["fast_hot"]["process"] == "ff" and corners["fast_hot"]["vdd"] == 1.08
    assert "params" not in corners["fast_hot"] and "cap" not in corners["fast_hot"]
    for name in ("slow_hot", "slow_cold", "fast_cold"):
        low, high = corners[f"{name}_passives_low"], corners[f"{name}_passives_high"]
        assert (low["cap"], high["cap"]) == ("bcs", "wcs")
        assert set(low["params"].values()) == {0.9} and set(high["params"].values()) == {1.1}
    for corner in corners.values():
        assert set(corner.get("params", {})) <= {"scale_l", "scale_k", "scale_q"}
        assert set(corner.get("params", {}).values()) <= {0.9, 1.1}
    config = crossings.read_config(crossings.CONFIG)
    assert all(crossings.bench_rows(config, bench) for bench in crossings.BENCHES)


def test_extracted_rows_name_the_extracted_core():
    extracted = [text.replace(" on the schematic", "") for text in (S21, S11, STRETCH)]
    closing = "Not a sign-off. Configured netlists; runs in build/crossings/fast_hot/sp/spec"
    lines = table([FIGURES, *extracted, closing])
    assert lines["s21_min_db"].status == "missed on the extracted core"
    assert lines["s21_min_db"].missed
    assert lines["s11_max_db"].status == "met on the extracted core"


def test_row_without_netlist_fails_on_a_schematic_run():
    lines = table([FIGURES, S21, S11.replace(" on the schematic", ""), STRETCH, CLOSING])
    assert lines["s11_max_db"].failed
