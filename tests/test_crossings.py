# Crossings record tables

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import crossings  # noqa: E402

ROWS = [
    {"name": "s21", "figure": "sp.s21_min_db", "min": 10, "unit": "dB", "about": "S21, least from 3.5 to 8 GHz"},
    {"name": "s11", "figure": "sp.s11_max_db", "max": -8, "unit": "dB", "about": "S11, greatest from 3.5 to 8 GHz"},
    {"name": "delta", "figure": "sp.delta_max", "max": 1.0, "about": "|Delta|, greatest from 0.5 to 20 GHz"},
    {"name": "s21_typ", "figure": "sp.s21_min_db", "min": 10, "unit": "dB", "about": "S21 at the typical corner",
     "corners": ["typ"]},
    {"name": "s21_to_9g25", "figure": "sp.s21_min_9g25_db", "min": 10, "unit": "dB",
     "about": "S21, least from 3.5 to 9.25 GHz", "stretch": True},
]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TABLE = [
    ("S21, least from 3.5 to 8 GHz", "at least 10", "9.6443", "dB", "fast_hot", "missed"),
    ("S11, greatest from 3.5 to 8 GHz", "at most -8", "-8.9766", "dB", "fast_hot", "met"),
    ("\\|Delta\\|, greatest from 0.5 to 20 GHz", "at most 1", "0.87507", "", "fast_hot", "met"),
    ("S21 at the typical corner", "at least 10", "9.6443", "dB", "fast_hot", "missed"),
    ("S21, least from 3.5 to 9.25 GHz", "at least 10", "8.3807", "dB", "fast_hot", "missed (stretch)"),
]
VALUES = [
    ("s21", "fast_hot", "9.644253172", "dB", "configured"),
    ("s11", "fast_hot", "-8.976626", "dB", "configured"),
    ("delta", "fast_hot", "0.8750743", "", "configured"),
    ("s21_typ", "fast_hot", "9.644253172", "dB", "configured"),
    ("s21_to_9g25", "fast_hot", "8.380703", "dB", "configured"),
]


def write_run(folder, table=TABLE, values=VALUES):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = [f"| {row} | {limit} | {worst} | {unit} | {where} | {worst} | {worst} | {status} |"
             for row, limit, worst, unit, where, status in table]
    (spec / "table.md").write_text(HEADER + "\n".join(lines) + "\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{','.join(cells)}\n" for cells in values))
    return folder


def read(folder):
    result = crossings.build_table("sp", "fast_hot", ROWS, folder)
    for line in result:
        print(f"table: {line.row or '-'} {line.figure or '-'} {line.value} ({line.limit}): {line.status}")
    return {line.row or line.status: line for line in result}


def test_known_tables_give_each_row(tmp_path):
    lines = read(write_run(tmp_path))
    assert len(lines) == len(ROWS)
    assert lines["s21"].value == "9.644253 dB"
    assert lines["s21"].limit == "at least 10 dB"
    assert lines["s21"].status == "missed on the extracted core"
    assert lines["s21"].missed and not lines["s21"].failed
    assert lines["s11"].value == "-8.976626 dB"
    assert lines["s11"].status == "met on the extracted core" and not lines["s11"].missed
    assert lines["delta"].value == "0.8750743"
    assert lines["s21_typ"].status == "missed on the extracted core (row held at typ only)"
    assert not lines["s21_typ"].missed
    assert lines["s21_to_9g25"].status == "missed on the extracted core (stretch)"
    assert not lines["s21_to_9g25"].missed
    assert not any(line.failed for line in lines.values())


def test_schematic_run_names_the_schematic(tmp_path):
    values = [cells[:4] + ("schematic",) for cells in VALUES]
    lines = read(write_run(tmp_path, values=values))
    assert lines["s11"].status == "met on the schematic"


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_table_fails_every_row(tmp_path, name):
    (write_run(tmp_path) / "spec" / name).unlink()
    lines = read(tmp_path)
    assert all(line.failed for line in lines.values())
    assert f"{name} is missing" in lines["s11"].status


@pytest.mark.parametrize("damage, reason", [
    ("header", "not the header of signoff's table"),
    ("cells", "cells where the header has 8"),
    ("empty", "has no table"),
])
def test_garbled_table_fails_every_row(tmp_path, damage, reason):
    path = write_run(tmp_path) / "spec" / "table.md"
    text = path.read_text()
    if damage == "header":
        text = text.replace("| Status |", "| Verdict |", 1)
    elif damage == "cells":
        text = text.replace("| 0.87507 | met |", "| 0.87507 | met | extra |")
    else:
        text = ""
    path.write_text(text)
    lines = read(tmp_path)
    assert all(line.failed for line in lines.values())
    assert reason in lines["s21"].status


def test_garbled_value_fails(tmp_path):
    values = [("s11", "fast_hot", "minus nine", "dB", "configured") if cells[0] == "s11" else cells for cells in VALUES]
    lines = read(write_run(tmp_path, values=values))
    assert lines["s11"].failed
    assert "not a number" in lines["s11"].status


def test_value_not_finite_fails(tmp_path):
    values = [("s11", "fast_hot", "nan", "dB", "configured") if cells[0] == "s11" else cells for cells in VALUES]
    lines = read(write_run(tmp_path, values=values))
    assert lines["s11"].failed


def test_row_without_value_fails(tmp_path):
    lines = read(write_run(tmp_path, values=[cells for cells in VALUES if cells[0] != "s11"]))
    assert lines["s11"].failed
    assert lines["s11"].status == "failed: no value in values.csv"
    assert not lines["s21"].failed


def test_row_missing_from_table_fails(tmp_path):
    lines = read(write_run(tmp_path, table=TABLE[:1] + TABLE[2:]))
    assert lines["s11"].failed
    assert "in its place" in lines["s11"].status
    assert lines["s21_to_9g25"].failed


def test_unmeasured_row_fails(tmp_path):
    table = [cells[:2] + ("", cells[3], "", "not measured") if cells[0].startswith("S11") else cells for cells in TABLE]
    lines = read(write_run(tmp_path, table=table, values=[cells for cells in VALUES if cells[0] != "s11"]))
    assert lines["s11"].failed
    assert lines["s11"].status == "failed: not measured"


def test_row_at_another_corner_fails(tmp_path):
    values = [("s11", "typ") + cells[2:] if cells[0] == "s11" else cells for cells in VALUES]
    lines = read(write_run(tmp_path, values=values))
    assert lines["s11"].failed
    assert "from typ, not fast_hot" in lines["s11"].status


def test_stretch_status_must_match_the_row(tmp_path):
    table = [cells[:5] + ("missed",) if cells[0].startswith("S21, least from 3.5 to 9.25") else cells for cells in TABLE]
    lines = read(write_run(tmp_path, table=table))
    assert lines["s21_to_9g25"].failed


def test_row_without_limit_is_measured(tmp_path):
    rows = [*ROWS, {"name": "ringing", "figure": "sp.ringing_db", "unit": "dB", "about": "Ringing", "stretch": True}]
    table = [*TABLE, ("Ringing", "no limit", "-27.87", "dB", "fast_hot", "measured (stretch)")]
    values = [*VALUES, ("ringing", "fast_hot", "-27.87", "dB", "configured")]
    lines = {line.row: line for line in crossings.build_table("sp", "fast_hot", rows, write_run(tmp_path, table, values))}
    print(f"table: ringing {lines['ringing'].value}: {lines['ringing'].status}")
    assert lines["ringing"].status == "measured on the extracted core (stretch)"
    assert not lines["ringing"].failed and not lines["ringing"].missed


def test_unknown_netlist_fails(tmp_path):
    values = [cells[:4] + ("guessed",) if cells[0] == "s11" else cells for cells in VALUES]
    lines = read(write_run(tmp_path, values=values))
    assert lines["s11"].failed


def test_row_of_no_bench_fails(tmp_path):
    lines = read(write_run(tmp_path, values=[*VALUES, ("nf", "fast_hot", "4.1", "dB", "configured")]))
    assert lines["nf"].failed


def test_record_lists_misses_and_failures(tmp_path):
    write_run(tmp_path / "good")
    corner = {"name": "fast_hot", "process": "ff", "vdd": 1.08, "temp": 85}
    results = {("fast_hot", "sp"): read(tmp_path / "good").values(), ("fast_hot", "noise"): read(tmp_path / "none").values()}
    record = tmp_path / "crossings.rst"
    misses = crossings.write_record([corner], ["sp", "noise"], {key: list(value) for key, value in results.items()}, record)
    text = record.read_text()
    print(f"record: {len(misses)} misses and failures")
    assert [line.row for _, _, line in misses] == ["s21"] + [row["name"] for row in ROWS]
    assert crossings.command("fast_hot", "sp") in text
    assert "table.md is missing" in text


def test_record_names_the_crossing_with_the_least_k():
    def stab(value):
        return [crossings.Line("k", "k_min", f"{value} ", "at least 1", "met on the extracted core")]
    results = {("fast_hot", "stab"): stab(2.35), ("cold", "stab"): stab(1.098182),
               ("broken", "stab"): [crossings.Line("k", "k_min", "none", "at least 1", "failed: no line", failed=True)]}
    corners = [{"name": name} for name in ("fast_hot", "cold", "broken")]
    sentence = crossings.least_k(corners, results)
    print(f"record: {sentence}")
    assert sentence == "K of lna (stab.k_min) is least at cold, 1.098."
    assert "not named" in crossings.least_k(corners, {})


def test_configuration_crosses_every_corner():
    corners = {corner["name"]: corner for corner in crossings.own_corners()}
    print(f"crossings: {', '.join(corners)}")
    assert corners["fast_hot"]["process"] == "ff" and corners["fast_hot"]["vdd"] == 1.08
    assert "cap" not in corners["fast_hot"]
    for name in ("slow_hot", "slow_cold", "fast_cold"):
        low, high = corners[f"{name}_passives_low"], corners[f"{name}_passives_high"]
        assert (low["cap"], high["cap"]) == ("bcs", "wcs")
        scales = ("scale_l", "scale_k", "scale_q")
        assert {low["params"][key] for key in scales} == {0.9} and {high["params"][key] for key in scales} == {1.1}
    # the kit's resistors high against fast, cold transistors, with every lumped part high
    crossing = corners["fast_cold_res_high_passives_high"]
    assert (crossing["process"], crossing["temp"], crossing["vdd"]) == ("ff", -40, 1.32)
    assert (crossing["res"], crossing["cap"], crossing["hbt"]) == ("wcs", "wcs", "wcs")
    assert {crossing["params"][key] for key in ("scale_l", "scale_k", "scale_q")} == {1.1}
    for corner in corners.values():
        assert set(corner.get("params", {})) <= {"dvdd", "scale_l", "scale_k", "scale_q"}
    config = crossings.read_config(crossings.CONFIG)
    assert all(crossings.bench_rows(config, bench) for bench in crossings.BENCHES)


def test_makefile_runs_the_recorded_commands():
    result = subprocess.run(["make", "-n", "crossings", "CROSSINGS=fast_hot", "CROSSING_BENCHES=sp stab"],
                            cwd=REPO, capture_output=True, text=True, check=True)
    print(f"make -n crossings: {len(result.stdout.splitlines())} lines")
    for bench in ("sp", "stab"):
        assert crossings.command("fast_hot", bench) in result.stdout.splitlines()


def test_corner_names_and_unknown_names(capsys):
    assert crossings.main(["--corners"]) == 0
    names = capsys.readouterr().out.split()
    print(f"crossings: {len(names)} corners")
    assert names[0] == "fast_hot" and len(names) == len(crossings.own_corners())
    assert crossings.main(["no_such_crossing"]) == 2
    assert crossings.main(["--benches", "no_such_bench", "fast_hot"]) == 2


def test_included_rows_come_before_the_file_own(tmp_path, monkeypatch):
    # signoff's table lists the locked rows of the included file first, then the project's own
    (tmp_path / "inner.toml").write_text('[[spec]]\nname = "s21"\nfigure = "sp.s21_min_db"\nmin = 10\n')
    (tmp_path / "outer.toml").write_text('include = "inner.toml"\n[[spec]]\nname = "margin_s21"\nfigure = "sp.s21_min_db"\nmin = 11\n')
    monkeypatch.setattr(crossings, "REPO", tmp_path)
    config = crossings.read_config("outer.toml")
    assert [row["name"] for row in crossings.bench_rows(config, "sp")] == ["s21", "margin_s21"]
