# Power-up, kick and tone figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import post, transient  # noqa: E402
from measure.data import MeasureError, write_scalars, write_table  # noqa: E402

TAU_BIAS = 2e-6
TKICK = 2e-9
FKICK = 5e9
VTONE = 0.02
FTONE = 6e9


def run_post(monkeypatch, capsys, folder, bench="tran"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = [line.split(" = ") for line in captured.out.splitlines()]
    if status != 0:
        assert figures == [], "a failing bench printed figures"
    print(earlier, end="")
    print(f"{bench}: status {status}, {figures or captured.err.strip().splitlines()[-1]}")
    return status, [(name, float(value)) for name, value in figures], captured.err


def ramp(time, rise=1e-6):
    return np.minimum(time / rise, 1.0)


def powerup(bias=None, stop=40e-6, step=10e-9):
    time = np.arange(round(stop / step) + 1) * step
    if bias is None:
        bias = lambda t: 0.6 * (1 - np.exp(-t / TAU_BIAS))  # noqa: E731
    return time, {"isupply": 5e-3 * ramp(time), "vsupply": 1.2 * ramp(time), "vbias": bias(time)}


def crossing(bias, final, low, high):
    return brentq(lambda t: abs(bias(t) - final) - 0.01 * final, low, high, xtol=1e-15)


def kick_wave(tau, stop=TKICK + 45e-9, step=1e-12, baseline=0.3, amplitude=0.05):
    time = np.arange(round(stop / step) + 1) * step
    since = time - TKICK
    ring = amplitude * np.exp(-since / tau) * np.sin(2 * np.pi * FKICK * since)
    return time, baseline + np.where(since > 0, ring, 0.0)


def tone_wave(amplitude, frequency=FTONE, stop=10.05e-9, step=1e-12, seed=7):
    rng = np.random.default_rng(seed)
    phase, harmonic = rng.uniform(0, 2 * np.pi, 2)
    time = np.arange(round(stop / step) + 1) * step
    # Start with twice the amplitude, which the last 3 ns must not see.
    level = np.where(time < 6e-9, 2 * amplitude, amplitude)
    angle = 2 * np.pi * frequency * time
    vout = 0.7 + level * np.sin(angle + phase) + 0.2 * level * np.sin(2 * angle + harmonic)
    return time, vout


def write_tran(folder, isupply_op=5e-3, rsource=50.0, rload=100.0, amplitude=0.05):
    time, columns = powerup()
    write_table(folder / "powerup.dat", "time", {"time": time, **columns})
    time, vout = kick_wave(5e-9)
    write_table(folder / "kick.dat", "time", {"time": time, "vout": vout})
    time, vout = tone_wave(amplitude)
    write_table(folder / "tone.dat", "time", {"time": time, "vout": vout})
    write_scalars(folder / "op.dat", {
        "iref": 4e-4, "iref_target": 4e-4, "isupply": isupply_op, "tkick": TKICK,
        "vtone": VTONE, "ftone": FTONE, "rsource": rsource, "rload": rload,
    })


# power-up

def test_settled_mean_is_weighted_by_time():
    # ten dense samples at 0 V and three sparse ones at 1 V, so the sample mean would be 0.23 V
    time = np.concatenate((np.linspace(0, 0.9e-9, 10), [1e-9, 1.5e-9, 2e-9]))
    values = np.concatenate((np.zeros(10), np.ones(3)))
    assert transient.mean_over(time, values, 1e-9, 2e-9) == pytest.approx(1.0, rel=1e-12)
    assert transient.mean_over(time, values, 0, 2e-9) == pytest.approx(0.525, rel=1e-12)
    assert transient.mean_over(time, values, 0.45e-9, 1.25e-9) == pytest.approx(0.3 / 0.8, rel=1e-12)


@pytest.mark.parametrize("side", ["rising", "falling"])
def test_bias_settle_time_of_exponential(side):
    sign = 1 if side == "rising" else -1

    def bias(t):
        return 0.6 * (1 - sign * np.exp(-t / TAU_BIAS))

    time, columns = powerup(bias)
    final = transient.settled(time, columns["vbias"])
    expected = crossing(bias, final, 1e-6, 20e-6)
    measured = transient.settle_time(time, columns["vbias"], final)
    print(f"{side}: settled {final:.6f} V, {measured * 1e6:.5f} us, expected {expected * 1e6:.5f} us")
    assert final == pytest.approx(0.6, rel=1e-6)
    assert expected == pytest.approx(TAU_BIAS * math.log(100), rel=1e-6)
    assert measured == pytest.approx(expected, abs=1e-10)


def test_bias_settle_time_takes_the_last_entry():
    # a 2 % bump at 15 us leaves the 1 % band after the first entry near 9.2 us
    def bias(t):
        return 0.6 * (1 - np.exp(-t / TAU_BIAS)) + 0.012 * np.exp(-(((t - 15e-6) / 0.5e-6) ** 2) / 2)

    time, columns = powerup(bias)
    final = transient.settled(time, columns["vbias"])
    expected = crossing(bias, final, 15e-6, 17e-6)
    measured = transient.settle_time(time, columns["vbias"], final)
    print(f"bump: {measured * 1e6:.5f} us, expected {expected * 1e6:.5f} us")
    assert measured == pytest.approx(expected, abs=1e-9)


def test_power_and_settle_through_post(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert [name for name, _ in figures] == ["power_mw", "bias_settle_us", "kick_decay_db", "gain_6g_db"]
    values = dict(figures)
    assert values["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert values["bias_settle_us"] == pytest.approx(TAU_BIAS * math.log(100) * 1e6, abs=1e-3)
    assert values["kick_decay_db"] == pytest.approx(-20 * 10e-9 / 5e-9 / math.log(10), abs=1e-3)
    assert values["gain_6g_db"] == pytest.approx(20 * math.log10(2 * 0.05 / VTONE) + 10 * math.log10(0.5), abs=0.01)


def test_unsettled_bias_fails(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    time, columns = powerup(lambda t: 0.6 * (1 - np.exp(-t / 20e-6)))
    write_table(tmp_path / "powerup.dat", "time", {"time": time, **columns})
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "bias not settled" in error


@pytest.mark.parametrize("isupply_op, passes", [(5.03e-3, True), (4.97e-3, True), (5.1e-3, False), (4.9e-3, False)])
def test_false_operating_point_stops_the_bench(tmp_path, monkeypatch, capsys, isupply_op, passes):
    write_tran(tmp_path, isupply_op=isupply_op)
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == (0 if passes else 1)
    if not passes:
        assert "the .op draws" in error


def test_supply_current_of_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path, isupply_op=-5e-3)
    time, columns = powerup()
    columns["isupply"] = -columns["isupply"]
    write_table(tmp_path / "powerup.dat", "time", {"time": time, **columns})
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "drawn from the supply" in error


def write_idle(folder, isupply_op=5e-3):
    time, columns = powerup()
    write_table(folder / "powerup.dat", "time", {"time": time, **columns})
    write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "isupply": isupply_op})


def test_idle_power_through_post(tmp_path, monkeypatch, capsys):
    write_idle(tmp_path)
    status, figures, _ = run_post(monkeypatch, capsys, tmp_path, "idle")
    assert status == 0
    assert [name for name, _ in figures] == ["power_mw", "isupply_ma", "bias_settle_us"]
    values = dict(figures)
    assert values["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert values["isupply_ma"] == pytest.approx(5.0, rel=1e-6)
    assert values["bias_settle_us"] == pytest.approx(TAU_BIAS * math.log(100) * 1e6, abs=1e-3)


def test_idle_agrees_with_tran(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    _, tran, _ = run_post(monkeypatch, capsys, tmp_path)
    write_scalars(tmp_path / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "isupply": 5e-3})
    _, idle, _ = run_post(monkeypatch, capsys, tmp_path, "idle")
    assert dict(idle)["power_mw"] == dict(tran)["power_mw"]


@pytest.mark.parametrize("isupply_op, passes", [(5.03e-3, True), (5.1e-3, False), (-5e-3, False)])
def test_idle_checks_the_operating_point(tmp_path, monkeypatch, capsys, isupply_op, passes):
    write_idle(tmp_path, isupply_op=isupply_op)
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "idle")
    assert status == (0 if passes else 1)
    if not passes:
        assert "the .op draws" in error


def test_idle_unsettled_or_missing_fails(tmp_path, monkeypatch, capsys):
    write_idle(tmp_path)
    time, columns = powerup(lambda t: 0.6 * (1 - np.exp(-t / 20e-6)))
    write_table(tmp_path / "powerup.dat", "time", {"time": time, **columns})
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "idle")
    assert status == 1
    assert "bias not settled" in error
    (tmp_path / "powerup.dat").unlink()
    status, _, error = run_post(monkeypatch, capsys, tmp_path, "idle")
    assert status == 1
    assert "powerup.dat is missing" in error


def test_missing_tone_file_fails_the_whole_bench(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    (tmp_path / "tone.dat").unlink()
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "tone.dat is missing" in error


def test_op_without_tone_level_fails(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    write_scalars(tmp_path / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "isupply": 5e-3, "tkick": TKICK,
                                        "ftone": FTONE, "rsource": 50.0, "rload": 100.0})
    status, _, error = run_post(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "lacks vtone" in error


# kick

@pytest.mark.parametrize("tau", [2.5e-9, 5e-9, 10e-9])
def test_kick_decay_of_damped_sine(tau):
    time, vout = kick_wave(tau)
    kick = transient.kick_response(time, vout, TKICK)
    expected = -20 * 10e-9 / tau / math.log(10)
    print(f"tau {tau * 1e9:g} ns: {kick.decay_db:.4f} dB, expected {expected:.4f} dB")
    assert kick.baseline == pytest.approx(0.3, abs=1e-12)
    assert kick.decay_db == pytest.approx(expected, abs=1e-3)


def test_kick_late_takes_a_burst_after_the_window_start():
    time, vout = kick_wave(5e-9)
    since = time - TKICK
    burst = 0.015 * np.exp(-(((since - 25.05e-9) / 1e-9) ** 2) / 2) * np.sin(2 * np.pi * FKICK * since)
    kick = transient.kick_response(time, vout + burst, TKICK)
    late = 0.015 + 0.05 * math.exp(-25.05e-9 / 5e-9)
    peak = 0.05 * math.exp(-0.05e-9 / 5e-9)
    assert kick.late == pytest.approx(late, rel=1e-4)
    assert kick.decay_db == pytest.approx(20 * math.log10(late / peak), abs=1e-3)


def test_growing_response_fails():
    time, vout = kick_wave(-20e-9)
    with pytest.raises(MeasureError, match="envelope does not decay"):
        transient.kick_response(time, vout, TKICK)


def bias_drift(time, level=1e-6, tau=4e-6):
    since = np.maximum(time - TKICK, 0)
    return level * (1 - np.exp(-since / tau)) * 1e3


def test_kick_ignores_slow_bias_drift():
    # A ring that falls below 1 uV by 10 ns, on a drift that climbs about 10 uV over 40 ns.
    time, vout = kick_wave(1e-9)
    kick = transient.kick_response(time, vout + bias_drift(time), TKICK)
    print(f"decay with drift: {kick.decay_db:.2f} dB, early {kick.early:.3g} V, tail {kick.tail:.3g} V")
    assert kick.decay_db < -60


def test_growing_response_on_drift_fails():
    time, vout = kick_wave(-20e-9, amplitude=1e-4)
    with pytest.raises(MeasureError, match="envelope does not decay"):
        transient.kick_response(time, vout + bias_drift(time), TKICK)


def test_kick_run_ending_before_40ns_fails():
    time, vout = kick_wave(5e-9, stop=TKICK + 39.9e-9)
    with pytest.raises(MeasureError, match="before"):
        transient.kick_response(time, vout, TKICK)


def test_kick_without_baseline_window_fails():
    time, vout = kick_wave(5e-9)
    with pytest.raises(MeasureError, match="baseline"):
        transient.kick_response(time, vout, 0.3e-9)


@pytest.mark.parametrize("step, passes", [(3e-12, True), (4e-12, False)])
def test_kick_time_step_limit(step, passes):
    fine = np.arange(0, TKICK + 9e-9, 1e-12)
    coarse = np.arange(TKICK + 9e-9, TKICK + 41e-9, step)
    time = np.concatenate((fine, coarse))
    since = time - TKICK
    vout = np.where(since > 0, 0.05 * np.exp(-since / 5e-9) * np.sin(2 * np.pi * FKICK * since), 0.0)
    if passes:
        assert transient.kick_response(time, vout, TKICK).decay_db < 0
    else:
        with pytest.raises(MeasureError, match="time step"):
            transient.kick_response(time, vout, TKICK)


def test_kick_step_straddling_the_window_start_counts():
    time, vout = kick_wave(5e-9)
    keep = (time < TKICK + 9.998e-9) | (time > TKICK + 10.002e-9)
    with pytest.raises(MeasureError, match="time step"):
        transient.kick_response(time[keep], vout[keep], TKICK)


# tone

def test_tone_amplitude_of_last_whole_periods():
    time, vout = tone_wave(0.05)
    amplitude = transient.tone_amplitude(time, vout, FTONE)
    print(f"tone amplitude {amplitude * 1e3:.5f} mV, expected 50 mV")
    assert amplitude == pytest.approx(0.05, rel=1e-3)


def test_transducer_gain_and_swapped_resistances():
    # -30 dBm available from 50 ohm is 20 mV of EMF
    assert math.sqrt(8 * 50 * 1e-6) == pytest.approx(VTONE, rel=1e-12)
    gain = transient.transducer_gain_db(0.05, VTONE, 50.0, 100.0)
    swapped = transient.transducer_gain_db(0.05, VTONE, 100.0, 50.0)
    print(f"gain {gain:.4f} dB, swapped {swapped:.4f} dB")
    assert gain == pytest.approx(10 * math.log10((0.05 ** 2 / (2 * 100.0)) / 1e-6), abs=1e-9)
    assert swapped - gain == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_matched_thru_has_zero_gain():
    time, vout = tone_wave(VTONE / 2)
    amplitude = transient.tone_amplitude(time, vout, FTONE)
    assert transient.transducer_gain_db(amplitude, VTONE, 50.0, 50.0) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("frequency, passes", [(3.3e9, False), (3.34e9, True)])
def test_tone_needs_ten_periods_in_3ns(frequency, passes):
    time, vout = tone_wave(0.05, frequency=frequency)
    if passes:
        assert transient.tone_amplitude(time, vout, frequency) == pytest.approx(0.05, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="fewer than 10"):
            transient.tone_amplitude(time, vout, frequency)


@pytest.mark.parametrize("step, passes", [(8e-12, True), (10e-12, False)])
def test_tone_needs_twenty_samples_a_period(step, passes):
    time, vout = tone_wave(0.05, step=step)
    if passes:
        assert transient.tone_amplitude(time, vout, FTONE) == pytest.approx(0.05, rel=0.01)
    else:
        with pytest.raises(MeasureError, match="time step"):
            transient.tone_amplitude(time, vout, FTONE)


def test_tone_run_shorter_than_window_fails():
    time, vout = tone_wave(0.05, stop=2e-9)
    with pytest.raises(MeasureError, match="shorter than"):
        transient.tone_amplitude(time, vout, FTONE)


# logic edges

@pytest.mark.parametrize("rising, start, expected", [(True, 0, 2.5), (False, 0, 6 + 1 / 6), (True, 3, 10.5)])
def test_crossing_interpolates_the_first_edge_after_start(rising, start, expected):
    time = np.arange(13.0)
    values = np.array([0, 0, 0, 1, 1, 1, 1.5, 0, 0, 0, 0, 1, 1])
    assert transient.crossing(time, values, 0.5 if rising else 1.25, start, rising) == pytest.approx(expected)


def test_crossing_that_never_comes_fails():
    with pytest.raises(MeasureError, match="no fall"):
        transient.crossing(np.arange(5.0), np.ones(5), 0.5, 0, rising=False)
