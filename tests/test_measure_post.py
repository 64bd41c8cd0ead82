# Post command and reference check

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

from measure import post  # noqa: E402
from measure.data import read_table, write_scalars, write_table  # noqa: E402

POST_TIMEOUT_S = 60
FIGURE = re.compile(r"[a-z0-9_]+ = -?\d+(\.\d+)?(e[-+]\d+)?")


def command(bench, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, "-m", "measure.post", bench],
        cwd=REPO, env=environment, capture_output=True, text=True, timeout=POST_TIMEOUT_S,
    )
    print(f"measure.post {bench}: status {result.returncode}, {result.stderr.strip().splitlines()[-1:]}")
    return result


def write_sp(folder):
    frequency = np.linspace(0.5e9, 20e9, 781)
    s21 = np.where(np.isclose(frequency, 1.575e9), 0.1, 4.0) + 0j
    flat = np.ones(len(frequency), dtype=complex)
    columns = {"frequency": frequency, "s11": 0.2j * flat, "s21": s21, "s12": 0.01 * flat, "s22": 0.3 * flat}
    write_table(folder / "sp.dat", "frequency", columns)


def test_command_prints_figures_in_order(tmp_path):
    write_sp(tmp_path)
    shutil.copy(CASES / "measure_op_ngspice.dat", tmp_path / "op.dat")
    result = command("sp", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.fullmatch(line) for line in lines), lines
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["s21_min_db", "s11_max_db", "s21_min_9g25_db", "s21_1575_db", "notch_rejection_db"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["s21_min_db"] == pytest.approx(12.0412, abs=1e-4)
    assert values["s11_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert values["notch_rejection_db"] == pytest.approx(32.0412, abs=1e-4)


def test_command_without_signoff_dir_fails():
    result = command("sp")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_command_with_missing_folder_fails(tmp_path):
    result = command("stab", tmp_path / "absent")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is not a folder" in result.stderr


def test_command_with_unknown_bench_fails(tmp_path):
    result = command("ac", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_command_with_garbled_file_prints_nothing(tmp_path):
    shutil.copy(CASES / "measure_sp_word.dat", tmp_path / "sp.dat")
    shutil.copy(CASES / "measure_op_ngspice.dat", tmp_path / "op.dat")
    result = command("sp", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not a number" in result.stderr


# reference current

def run_main(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    earlier = capsys.readouterr().out
    status = post.main([bench])
    captured = capsys.readouterr()
    print(earlier, end="")
    print(f"{bench}: status {status}, {captured.err.strip().splitlines()[-1]}")
    return status, captured.out, captured.err


@pytest.mark.parametrize("ratio, passes", [(1.005, True), (0.995, True), (1.0099, True), (0.9901, True),
                                           (1.0101, False), (0.9899, False), (1.02, False), (0.98, False)])
def test_reference_current_within_one_percent(tmp_path, monkeypatch, capsys, ratio, passes):
    write_sp(tmp_path)
    write_scalars(tmp_path / "op.dat", {"iref": 4e-4 * ratio, "iref_target": 4e-4})
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "sp")
    assert status == (0 if passes else 1)
    if not passes:
        assert out == ""
        assert f"IREF is {4e-1 * ratio:.5g} mA where the bench sets 0.4 mA" in error


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_operating_point_fails_every_bench(tmp_path, monkeypatch, capsys, bench):
    status, out, error = run_main(monkeypatch, capsys, tmp_path, bench)
    assert status == 1
    assert out == ""
    assert "op.dat is missing" in error


def test_operating_point_with_two_rows_fails(tmp_path, monkeypatch, capsys):
    write_sp(tmp_path)
    write_table(tmp_path / "op.dat", "time", {"time": [0.0, 1e-9], "iref": [4e-4, 4e-4], "iref_target": [4e-4, 4e-4]})
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "has 2 rows" in error


def test_operating_point_with_unnamed_vector_fails(tmp_path, monkeypatch, capsys):
    write_sp(tmp_path)
    write_scalars(tmp_path / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "irefs": 4e-4})
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "irefs" in error


def test_zero_target_fails(tmp_path, monkeypatch, capsys):
    write_sp(tmp_path)
    write_scalars(tmp_path / "op.dat", {"iref": 4e-4, "iref_target": 0.0})
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "sp")
    assert status == 1
    assert "must be positive" in error


# every file of every bench, removed or garbled

def complex_sweep(folder, name, low, high, vectors, values):
    frequency = np.linspace(low, high, 41)
    columns = {"frequency": frequency}
    for vector, value in zip(vectors, values):
        columns[vector] = np.full(len(frequency), value, dtype=complex)
    write_table(folder / name, "frequency", columns)


CLOCK = 1 / 32e6
WAKE_OP = {"iref": 4e-4, "iref_target": 4e-4, "isupply": 10e-3, "vbias": 0.7, "thold": 0.5e-6,
           "tsleep": 1e-6, "twake": 7e-6, "tdead": 11e-6, "tclock": CLOCK}


def wake_run(folder, awake=10e-3, tau=0.1e-6, above=0.2e-3, final=1.0, logic=None):
    """Awake at 10 mA, asleep from 1 us, awake again from 7 us with a first-order rise of time
    constant tau towards final times the op, and asleep from 11 us without DVDD. The logic's EN
    falls and rises 2.3 clock periods after its requests, FAST falls at 8 us and READY rises
    40 periods after EN; logic may change their edges."""
    time = np.concatenate((np.linspace(0, 7e-6, 701), 7e-6 + np.geomspace(1e-10, 4e-6, 2000), np.linspace(11.01e-6, 17e-6, 600)))
    isupply = np.full(len(time), awake)
    isupply[(time > 1e-6) & (time <= 7e-6)] = 0.5e-6
    rising = (time > 7e-6) & (time <= 11e-6)
    isupply[rising] = awake * final * (1 - np.exp(-(time[rising] - 7e-6) / tau))
    isupply[time > 11e-6] = 0.3e-6
    idvdd = np.full(len(time), 2e-9)
    vsupply = np.where(isupply > 1e-3, 1.19, 1.2)
    viref = np.where(isupply > 1e-3, 0.8, 1.2)
    viref[np.argmin(np.abs(time - 3e-6))] = 1.2 + above
    # BIAS 0.3 mV above the op while FAST is high, and 0.1 mV lower once it has fallen at 8 us
    vbias = np.where(isupply > 1e-3, 0.7003, 0.0)
    vbias[(time > 8e-6) & (isupply > 1e-3)] = 0.7002

    edges = {"sleep": 1e-6 + 2.3 * CLOCK, "enable": 7e-6 + 2.3 * CLOCK, "fast_fall": 8e-6, "ready": 7e-6 + 42.3 * CLOCK,
             **(logic or {})}
    high = 1.2
    ven = np.where((time < edges["sleep"]) | (time >= edges["enable"]), high, 0.0)
    vfast = np.where((time >= edges["enable"]) & (time < edges["fast_fall"]), high, 0.0)
    vready = np.where((time >= 1.3e-6 - 0.5e-6) & (time < edges["sleep"]) | (time >= edges["ready"]), high, 0.0)
    write_table(folder / "wake.dat", "time", {"time": time, "isupply": isupply, "idvdd": idvdd, "viref": viref,
                                              "vsupply": vsupply, "vbias": vbias, "ven": ven, "vfast": vfast,
                                              "vready": vready})
    write_scalars(folder / "op.dat", {**WAKE_OP, "isupply": awake})


def gain_step_run(folder, swap=False):
    """High gain 12.04 dB in the band with S21 at 1.575 GHz 30 dB lower and a 10 dB dip at
    4 GHz, S11 of -14 dB with one in-band point at -10 dB, a step from 9 dB at 3.5 GHz to 11 dB
    at 8 GHz and 20 dB outside the band, low-gain S11 of -20 dB inside and -1 dB outside, and
    asleep S21 of -26 dB with one in-band point at -20 dB."""
    frequency = np.linspace(0.5e9, 20e9, 781)
    inside = (frequency >= 3.5e9) & (frequency <= 8e9)
    step = np.where(inside, 9 + 2 * (frequency - 3.5e9) / 4.5e9, 20.0)
    high = np.full(len(frequency), 4.0 + 0j)
    high[np.argmin(np.abs(frequency - 1.575e9))] = 4.0 * 10 ** (-30 / 20)
    high[np.argmin(np.abs(frequency - 4e9))] = 4.0 * 10 ** (-10 / 20)
    low = high * 10 ** (-step / 20)
    if swap:
        high, low = low, high
    lg_s11 = np.where(inside, 0.1, 0.89) + 0j
    sleep_s21 = np.where(inside, 0.05, 0.5) + 0j
    sleep_s21[np.argmin(np.abs(frequency - 5e9))] = 0.1
    flat = np.full(len(frequency), 0.2 + 0j)
    hg_s11 = flat.copy()
    hg_s11[np.argmin(np.abs(frequency - 7e9))] = 10 ** (-10 / 20)
    write_table(folder / "sp_hg.dat", "frequency", {"frequency": frequency, "s11": hg_s11, "s21": high})
    write_table(folder / "sp_lg.dat", "frequency", {"frequency": frequency, "s11": lg_s11, "s21": low})
    write_table(folder / "sp_sleep.dat", "frequency", {"frequency": frequency, "s11": flat, "s21": sleep_s21})
    write_scalars(folder / "op_sleep.dat", {"iref": 1e-9, "vbias": 1e-6})
    write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4})


def gain_change_run(folder, tau=0.3e-9, bump=3e-3):
    """A 6 GHz tone of 50 mV that falls 10 dB at 10 ns and rises back at 30 ns, each time with a
    first-order settling of time constant tau, and OUT that moves by bump for 0.5 ns after each
    edge."""
    time = np.arange(25001) * 2e-12
    low = 0.05 * 10 ** (-10 / 20)
    amplitude = np.full(len(time), 0.05)
    falling = (time >= 10e-9) & (time < 30e-9)
    amplitude[falling] = low + (0.05 - low) * np.exp(-(time[falling] - 10e-9) / tau)
    rising = time >= 30e-9
    amplitude[rising] = 0.05 + (low - 0.05) * np.exp(-(time[rising] - 30e-9) / tau)
    vout = 1.2 + amplitude * np.sin(2 * np.pi * 6e9 * time)
    edges = ((time >= 10e-9) & (time < 10.5e-9)) | ((time >= 30e-9) & (time < 30.5e-9))
    vnode = 1.05 + np.where(edges, bump, 0.0) + 0.01 * np.sin(2 * np.pi * 6e9 * time)
    write_table(folder / "change.dat", "time", {"time": time, "vout": vout, "vnode": vnode})
    write_scalars(folder / "op.dat", {"iref": 4e-4, "iref_target": 4e-4, "tup": 10e-9, "tdown": 30e-9, "ftone": 6e9})


def build_bench(folder, bench):
    op = {"iref": 4e-4, "iref_target": 4e-4}
    if bench == "gain_change":
        gain_change_run(folder)
        return sorted(path.name for path in folder.iterdir())
    if bench == "lg":
        gain_step_run(folder)
        return sorted(path.name for path in folder.iterdir())
    if bench == "wake":
        wake_run(folder)
        return sorted(path.name for path in folder.iterdir())
    if bench in ("sp", "stab", "stab_gs"):
        complex_sweep(folder, f"{bench.removesuffix('_gs')}.dat", 0.5e9, 20e9, ("s11", "s21", "s12", "s22"), (0.2j, 4, 0.01, 0.3))
        if bench == "stab_gs":
            complex_sweep(folder, "stab_lg.dat", 0.5e9, 20e9, ("s11", "s21", "s12", "s22"), (0.2j, 1.2, 0.01, 0.1))
    elif bench in ("noise", "noise_gs"):
        frequency = np.linspace(3e9, 9e9, 41)
        write_table(folder / "noise.dat", "frequency", {"frequency": frequency, "inoise_spectrum": np.full(41, 1.6e-9)})
        if bench == "noise_gs":
            write_table(folder / "noise_lg.dat", "frequency", {"frequency": frequency, "inoise_spectrum": np.full(41, 2.4e-9)})
        op["rsource"] = 50.0
    elif bench == "psrr":
        complex_sweep(folder, "psrr.dat", 0.5e6, 200e6, ("vgate", "vsupply"), (0.01, 1))
    elif bench in ("loop", "loop_gs"):
        complex_sweep(folder, "loop.dat", 0.5e9, 20e9, post.LOOP_VECTORS, (-3, 1, -3, 1) * 2)
        if bench == "loop_gs":
            complex_sweep(folder, "loop_lg.dat", 0.5e9, 20e9, post.LOOP_VECTORS, (-4, 1, -4, 1) * 2)
    elif bench in ("idle", "tran"):
        time = np.linspace(0, 20e-6, 2001)
        write_table(folder / "powerup.dat", "time",
                    {"time": time, "isupply": np.full(2001, 5e-3), "vsupply": np.full(2001, 1.2),
                     "vbias": 0.6 * (1 - np.exp(-time / 1e-6))})
        op["isupply"] = 5e-3
    if bench == "kick_lg":
        op.update(isupply=5e-3)
    if bench in ("tran", "kick_lg"):
        time = np.arange(15001) * 3e-12
        since = time - 2e-9
        ring = np.where(since > 0, 0.05 * np.exp(-since / 5e-9) * np.sin(2 * np.pi * 5e9 * since), 0.0)
        write_table(folder / "kick.dat", "time", {"time": time, "vout": ring})
        op["tkick"] = 2e-9
    if bench == "tran":
        time = np.arange(2001) * 5e-12
        write_table(folder / "tone.dat", "time", {"time": time, "vout": 0.05 * np.sin(2 * np.pi * 6e9 * time)})
        op.update(tkick=2e-9, vtone=0.02, ftone=6e9, rsource=50.0, rload=50.0)
    write_scalars(folder / "op.dat", op)
    return sorted(path.name for path in folder.iterdir())


def garble(path, damage):
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:1] if path.name.startswith("op") else lines[:2]
    else:
        row = min(3, len(lines) - 1)
        words = lines[row].split()
        words[1] = {"nan": "nan", "word": "1.0.0", "blank": ""}[damage]
        lines[row] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")


REASONS = {
    "missing": "is missing",
    "nan": "holds nan",
    "word": "not a number",
    "blank": "columns where the header has",
    "short": "single row|no data",
}


@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_every_file_removed_or_garbled_fails(tmp_path, monkeypatch, capsys, bench):
    files = build_bench(tmp_path, bench)
    status, out, _ = run_main(monkeypatch, capsys, tmp_path, bench)
    assert status == 0, f"the clean {bench} set must pass"
    for name in files:
        for damage in ("missing", "nan", "word", "blank", "short"):
            build_bench(tmp_path, bench)
            if damage == "missing":
                (tmp_path / name).unlink()
            else:
                garble(tmp_path / name, damage)
            status, out, error = run_main(monkeypatch, capsys, tmp_path, bench)
            assert (status, out) == (1, ""), f"{name} {damage}"
            assert re.search(REASONS[damage], error), f"{name} {damage}: {error}"


# low gain, sleep and wake

def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("swap", [False, True])
def test_gain_step_is_high_gain_less_low_gain_inside_the_band(tmp_path, monkeypatch, capsys, swap):
    gain_step_run(tmp_path, swap)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "lg")
    assert status == 0, error
    values = figures(out)
    sign = -1 if swap else 1
    assert sorted((values["lg_step_min_db"], values["lg_step_max_db"])) == pytest.approx(sorted((9 * sign, 11 * sign)), abs=1e-6)
    if not swap:
        assert values["lg_s11_max_db"] == pytest.approx(-20, abs=1e-6)

        # high gain of the gain-switched amplifier: 12.04 dB less the dip, and 30 dB to L1
        assert values["gs_s21_min_db"] == pytest.approx(20 * np.log10(4) - 10, abs=1e-6)
        assert values["gs_s11_max_db"] == pytest.approx(-10, abs=1e-6)
        assert values["gs_notch_db"] == pytest.approx(-10 + 30, abs=1e-6)
    assert values["off_s21_max_db"] == pytest.approx(-20, abs=1e-6)


def test_gain_step_on_another_grid_fails(tmp_path, monkeypatch, capsys):
    gain_step_run(tmp_path)
    table = (tmp_path / "sp_lg.dat").read_text().splitlines()
    (tmp_path / "sp_lg.dat").write_text("\n".join(table[:-5]) + "\n")
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "lg")
    assert (status, out) == (1, "")
    assert "not on the grid of sp_hg.dat" in error


def test_low_gain_figures_come_from_the_low_gain_files(tmp_path, monkeypatch, capsys):
    for bench in ("stab_gs", "noise_gs", "loop_gs"):
        build_bench(tmp_path, bench)
        status, out, error = run_main(monkeypatch, capsys, tmp_path, bench)
        assert status == 0, error
        values = figures(out)
        if bench == "stab_gs":
            assert values["lg_k_min"] != pytest.approx(values["gs_k_min"])
        elif bench == "noise_gs":
            # 2.4e-9 V/sqrt(Hz) over the 50 ohm source's 0.8949e-9 is 8.57 dB
            assert values["lg_nf_max_db"] == pytest.approx(20 * np.log10(2.4e-9 / np.sqrt(4 * 1.380649e-23 * 290 * 50)), abs=1e-3)
            assert values["gs_nf_max_db"] < values["lg_nf_max_db"]
        else:
            assert values["lg_t2"] != pytest.approx(values["gs_t2"])


def test_wake_figures(tmp_path, monkeypatch, capsys):
    wake_run(tmp_path)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "wake")
    assert status == 0, error
    values = figures(out)
    assert values["sleep_ua"] == pytest.approx(0.502, rel=1e-6)
    assert values["dead_dvdd_ua"] == pytest.approx(0.302, rel=1e-6)
    # The current averaged over the clock period W before t is 1 - (tau/W) exp(-t/tau) (exp(W/tau) - 1),
    # within 1% from t = tau ln((tau/W) (exp(W/tau) - 1) / 0.01), 0.4765 us.
    tau, span = 0.1e-6, 1 / 32e6
    expected = tau * np.log(tau / span * (np.exp(span / tau) - 1) / 0.01)
    assert values["wake_us"] == pytest.approx(expected * 1e6, rel=2e-3)
    assert values["iref_above_vdd_mv"] == pytest.approx(0.2, rel=1e-6)
    assert values["fast_bias_error_mv"] == pytest.approx(0.3, abs=0.005)
    assert values["fast_injection_mv"] == pytest.approx(0.1, abs=0.005)
    # The edges fall between the samples, 5 ns apart near READY's rise.
    assert values["ready_us"] == pytest.approx(42.3 * CLOCK * 1e6, abs=0.005)
    assert values["ready_after_wake_us"] == pytest.approx((42.3 * CLOCK - expected) * 1e6, abs=0.006)
    assert values["fast_high_us"] == pytest.approx((1e-6 - 2.3 * CLOCK) * 1e6, abs=0.005)


@pytest.mark.parametrize("tau, final, reason", [
    (2e-6, 1.0, "still 1% away"),
    (0.1e-6, 0.97, "still 1% away"),
])
def test_wake_that_never_settles_fails(tmp_path, monkeypatch, capsys, tau, final, reason):
    wake_run(tmp_path, tau=tau, final=final)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "wake")
    assert (status, out) == (1, "")
    assert reason in error


def test_wake_ignores_a_glitch_shorter_than_a_clock_period(tmp_path, monkeypatch, capsys):
    wake_run(tmp_path)
    names = ("isupply", "idvdd", "viref", "vsupply", "vbias", "ven", "vfast", "vready")
    table = read_table(tmp_path / "wake.dat", "time", real=names)

    # 5% for 0.2 ns at 9 us, 2 us after the wake
    extra = 9e-6 + np.array([-0.1e-9, 0.0, 0.1e-9])
    time = np.sort(np.concatenate((table["time"], extra)))
    columns = {"time": time}
    for name in names:
        columns[name] = np.interp(time, table["time"], table[name])
    columns["isupply"][np.flatnonzero(time == 9e-6)] *= 1.05
    write_table(tmp_path / "wake.dat", "time", columns)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "wake")
    assert status == 0, error
    assert figures(out)["wake_us"] == pytest.approx(0.4765, rel=5e-3)


@pytest.mark.parametrize("change, reason", [
    ({"isupply": 10.2e-3}, "before sleep"),
    ({"tsleep": 3e-6}, "leave no 5 us of sleep"),
])
def test_wake_with_a_false_operating_point_or_events_fails(tmp_path, monkeypatch, capsys, change, reason):
    wake_run(tmp_path)
    write_scalars(tmp_path / "op.dat", {**WAKE_OP, **change})
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "wake")
    assert (status, out) == (1, "")
    assert reason in error


@pytest.mark.parametrize("logic, reason", [
    ({"enable": 20e-6}, "no rise"),
    ({"sleep": 1e-6 + 5 * CLOCK}, "sleep edge comes"),
    ({"fast_fall": 9e-6}, "out of order"),
    ({"fast_fall": 10.95e-6, "ready": 10.97e-6}, "too close to DVDD"),
    ({"sleep": 0.4e-6}, "had not woken"),
])
def test_wake_with_logic_out_of_sequence_fails(tmp_path, monkeypatch, capsys, logic, reason):
    wake_run(tmp_path, logic=logic)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "wake")
    assert (status, out) == (1, "")
    assert reason in error


def test_gain_change_figures(tmp_path, monkeypatch, capsys):
    gain_change_run(tmp_path)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "gain_change")
    assert status == 0, error
    values = figures(out)
    assert values["change_step_db"] == pytest.approx(10, abs=1e-3)
    # within 10% once exp(-t/tau) (0.05 - low) falls below 0.1 low on the way down: 0.3 ns ln(21.6)
    # is 0.92 ns, rounded up to the next whole period of 1/6 ns
    assert values["change_settle_ns"] == pytest.approx(1.0, abs=1e-6)
    # the bump fills three whole periods of 1/6 ns
    assert values["change_out_shift_mv"] == pytest.approx(3.0, rel=1e-3)


def test_gain_change_that_never_settles_fails(tmp_path, monkeypatch, capsys):
    gain_change_run(tmp_path, tau=20e-9)
    status, out, error = run_main(monkeypatch, capsys, tmp_path, "gain_change")
    assert (status, out) == (1, "")
    assert "still moves by more than 2%" in error
