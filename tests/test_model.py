# Model network, blocks and figures

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure.data import MeasureError, write_table  # noqa: E402
from model import blocks  # noqa: E402
from model.__main__ import figures  # noqa: E402
from model.amplifier import Block, build, kit_parts, read_design  # noqa: E402
from model.blocks import (  # noqa: E402
    QUADRATURE_HZ,
    Setting,
    SimulationError,
    block_deck,
    correlation,
    read_block,
    whole_deck,
)
from model.network import Network, NetworkError  # noqa: E402
from model.parts import Stamp, resistor_part, transformer_part  # noqa: E402
from model.pulse import PulseError, delay_variation_ps, ringing_db  # noqa: E402
from model.spice import NetlistError  # noqa: E402

FREQUENCY = np.linspace(0.5e9, 20e9, 781)
ROOM = 16.85


def transconductor(name, nodes, gm, count):
    # current gm * v(in) drawn from out to ground
    admittance = np.zeros((count, 2, 2), complex)
    admittance[:, 1, 0] = gm
    return Stamp(name, nodes, admittance, np.zeros((count, 2, 2), complex))


# known answers

def test_transconductor_into_resistor_gives_minus_two_gm_r():
    frequency = FREQUENCY[:5]
    network = Network(frequency)
    network.add(transconductor("gm", ["in", "out"], 0.02, len(frequency)))
    network.add(resistor_part("load", ["out", "0"], 50.0, ROOM, frequency))
    s = network.sparameters([("in", "0"), ("out", "0")])
    print(f"S21 {s[0, 1, 0]:.6f} against -1")
    # load 50 ohm in parallel with the 50 ohm port: S21 = -2 gm (R || z0) = -1
    assert np.allclose(s[:, 1, 0], -1.0, atol=1e-9)
    assert np.allclose(s[:, 0, 0], 1.0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], 0.0, atol=1e-9)


def test_lossless_transformer_couples_with_the_dot_sign():
    frequency = FREQUENCY[::100]
    lp, ls, k = 0.5e-9, 2e-9, 0.6
    network = Network(frequency)
    network.add(transformer_part("t", ["p", "0", "s", "0", "0"], frequency, ROOM, lp, ls, k, 1e9, 6e9, 0.0, 0.0, 0.0, 0.0))
    impedance, _ = network.impedance((), 50.0)
    primary, secondary = network.node("p"), network.node("s")
    ratio = impedance[:, secondary, primary] / impedance[:, primary, primary]
    expected = k * np.sqrt(ls / lp)
    print(f"open secondary over primary {ratio[0].real:.6f} against {expected:.6f}")
    # the 1 aF floor capacitors leave a few parts in 1e5 at 20 GHz
    assert np.allclose(ratio, expected, rtol=1e-4)


def test_reversed_winding_flips_the_sign():
    frequency = FREQUENCY[::100]
    network = Network(frequency)
    network.add(transformer_part("t", ["p", "0", "0", "s", "0"], frequency, ROOM, 0.5e-9, 2e-9, 0.6, 1e9, 6e9, 0.0, 0.0, 0.0, 0.0))
    impedance, _ = network.impedance((), 50.0)
    ratio = impedance[:, network.node("s"), network.node("p")] / impedance[:, network.node("p"), network.node("p")]
    assert np.allclose(ratio, -1.2, rtol=1e-4)


def test_series_resistor_equal_to_the_source_has_noise_factor_two():
    frequency = FREQUENCY[:3]
    network = Network(frequency)
    network.add(resistor_part("series", ["a", "b"], 50.0, ROOM, frequency))
    factor = network.noise_factor(("a", "0"), ("b", "0"))
    print(f"noise factor {factor[0]:.6f} against 2")
    assert np.allclose(factor, 2.0, rtol=1e-9)


def test_floating_node_is_refused():
    frequency = FREQUENCY[:3]
    network = Network(frequency)
    network.add(resistor_part("held", ["a", "0"], 50.0, ROOM, frequency))
    network.add(resistor_part("alone", ["b", "c"], 50.0, ROOM, frequency))
    with pytest.raises(NetworkError, match="floats"):
        network.sparameters([("a", "0")])


# noise correlation from the noise runs

def test_correlation_recovers_a_known_matrix():
    frequency = np.array([1e9, 6e9, 15e9])

    # port currents made of three independent unit sources
    first = np.array([1.0 + 0.5j, -0.3j, 0.2])
    second = np.array([0.4 - 0.2j, 1.0, -0.7 + 0.1j])
    omega = 2 * np.pi * frequency
    capacitance = 1 / (2 * np.pi * QUADRATURE_HZ)
    spectra = {"n_a": [], "n_b": [], "sum_a_b": [], "quad_a_b": []}
    for step in omega:
        quadrature = second / (1j * step * capacitance)
        spectra["n_a"].append(np.sum(np.abs(first) ** 2))
        spectra["n_b"].append(np.sum(np.abs(second) ** 2))
        spectra["sum_a_b"].append(np.sum(np.abs(first + second) ** 2))
        spectra["quad_a_b"].append(np.sum(np.abs(first + quadrature) ** 2))
    spectra = {name: np.array(values) for name, values in spectra.items()}
    matrix = correlation(spectra, ("a", "b"), frequency)
    expected = np.sum(first * np.conj(second))
    print(f"cross spectrum {matrix[0, 0, 1]:.6f} against {expected:.6f}")
    assert np.allclose(matrix[:, 0, 1], expected, rtol=1e-9)
    assert np.allclose(matrix[:, 1, 0], np.conj(expected), rtol=1e-9)


# block files

def write_block(folder, ports, frequency=FREQUENCY):
    for driven in ports:
        columns = {"frequency": frequency}
        for port in ports:
            columns[f"y_{port}_{driven}"] = (0.01 + 0.001j) * (port == driven) * np.ones(len(frequency))
        write_table(folder / f"core_ac_{driven}.dat", "frequency", columns)
    names = [f"n_{port}" for port in ports] + [f"{kind}_{ports[0]}_{ports[1]}" for kind in ("sum", "quad")]
    for name in names:
        write_table(folder / f"noise_{name}.dat", "frequency", {"frequency": frequency, name: 1e-11 * np.ones(len(frequency))})
    return names


def setting(folder):
    return Setting(REPO, folder, folder / "header.spice", folder / "cells.spice", "typ", 27.0, 1.2)


def test_block_files_are_read(tmp_path):
    names = write_block(tmp_path, ("a", "b"))
    frequency, admittance, noise = read_block(setting(tmp_path), "core", ("a", "b"), names)
    assert admittance.shape == (781, 2, 2)
    assert np.allclose(admittance[:, 0, 0], 0.01 + 0.001j)
    assert np.allclose(noise[:, 0, 0], 1e-22)


def test_missing_noise_run_fails(tmp_path):
    names = write_block(tmp_path, ("a", "b"))
    (tmp_path / "noise_sum_a_b.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        read_block(setting(tmp_path), "core", ("a", "b"), names)


def test_garbled_admittance_fails(tmp_path):
    names = write_block(tmp_path, ("a", "b"))
    path = tmp_path / "core_ac_b.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_block(setting(tmp_path), "core", ("a", "b"), names)


def test_noise_on_another_grid_fails(tmp_path):
    names = write_block(tmp_path, ("a", "b"))
    write_table(tmp_path / "noise_n_b.dat", "frequency", {"frequency": FREQUENCY * 1.01, "n_b": np.ones(781)})
    with pytest.raises(SimulationError, match="another grid"):
        read_block(setting(tmp_path), "core", ("a", "b"), names)


def test_failing_ngspice_run_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(SimulationError):
        blocks.run(setting(tmp_path), "broken", "broken deck\nR1 a 0\n.op\n.end\n")


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        blocks.setting_from_environment(REPO)


# the design files

def stand_in_blocks(count):
    # a core that draws 60 mS from G into X and passes X to D, and a 20 mS mixer input
    core = np.zeros((count, 5, 5), complex)
    core[:, 0, 0] = 1e-3j
    core[:, 2, 0] = 0.06
    core[:, 2, 2] = 0.06
    core[:, 3, 2] = -0.06
    core[:, 1, 1] = 0.06j
    core[:, 4, 4] = 1e-3
    mixer = np.zeros((count, 2, 2), complex)
    mixer[:, 0, 0] = 0.02
    mixer[:, 1, 0] = -0.02
    mixer[:, 1, 1] = 1e-5
    return (
        Block(blocks.CORE_PORTS, core, np.zeros_like(core)),
        Block(blocks.MIXER_PORTS, mixer, np.zeros_like(mixer)),
    )


# the kit's sheet resistances at typ, in ohm a square
SHEET = {"rppd": 260.0, "rsil": 7.0}


def kit_values(design):
    return {
        name: ({"resistance": 0.055, "capacitance": 1.5e-15 * params["w"] * params["l"] * 1e12} if kind == "cap_cmim"
               else {"resistance": SHEET[kind] * params["l"] / params["w"], "end_capacitance": 1e-15})
        for name, kind, params in kit_parts(design)
    }


def model_s21(root, frequency):
    design = read_design(root, "bench/sp.sp")
    core, mixer = stand_in_blocks(len(frequency))
    network, ports = build(design, frequency, 27.0, kit_values(design), core, mixer)
    return network.sparameters(ports)[:, 1, 0]


def test_design_files_give_every_part_equations():
    design = read_design(REPO, "bench/sp.sp")
    parts = kit_parts(design)
    print(f"kit parts: {', '.join(name for name, _, _ in parts)}")
    assert {kind for _, kind, _ in parts} == {"cap_cmim", "rppd", "rsil"}
    s21 = model_s21(REPO, FREQUENCY[::40])
    assert np.isfinite(s21).all()


def test_a_changed_value_moves_the_model(tmp_path):
    for name in ("ip", "bench"):
        shutil.copytree(REPO / name, tmp_path / name)
    frequency = FREQUENCY[::40]
    before = model_s21(tmp_path, frequency)
    path = tmp_path / "ip" / "lna.sp"
    text = path.read_text()
    assert "l=6.043n" in text
    path.write_text(text.replace("l=6.043n", "l=6.95n"))
    after = model_s21(tmp_path, frequency)
    change = np.max(np.abs(20 * np.log10(np.abs(after / before))))
    print(f"largest change of S21 with Lload 15% up: {change:.3f} dB")
    assert change > 0.5


HEADER = """* a crossing
.temp 85
.param vdd=1.08
.param scale_l=0.9
.param scale_k=1.1
.param scale_q=0.9
"""


def test_a_crossing_header_moves_the_lumped_parts(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    design = read_design(REPO, "bench/sp.sp", header)
    assert design.scales == {"scale_l": 0.9, "scale_k": 1.1, "scale_q": 0.9}
    assert read_design(REPO, "bench/sp.sp").scales == {"scale_l": 1.0, "scale_k": 1.0, "scale_q": 1.0}


def test_decks_repeat_the_crossing_params_after_the_design_files(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* lna_core, extracted by Magic\n.subckt lna_core g bias\n.ends\n")
    text = whole_deck(setting(tmp_path), ("lna_core",))
    lines = text.splitlines()
    last_include = max(number for number, line in enumerate(lines) if line.startswith(".include"))
    assert lines[last_include + 1:last_include + 5] == [".param vdd=1.08", ".param scale_l=0.9", ".param scale_k=1.1", ".param scale_q=0.9"]
    assert "ip/lna_core.sp" not in text
    assert "ip/lna_step.sp" not in text
    deck, _ = block_deck(setting(tmp_path), "title", "Xmixer in drain 0 mixer_input", [], ("in", "drain"), "mixer", ("ip/inductor.sp",))
    lines = deck.splitlines()
    assert lines.index(".param scale_l=0.9") > lines.index(f".include {REPO / 'ip/inductor.sp'}")


def test_whole_deck_takes_the_core_from_the_netlist(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt lna_core g bias\n.ends\n")
    text = whole_deck(setting(tmp_path), ("lna_core",))
    assert "ip/lna_core.sp" not in text
    assert f".include {REPO / 'ip/lna.sp'}" in text

    # a netlist without the core is not the one under test
    (tmp_path / "cells.spice").write_text(".subckt lna_step out lg vss\n.ends\n")
    with pytest.raises(blocks.SimulationError, match="holds no lna_core"):
        whole_deck(setting(tmp_path), ("lna_core",))


def test_whole_deck_refuses_a_block_that_lna_does_not_hold(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(".subckt lna_core g bias\n.ends\n.subckt lna_step out lg vss\n.ends\n")
    with pytest.raises(blocks.SimulationError, match="must include ip/lna_step.sp once"):
        whole_deck(setting(tmp_path), ("lna_core", "lna_step"))


def test_unknown_part_fails(tmp_path):
    for name in ("ip", "bench"):
        shutil.copytree(REPO / name, tmp_path / name)
    path = tmp_path / "ip" / "lna.sp"
    path.write_text(path.read_text().replace("XCB2 B2 VSS cap_cmim", "XCB2 B2 VSS cap_rfcmim"))
    design = read_design(tmp_path, "bench/sp.sp")
    core, mixer = stand_in_blocks(3)
    with pytest.raises((NetlistError, KeyError)):
        build(design, FREQUENCY[:3], 27.0, kit_values(design), core, mixer)


# figures

def figure_inputs(dip_low):
    frequency = FREQUENCY
    s21 = np.full(len(frequency), 4.0 + 0j)
    s11 = np.full(len(frequency), 0.1 + 0j)
    nf = np.full(len(frequency), 3.0)
    k = np.full(len(frequency), 3.0)
    delta = np.full(len(frequency), 0.5)

    # unequal dips at the band's two ends, swapped between the calls
    low, high = np.argmin(np.abs(frequency - 3.5e9)), np.argmin(np.abs(frequency - 8e9))
    first, second = (low, high) if dip_low else (high, low)
    s21[first], s21[second] = 3.0, 3.5
    s11[first], s11[second] = 0.5, 0.3
    nf[first], nf[second] = 4.5, 4.0
    k[first], k[second] = 1.2, 1.5
    delta[first], delta[second] = 0.9, 0.7
    model = np.zeros((len(frequency), 2, 2), complex)
    model[:, 1, 0], model[:, 0, 0] = s21, s11
    measured = model.copy()
    measured[:, 1, 0] = 3.9
    time = np.linspace(0, 40e-9, 8192, endpoint=False)
    output = np.exp(-(((time - 1e-9) / 0.1e-9) ** 2)) + 0.1 * np.exp(-(((time - 3e-9) / 0.1e-9) ** 2))
    return frequency, model, measured, nf, k, delta, time, output


@pytest.mark.parametrize("dip_low", [True, False])
def test_worst_values_are_picked_in_either_order(dip_low):
    values = dict(figures(*figure_inputs(dip_low))[0])
    print(values)
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(3.0))
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5))
    assert values["nf_max_db"] == pytest.approx(4.5)
    assert values["k_min"] == pytest.approx(1.2)
    assert values["delta_max"] == pytest.approx(0.9)
    assert values["s21_error_db"] == pytest.approx(20 * np.log10(4.0 / 3.9))


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_ringing_takes_the_largest_tail_peak(order):
    time = np.linspace(0, 40e-9, 8192, endpoint=False)
    signal = np.exp(-(((time - 1e-9) / 0.1e-9) ** 2))
    for height, centre in zip(order, (3e-9, 5e-9)):
        signal = signal + height * np.exp(-(((time - centre) / 0.1e-9) ** 2))
    assert ringing_db(time, signal) == pytest.approx(20 * np.log10(0.3), abs=0.01)


def test_ringing_needs_a_tail():
    time = np.linspace(0, 40e-9, 100, endpoint=False)
    with pytest.raises(PulseError):
        ringing_db(time, np.linspace(0, 1, 100))


def test_delay_variation_of_a_known_phase():
    # 100 ps of delay below 6 GHz and 150 ps above
    delay = np.where(FREQUENCY < 6e9, 100e-12, 150e-12)
    phase = -np.cumsum(np.r_[0, np.diff(2 * np.pi * FREQUENCY)] * delay)
    variation = delay_variation_ps(FREQUENCY, np.exp(1j * phase))
    print(f"delay variation {variation:.2f} ps against 50 ps")
    assert variation == pytest.approx(50, abs=0.5)


def test_touchstone_file_says_what_it_holds(tmp_path):
    from model.__main__ import touchstone

    frequency = np.array([1e9, 2e9])
    sparameters = np.zeros((2, 2, 2), complex)
    sparameters[:, 1, 0] = 3.0
    touchstone(tmp_path / "view.s2p", frequency, sparameters, [" first line", " second line"])
    text = (tmp_path / "view.s2p").read_text()
    assert text.startswith("! first line\n! second line\n")
    network = skrf.Network(str(tmp_path / "view.s2p"))
    assert np.allclose(network.s[:, 1, 0], 3.0)
