# Yield and linearity records

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import records  # noqa: E402
from measure.data import MeasureError, write_scalars, write_table  # noqa: E402

RSOURCE = 50.0
RLOAD = 50.0
A1 = 2.5
IIP3_DBM = -5.0
STEP = 2.5e-12
STOP = 8e-9
FIGURES = ("s21_min_db", "s11_max_db", "s21_min_9g25_db", "s21_1575_db", "notch_rejection_db")


# Cubic amplifier

def cubic_a3(a1=A1, iip3=IIP3_DBM):
    # Choose a3 so that the two-tone intercept lies at iip3, from (3/4) a3 V^3 = a1 V.
    vtone_squared = 8 * RSOURCE * 1e-3 * 10 ** (iip3 / 10)
    return -4 / 3 * a1 / vtone_squared


def hand_p1db():
    vtone_squared = 4 / 3 * A1 / abs(cubic_a3()) * (1 - 10 ** (-1 / 20))
    return 10 * math.log10(vtone_squared / (8 * RSOURCE) / 1e-3)


def vtone_of(pin):
    return math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (pin / 10))


def cubic(x, a1=A1, iip3=IIP3_DBM):
    return 0.9 + a1 * x + cubic_a3(a1, iip3) * x ** 3


def op_of(pin):
    return {"iref": 4e-4, "iref_target": 4e-4, "isupply": 12e-3, "pin": pin, "vtone": vtone_of(pin),
            "ftone": 6e9, "flow": 5.8e9, "fhigh": 6.2e9, "rsource": RSOURCE, "rload": RLOAD}


def waves(pin, floor=0.0, a1=A1, iip3=IIP3_DBM):
    time = np.arange(round(STOP / STEP) + 1) * STEP
    vtone = vtone_of(pin)
    single = cubic(vtone * np.sin(2 * np.pi * 6e9 * time + 0.3), a1, iip3)
    both = vtone * (np.sin(2 * np.pi * 5.8e9 * time) + np.sin(2 * np.pi * 6.2e9 * time + 1.1))
    twotone = (cubic(both, a1, iip3) + floor * np.sin(2 * np.pi * 5.4e9 * time + 0.7)
               + floor * np.sin(2 * np.pi * 6.6e9 * time))
    return {"time": time, "vout": single}, {"time": time, "vout": twotone}


def sweep(powers, floor=0.0):
    return [records.tone_point(op_of(pin), *waves(pin, floor)) for pin in powers]


def test_small_signal_gain_is_a1():
    point = sweep([-40])[0]
    print(f"cubic: gain {point.gain:.4f} dB at -40 dBm, IM3 {point.im3_low:.2f} and {point.im3_high:.2f} dBm")
    assert point.gain == pytest.approx(20 * math.log10(2 * A1) + 10 * math.log10(RSOURCE / RLOAD), abs=0.02)
    assert point.im3_low == pytest.approx(point.im3_high, abs=0.01)


def test_compression_point_of_a_cubic():
    points = sweep(np.arange(-40, 1, 1.0))
    p1db = records.compression_point([point.pin for point in points], [point.gain for point in points])
    print(f"cubic: P1dB {p1db:.3f} dBm against {hand_p1db():.3f} dBm by hand")
    assert p1db == pytest.approx(hand_p1db(), abs=0.05)
    assert p1db == pytest.approx(IIP3_DBM - 9.64, abs=0.06)


def test_intercept_of_a_cubic():
    points = sweep(np.arange(-40, -19, 2.5))
    iip3, at, slope = records.intercept([point.pin for point in points],
                                        [point.fundamental for point in points], [point.im3 for point in points])
    print(f"cubic: IIP3 {iip3:.3f} dBm from {at:g} dBm, slope {slope:.3f}")
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.05)
    assert at == -40
    assert slope == pytest.approx(3, abs=0.01)


def test_intercept_skips_a_floor():
    # A floor 120 dB under the tones hides IM3 at the lowest powers, whose slope is then near 0.
    points = sweep(np.arange(-40, -9, 2.5), floor=vtone_of(-40) * 1e-3)
    pin = [point.pin for point in points]
    iip3, at, slope = records.intercept(pin, [point.fundamental for point in points], [point.im3 for point in points])
    print(f"cubic with a floor: IIP3 {iip3:.3f} dBm from {at:g} dBm, slope {slope:.3f}")
    assert at > -40
    assert abs(slope - 3) <= records.SLOPE_TOLERANCE
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.2)


def test_intercept_without_a_cubic_slope_raises():
    pin = np.arange(-40, -19, 5.0)
    with pytest.raises(MeasureError, match="no IM3 slope"):
        records.intercept(pin, pin + 14, 2 * pin - 10)


def test_gain_that_holds_has_no_compression_point():
    with pytest.raises(MeasureError, match="stays within 1 dB"):
        records.compression_point([-40, -30, -20], [14.0, 13.8, 13.5])


def test_uneven_window_raises():
    single, twotone = waves(-30)
    op = op_of(-30)
    op["fhigh"] = 6.25e9
    with pytest.raises(MeasureError, match="not a whole number"):
        records.tone_point(op, single, twotone)


def test_coarse_step_raises():
    single, twotone = waves(-30)
    coarse = {"time": single["time"][::2], "vout": single["vout"][::2]}
    with pytest.raises(MeasureError, match="time step"):
        records.tone_point(op_of(-30), coarse, twotone)


# Linearity cases

POWERS = (-40.0, -30.0, -20.0, -15.0, -10.0, -5.0, 0.0)
CASES = (records.Case("lna", "lna", "linearity", POWERS),
         records.Case("lna_gs_high", "lna_gs in high gain", "linearity_gs", POWERS, lg=0),
         records.Case("lna_gs_low", "lna_gs in low gain", "linearity_gs", POWERS, lg=1))


def write_run(folder, pin, leave_out=(), lg=None, level=None, a1=A1, iip3=IIP3_DBM):
    """A run folder as signoff and the deck leave it. level sets LG apart from lg."""
    folder.mkdir(parents=True)
    single, twotone = waves(pin, a1=a1, iip3=iip3)
    op = op_of(pin)
    if lg is not None:
        op |= {"vlg": 1.2 * (lg if level is None else level), "vdvdd": 1.2}
    write_scalars(folder / "op.dat", op)
    if "single.dat" not in leave_out:
        write_table(folder / "single.dat", "time", single)
    if "twotone.dat" not in leave_out:
        write_table(folder / "twotone.dat", "time", twotone)
    notes = ["* lna_core, extracted by Magic"] + ["* lna_step, extracted by Magic"] * (lg is not None)
    (folder / "cells.spice").write_text("* The cells of bench linearity\n" + "\n".join(notes) + "\n")


def run_name(pin, lg=None):
    return f"typ_pin_{pin:.1f}" if lg is None else f"typ_lg_{lg:.1f}_pin_{pin:.1f}"


def write_case(root, case, powers=None, lg=None, **shape):
    lg = case.lg if lg is None else lg
    runs = root / case.name / "spec" / case.bench
    for pin in case.powers if powers is None else powers:
        write_run(runs / run_name(pin, lg), pin, lg=lg, **shape)
    return runs


def outcomes_of(root, cases=CASES):
    return {outcome.case.name: outcome for outcome in
            (records.measure_case(records.read_case(root, case)) for case in cases)}


def test_run_folder_gives_its_point(tmp_path):
    write_run(tmp_path / "run", -30)
    point = records.tone_run(tmp_path / "run")
    print(f"run: gain {point.gain:.3f} dB, output {point.pout:.3f} dBm")
    assert point.pin == -30
    assert point.gain == pytest.approx(20 * math.log10(2 * A1), abs=0.05)


def test_missing_data_file_raises(tmp_path):
    write_run(tmp_path / "run", -30, leave_out=("twotone.dat",))
    with pytest.raises(MeasureError, match="twotone.dat is missing"):
        records.tone_run(tmp_path / "run")


def test_folder_names_give_the_settings():
    assert records.folder_settings("typ_pin_-37.5") == {"pin": -37.5}
    assert records.folder_settings("typ_lg_1.0_pin_-40.0") == {"lg": 1.0, "pin": -40.0}
    assert records.folder_settings("slow_hot_pin_-40.0") is None


def test_missing_run_is_listed(tmp_path):
    runs = write_case(tmp_path, CASES[0], powers=(-40, -30, -20, -15, -10))
    write_run(runs / run_name(-5), -5, leave_out=("single.dat",))
    outcome = outcomes_of(tmp_path, CASES[:1])["lna"]
    failures = dict(outcome.failures)
    print(failures)
    assert "single.dat is missing" in failures[run_name(-5)]
    assert failures["pin=0"] == "no run at this power"
    assert outcome.p1db == pytest.approx(hand_p1db(), abs=0.3)


def test_record_of_three_cases(tmp_path):
    for case in CASES:
        write_case(tmp_path, case)
    record = tmp_path / "linearity.rst"
    problems = records.record_linearity(tmp_path, path=record, cases=CASES)
    text = record.read_text()
    print("\n".join(problems) or "no problems")
    assert problems == []
    assert text.startswith(".. Generated by")
    for case in CASES:
        assert f"{case.title}\n{'~' * len(case.title)}" in text
        assert case.command in text
    assert "extracted core and gain step at the typical corner" in " ".join(text.split())
    for outcome in outcomes_of(tmp_path).values():
        assert outcome.p1db == pytest.approx(hand_p1db(), abs=0.3)
        assert f"{outcome.p1db:.2f}" in text and f"{outcome.iip3:.2f}" in text


def test_missing_case_fails(tmp_path):
    for case in CASES[:2]:
        write_case(tmp_path, case)
    record = tmp_path / "linearity.rst"
    problems = records.record_linearity(tmp_path, path=record, cases=CASES)
    text = record.read_text()
    print("\n".join(problems))
    assert problems and all(problem.startswith("lna_gs in low gain: ") for problem in problems)
    assert "is missing, so the case has no runs" in text
    assert "Not measured" in text


def test_case_without_compression_fails(tmp_path):
    write_case(tmp_path, CASES[2], powers=(-40, -30, -20), iip3=20.0)
    case = records.Case("lna_gs_low", "lna_gs in low gain", "linearity_gs", (-40.0, -30.0, -20.0), lg=1)
    problems = records.record_linearity(tmp_path, path=tmp_path / "linearity.rst", cases=(case,))
    print("\n".join(problems))
    assert any("P1dB" in problem and "stays within 1 dB" in problem for problem in problems)


@pytest.mark.parametrize("high, low", [(-5.0, 5.0), (5.0, -5.0)])
def test_modes_are_not_mixed_up(tmp_path, high, low):
    write_case(tmp_path, CASES[0], a1=2.0, iip3=0.0)
    write_case(tmp_path, CASES[1], a1=3.0, iip3=high)
    write_case(tmp_path, CASES[2], a1=1.0, iip3=low)
    outcomes = outcomes_of(tmp_path)
    for name, outcome in outcomes.items():
        print(f"{name}: gain {outcome.points[0].gain:.2f} dB, P1dB {outcome.p1db:.2f} dBm, "
              f"IIP3 {outcome.iip3:.2f} dBm")
    assert outcomes["lna"].iip3 == pytest.approx(0.0, abs=0.1)
    assert outcomes["lna_gs_high"].iip3 == pytest.approx(high, abs=0.1)
    assert outcomes["lna_gs_low"].iip3 == pytest.approx(low, abs=0.1)
    assert outcomes["lna_gs_high"].p1db == pytest.approx(high - 9.64, abs=0.4)
    assert outcomes["lna_gs_low"].p1db == pytest.approx(low - 9.64, abs=0.4)
    assert outcomes["lna_gs_high"].points[0].gain == pytest.approx(20 * math.log10(6.0), abs=0.05)
    assert outcomes["lna_gs_low"].points[0].gain == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_run_of_the_other_mode_is_refused(tmp_path):
    runs = write_case(tmp_path, CASES[2], powers=(-40.0, -30.0, -15.0, -10.0, -5.0, 0.0))
    write_run(runs / run_name(-35.0, 0), -35.0, lg=0)
    write_run(runs / run_name(-20.0, 1), -20.0, lg=1, level=0)
    write_run(runs / run_name(-12.5), -12.5)
    failures = dict(outcomes_of(tmp_path, CASES[2:])["lna_gs_low"].failures)
    print(failures)
    assert "takes lg=1" in failures[run_name(-35.0, 0)]
    assert "LG is at 0.000 V" in failures[run_name(-20.0, 1)]
    assert "not that of a run" in failures[run_name(-12.5)]


def test_run_of_the_other_amplifier_is_refused(tmp_path):
    runs = write_case(tmp_path, CASES[0], powers=(-40.0, -30.0))
    write_run(runs / "gs" / run_name(-20.0), -20.0, lg=0)
    (runs / "gs" / run_name(-20.0)).rename(runs / run_name(-20.0))
    failures = dict(outcomes_of(tmp_path, CASES[:1])["lna"].failures)
    print(failures)
    assert "lna_step" in failures[run_name(-20.0)]


def test_makefile_runs_every_case():
    makefile = (REPO / "Makefile").read_text()
    recipe = makefile[makefile.index("\nlinearity:"):].split("\n\n", 1)[0]
    for case in records.CASES:
        print(f"make linearity: {case.command}")
        assert f"\t-{case.command}\n" in recipe
    assert "-m measure.records linearity " + records.LINEARITY_FOLDER in recipe


# Yield

def write_sample(folder, figures, seed, extra=""):
    folder.mkdir(parents=True)
    lines = ["post sp: IREF 0.4 mA against 0.4 mA"] + [f"{name} = {value!r}" for name, value in figures.items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n" + extra)
    (folder / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.option seed={seed} \n.temp 27\n")
    (folder / "cells.spice").write_text("* The cells of bench sp\n* lna_core, extracted by Magic\n")


def sample_figures(s21, s11, notch):
    return {"s21_min_db": s21, "s11_max_db": s11, "s21_min_9g25_db": s21 - 0.3,
            "s21_1575_db": s21 - notch, "notch_rejection_db": notch}


def write_yield_run(folder, samples, garbled=None):
    runs = folder / "spec" / "sp"
    write_sample(runs / "typ", sample_figures(12.6, -10.2, 35.9), 1)
    values = ["row,where,value,unit,netlist"]
    for index, figures in enumerate(samples, start=1):
        if figures is None:
            continue
        extra = "s11_max_db = minus ten\n" if index == garbled else ""
        write_sample(runs / f"typ_sample_{index}", figures, index + 1, extra)
        if "s21_min_db" in figures:
            values.append(f"s21_mismatch,typ sample {index},{figures['s21_min_db']!r},dB,configured")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")


def test_yield_counts_misses_and_missing_figures(tmp_path):
    samples = [sample_figures(12.5, -10.1, 35.8), sample_figures(12.7, -7.9, 35.9),
               sample_figures(9.8, -10.3, 36.0), sample_figures(12.4, -10.0, 35.7)]
    del samples[3]["notch_rejection_db"]
    write_yield_run(tmp_path, samples + [None])
    record = tmp_path / "yield.rst"
    misses = records.record_yield(tmp_path, path=record, count=5)
    text = record.read_text()
    listed = {(sample.name, summary.figure, reason) for summary, sample, value, reason in misses}
    print("\n".join(f"yield: {name} {figure}: {reason}" for name, figure, reason in sorted(listed)))

    # one miss each of S21 and S11, one lost figure, and a sample with no folder
    assert ("typ_sample_3", "s21_min_db", "missed") in listed
    assert ("typ_sample_2", "s11_max_db", "missed") in listed
    assert ("typ_sample_4", "notch_rejection_db", "no figure") in listed
    assert {figure for name, figure, _ in listed if name == "typ_sample_5"} == {
        "s21_min_db", "s11_max_db", "notch_rejection_db"}
    assert len(misses) == 6

    # counts and statistics over the samples that gave each figure
    summaries = {summary.figure: summary for summary in
                 records.summarise(records.read_samples(tmp_path, 5)[0], records.read_rows(records.YIELD_ROWS))}
    assert summaries["s21_min_db"].meeting == 3
    assert summaries["notch_rejection_db"].meeting == 3
    assert summaries["notch_rejection_db"].values == [35.8, 35.9, 36.0]
    s21 = [12.5, 12.7, 9.8, 12.4]
    assert records.statistics(summaries["s21_min_db"]) == [
        "9.80 dB", f"{np.mean(s21):.2f} dB", f"{np.std(s21, ddof=1):.3f} dB", "12.70 dB"]
    assert "3 of 5" in text and "typ_sample_5" in text and "Mismatch yield" in text
    assert "extracted core" in text


def test_yield_limits_come_from_the_locked_rows():
    rows = {row["name"]: row for row in records.read_rows(records.YIELD_ROWS)}
    assert rows["s21"]["figure"] == "sp.s21_min_db" and rows["s21"]["min"] == 10
    assert rows["s11"]["figure"] == "sp.s11_max_db" and rows["s11"]["max"] == -8
    assert rows["notch"]["figure"] == "sp.notch_rejection_db" and rows["notch"]["min"] == 20


def test_row_without_a_limit_raises(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "sp.s21_min_db"\n')
    with pytest.raises(MeasureError, match="no limit"):
        records.read_rows(["gain"], limits)


def test_garbled_post_log_fails_its_sample(tmp_path):
    samples = [sample_figures(12.5, -10.1, 35.8), sample_figures(12.6, -10.2, 35.9)]
    write_yield_run(tmp_path, samples, garbled=2)
    misses = records.record_yield(tmp_path, path=tmp_path / "yield.rst", count=2)
    failed = [(sample.name, reason) for summary, sample, value, reason in misses]
    print(failed)
    assert len(failed) == 3
    assert all(name == "typ_sample_2" and "not a figure" in reason for name, reason in failed)


def test_missing_post_log_raises(tmp_path):
    with pytest.raises(MeasureError, match="post.log is missing"):
        records.read_figures(tmp_path / "post.log")


def test_missing_run_writes_a_failed_record(tmp_path):
    record = tmp_path / "yield.rst"
    with pytest.raises(MeasureError, match="left no samples"):
        records.record_yield(tmp_path / "absent", path=record, count=2)
    assert "could not be read" in record.read_text()


def test_values_that_disagree_fail_the_sample(tmp_path):
    write_yield_run(tmp_path, [sample_figures(12.5, -10.1, 35.8)])
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("12.5,", "12.9,"))
    samples, _ = records.read_samples(tmp_path, 1)
    print(samples[0].problem)
    assert "values.csv" in samples[0].problem


@pytest.mark.parametrize("line, seed", [(".option seed=17 gminsteps=0", 17), (".option gminsteps=0 seed=4", 4), (".option seed=9", 9)])
def test_seed_is_read_beside_other_options(tmp_path, line, seed):
    (tmp_path / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n{line}\n.temp 27\n")
    assert records.read_seed(tmp_path) == seed


def test_run_without_seed_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.option gminsteps=0\n.temp 27\n")
    with pytest.raises(MeasureError, match="sets no seed"):
        records.read_seed(tmp_path)
