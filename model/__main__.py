# Model bench

import sys
from pathlib import Path

import numpy as np
import skrf

from measure.data import MeasureError, read_netlist
from measure.spectrum import at_frequency, band, db20, rollett

from .amplifier import Block, build, kit_parts, read_design
from .blocks import (
    CORE_PORTS,
    MIXER_PORTS,
    SimulationError,
    bench_cells,
    note,
    setting_from_environment,
    simulate_core,
    simulate_kit_parts,
    simulate_mixer,
    simulate_whole,
    write_spiceinit,
)
from .network import NetworkError
from .pulse import PulseError, delay_variation_ps, pulse, ringing_db
from .spice import NetlistError

GAIN_BENCH = "bench/sp.sp"
STABILITY_BENCH = "bench/stab.sp"
CHECK_HZ = 6e9


def same_grid(name, frequency, reference):
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9):
        raise SimulationError(f"the {name} block is not on the whole circuit's grid")


def touchstone(path, frequency, sparameters, lines):
    """A two-port Touchstone file, whose comment lines say what it holds and what wrote it."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=sparameters, z0=50)
    network.comments = "\n".join(lines)  # skrf writes a string's lines as '!' comments
    network.write_touchstone(str(path.with_suffix("")), form="ri")


def figures(frequency, model, measured, nf_db, k, delta, time, output):
    """The printed figures, and the model's S21 and S11 in dB for model.csv."""
    s21_db = db20(model[:, 1, 0], frequency, "model S21")
    s11_db = db20(model[:, 0, 0], frequency, "model S11")
    measured_db = db20(measured[:, 1, 0], frequency, "transistors' S21")
    inside = band(frequency, 3.5e9, 8e9)
    model_6g = at_frequency(frequency, s21_db, CHECK_HZ)
    measured_6g = at_frequency(frequency, measured_db, CHECK_HZ)
    results = [
        ("s21_6g_db", model_6g),
        ("transistors_s21_6g_db", measured_6g),
        ("s21_error_db", model_6g - measured_6g),
        ("s21_min_db", float(s21_db[inside].min())),
        ("s11_max_db", float(s11_db[inside].max())),
        ("nf_max_db", float(nf_db[inside].max())),
        ("k_min", float(k.min())),
        ("delta_max", float(delta.max())),
        ("ringing_db", ringing_db(time, output)),
        ("group_delay_variation_ps", delay_variation_ps(frequency, model[:, 1, 0])),
    ]
    return results, s21_db, s11_db


def main(arguments):
    root = Path.cwd()
    cells = bench_cells(arguments)
    setting = setting_from_environment(root)
    write_spiceinit(setting.folder)
    note(f"corner {setting.corner}, {setting.temp:g} C, {setting.vdd:g} V, core from {setting.netlist.name}")

    # transistors, and the bias that the blocks take
    bias, whole = simulate_whole(setting, cells)
    frequency = whole["frequency"]
    measured = np.zeros((len(frequency), 2, 2), complex)
    for row in (1, 2):
        for column in (1, 2):
            measured[:, row - 1, column - 1] = whole[f"s{row}{column}"]
    note(
        f"in-circuit bias: G {bias['vg']:.4f} V, BIAS {bias['vbias']:.4f} V, X {bias['vx']:.4f} V, "
        f"D {bias['vd']:.4f} V, VDD {bias['vvdd']:.4f} V, RFOUT {bias['vout'] * 1e3:.2f} mV, IREF {bias['iref'] * 1e3:.4f} mA"
    )

    # blocks
    gain_design = read_design(root, GAIN_BENCH, setting.header)
    kit = simulate_kit_parts(setting, kit_parts(gain_design))
    for name, values in kit.items():
        note(f"{name}: " + ", ".join(f"{key} {number:.5g}" for key, number in values.items()))
    core_op, core_frequency, core_admittance, core_noise = simulate_core(setting, bias)
    same_grid("core", core_frequency, frequency)
    mixer_op, mixer_frequency, mixer_admittance, mixer_noise = simulate_mixer(setting, bias)
    same_grid("mixer", mixer_frequency, frequency)
    core = Block(CORE_PORTS, core_admittance, core_noise)
    mixer = Block(MIXER_PORTS, mixer_admittance, mixer_noise)
    note(f"core drain current {core_op['i_d'] * 1e3:.4f} mA, X port {core_op['i_x'] * 1e6:.2f} uA; mixer drain {mixer_op['i_drain'] * 1e3:.4f} mA")

    # gain and noise into the mixer
    network, ports = build(gain_design, frequency, setting.temp, kit, core, mixer)
    model = network.sparameters(ports)
    factor = network.noise_factor(*ports)

    # stability of the amplifier alone
    stability_design = read_design(root, STABILITY_BENCH, setting.header)
    alone, alone_ports = build(stability_design, frequency, setting.temp, kit, core, mixer)
    alone_s = alone.sparameters(alone_ports)
    k, delta = rollett(alone_s[:, 0, 0], alone_s[:, 1, 0], alone_s[:, 0, 1], alone_s[:, 1, 1])

    # figures
    nf_db = 10 * np.log10(factor)
    time, source, output = pulse(frequency, model[:, 1, 0])
    results, s21_db, s11_db = figures(frequency, model, measured, nf_db, k, delta, time, output)

    # files for the views and the datasheet
    folder = setting.folder
    where = f"at {setting.corner} ({setting.temp:g} C, {setting.vdd:g} V)"
    kind = read_netlist(setting.netlist.parent)  # extracted core or schematic, from signoff's netlist head
    ports = "port 1 on the board behind the package, port 2 at the mixer device's drain, 50 ohm"
    touchstone(folder / "model.s2p", frequency, model, [
        f" SPANLO lna, S-parameters of the Python model {where}, from blocks of the {kind}",
        f" {ports}", " generated by python3 -m model, the model testbench of signoff/lna.toml"])
    touchstone(folder / "transistors.s2p", frequency, measured, [
        f" SPANLO lna, S-parameters of the transistor circuit (sp testbench) {where}, {kind}",
        f" {ports}", " generated by python3 -m model, the model testbench of signoff/lna.toml"])
    np.savetxt(
        folder / "model.csv",
        np.column_stack([frequency, s21_db, s11_db, nf_db, k]),
        delimiter=",",
        header="frequency_hz,s21_db,s11_db,nf_db,k",
        comments="",
    )
    np.savetxt(folder / "pulse.csv", np.column_stack([time, source.real, output.real]), delimiter=",", header="time_s,input,output", comments="")

    results.append(("core_current_ma", core_op["i_d"] * 1e3))
    for name, number in results:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, MeasureError, NetlistError, NetworkError, PulseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
