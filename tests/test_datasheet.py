# Datasheet table and plots

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

from measure import datasheet  # noqa: E402
from measure.data import MeasureError, write_scalars, write_table  # noqa: E402
from measure.spectrum import BOLTZMANN, T0  # noqa: E402

CONFIG = datasheet.read_config()
CORNERS = CONFIG.corners
HEADER = "row,where,value,unit,netlist"
GRID = np.linspace(0.5e9, 20e9, 781)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# Synthetic sign-off output

def base_values():
    """One value a corner for every measured row of the configuration, the model rows left out."""
    values = {}
    for row in CONFIG.rows:
        if row["figure"].startswith("model."):
            continue
        if row.get("samples"):
            values[row["name"]] = {f"typ sample {sample}": 12.5 + 0.01 * sample for sample in range(1, row["samples"] + 1)}
        else:
            values[row["name"]] = {corner: 1.5 + position for position, corner in enumerate(row.get("corners", CORNERS))}
    return values


def values_text(values):
    units = {row["name"]: row.get("unit", "") for row in CONFIG.rows}
    lines = [HEADER]
    for name, places in values.items():
        lines += [f"{name},{where},{value!r},{units[name]},configured" for where, value in places.items()]
    return "\n".join(lines) + "\n"


def write_run(folder, values, verdict="OPEN", items=()):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values_text(values) if isinstance(values, dict) else values)
    report = {"verdict": verdict, "checks": {"spec": {"items": list(items), "notes": []}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def table(tmp_path, values, **options):
    folder = write_run(tmp_path / "run", values, **options)
    pending = tmp_path / "pending"
    pending.write_text("lna:spec:model          the Python model of gain and noise is not built yet\n")
    path = tmp_path / "characteristics.rst"
    lines = datasheet.write_table(folder, path, CONFIG, pending)
    for line in lines:
        print(f"table: {line.parameter}: {line.minimum} / {line.typical} / {line.maximum} {line.unit}, {line.source}")
    return {line.parameter.split(" (")[0]: line for line in lines}, path.read_text()


def about(name):
    return next(row["about"] for row in CONFIG.rows if row["name"] == name)


# Characteristics table

@pytest.mark.parametrize("order", ["low_at_slow_hot", "low_at_fast_cold"])
def test_least_and_greatest_from_any_corner(tmp_path, order):
    values = base_values()
    figures = [12.63, 10.77, 13.22, 13.61] if order == "low_at_slow_hot" else [12.63, 13.61, 13.22, 10.77]
    values["s21"] = dict(zip(CORNERS, figures))
    lines, _ = table(tmp_path, values)
    line = lines[about("s21")]
    assert (line.minimum, line.typical, line.maximum) == ("10.77", "12.63", "13.61")
    assert line.limit == "at least 10"
    assert line.unit == "dB"
    assert line.source == "extracted core"


def test_typ_only_row(tmp_path):
    values = base_values()
    values["power"] = {"typ": 15.85}
    lines, _ = table(tmp_path, values)
    line = lines[about("power")]
    assert (line.minimum, line.typical, line.maximum) == ("typ only", "15.85", "typ only")
    assert line.limit == "at most 20"


@pytest.mark.parametrize("least", [1, 20])
def test_mismatch_row_gives_least_of_samples(tmp_path, least):
    values = base_values()
    samples = values["s21_mismatch"]
    samples[f"typ sample {least}"] = 11.05
    lines, _ = table(tmp_path, values)
    line = lines[about("s21_mismatch")]
    assert line.minimum == "11.05"
    assert line.maximum == f"{max(value for value in samples.values()):.2f}"
    assert line.typical == f"{len(samples)} samples"
    assert "mismatch" in line.source


def test_missing_figure_is_not_measured_with_its_reason(tmp_path):
    values = base_values()
    del values["t2_loop"]
    item = {"name": "t2_loop", "status": "fail", "text": "4 of 4 runs gave no value: the post of bench loop exited with 1"}
    lines, text = table(tmp_path, values, items=[item])
    for name in ("model", "t2_loop"):
        line = lines[about(name)]
        assert (line.minimum, line.typical, line.maximum) == ("not measured",) * 3
    assert "not built yet" in lines[about("model")].notes[0]
    assert "post of bench loop exited" in lines[about("t2_loop")].notes[0]
    assert lines[about("pulse_ringing")].notes[0].endswith("no reason was recorded.")
    assert "     - \n" not in text and "     - 0\n" not in text


def test_stretch_and_project_rows_are_marked(tmp_path):
    lines, text = table(tmp_path, base_values())
    parameters = [line for line in lines.values()]
    assert any(line.parameter == about("s21_to_9g25") + " (stretch)" for line in parameters)
    assert any(line.parameter == about("t1_loop") + " (project row)" for line in parameters)
    assert lines[about("model")].source == "none"
    assert text.startswith(".. Generated by python3 -m measure.datasheet --table")
    assert "ended SIGNOFF OPEN" in text


@pytest.mark.parametrize("name, source", [
    ("logic_failures", "RTL in Icarus"), ("logic_unknown_outputs", "RTL in Icarus"), ("flow_setup", "routed logic in OpenSTA"),
])
def test_logic_rows_name_what_was_simulated(tmp_path, name, source):
    lines, _ = table(tmp_path, base_values())
    assert lines[about(name)].source == source


def test_schematic_netlist_is_named(tmp_path):
    text = values_text(base_values())
    text = text.replace("psrr,typ,1.5,dB,configured", "psrr,typ,1.5,dB,schematic")
    lines, _ = table(tmp_path, text)
    assert sorted(lines[about("psrr")].source.split(", ")) == ["extracted core", "schematic"]


def test_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        table(tmp_path, (CASES / "datasheet_values_garbled.csv").read_text())


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace(HEADER, "row,corner,value,unit"), "must begin with"),
        (lambda text: text.replace("s11,fast_cold,", "s11,fast_hot,"), "no corner"),
        (lambda text: text.replace("nf,typ,1.5,dB", "nf,typ,1.5,mV"), "unit"),
        (lambda text: text.replace("\nk,slow_hot,2.5,,configured\n", "\n"), "lacks k at slow_hot"),
        (lambda text: text + "k,slow_hot,2.5,,configured\n", "more than once"),
        (lambda text: text + "gain,typ,2.5,dB,configured\n", "lacks"),
        (lambda text: text.replace("notch,typ,1.5,dB,configured", "notch,typ,nan,dB,configured"), "nan"),
        (lambda text: text.replace("delta,typ,1.5,,configured", "delta,typ,1.5,,guessed"), "netlist"),
    ],
)
def test_damaged_values_fail(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        table(tmp_path, change(values_text(base_values())))


def test_missing_values_or_report_fail(tmp_path):
    folder = write_run(tmp_path / "run", base_values())
    (folder / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json is missing"):
        datasheet.write_table(folder, tmp_path / "out.rst", CONFIG)
    with pytest.raises(MeasureError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv", CONFIG)


def test_partial_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="PARTIAL"):
        table(tmp_path, base_values(), verdict="PARTIAL")


# Synthetic bench output

def write_common(folder, netlist="extracted by Magic"):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench x\n* lna_core, {netlist}\n.subckt lna_core G\n.ends\n")


def write_benches(run, corners=CORNERS, netlist="extracted by Magic"):
    noise_grid = np.linspace(0.5e9, 20e9, 781)
    flat = np.ones(len(GRID), dtype=complex)
    for position, corner in enumerate(corners):
        gain = 4.0 + 0.2 * position
        sparameters = {"frequency": GRID, "s11": 0.3j * flat, "s21": gain * flat, "s12": 0.01 * flat, "s22": 0.2 * flat}
        for bench in ("sp", "stab"):
            folder = run / "spec" / bench / corner
            write_common(folder, netlist)
            write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})
            write_table(folder / f"{bench}.dat", "frequency", sparameters)
        folder = run / "spec" / "lg" / corner
        write_common(folder, netlist)
        write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})
        for name, scale in (("sp_hg.dat", 1.0), ("sp_lg.dat", 0.3), ("sp_sleep.dat", 0.03)):
            write_table(folder / name, "frequency", {"frequency": GRID, "s11": 0.1 * flat, "s21": scale * gain * flat})
        folder = run / "spec" / "noise" / corner
        write_common(folder, netlist)
        write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "rsource": 50.0})
        inoise = np.full(len(noise_grid), math.sqrt(2 * 4 * BOLTZMANN * T0 * 50.0))
        write_table(folder / "noise.dat", "frequency", {"frequency": noise_grid, "inoise_spectrum": inoise})
        folder = run / "spec" / "psrr" / corner
        write_common(folder, netlist)
        write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})
        frequency = np.logspace(5, 9, 81)
        columns = {"frequency": frequency, "vgate": 0.01 + 0j * frequency, "vsupply": 1 + 0j * frequency}
        write_table(folder / "psrr.dat", "frequency", columns)


def write_model(run, corners=CORNERS):
    import skrf

    for position, corner in enumerate(corners):
        folder = run / "spec" / "model" / corner
        write_common(folder)
        sparameters = np.zeros((len(GRID), 2, 2), complex)
        sparameters[:, 0, 0], sparameters[:, 1, 0] = 0.3j, 4.0 + 0.2 * position
        sparameters[:, 0, 1], sparameters[:, 1, 1] = 0.01, 0.2
        for name in ("model", "transistors"):
            network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=sparameters, z0=50)
            network.write_touchstone(str(folder / name), form="ri")
        rows = np.column_stack([GRID] + [np.full(len(GRID), value) for value in (12.0, -10.0, 3.0, 2.0)])
        np.savetxt(folder / "model.csv", rows, delimiter=",", header="frequency_hz,s21_db,s11_db,nf_db,k", comments="")
        time = np.arange(8192) * 40e-9 / 8192
        source = np.cos(2 * np.pi * 7e9 * time) * np.exp(-(np.minimum(time, 40e-9 - time) / 0.1e-9) ** 2)
        waves = np.column_stack([time, source, 4 * source])
        np.savetxt(folder / "pulse.csv", waves, delimiter=",", header="time_s,input,output", comments="")


def is_png(path):
    return Path(path).is_file() and Path(path).read_bytes()[:8] == PNG_SIGNATURE


# Plots

def test_every_plot_is_written(tmp_path):
    write_benches(tmp_path / "run")
    write_model(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    written = datasheet.write_plots(tmp_path / "run", doc, CONFIG)
    names = sorted(path.name for path in written)
    assert names == sorted([*datasheet.TRANSISTOR_PLOTS, *datasheet.MODEL_PLOTS])
    for path in written:
        assert is_png(path)
        assert b"Generated by python3 -m measure.datasheet" in path.read_bytes()
        assert path.stat().st_size < 150_000


def test_missing_model_fails_unless_left_out(tmp_path):
    write_benches(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(MeasureError, match="datasheet_model.png was not made: .*model/typ is missing"):
        datasheet.write_plots(tmp_path / "run", doc, CONFIG)
    written = datasheet.write_plots(tmp_path / "run", doc, CONFIG, model=False)
    assert sorted(path.name for path in written) == sorted(datasheet.TRANSISTOR_PLOTS)
    assert not (doc / "datasheet_pulse.png").exists()


def test_main_says_model_plots_were_not_made(tmp_path, capsys):
    write_benches(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert datasheet.main([str(tmp_path / "run"), "--without-model", "--doc", str(doc)]) == 0
    assert "model plots (datasheet_model.png, datasheet_pulse.png) were not made" in capsys.readouterr().err
    assert datasheet.main([str(tmp_path / "run"), "--doc", str(doc)]) == 1
    assert "datasheet_model.png was not made" in capsys.readouterr().err
    assert sorted(path.name for path in doc.iterdir()) == sorted(datasheet.TRANSISTOR_PLOTS)


def test_missing_corner_fails(tmp_path):
    write_benches(tmp_path / "run", CORNERS[:3])
    with pytest.raises(MeasureError, match="fast_cold is missing"):
        datasheet.plot_sparameters(tmp_path / "run", CORNERS, tmp_path / "sp.png", datasheet.limits_of(CONFIG))


def test_mixed_netlists_fail(tmp_path):
    write_benches(tmp_path / "run")
    cells = tmp_path / "run" / "spec" / "sp" / "slow_cold" / "cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "from the schematic"))
    with pytest.raises(MeasureError, match="more than one netlist"):
        datasheet.plot_sparameters(tmp_path / "run", CORNERS, tmp_path / "sp.png", datasheet.limits_of(CONFIG))


@pytest.mark.parametrize(
    "name, damage, message",
    [
        ("model.csv", lambda text: text.replace("frequency_hz,s21_db", "frequency,s21"), "must name"),
        ("model.csv", lambda text: text.replace("1.200000000000000000e+01", "twelve", 1), "not a number"),
        ("pulse.csv", lambda text: text.replace("time_s,input,output", "time_s,output"), "must name"),
        ("transistors.s2p", lambda text: "# Hz S RI R 50\nthis is not touchstone\n", "Touchstone"),
    ],
)
def test_damaged_model_files_fail(tmp_path, name, damage, message):
    write_benches(tmp_path / "run")
    write_model(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "model" / "slow_hot" / name
    path.write_text(damage(path.read_text()))
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(MeasureError, match=message):
        datasheet.write_plots(tmp_path / "run", doc, CONFIG)


# Readings with known answers

def test_noise_figure_of_twice_the_source_noise(tmp_path):
    write_benches(tmp_path / "run", CORNERS[:1])
    frequency, nf_db = datasheet.read_noise_figure(tmp_path / "run" / "spec" / "noise" / "typ")
    assert np.allclose(nf_db, 10 * math.log10(2), atol=1e-6)


def test_pulse_is_centred_on_its_peak():
    time = np.arange(8) * 1e-9
    signal = np.array([5.0, 1, 0, 0, 0, 0, 0, 2])
    shifted, moved = datasheet.centred(time, signal)
    assert shifted[0] == pytest.approx(-4e-9) and shifted[-1] == pytest.approx(3e-9)
    assert moved[np.argmin(np.abs(shifted))] == 5.0
    assert moved[np.argmin(np.abs(shifted + 1e-9))] == 2.0



# Model against the transistors

def test_largest_gap_counts_only_the_range():
    frequency = np.linspace(1e9, 10e9, 10)
    first = np.zeros(10)
    second = np.full(10, -0.5)
    second[0] = 3.0
    assert datasheet.largest_gap(frequency, first, second, frequency, 2e9, 10e9) == pytest.approx(0.5)
    assert datasheet.largest_gap(frequency, second, first, frequency, 1e9, 10e9) == pytest.approx(3.0)


def test_largest_gap_refuses_another_grid():
    frequency = np.linspace(1e9, 10e9, 10)
    with pytest.raises(MeasureError, match="one frequency grid"):
        datasheet.largest_gap(frequency, frequency, frequency, frequency * 1.01, 1e9, 10e9)


def test_agreement_of_each_corner(tmp_path):
    write_benches(tmp_path / "run")
    write_model(tmp_path / "run")
    path = tmp_path / "agreement.rst"
    rows = datasheet.write_agreement(tmp_path / "run", path, CONFIG)
    print(f"S21 gaps {[round(row['s21_db'], 4) for row in rows]}")
    assert [row["corner"] for row in rows] == list(CORNERS)

    # the model file holds 12 dB and 3 dB; the benches 4.0 + 0.2 per corner and twice the source noise
    assert rows[0]["s21_db"] == pytest.approx(abs(12 - 20 * math.log10(4.0)), abs=1e-6)
    assert rows[1]["s21_db"] == pytest.approx(abs(12 - 20 * math.log10(4.2)), abs=1e-6)
    assert rows[0]["nf_db"] == pytest.approx(10 * math.log10(2) - 3, abs=1e-6)
    assert rows[0]["s21_band_db"] == pytest.approx(rows[0]["s21_db"], abs=1e-6)
    assert rows[0]["k_model"] == pytest.approx(2.0)
    assert rows[0]["delay_low_ps"] == pytest.approx(0, abs=1e-6)
    text = path.read_text()
    assert text.startswith(".. Generated by python3 -m measure.datasheet")
    assert all(f"* - {corner}" in text for corner in CORNERS)


def test_agreement_needs_every_bench(tmp_path):
    write_model(tmp_path / "run")
    with pytest.raises(MeasureError, match="noise/typ is missing"):
        datasheet.agreement(tmp_path / "run", CORNERS)
