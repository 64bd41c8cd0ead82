# Sleep and wake command bench

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import wake_bench  # noqa: E402
from measure.data import MeasureError, write_scalars, write_table  # noqa: E402
from model.blocks import Setting, SimulationError, bench_cells  # noqa: E402


def setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib models.lib mos_tt\n.param vdd=1.2\n.param dvdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core G\n.ends\n.subckt lna_step OUT\n.ends\n")
    return Setting(root=REPO, folder=tmp_path, header=header, netlist=netlist, corner="typ", temp=27, vdd=1.2)


def test_deck_takes_the_header_and_drops_the_cells_that_the_netlist_defines(tmp_path):
    text = wake_bench.deck_text(setting(tmp_path), REPO / "bench" / "wake.sp", ("lna_core", "lna_step"))
    lines = text.splitlines()
    assert lines[0] == "SPANLO sleep and wake"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert f".include {REPO / 'ip' / 'lna.sp'}" in lines and f".include {REPO / 'ip' / 'lna_gs.sp'}" in lines
    assert not any(line.endswith(("lna_core.sp", "lna_step.sp")) for line in lines)
    assert "$ROOT" not in text and str(REPO / "rtl" / "lna_ctrl.sv") in text
    # The corner's params come again after the design files.
    assert lines[lines.index(".control") - 2:lines.index(".control")] == [".param vdd=1.2", ".param dvdd=1.2"]


def test_deck_missing_a_named_block_is_refused(tmp_path):
    # lna's S-parameter testbench holds no gain step, so it can't serve a cell key that names one
    with pytest.raises(SimulationError, match="must include ip/lna_step.sp once"):
        wake_bench.deck_text(setting(tmp_path), REPO / "bench" / "sp.sp", ("lna_core", "lna_step"))


def test_netlist_missing_a_named_block_is_refused(tmp_path):
    chosen = setting(tmp_path)
    chosen.netlist.write_text(".subckt lna_core G\n.ends\n")
    with pytest.raises(SimulationError, match="holds no lna_step"):
        wake_bench.deck_text(chosen, REPO / "bench" / "wake.sp", ("lna_core", "lna_step"))


def test_netlist_with_a_block_that_the_cell_key_leaves_out_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="defines lna_step, which the testbench's cell key does not name"):
        wake_bench.deck_text(setting(tmp_path), REPO / "bench" / "wake.sp", ("lna_core",))


@pytest.mark.parametrize("arguments, reason", [([], "name the drawn blocks"), (["lna_core", "nokit_cell"], "nokit_cell: no drawn block")])
def test_cell_key_on_the_command_line_is_checked(arguments, reason):
    with pytest.raises(SimulationError, match=reason):
        bench_cells(arguments)


def sleep_run(folder, high=None):
    time = np.linspace(0, 12 / 32e6, 400)
    columns = {"time": time, "idvdd": np.full(len(time), 0.4e-6), "iclock": 2e-6 * np.sin(2 * np.pi * 32e6 * time),
               "vdvdd": np.full(len(time), 1.2)}
    for name in ("ven", "vfast", "vlg", "vready"):
        columns[name] = np.full(len(time), 1.2 if name == high else 0.0)
    write_table(folder / "sleep.dat", "time", columns)
    write_scalars(folder / "window.dat", {"tread": 8 / 32e6})


def test_logic_sleep_adds_the_clock_pin_charge(tmp_path):
    sleep_run(tmp_path)
    # the positive half of a sine of 2 uA averages 2/pi uA
    assert wake_bench.logic_sleep(tmp_path) == pytest.approx(0.4e-6 + 2e-6 / np.pi, rel=2e-3)


@pytest.mark.parametrize("output", ["ven", "vfast", "vlg", "vready"])
def test_logic_that_is_not_asleep_fails(tmp_path, output):
    sleep_run(tmp_path, high=output)
    with pytest.raises(MeasureError, match=f"{output[1:].upper()} is high"):
        wake_bench.logic_sleep(tmp_path)
