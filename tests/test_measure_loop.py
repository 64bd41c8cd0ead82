# Loop return ratio by double injection

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import loop, post  # noqa: E402
from measure.data import MeasureError, read_table, write_scalars, write_table  # noqa: E402

NGSPICE_TIMEOUT_S = 30
SIDES = ("va", "vb", "ia", "ib")

# amplifier of gain 20 behind 100 ohm, into a 600/300 ohm divider, so T = 20 * 300 / 1000 = 6 at low frequency
GAIN = 20
FLAT = 6.0


def body(name, sign, poles, pole_hz):
    capacitance = 1 / (2 * math.pi * 1e3 * pole_hz)
    lines = [f".subckt {name} b a", "R1 b fb 600", "R2 fb 0 300"]
    node = "fb"
    for index in range(1, poles + 1):
        lines += [f"E{index} s{index} 0 {node} 0 1", f"RP{index} s{index} p{index} 1k", f"CP{index} p{index} 0 {capacitance:.10e}"]
        node = f"p{index}"

    # Drive the output in antiphase for negative feedback.
    polarity = f"0 {node}" if sign == "negative" else f"{node} 0"
    lines += [f"EA x 0 {polarity} {GAIN}", "RO x a 100", ".ends"]
    return "\n".join(lines)


def injections(number, name):
    return "\n".join([
        f"XV{number} b{number}v a{number}v {name}",
        f"VI{number} b{number}v a{number}v dc 0 ac 1",
        f"XI{number} b{number}i a{number}i {name}",
        f"VA{number} a{number}i j{number} 0",
        f"VB{number} j{number} b{number}i 0",
        f"II{number} 0 j{number} dc 0 ac 1",
    ])


def run_loops(folder, first, second):
    deck = ["double injection", body("loop1", *first), body("loop2", *second), injections(1, "loop1"), injections(2, "loop2")]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "ac lin 781 0.5g 20g"]
    for number in (1, 2):
        deck += [
            f"let t{number}_va = v(a{number}v)",
            f"let t{number}_vb = v(b{number}v)",
            f"let t{number}_ia = i(va{number})",
            f"let t{number}_ib = i(vb{number})",
        ]
    deck += ["wrdata loop.dat " + " ".join(f"t{number}_{side}" for number in (1, 2) for side in SIDES), ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S
    )
    assert result.returncode == 0, result.stdout + result.stderr
    write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})
    return read_table(folder / "loop.dat", "frequency", complex=post.LOOP_VECTORS)


def expected(frequency, sign, poles, pole_hz):
    flat = FLAT if sign == "negative" else -FLAT
    return flat / (1 + 1j * frequency / pole_hz) ** poles


def ratio(table, number):
    return loop.return_ratio(*(table[f"t{number}_{side}"] for side in SIDES))


def figures_of(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    if status != 0:
        assert figures == {}, "a failing bench printed figures"
    print(earlier, end="")
    print(f"{bench}: status {status}, {figures}, {captured.err.strip().splitlines()[-1]}")
    return status, {name: float(value) for name, value in figures.items()}, captured.err


def run_post(monkeypatch, capsys, folder):
    status, figures, error = figures_of(monkeypatch, capsys, folder, "loop")

    # Give the gain-switched testbench's low-gain run the same sweep, so each of its figures must
    # equal the amplifier's.
    if status == 0:
        shutil.copy(folder / "loop.dat", folder / "loop_lg.dat")
        gs_status, gs_figures, _ = figures_of(monkeypatch, capsys, folder, "loop_gs")
        assert gs_status == 0
        pairs = {"t1_gain_at_zero_phase": ("gs_t1", "lg_t1"), "t2_gain_max": ("gs_t2", "lg_t2")}
        for name, others in pairs.items():
            assert [gs_figures[other] for other in others] == [figures[name]] * 2
    return status, figures, error


# circuits

def test_three_pole_loop_and_positive_single_pole_loop(tmp_path, monkeypatch, capsys):
    first, second = ("negative", 3, 1e9), ("positive", 1, 5e9)
    table = run_loops(tmp_path, first, second)
    frequency = table["frequency"]
    error1 = np.abs(ratio(table, 1) / expected(frequency, *first) - 1).max()
    error2 = np.abs(ratio(table, 2) / expected(frequency, *second) - 1).max()
    print(f"largest error in T1 {error1:.2e}, in T2 {error2:.2e}")
    assert error1 < 0.01
    assert error2 < 0.01

    # The output resistance loads the divider, so the voltage ratio alone is 13 % high.
    voltage_only = -table["t1_va"][0] / table["t1_vb"][0]
    assert abs(voltage_only / expected(frequency[0], *first) - 1) > 0.1

    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = 6 / 8
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["t1_gain_at_zero_phase"] == pytest.approx(FLAT / 8, rel=0.01)
    assert figures["t2_gain_max"] == pytest.approx(FLAT / math.sqrt(1 + 0.1 ** 2), rel=0.01)


def test_flat_loop_changes_sign_with_feedback(tmp_path, monkeypatch, capsys):
    table = run_loops(tmp_path, ("negative", 0, 1e9), ("positive", 0, 1e9))
    negative, positive = ratio(table, 1), ratio(table, 2)
    print(f"T negative {negative[0]:.5f}, positive {positive[0]:.5f}")
    assert negative.real == pytest.approx(np.full(len(negative), FLAT), rel=0.01)
    assert positive.real == pytest.approx(np.full(len(positive), -FLAT), rel=0.01)

    # The positive loop sits on -180 degrees everywhere and the negative one never reaches it.
    assert loop.gain_at_phase_crossing(table["frequency"], positive) == pytest.approx(FLAT, rel=0.01)
    status, figures, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["t1_gain_at_zero_phase"] == 0.0
    assert "stayed degenerative from 0.5 to 20 GHz" in error


# crossings

@pytest.mark.parametrize("gains", [(0.8, 0.4), (0.4, 0.8)])
def test_greatest_gain_over_two_crossings_in_either_order(gains):
    frequency = np.linspace(0.5e9, 20e9, 781)
    phase = -180 * (frequency - 0.3e9) / (3e9 - 0.3e9)
    magnitude = np.interp(frequency, [3e9, 8.4e9], gains)
    ratio_t = magnitude * np.exp(1j * np.radians(phase))
    crossings = loop.phase_crossings(frequency, ratio_t)
    print(f"crossings {[(round(at / 1e9, 3), round(gain, 4)) for at, gain in crossings]}")

    # -180 at 3 GHz, -540 at 8.4 GHz, -900 at 13.8 GHz, -1260 at 19.2 GHz; 0 and -360 are not crossings
    assert [round(at / 1e9, 3) for at, _ in crossings] == [3.0, 8.4, 13.8, 19.2]
    assert crossings[0][1] == pytest.approx(gains[0], rel=1e-3)
    assert crossings[1][1] == pytest.approx(gains[1], rel=1e-3)
    assert loop.gain_at_phase_crossing(frequency, ratio_t) == pytest.approx(0.8, rel=1e-3)


def test_gain_is_interpolated_at_the_crossing():
    frequency = np.array([1e9, 2e9])
    ratio_t = np.array([-1.0 - 1.0j, -3.0 + 1.0j])
    # Im goes from -1 to +1, so the crossing is halfway, between |T| of 1.414 and 3.162
    [(at, gain)] = loop.phase_crossings(frequency, ratio_t)
    assert at == pytest.approx(1.5e9, rel=1e-12)
    assert gain == pytest.approx((math.sqrt(2) + math.sqrt(10)) / 2, rel=1e-12)


def test_crossing_at_zero_phase_is_ignored():
    frequency = np.array([1e9, 2e9, 3e9])
    ratio_t = np.array([2.0 - 0.5j, 2.0 + 0.5j, 1.0 + 1.0j])
    assert loop.phase_crossings(frequency, ratio_t) == []
    assert loop.gain_at_phase_crossing(frequency, ratio_t) is None


def test_return_ratio_formula_against_hand_values():
    # Tv = 3, Ti = 1, so T = (3 - 1) / (3 + 1 + 2) = 1/3
    value = loop.return_ratio(np.array([-3.0 + 0j]), np.array([1.0 + 0j]), np.array([-2.0 + 0j]), np.array([2.0 + 0j]))
    assert value[0] == pytest.approx(1 / 3, rel=1e-12)


# bad inputs

def write_loop(folder, frequency, zero=None):
    columns = {"frequency": frequency}
    for name in post.LOOP_VECTORS:
        columns[name] = np.full(len(frequency), {"va": -6.0, "vb": 1.0, "ia": -6.0, "ib": 1.0}[name[3:]] + 0j)
    if zero:
        columns[zero][3] = 0
    write_table(folder / "loop.dat", "frequency", columns)
    write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})


def test_loop_sweep_short_of_band_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, np.linspace(0.6e9, 20e9, 50))
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "does not cover" in error


def test_loop_zero_current_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, np.linspace(0.5e9, 20e9, 50), zero="t2_ib")
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "ib is zero" in error


def test_loop_missing_vector_fails(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path, np.linspace(0.5e9, 20e9, 50))
    table = read_table(tmp_path / "loop.dat", "frequency", complex=post.LOOP_VECTORS)
    del table["t1_ia"]
    write_table(tmp_path / "loop.dat", "frequency", table)
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "lacks t1_ia" in error


def test_return_ratio_refuses_cancelling_injections():
    with pytest.raises(MeasureError, match="do not combine"):
        loop.return_ratio(np.array([1.0 + 0j]), np.array([1.0 + 0j]), np.array([1.0 + 0j]), np.array([1.0 + 0j]))
