# Long records: mismatch yield and linearity

import csv
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .data import MeasureError, one_netlist, read_netlist, read_table
from .post import operating_point
from .rst import limit_text, list_table, unit_of
from .transient import seconds, tone_amplitude, transducer_gain_db

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "lna.limits.toml"
YIELD_RECORD = REPO / "doc" / "yield.rst"
LINEARITY_RECORD = REPO / "doc" / "linearity.rst"

SAMPLES = 200
YIELD_ROWS = ("s21", "s11", "notch")
YIELD_COMMAND = f"signoff sim signoff/lna.toml sp --corner typ --samples {SAMPLES} --out build/records/yield -j 3"

LINEARITY_FOLDER = "build/records/linearity"
LG_NAMES = ("vlg", "vdvdd")
LG_TOLERANCE = 0.05


@dataclass(frozen=True)
class Case:
    """One amplifier and gain mode of the linearity record, with its own run folder."""

    name: str
    title: str
    bench: str
    powers: tuple
    lg: object = None

    @property
    def cells(self):
        return ("lna_core",) if self.lg is None else ("lna_core", "lna_step")

    @property
    def folder(self):
        return f"{LINEARITY_FOLDER}/{self.name}"

    @property
    def command(self):
        mode = "" if self.lg is None else f" --at lg={self.lg}"
        return (f"signoff sim records/lna.toml {self.bench} --corner typ --samples 0 --at pin="
                + ",".join(f"{power:g}" for power in self.powers) + f"{mode} --out {self.folder} -j 2")


def powers_up_to(top):
    return tuple(-40 + 2.5 * step for step in range(round((top + 40) / 2.5) + 1))


# Low gain compresses by 5 dB at 0 dBm on the extracted core, so its sweep needs no extension.
CASES = (
    Case("lna", "lna", "linearity", powers_up_to(0)),
    Case("lna_gs_high", "lna_gs in high gain", "linearity_gs", powers_up_to(0), lg=0),
    Case("lna_gs_low", "lna_gs in low gain", "linearity_gs", powers_up_to(0), lg=1),
)
LINEARITY_COMMAND = f"python3 -m measure.records linearity {LINEARITY_FOLDER}"

# the measured window and its pacing
WINDOW = 5e-9
SETTLE = 3e-9
MAX_STEP = 3e-12
SLOPE_TOLERANCE = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"(?P<name>\w+) = (?P<value>{NUMBER})")
SEED_LINE = re.compile(r"\.options? (?:.* )?seed=(?P<seed>\d+)(?: .*)?\s*")
TRAN_TIME_LINE = re.compile(rf"Transient analysis time = (?P<value>{NUMBER})")
RUN_FOLDER = re.compile(rf"typ(?P<settings>(?:_[a-z]+_{NUMBER})+)")
RUN_SETTING = re.compile(rf"_(?P<name>[a-z]+)_(?P<value>{NUMBER})")
CELL_LINE = re.compile(r"\* (?P<cell>lna_\w+), (?P<how>.+)")
CELL_PARTS = {"lna_core": "core", "lna_step": "gain step"}


def note(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


# Limits

def read_rows(names, path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasureError(f"{Path(path).name} has no row {', '.join(missing)}")
    unlimited = [name for name in names if "min" not in rows[name] and "max" not in rows[name]]
    if unlimited:
        raise MeasureError(f"row {', '.join(unlimited)} has no limit, so a sample can't be judged")
    return [rows[name] for name in names]


def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# Run folders

def read_figures(path):
    """Figures that a post printed as "name = value", with its own notes skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("post "):
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            raise MeasureError(f"{path.name} line {number} is not a figure: '{line.strip()}'")
        if match["name"] in figures:
            raise MeasureError(f"{path.name} holds {match['name']} twice")
        figures[match["name"]] = float(match["value"])
    return figures


def read_seed(folder):
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"run.sp is missing in {folder}")
    for line in path.read_text(errors="replace").splitlines():
        match = SEED_LINE.fullmatch(line)
        if match:
            return int(match["seed"])
    raise MeasureError(f"run.sp in {folder} sets no seed")


# Yield

@dataclass
class Sample:
    name: str
    seed: object = None
    figures: dict = field(default_factory=dict)
    problem: str = ""
    netlist: str = ""


@dataclass
class Summary:
    row: dict
    figure: str
    values: list
    meeting: int
    misses: list


def read_sample(folder):
    folder = Path(folder)
    sample = Sample(folder.name)
    if not folder.is_dir():
        sample.problem = "no run folder"
        return sample
    try:
        sample.seed = read_seed(folder)
        sample.netlist = read_netlist(folder)
        sample.figures = read_figures(folder / "post.log")
    except MeasureError as error:
        sample.problem = str(error)
    return sample


def read_values(path):
    # s21_mismatch lines of signoff's values.csv, keyed by sample name
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    values = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") == "s21_mismatch":
                try:
                    values[line["where"]] = float(line["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path.name} holds '{line.get('value')}' for {line.get('where')}") from None
    return values


def read_samples(folder, count=SAMPLES):
    runs = Path(folder) / "spec" / "sp"
    if not runs.is_dir():
        raise MeasureError(f"{runs} is missing, so the run left no samples")
    names = [f"typ_sample_{index}" for index in range(1, count + 1)]
    extra = sorted(path.name for path in runs.glob("typ_sample_*") if path.name not in names)
    if extra:
        raise MeasureError(f"the run holds samples beyond {count}: {', '.join(extra[:5])}")
    samples = [read_sample(runs / name) for name in names]

    # Cross-check S21 with signoff's own reading, which the mismatch row keeps per sample.
    values = read_values(Path(folder) / "spec" / "values.csv")
    for sample in samples:
        figure = sample.figures.get("s21_min_db")
        where = sample.name.replace("typ_sample_", "typ sample ")
        if figure is not None and where in values and abs(values[where] - figure) > 1e-6 * max(1, abs(figure)):
            sample.problem = f"post.log gives s21_min_db {figure:.6g} where values.csv gives {values[where]:.6g}"
    return samples, read_sample(runs / "typ")


def summarise(samples, rows):
    summaries = []
    for row in rows:
        figure = row["figure"].split(".", 1)[1]
        values, misses, meeting = [], [], 0
        for sample in samples:
            value = None if sample.problem else sample.figures.get(figure)
            if value is None:
                misses.append((sample, None, sample.problem or "no figure"))
            elif meets(row, value):
                values.append(value)
                meeting += 1
            else:
                values.append(value)
                misses.append((sample, value, "missed"))
        summaries.append(Summary(row, figure, values, meeting, misses))
    return summaries


def wrap(paragraph):
    return textwrap.wrap(paragraph, width=98) + [""]


def statistics(summary):
    values = np.array(summary.values)
    if len(values) < 2:
        return ["none"] * 4
    unit = unit_of(summary.row)
    return [f"{values.min():.2f}{unit}", f"{values.mean():.2f}{unit}",
            f"{values.std(ddof=1):.3f}{unit}", f"{values.max():.2f}{unit}"]


def write_yield(path, samples, nominal, summaries, netlist, count=SAMPLES):
    failed = [sample for sample in samples if sample.problem]
    text = [
        ".. Generated by python3 -m measure.records yield (measure/records.py). Do not edit.",
        "",
        "Mismatch yield",
        "--------------",
        "",
        f"The S-parameter testbench was run on {count} mismatch samples of the {netlist} at the typical",
        "corner (tt, 1.2 V, 27 C), each with its own fixed seed, by this command::",
        "",
        f"   {YIELD_COMMAND}",
        "",
        "Each sample's figures are read from its post output, and S21 is checked against the value that",
        "signoff keeps for the mismatch row. The limits are the specification's rows, read from the",
        "locked limits file. A sample that gives no figure is counted as a miss of every figure it lacks.",
        "The nominal column is the same run's testbench without mismatch. The standard deviation is",
        "taken over the samples that gave the figure, with n - 1 in the denominator. You regenerate",
        "this page with ``make yield``.",
        "",
    ]
    rows = []
    for summary in summaries:
        nominal_value = nominal.figures.get(summary.figure) if not nominal.problem else None
        unit = unit_of(summary.row)
        rows.append([summary.row["about"], limit_text(summary.row),
                     "none" if nominal_value is None else f"{nominal_value:.2f}{unit}",
                     *statistics(summary), f"{summary.meeting} of {count}"])
    text += list_table(["Figure", "Limit", "Nominal", "Least", "Mean", "Std. dev.", "Greatest", "Meeting"],
                       rows, [30, 12, 10, 10, 10, 10, 10, 10])
    if nominal.problem:
        text += [f"The nominal run without mismatch gave no figures: {nominal.problem}.", ""]

    # list the misses by sample
    text += ["Misses", "~~~~~~", ""]
    misses = [(summary, sample, value, reason) for summary in summaries for sample, value, reason in summary.misses]
    if misses:
        text += list_table(["Sample", "Seed", "Figure", "Value", "Limit", "Status"],
                           [[sample.name, "not read" if sample.seed is None else sample.seed, summary.figure,
                             "none" if value is None else f"{value:.3f}{unit_of(summary.row)}",
                             limit_text(summary.row), reason]
                            for summary, sample, value, reason in misses], [16, 8, 20, 12, 14, 30])
    else:
        text += [f"Every one of the {count} samples gave its figures and met every limit.", ""]
    if failed:
        text += [f"{len(failed)} samples gave no figures, and each counts as a miss above.", ""]
    Path(path).write_text("\n".join(text).rstrip() + "\n")
    return misses


def write_failure(path, record, title, command, error):
    text = [
        f".. Generated by python3 -m measure.records {record} (measure/records.py). Do not edit.",
        "",
        title,
        "-" * len(title),
        "",
        "The record was not made, because its run could not be read. The run was::",
        "",
        f"   {command}",
        "",
        f"The reason: {error}.",
    ]
    Path(path).write_text("\n".join(text) + "\n")


def record_yield(folder, path=YIELD_RECORD, count=SAMPLES, limits=LIMITS):
    rows = read_rows(YIELD_ROWS, limits)
    try:
        samples, nominal = read_samples(folder, count)
        netlist = one_netlist(sample.netlist for sample in samples if sample.netlist)
    except MeasureError as error:
        write_failure(path, "yield", "Mismatch yield", YIELD_COMMAND, error)
        raise
    summaries = summarise(samples, rows)
    misses = write_yield(path, samples, nominal, summaries, netlist, count)
    for summary in summaries:
        note(f"{summary.figure}: {summary.meeting} of {count} samples meet {limit_text(summary.row)}")
    for summary, sample, value, reason in misses:
        note(f"{sample.name} (seed {sample.seed}) {summary.figure} {value}: {reason}")
    note(f"wrote {path}, {len(misses)} misses")
    return misses


# Linearity

@dataclass
class Point:
    pin: float
    gain: float
    pout: float
    fund_low: float
    fund_high: float
    im3_low: float
    im3_high: float
    tran_seconds: list = field(default_factory=list)

    @property
    def fundamental(self):
        return (self.fund_low + self.fund_high) / 2

    @property
    def im3(self):
        return max(self.im3_low, self.im3_high)


def dbm(amplitude, rload):
    if not amplitude > 0:
        raise MeasureError(f"the amplitude is {amplitude} V, which has no power")
    return 10 * math.log10(amplitude ** 2 / (2 * rload) / 1e-3)


def available_dbm(vtone, rsource):
    return 10 * math.log10(vtone ** 2 / (8 * rsource) / 1e-3)


def window_amplitude(table, frequency, name):
    time, vout = table["time"], table["vout"]

    # check the pacing and the settling ahead of the window
    if time[-1] - WINDOW < time[0] + SETTLE - 1e-15:
        raise MeasureError(f"{name} lasts {seconds(time[-1] - time[0])}, shorter than {seconds(SETTLE)} "
                           f"of settling and the {seconds(WINDOW)} window")
    inside = time >= time[-1] - WINDOW - 1e-15
    first = max(int(np.argmax(inside)) - 1, 0)
    step = float(np.diff(time[first:]).max())
    if step > MAX_STEP + 1e-15:
        raise MeasureError(f"{name}: the time step reaches {seconds(step)} in the window, above {seconds(MAX_STEP)}")
    periods = frequency * WINDOW
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{name}: the {seconds(WINDOW)} window holds {periods:.6g} periods at "
                           f"{frequency / 1e9:.6g} GHz, not a whole number")
    return tone_amplitude(time, vout, frequency, span=WINDOW)


def tone_point(op, single, twotone):
    """Figures of one input power from the single-tone and two-tone runs."""
    pin, rsource, rload = op["pin"], op["rsource"], op["rload"]
    available = available_dbm(op["vtone"], rsource)
    if abs(available - pin) > 1e-3:
        raise MeasureError(f"vtone {op['vtone']:.6g} V gives {available:.4f} dBm, not {pin:g} dBm")
    low, high = op["flow"], op["fhigh"]

    # single tone
    amplitude = window_amplitude(single, op["ftone"], "single.dat")
    gain = float(transducer_gain_db(amplitude, op["vtone"], rsource, rload))

    # two tones and their third-order products
    levels = [dbm(window_amplitude(twotone, frequency, "twotone.dat"), rload)
              for frequency in (low, high, 2 * low - high, 2 * high - low)]
    return Point(pin, gain, dbm(amplitude, rload), *levels)


def tone_run(folder, lg=None):
    """One run's point. A run of lna_gs (lg 0 or 1) must show LG at that level of DVDD."""
    folder = Path(folder)
    names = ("isupply", "pin", "vtone", "ftone", "flow", "fhigh", "rsource", "rload")
    op = operating_point(folder, "linearity", names + (() if lg is None else LG_NAMES))
    if lg is not None:
        level = lg * op["vdvdd"]
        if not abs(op["vlg"] - level) <= LG_TOLERANCE * op["vdvdd"]:
            raise MeasureError(f"LG is at {op['vlg']:.3f} V, where lg={lg:g} sets it to {level:.3f} V")
    single = read_table(folder / "single.dat", "time", real=("vout",))
    twotone = read_table(folder / "twotone.dat", "time", real=("vout",))
    point = tone_point(op, single, twotone)

    # The deck prints ngspice's transient time after each run.
    log = folder / "run.log"
    if log.is_file():
        text = log.read_text(errors="replace")
        point.tran_seconds = [float(match["value"]) for match in TRAN_TIME_LINE.finditer(text)]
    return point


def compression_point(pin, gain, drop=1.0):
    """Input power where the gain falls 1 dB below its value at the lowest power."""
    pin, gain = np.asarray(pin, dtype=float), np.asarray(gain, dtype=float)
    if len(pin) < 2 or (np.diff(pin) <= 0).any():
        raise MeasureError("the powers must rise, with two or more")
    target = gain[0] - drop
    below = np.flatnonzero(gain <= target)
    if not len(below):
        raise MeasureError(f"the gain stays within {drop:g} dB of {gain[0]:.3f} dB up to {pin[-1]:g} dBm")
    last = int(below[0])
    fraction = (gain[last - 1] - target) / (gain[last - 1] - gain[last])
    return float(pin[last - 1] + fraction * (pin[last] - pin[last - 1]))


def intercept(pin, fundamental, im3, tolerance=SLOPE_TOLERANCE):
    """IIP3 from the lowest power whose IM3 slope to the next power is within tolerance of 3."""
    pin, fundamental, im3 = (np.asarray(values, dtype=float) for values in (pin, fundamental, im3))
    if len(pin) < 2 or (np.diff(pin) <= 0).any():
        raise MeasureError("the powers must rise, with two or more")
    slopes = np.diff(im3) / np.diff(pin)
    near = np.flatnonzero(np.abs(slopes - 3) <= tolerance)
    if not len(near):
        listed = ", ".join(f"{slope:.2f}" for slope in slopes)
        raise MeasureError(f"no IM3 slope lies within {tolerance:g} of 3 (slopes {listed})")
    index = int(near[0])
    iip3 = pin[index] + (fundamental[index] - im3[index]) / 2
    return float(iip3), float(pin[index]), float(slopes[index])


def folder_settings(name):
    """The --at settings that signoff put in a run's folder name, as typ_lg_1.0_pin_-37.5."""
    match = RUN_FOLDER.fullmatch(name)
    if match is None:
        return None
    return {setting["name"]: round(float(setting["value"]), 6)
            for setting in RUN_SETTING.finditer(match["settings"])}


def read_cells(folder, cells):
    """How signoff netlisted each drawn block of a run, from the notes in its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"cells.spice is missing in {folder}, so the netlist is unknown")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = CELL_LINE.fullmatch(line.strip())
        if match:
            found[match["cell"]] = match["how"]
    if set(found) != set(cells):
        raise MeasureError(f"cells.spice in {folder} holds {', '.join(sorted(found)) or 'no block'}, "
                           f"where the amplifier has {', '.join(cells)}")
    kinds = []
    for cell in cells:
        if found[cell] == "extracted by Magic":
            kinds.append("extracted")
        elif "schematic" in found[cell]:
            kinds.append("schematic")
        else:
            raise MeasureError(f"cells.spice in {folder} names {cell} as '{found[cell]}'")
    parts = [CELL_PARTS[cell] for cell in cells]
    if len(set(kinds)) == 1:
        return f"{kinds[0]} " + " and ".join(parts)
    return " and ".join(f"{kind} {part}" for kind, part in zip(kinds, parts))


@dataclass
class Outcome:
    case: Case
    points: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    netlist: str = ""
    figures: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    p1db: float = None
    iip3: float = None


def read_case(root, case):
    outcome = Outcome(case)
    runs = Path(root) / case.name / "spec" / case.bench
    if not runs.is_dir():
        outcome.problems.append(f"{runs} is missing, so the case has no runs")
        return outcome

    # Take each run only where its folder's settings are this case's.
    wanted = {"pin"} | ({"lg"} if case.lg is not None else set())
    netlists, seen = [], set()
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        settings = folder_settings(run.name)
        if settings is None or set(settings) != wanted:
            outcome.failures.append((run.name, f"the folder's name is not that of a run of {case.title}"))
            continue
        if case.lg is not None and settings["lg"] != case.lg:
            reason = f"the run has lg={settings['lg']:g}, where {case.title} takes lg={case.lg}"
            outcome.failures.append((run.name, reason))
            continue
        if settings["pin"] not in {round(power, 6) for power in case.powers}:
            outcome.failures.append((run.name, f"{settings['pin']:g} dBm is not in the sweep of {case.title}"))
            continue
        seen.add(settings["pin"])
        try:
            netlists.append(read_cells(run, case.cells))
            point = tone_run(run, case.lg)
        except MeasureError as error:
            outcome.failures.append((run.name, str(error)))
            continue
        if settings["pin"] != round(point.pin, 6):
            outcome.failures.append((run.name, f"the run's op.dat gives {point.pin:g} dBm"))
            continue
        outcome.points.append(point)
    for power in case.powers:
        if round(power, 6) not in seen:
            outcome.failures.append((f"pin={power:g}", "no run at this power"))
    outcome.points.sort(key=lambda point: point.pin)
    if netlists:
        try:
            outcome.netlist = one_netlist(netlists)
        except MeasureError as error:
            outcome.problems.append(str(error))
    return outcome


def measure_case(outcome):
    points = outcome.points
    if not points:
        if not outcome.problems:
            outcome.problems.append("no run gave a point")
        return outcome
    outcome.figures.append(("Gain at the lowest power", f"{points[0].gain:.2f} dB at {points[0].pin:g} dBm"))
    pin = [point.pin for point in points]
    try:
        outcome.p1db = compression_point(pin, [point.gain for point in points])
        outcome.figures.append(("Input 1 dB compression point", f"{outcome.p1db:.2f} dBm"))
    except MeasureError as error:
        outcome.problems.append(f"P1dB, {error}")
    try:
        outcome.iip3, at, slope = intercept(pin, [point.fundamental for point in points],
                                            [point.im3 for point in points])
        outcome.figures.append(("IIP3", f"{outcome.iip3:.2f} dBm"))
        outcome.figures.append(("IM3 slope at the extrapolated point", f"{slope:.2f} dB/dB from {at:g} dBm"))
    except MeasureError as error:
        outcome.problems.append(f"IIP3, {error}")
    seconds_each = [sum(point.tran_seconds) for point in points if point.tran_seconds]
    if seconds_each:
        outcome.figures.append(("ngspice transient time per power",
                                f"{min(seconds_each):.0f} to {max(seconds_each):.0f} s"))
    return outcome


def power_text(power):
    return f"{power:+g}" if power > 0 else f"{power:g}"


def power_range(case):
    return f"{power_text(case.powers[0])} to {power_text(case.powers[-1])}"


def sweep_text(case):
    steps = {round(step, 6) for step in np.diff(case.powers)}
    if len(steps) == 1:
        return f"from {power_range(case)} dBm in {steps.pop():g} dB steps"
    return "at " + ", ".join(power_text(power) for power in case.powers) + " dBm"


def summary_row(outcome):
    case, points = outcome.case, outcome.points
    gain = f"{points[0].gain:.2f}" if points else "none"
    p1db = "not measured" if outcome.p1db is None else f"{outcome.p1db:.2f}"
    iip3 = "not measured" if outcome.iip3 is None else f"{outcome.iip3:.2f}"
    count = len(outcome.problems) + len(outcome.failures)
    status = f"{count} {'problem' if count == 1 else 'problems'}, listed below" if count else "measured"
    return [case.title, "none" if case.lg is None else ("DVDD" if case.lg else "0"),
            power_range(case), gain, p1db, iip3, status]


def case_section(outcome):
    case = outcome.case
    text = [case.title, "~" * len(case.title), ""]
    source = f" on the {outcome.netlist}" if outcome.netlist else ""
    mode = "" if case.lg is None else f" with LG at {'DVDD' if case.lg else '0'}"
    text += wrap(
        f"These are runs of {case.title.split()[0]}{mode} in bench/{case.bench}.sp{source} at the "
        f"typical corner, {sweep_text(case)}. They were made by this command::")
    text += [f"   {case.command}", ""]
    if case.powers[-1] > 0:
        text += wrap(f"The powers go on to {power_text(case.powers[-1])} dBm, above the 0 dBm of the other cases, "
                     "so that the compression point lies inside the sweep.")
    if outcome.figures:
        text += list_table(["Figure", "Value"], [[name, value] for name, value in outcome.figures], [40, 20])
    for problem in outcome.problems:
        text += [f"Not measured: {problem}.", ""]

    if outcome.points:
        heading = f"Tones of {case.title}"
        text += [heading, "^" * len(heading), ""]
        rows = [[f"{point.pin:g}", f"{point.gain:.2f}", f"{point.pout:.2f}", f"{point.fundamental:.2f}",
                 f"{point.im3_low:.2f}", f"{point.im3_high:.2f}",
                 " and ".join(f"{value:.0f}" for value in point.tran_seconds) or "not read"]
                for point in outcome.points]
        text += list_table(["Input (dBm)", "Gain (dB)", "Output (dBm)", "Two-tone output (dBm)",
                            "IM3 at 5.4 GHz (dBm)", "IM3 at 6.6 GHz (dBm)", "Transients (s)"],
                           rows, [10, 10, 10, 14, 14, 14, 12])
    if outcome.failures:
        heading = f"Failed runs of {case.title}"
        text += [heading, "^" * len(heading), ""]
        text += list_table(["Run", "Reason"], [[name, reason] for name, reason in outcome.failures], [20, 60])
    return text


def write_linearity(path, outcomes):
    text = [
        ".. Generated by python3 -m measure.records linearity (measure/records.py). Do not edit.",
        "",
        "Linearity",
        "---------",
        "",
    ]
    text += wrap(
        "The compression and third-order intercept at 6 GHz come from transients of the whole amplifier "
        "at the typical corner (tt, 1.2 V, 27 C), with the package, the 50 ohm source on the board, and "
        "the mixer input loaded by 50 ohm at its drain. They are recorded for lna, and for lna_gs in "
        "high gain (LG at 0) and in low gain (LG at DVDD). Each input power is one run, which starts from "
        "the operating point, runs a single 6 GHz tone, and then runs two equal tones at 5.8 and 6.2 GHz, "
        "whose third-order products fall at 5.4 and 6.6 GHz. The input power is the available power of "
        "each tone. Each case's sweep is chosen so that its compression point lies inside it, and a case "
        "whose gain stays within 1 dB up to the top of its sweep is reported as not measured.")
    rows = [summary_row(outcome) for outcome in outcomes]
    if all(outcome.p1db is not None and outcome.case.powers[-1] <= 0 for outcome in outcomes):
        text += wrap("Every case, low gain included, compresses by 1 dB at or below 0 dBm, so no sweep "
                     "was extended upward.")
    text += list_table(["Case", "LG", "Input powers (dBm)", "Gain at the lowest power (dB)",
                        "P1dB (dBm)", "IIP3 (dBm)", "Status"], rows, [18, 8, 14, 14, 12, 12, 22])
    text += wrap(
        f"Every amplitude is a DFT over the last {WINDOW * 1e9:g} ns of a run, which hold a whole number of "
        f"periods of every tone, after {SETTLE * 1e9:g} ns of settling and with the time step held at "
        f"{MAX_STEP * 1e12:g} ps or less. The input 1 dB compression point is interpolated where the "
        "single-tone gain falls 1 dB below its value at the lowest power. IIP3 is extrapolated from the "
        "lowest power at which the greater IM3 product rises with a slope within "
        f"{SLOPE_TOLERANCE:g} dB/dB of 3 up to the next power. The bias filter's time constant is "
        "microseconds, so a run of nanoseconds sees the compression before the bias has moved. In the tone "
        "tables each row is one run, the two-tone output is the mean of the two tones at the output, and "
        "the last column gives ngspice's transient time of the single-tone and two-tone runs. Each case "
        "has its own command below, and this page is written from their runs by "
        f"``{LINEARITY_COMMAND}``. You regenerate it with ``make linearity``.")
    for outcome in outcomes:
        text += case_section(outcome)
    Path(path).write_text("\n".join(text).rstrip() + "\n")


def record_linearity(root, path=LINEARITY_RECORD, cases=CASES):
    outcomes = [measure_case(read_case(root, case)) for case in cases]
    write_linearity(path, outcomes)
    problems = []
    for outcome in outcomes:
        title = outcome.case.title
        for name, value in outcome.figures:
            note(f"{title}: {name}: {value}")
        for problem in outcome.problems:
            note(f"{title}: not measured: {problem}")
        for name, reason in outcome.failures:
            note(f"{title}: {name} failed: {reason}")
        problems += [f"{title}: {problem}" for problem in outcome.problems]
        problems += [f"{title}: {name}: {reason}" for name, reason in outcome.failures]
    note(f"wrote {path}, {len(problems)} problems")
    return problems


# Commands

def tones(amplifier):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasureError("SIGNOFF_DIR does not name the run's folder")
    lg = None
    if amplifier == "lna_gs":
        setting = os.environ.get("SIGNOFF_LG")
        if setting not in ("0", "0.0", "1", "1.0"):
            raise MeasureError(f"SIGNOFF_LG is {setting!r}, so give the run --at lg=0 or --at lg=1")
        lg = round(float(setting))
    point = tone_run(folder, lg)
    figures = [("pin_dbm", point.pin), ("gain_db", point.gain), ("pout_dbm", point.pout),
               ("fund_low_dbm", point.fund_low), ("fund_high_dbm", point.fund_high),
               ("im3_low_dbm", point.im3_low), ("im3_high_dbm", point.im3_high)]
    figures += [(f"tran{index}_s", value) for index, value in enumerate(point.tran_seconds, start=1)]
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def main(arguments):
    usage = "usage: python3 -m measure.records {yield FOLDER | linearity FOLDER | tones lna | tones lna_gs}"
    try:
        if len(arguments) == 2 and arguments[0] == "tones" and arguments[1] in ("lna", "lna_gs"):
            for name, value in tones(arguments[1]):
                print(f"{name} = {value!r}")
            return 0
        if len(arguments) == 2 and arguments[0] == "yield":
            return 1 if record_yield(Path(arguments[1])) else 0
        if len(arguments) == 2 and arguments[0] == "linearity":
            return 1 if record_linearity(Path(arguments[1])) else 0
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
