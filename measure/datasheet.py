# Datasheet plots and characteristics table

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .data import MeasureError, one_netlist, read_netlist, read_scalars, read_table, read_values_lines  # noqa: E402
from .rst import limit_text  # noqa: E402
from .spectrum import db20, noise_factor, rejection_db, require_cover, rollett  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
CONFIG = REPO / "signoff" / "lna.toml"
PENDING = REPO / "signoff" / "pending"
DOC = REPO / "doc"
TABLE = DOC / "characteristics.rst"
AGREEMENT = DOC / "model_agreement.rst"

PLOT_COMMAND = "python3 -m measure.datasheet"
SIM_COMMAND = "signoff sim signoff/lna.toml sp lg stab noise psrr model --samples 0 --out build/datasheet -j 4"
TABLE_COMMAND = "python3 -m measure.datasheet --table build/signoff/lna"

SPARAMETERS = ("s11", "s21", "s12", "s22")
BAND = (3.5e9, 8e9)
L1_HZ = 1.575e9
DPI = 100
WIDTH_IN = 6.4
COLOURS = ("black", "tab:red", "tab:blue", "tab:orange", "tab:green", "tab:purple")


def note(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


# Configuration

@dataclass
class Config:
    corners: list
    rows: list
    layout: bool


def read_config(path=CONFIG):
    """Corners and rows of a sign-off configuration and the files it includes, included rows first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {path.parent}")
    try:
        top = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path.name} is not TOML: {error}") from None

    # read the included limits first
    included = []
    names = top.get("include", [])
    for name in [names] if isinstance(names, str) else names:
        included.append(read_config(REPO / name if not Path(name).is_absolute() else name))
    corners = [corner for part in included for corner in part.corners]
    corners += [corner["name"] for corner in top.get("corner", [])]
    rows = [row for part in included for row in part.rows]
    rows += [{**row, "project": bool(included)} for row in top.get("spec", [])]
    layout = any(part.layout for part in included) or bool(top.get("library", {}).get("layout"))

    if len(set(corners)) != len(corners):
        raise MeasureError(f"{path.name} names a corner twice")
    if len({row["name"] for row in rows}) != len(rows):
        raise MeasureError(f"{path.name} names a row twice")
    return Config(corners, rows, layout)


# Run folders

def corner_runs(run, bench, corners):
    runs = {}
    for corner in corners:
        folder = Path(run) / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{shown(folder)} is missing: run {SIM_COMMAND} first")
        runs[corner] = folder
    return runs


def run_netlist(runs):
    return one_netlist(read_netlist(folder) for folder in runs.values())


def read_sparameters(folder, name):
    table = read_table(Path(folder) / name, "frequency", complex=SPARAMETERS)
    require_cover(table["frequency"], 0.5e9, 20e9, name)
    return table


def read_noise_figure(folder):
    rsource = read_scalars(Path(folder) / "op.dat", ("iref", "iref_target", "rsource"))["rsource"]
    table = read_table(Path(folder) / "noise.dat", "frequency", real=("inoise_spectrum",))
    require_cover(table["frequency"], 1.5e9, 10e9, "noise.dat")
    return table["frequency"], 10 * np.log10(noise_factor(table["inoise_spectrum"], rsource))


def read_columns(path, names):
    """A comma-separated file with exactly these header names and finite numbers under them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {shown(path.parent)}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = [word.strip() for word in lines[0].split(",")]
    if header != list(names):
        raise MeasureError(f"{path.name} begins with '{lines[0]}' where it must name {','.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} holds something that is not a number: '{line}'") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path.name} line {number} does not hold {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    return {name: np.array(column) for name, column in zip(names, zip(*rows))}


def read_touchstone(path):
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {shown(path.parent)}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path.name} can't be read as Touchstone: {error}") from None
    if network.nports != 2:
        raise MeasureError(f"{path.name} has {network.nports} ports where it must have 2")
    if not np.allclose(network.z0, 50):
        raise MeasureError(f"{path.name} is not referred to 50 ohm")
    if not np.isfinite(network.s).all():
        raise MeasureError(f"{path.name} holds values that are not finite")
    require_cover(network.f, 0.5e9, 20e9, path.name)
    return network.f, network.s


# Figures

def start(rows=1, height=3.6):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def mark_band(axes, l1=True):
    for axis in axes:
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
        if l1:
            axis.axvline(L1_HZ / 1e9, color="0.5", linestyle=":", linewidth=1)
        axis.grid(True, linewidth=0.4, color="0.8")


def limit_line(axis, value, low=BAND[0], high=BAND[1], scale=1e9, style="--"):
    axis.hlines(value, low / scale, high / scale, colors="0.3", linestyles=style, linewidth=1)


def finish(figure, path, title, source, run):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, f"{source}, signoff sim run in {run}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    description = f"Generated by {PLOT_COMMAND} {run}. {source}."
    figure.savefig(path, dpi=DPI, metadata={"Description": description, "Software": PLOT_COMMAND}, pil_kwargs={"optimize": True})
    plt.close(figure)
    note(f"wrote {shown(path)} ({Path(path).stat().st_size // 1024} kB), {source}")
    return Path(path)


def limits_of(config):
    return {row["name"]: row for row in config.rows}


def plot_sparameters(run, corners, path, limits):
    runs = corner_runs(run, "sp", corners)
    source = run_netlist(runs)
    figure, (axis,) = start(height=3.8)
    mark_band([axis])
    for colour, (corner, folder) in zip(COLOURS, runs.items()):
        table = read_sparameters(folder, "sp.dat")
        frequency = table["frequency"]
        axis.plot(frequency / 1e9, db20(table["s21"], frequency, "S21"), color=colour, linewidth=1.2, label=f"S21 {corner}")
        s11_db = db20(table["s11"], frequency, "S11")
        axis.plot(frequency / 1e9, s11_db, color=colour, linewidth=1, linestyle="--", label=f"S11 {corner}")
    limit_line(axis, limits["s21"]["min"])
    limit_line(axis, limits["s11"]["max"])
    axis.text(L1_HZ / 1e9, 0.02, " L1", transform=axis.get_xaxis_transform(), fontsize=7, color="0.4")
    axis.set_xlim(0.5, 20)
    axis.set_ylim(-45, 20)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    return finish(figure, path, "S21 (solid) and S11 (dashed) into the mixer input", source, shown(run))


def plot_gain_step(run, corners, path, limits):
    runs = corner_runs(run, "lg", corners)
    source = run_netlist(runs)
    figure, axes = start(rows=2, height=5.6)
    mark_band(axes, l1=False)
    for colour, (corner, folder) in zip(COLOURS, runs.items()):
        for name, style, label in (("sp_hg.dat", "-", "high gain"), ("sp_lg.dat", "--", "low gain"), ("sp_sleep.dat", ":", "asleep")):
            table = read_table(Path(folder) / name, "frequency", complex=("s11", "s21"))
            frequency = table["frequency"]
            require_cover(frequency, BAND[0], BAND[1], name)
            axes[0].plot(frequency / 1e9, db20(table["s21"], frequency, "S21"), color=colour, linewidth=1.1, linestyle=style,
                         label=f"{label} {corner}" if colour == COLOURS[0] or style == "-" else None)
            if name == "sp_lg.dat":
                axes[1].plot(frequency / 1e9, db20(table["s11"], frequency, "S11"), color=colour, linewidth=1.1, label=corner)
    limit_line(axes[0], limits["off_s21"]["max"])
    limit_line(axes[1], limits["lg_s11"]["max"])
    axes[0].set_ylabel("S21 (dB)")
    axes[0].set_ylim(-35, 20)
    axes[0].legend(fontsize=6, ncol=2, loc="lower right")
    axes[1].set_ylabel("S11 in low gain (dB)")
    axes[1].set_ylim(-30, 0)
    axes[1].set_xlabel("Frequency (GHz)")
    axes[1].legend(fontsize=7, loc="lower right")
    axes[1].set_xlim(2, 11)
    return finish(figure, path, "S21 in high gain (solid), low gain (dashed) and asleep (dotted)", source, shown(run))


def plot_noise(run, corners, path, limits):
    runs = corner_runs(run, "noise", corners)
    source = run_netlist(runs)
    figure, (axis,) = start()
    mark_band([axis], l1=False)
    for colour, (corner, folder) in zip(COLOURS, runs.items()):
        frequency, nf_db = read_noise_figure(folder)
        shown_band = (frequency >= 1.5e9 * (1 - 1e-9)) & (frequency <= 10e9 * (1 + 1e-9))
        axis.plot(frequency[shown_band] / 1e9, nf_db[shown_band], color=colour, linewidth=1.2, label=corner)
    limit_line(axis, limits["nf"]["max"])
    limit_line(axis, limits["nf_stretch"]["max"], style=":")
    axis.set_xlim(1.5, 10)
    axis.set_ylim(0, 10)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=7, loc="upper right")
    return finish(figure, path, "Noise figure from .noise", source, shown(run))


def plot_stability(run, corners, path, limits):
    runs = corner_runs(run, "stab", corners)
    source = run_netlist(runs)
    figure, (axis,) = start()
    mark_band([axis], l1=False)
    for colour, (corner, folder) in zip(COLOURS, runs.items()):
        table = read_sparameters(folder, "stab.dat")
        k, _ = rollett(*(table[name] for name in ("s11", "s21", "s12", "s22")))
        axis.plot(table["frequency"] / 1e9, k, color=colour, linewidth=1.2, label=corner)
    limit_line(axis, limits["k"]["min"], 0.5e9, 20e9)
    axis.set_yscale("log")
    axis.set_yticks([1, 2, 5, 10, 20])
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlim(0.5, 20)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(fontsize=7, loc="upper right")
    return finish(figure, path, "Stability factor of the amplifier alone, 50 ohm at RFOUT", source, shown(run))


def plot_supply(run, corners, path, limits):
    runs = corner_runs(run, "psrr", corners)
    source = run_netlist(runs)
    figure, (axis,) = start()
    axis.grid(True, which="both", linewidth=0.4, color="0.85")
    for colour, (corner, folder) in zip(COLOURS, runs.items()):
        table = read_table(folder / "psrr.dat", "frequency", complex=("vgate", "vsupply"))
        frequency = table["frequency"]
        require_cover(frequency, 1e6, 100e6, "psrr.dat")
        inside = (frequency >= 1e6 * (1 - 1e-9)) & (frequency <= 100e6 * (1 + 1e-9))
        rejection = rejection_db(table["vsupply"][inside], table["vgate"][inside], frequency[inside])
        axis.semilogx(frequency[inside] / 1e6, rejection, color=colour, linewidth=1.2, label=corner)
    limit_line(axis, limits["psrr"]["min"], 1e6, 100e6, scale=1e6)
    axis.set_xlim(1, 100)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Rejection (dB)")
    axis.legend(fontsize=7, loc="lower right")
    return finish(figure, path, "Supply to M1 gate rejection", source, shown(run))


def plot_model(run, corners, path, limits):
    runs = corner_runs(run, "model", corners)
    source = f"model against the transistors ({run_netlist(runs)})"
    noise_runs = corner_runs(run, "noise", corners)
    figure, axes = start(rows=3, height=7.2)
    mark_band(axes, l1=False)
    for colour, corner in zip(COLOURS, corners):
        folder = runs[corner]
        model = read_columns(folder / "model.csv", ("frequency_hz", "s21_db", "s11_db", "nf_db", "k"))
        frequency, transistors = read_touchstone(folder / "transistors.s2p")
        gigahertz = frequency / 1e9
        axes[0].plot(gigahertz, db20(transistors[:, 1, 0], frequency, "S21"), color=colour, linewidth=1.2, label=corner)
        axes[1].plot(gigahertz, db20(transistors[:, 0, 0], frequency, "S11"), color=colour, linewidth=1.2)
        noise_frequency, nf_db = read_noise_figure(noise_runs[corner])
        axes[2].plot(noise_frequency / 1e9, nf_db, color=colour, linewidth=1.2)
        model_ghz = model["frequency_hz"] / 1e9
        axes[0].plot(model_ghz, model["s21_db"], color=colour, linewidth=1, linestyle="--")
        axes[1].plot(model_ghz, model["s11_db"], color=colour, linewidth=1, linestyle="--")
        axes[2].plot(model_ghz, model["nf_db"], color=colour, linewidth=1, linestyle="--")
    limit_line(axes[0], limits["s21"]["min"])
    limit_line(axes[1], limits["s11"]["max"])
    limit_line(axes[2], limits["nf"]["max"])
    axes[0].axvline(6, color="0.5", linestyle=":", linewidth=1)
    axes[0].set_ylim(-10, 20)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(0, 10)
    for axis, label in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_ylabel(label)
    axes[-1].set_xlim(0.5, 20)
    axes[-1].set_xlabel("Frequency (GHz)")
    axes[1].legend(*axes[0].get_legend_handles_labels(), fontsize=7, ncol=2, loc="lower right")
    return finish(figure, path, "Model (dashed) against the transistors (solid)", source, shown(run))


def centred(time, *signals):
    # The pulse repeats over the transform's window, so the samples past its middle lie before zero.
    period = time[-1] + (time[1] - time[0])
    shifted = np.where(time >= period / 2, time - period, time)
    order = np.argsort(shifted)
    return (shifted[order], *(signal[order] for signal in signals))


def plot_pulse(run, corners, path, limits):
    runs = corner_runs(run, "model", corners)
    source = f"model ({run_netlist(runs)} blocks)"
    figure, axes = start(rows=2, height=5.0)
    for axis in axes:
        axis.grid(True, linewidth=0.4, color="0.8")
    for colour, corner in zip(COLOURS, corners):
        table = read_columns(runs[corner] / "pulse.csv", ("time_s", "input", "output"))
        time, source_wave, output = centred(table["time_s"], table["input"], table["output"])
        peak = np.abs(source_wave).max()
        if not peak > 0:
            raise MeasureError(f"pulse.csv at {corner} holds no input pulse")
        if corner == corners[0]:
            axes[0].plot(time * 1e9, source_wave / peak, color="0.3", linewidth=1)
        axes[1].plot(time * 1e9, output / peak, color=colour, linewidth=1, label=corner)
    axes[0].set_ylabel("Input")
    axes[1].set_ylabel("Output")
    axes[-1].set_xlim(-0.5, 2.5)
    axes[-1].set_xlabel("Time (ns), relative to the input pulse's peak of 1")
    axes[1].legend(fontsize=7, ncol=4, loc="lower right")
    return finish(figure, path, "3 to 11 GHz pulse through the modelled S21", source, shown(run))


# Model against the transistors

def largest_gap(frequency, first, second, other_frequency, low, high):
    """The largest |first - second| from low to high, with second taken on the first's grid."""
    if len(other_frequency) != len(frequency) or not np.allclose(other_frequency, frequency, rtol=1e-9):
        raise MeasureError("the model and the transistors are not on one frequency grid")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise MeasureError(f"no point lies from {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(np.abs(np.asarray(first)[inside] - np.asarray(second)[inside]).max())


def agreement(run, corners):
    """Per corner, the model's largest gaps to the transistors' curves and its group delay."""
    from model.pulse import group_delay

    runs = corner_runs(run, "model", corners)
    noise_runs = corner_runs(run, "noise", corners)
    stab_runs = corner_runs(run, "stab", corners)
    rows = []
    for corner in corners:
        model = read_columns(runs[corner] / "model.csv", ("frequency_hz", "s21_db", "s11_db", "nf_db", "k"))
        frequency, transistors = read_touchstone(runs[corner] / "transistors.s2p")
        model_frequency = model["frequency_hz"]
        noise_frequency, nf_db = read_noise_figure(noise_runs[corner])
        stab = read_sparameters(stab_runs[corner], "stab.dat")
        k, _ = rollett(*(stab[name] for name in SPARAMETERS))
        _, model_s = read_touchstone(runs[corner] / "model.s2p")
        delay = group_delay(frequency, model_s[:, 1, 0]) * 1e12
        at = lambda hertz: float(delay[np.argmin(np.abs(frequency - hertz))])
        s21_db = db20(transistors[:, 1, 0], frequency, "S21")
        rows.append({
            "corner": corner,
            "s21_band_db": largest_gap(model_frequency, model["s21_db"], s21_db, frequency, *BAND),
            "s21_db": largest_gap(model_frequency, model["s21_db"], s21_db, frequency, 0.5e9, 20e9),
            "s11_db": largest_gap(model_frequency, model["s11_db"], db20(transistors[:, 0, 0], frequency, "S11"), frequency, 0.5e9, 20e9),
            "nf_db": largest_gap(model_frequency, model["nf_db"], nf_db, noise_frequency, BAND[0], BAND[1]),
            "k_model": float(model["k"].min()),
            "k_transistors": float(k.min()),
            "delay_low_ps": at(BAND[0]),
            "delay_high_ps": at(BAND[1]),
        })
    return rows, run_netlist(runs)


def write_agreement(run, path=AGREEMENT, config=None):
    config = config or read_config()
    rows, netlist = agreement(run, config.corners)
    lines = [
        f".. Generated by {PLOT_COMMAND} {shown(run)} from the runs of {SIM_COMMAND}. Do not edit.",
        "",
        f".. list-table:: Model against the transistors ({netlist}), largest gap over each range",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - S21, 3.5 to 8 GHz",
        "     - S21, 0.5 to 20 GHz",
        "     - S11, 0.5 to 20 GHz",
        "     - NF, 3.5 to 8 GHz",
        "     - Least K, model and transistors",
        "     - Model group delay at 3.5 and 8 GHz",
    ]
    for row in rows:
        lines += [
            f"   * - {row['corner']}",
            f"     - {row['s21_band_db']:.2f} dB",
            f"     - {row['s21_db']:.2f} dB",
            f"     - {row['s11_db']:.2f} dB",
            f"     - {row['nf_db']:.3f} dB",
            f"     - {row['k_model']:.3f} and {row['k_transistors']:.3f}",
            f"     - {row['delay_low_ps']:.0f} and {row['delay_high_ps']:.0f} ps",
        ]
    Path(path).write_text("\n".join(lines) + "\n")
    note(f"wrote {shown(path)}: the model against the transistors at {len(rows)} corners")
    return rows


TRANSISTOR_PLOTS = {
    "datasheet_sp.png": plot_sparameters,
    "datasheet_nf.png": plot_noise,
    "datasheet_stability.png": plot_stability,
    "datasheet_psrr.png": plot_supply,
    "datasheet_lg.png": plot_gain_step,
}
MODEL_PLOTS = {"datasheet_model.png": plot_model, "datasheet_pulse.png": plot_pulse}


def write_plots(run, doc=DOC, config=None, model=True):
    config = config or read_config()
    limits = limits_of(config)
    written = []
    for name, plot in TRANSISTOR_PLOTS.items():
        written.append(plot(run, config.corners, Path(doc) / name, limits))
    if not model:
        return written
    for name, plot in MODEL_PLOTS.items():
        try:
            written.append(plot(run, config.corners, Path(doc) / name, limits))
        except MeasureError as error:
            raise MeasureError(f"{name} was not made: {error}") from None
    write_agreement(run, Path(doc) / AGREEMENT.name, config=config)
    return written


# Characteristics table

@dataclass
class Value:
    corner: str
    sample: int
    number: float
    netlist: str


@dataclass
class Line:
    parameter: str
    limit: str
    minimum: str
    typical: str
    maximum: str
    unit: str
    source: str
    notes: list = field(default_factory=list)


NETLISTS = ("configured", "layout", "schematic")
WHERE = re.compile(r"(?P<corner>\w+)(?: sample (?P<sample>\d+))?")


def read_values(path, config):
    """The lines of signoff's values.csv, checked against the configuration, keyed by row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing in {shown(path.parent)}: run signoff run signoff/lna.toml first")
    rows = limits_of(config)
    values = {}
    for number, name, where, value, unit, netlist in read_values_lines(path):
        if name not in rows:
            raise MeasureError(f"{path.name} line {number} names the row '{name}', which the configuration lacks")
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in config.corners:
            raise MeasureError(f"{path.name} line {number} is at '{where}', which is no corner of the configuration")
        wanted = rows[name].get("unit", "")
        if unit != wanted:
            raise MeasureError(f"{path.name} line {number} gives {name} in '{unit}' where the row's unit is '{wanted}'")
        if netlist not in NETLISTS:
            raise MeasureError(f"{path.name} line {number} names the netlist '{netlist}'")
        sample = int(match["sample"]) if match["sample"] else 0
        values.setdefault(name, []).append(Value(match["corner"], sample, value, netlist))
    return values


def check_coverage(row, found, config):
    """Every corner or sample that the row asks for is there, each exactly once."""
    places = [(value.corner, value.sample) for value in found]
    if len(set(places)) != len(places):
        corner, sample = min(place for place in places if places.count(place) > 1)
        where = f"{corner} sample {sample}" if sample else corner
        raise MeasureError(f"values.csv holds {row['name']} more than once at {where}")
    if row.get("samples"):
        wanted = {("typ", sample) for sample in range(1, row["samples"] + 1)}
    else:
        wanted = {(corner, 0) for corner in row.get("corners", config.corners)}
    missing, extra = sorted(wanted - set(places)), sorted(set(places) - wanted)
    if missing or extra:
        corner, sample = (missing or extra)[0]
        where = f"{corner} sample {sample}" if sample else corner
        raise MeasureError(f"values.csv {'lacks' if missing else 'holds an unexpected'} {row['name']} at {where}")


def number_text(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 0.1 or value == 0:
        return f"{value:.2f}"
    return f"{value:.3g}"


# testbenches that simulate no transistors of the amplifier, and what they do simulate
LOGIC_SOURCES = {"logic": "RTL in Icarus", "logic_reset": "RTL in Icarus", "flow": "routed logic in OpenSTA"}


def source_text(row, found, layout):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    kinds = []
    for value in found:
        if value.netlist == "schematic":
            kind = "schematic"
        elif value.netlist == "layout" or layout:
            kind = "extracted core"
        else:
            kind = "schematic"
        if kind not in kinds:
            kinds.append(kind)
    return ", ".join(kinds)


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"report.json is missing in {shown(folder)}, so it is not the folder of a whole signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"report.json in {shown(folder)} is not JSON: {error}") from None
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise MeasureError(f"the run in {shown(folder)} ended {verdict}, not a whole run's PASS, OPEN or FAIL")
    reasons = {}
    spec = report.get("checks", {}).get("spec", {})
    for item in spec.get("items", []):
        reasons.setdefault(item.get("name"), item.get("text", ""))
    for text in spec.get("notes", []):
        match = re.fullmatch(r"stretch row (\w+), [^:]*: (.*)", text)
        if match:
            reasons.setdefault(match[1], match[2])
    return verdict, reasons


def read_pending(path=PENDING):
    reasons = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            match = re.fullmatch(r"lna:spec:(\w+)\s+(.*)", line.strip())
            if match:
                reasons[match[1]] = match[2]
    return reasons


def characteristics(config, values, reasons=None, pending=None):
    reasons, pending = reasons or {}, pending or {}
    lines = []
    for row in config.rows:
        parameter = row.get("about", row["name"])
        if row.get("stretch"):
            parameter += " (stretch)"
        elif row.get("project"):
            parameter += " (project row)"
        line = Line(parameter, limit_text(row, with_unit=False), "", "", "", row.get("unit", ""), "")
        found = values.get(row["name"], [])

        # mark a row with no figure
        if not found:
            reason = pending.get(row["name"]) or reasons.get(row["name"]) or "no reason was recorded"
            line.minimum = line.typical = line.maximum = "not measured"
            line.source = "none"
            line.notes.append(f"{row.get('about', row['name'])}: {reason.rstrip('.')}.")
            lines.append(line)
            continue
        check_coverage(row, found, config)
        numbers = [value.number for value in found]
        line.source = source_text(row, found, config.layout)
        line.minimum, line.maximum = number_text(min(numbers)), number_text(max(numbers))

        # take typ, and mark the rows held at fewer places
        if row.get("samples"):
            line.typical = f"{len(found)} samples"
            line.source += ", mismatch at typ"
        else:
            typical = [value.number for value in found if value.corner == "typ"]
            line.typical = number_text(typical[0]) if typical else "not at typ"
            if set(row.get("corners", config.corners)) == {"typ"}:
                line.minimum = line.maximum = "typ only"
            elif not typical:
                line.source += f", {', '.join(row['corners'])} only"
        lines.append(line)
    return lines


def escaped(text):
    # Bars, stars, backquotes and underscores are markup in reStructuredText.
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def render_table(lines, config, run, verdict):
    notes = [text for line in lines for text in line.notes]
    heading = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source"]
    output = [
        f".. Generated by {TABLE_COMMAND} from {run}/spec/values.csv. Do not edit.",
        "",
        f"The figures come from the whole ``signoff run signoff/lna.toml`` in {run}, which ended SIGNOFF {verdict}.",
        f"Min and Max are taken over the corners ({', '.join(config.corners)}), and Typ is the typical corner (typ).",
        "A mismatch row gives the least and the greatest of its samples at typ.",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 40 14 10 10 10 6 16",
        "",
    ]
    body = [[line.parameter, line.limit, line.minimum, line.typical, line.maximum, line.unit or "-", line.source] for line in lines]
    for cells in [heading] + body:
        output.append(f"   * - {escaped(cells[0])}")
        output += [f"     - {escaped(cell)}" for cell in cells[1:]]
    if notes:
        output += ["", "Rows not measured in that run:", ""]
        output += [f"- {escaped(text)}" for text in notes]
    return "\n".join(output) + "\n"


def write_table(folder, path=TABLE, config=None, pending_path=PENDING):
    config = config or read_config()
    folder = Path(folder)
    verdict, reasons = read_report(folder)
    values = read_values(folder / "spec" / "values.csv", config)
    lines = characteristics(config, values, reasons, read_pending(pending_path))
    Path(path).write_text(render_table(lines, config, shown(folder), verdict))
    unmeasured = sum(line.minimum == "not measured" for line in lines)
    note(f"wrote {shown(path)}: {len(lines)} rows, {unmeasured} not measured, from a run that ended SIGNOFF {verdict}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog=PLOT_COMMAND)
    parser.add_argument("run", nargs="?", help="folder of the datasheet's signoff sim (build/datasheet)")
    parser.add_argument("--without-model", action="store_true", help="write the transistor plots alone")
    parser.add_argument("--table", metavar="FOLDER", help="folder of a whole signoff run (build/signoff/lna)")
    parser.add_argument("--doc", default=str(DOC), help="folder for the plots and the table (default doc)")
    options = parser.parse_args(arguments)
    if not options.run and not options.table:
        parser.error("name a run folder, --table FOLDER, or both")
    try:
        config = read_config()
        if options.table:
            write_table(options.table, Path(options.doc) / TABLE.name, config=config)
        if options.run:
            write_plots(options.run, options.doc, config=config, model=not options.without_model)
            if options.without_model:
                note(f"the model plots ({', '.join(MODEL_PLOTS)}) were not made, as --without-model asked; "
                     f"any copies in {shown(options.doc)} are from an earlier run")
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
