# Bench figures after each ngspice run

import math
import os
import sys
from pathlib import Path

import numpy as np

from .data import MeasureError, read_scalars, read_table
from .loop import gain_at_phase_crossing, return_ratio
from .spectrum import at_frequency, band, db20, hertz, noise_factor, rejection_db, require_cover, rollett
from .transient import (
    crossing, drift, kick_response, mean_over, running_mean, seconds, settle_time, settled, settling_after, tone_amplitude,
    tone_periods, transducer_gain_db, window,
)

SPARAMETERS = ("s11", "s21", "s12", "s22")
LOOP_VECTORS = tuple(f"t{loop}_{side}" for loop in (1, 2) for side in ("va", "vb", "ia", "ib"))
ROUNDING = 1e-8
SLEEP_READ_S = 5e-6
SLEEP_WINDOW_S = 0.5e-6
SETTLED_S = 5e-9
CLOCK_S = 1 / 32e6
INJECTION_WINDOW_S = 100e-9
AVERAGE_STEP_S = 1e-9
LOGIC_LATENCY_CYCLES = 4


def note(bench, text):
    print(f"post {bench}: {text}", file=sys.stderr, flush=True)


def agrees(value, reference, tolerance=0.01):
    # Widen the limit by the rounding of two nine-digit values in wrdata.
    return abs(value / reference - 1) <= tolerance + ROUNDING


def operating_point(folder, bench, extra=()):
    op = read_scalars(folder / "op.dat", ("iref", "iref_target", *extra))
    iref, target = op["iref"], op["iref_target"]
    if not target > 0:
        raise MeasureError(f"iref_target is {target} A, where it must be positive")
    if not agrees(iref, target):
        raise MeasureError(f"IREF is {iref * 1e3:.5g} mA where the bench sets {target * 1e3:.5g} mA")
    note(bench, f"IREF {iref * 1e3:.4g} mA against {target * 1e3:.4g} mA")
    return op


def sweep(folder, bench, name, real=(), complex=()):
    table = read_table(folder / name, "frequency", real=real, complex=complex)
    frequency = table["frequency"]
    note(bench, f"{name} holds {len(frequency)} points from {hertz(frequency[0])} to {hertz(frequency[-1])}")
    return table


def gain_and_match(frequency, s21, s11, file):
    """S21 and S11 over the band, and L1's rejection, from one sweep with 1.575 GHz on its grid."""
    require_cover(frequency, 1.5e9, 9.25e9, file)
    s21_db = db20(s21, frequency, "S21")
    s11_db = db20(s11, frequency, "S11")
    band_main = band(frequency, 3.5e9, 8e9)
    band_wide = band(frequency, 3.5e9, 9.25e9)
    s21_min = float(s21_db[band_main].min())
    s21_1575 = at_frequency(frequency, s21_db, 1.575e9)
    return s21_min, float(s11_db[band_main].max()), float(s21_db[band_wide].min()), s21_1575


def sp(folder):
    operating_point(folder, "sp")
    table = sweep(folder, "sp", "sp.dat", complex=SPARAMETERS)
    s21_min, s11_max, s21_wide, s21_1575 = gain_and_match(table["frequency"], table["s21"], table["s11"], "sp.dat")
    return [
        ("s21_min_db", s21_min),
        ("s11_max_db", s11_max),
        ("s21_min_9g25_db", s21_wide),
        ("s21_1575_db", s21_1575),
        ("notch_rejection_db", s21_min - s21_1575),
    ]


def stability(folder, bench, name):
    table = sweep(folder, bench, name, complex=SPARAMETERS)
    frequency = table["frequency"]
    require_cover(frequency, 0.5e9, 20e9, name)

    inside = band(frequency, 0.5e9, 20e9)
    k, delta = rollett(*(table[vector][inside] for vector in SPARAMETERS))
    note(bench, f"{name}: least K at {hertz(frequency[inside][np.argmin(k)])}")
    return float(k.min()), float(delta.max())


def stab(folder):
    operating_point(folder, "stab")
    k_min, delta_max = stability(folder, "stab", "stab.dat")
    return [("k_min", k_min), ("delta_max", delta_max)]


def stab_gs(folder):
    operating_point(folder, "stab_gs")
    k_min, delta_max = stability(folder, "stab_gs", "stab.dat")
    lg_k_min, lg_delta_max = stability(folder, "stab_gs", "stab_lg.dat")
    return [("gs_k_min", k_min), ("gs_delta_max", delta_max), ("lg_k_min", lg_k_min), ("lg_delta_max", lg_delta_max)]


def noise_figure(folder, bench, name, rsource):
    table = sweep(folder, bench, name, real=("inoise_spectrum",))
    frequency = table["frequency"]
    require_cover(frequency, 3.5e9, 8e9, name)

    inside = band(frequency, 3.5e9, 8e9)
    factor = noise_factor(table["inoise_spectrum"][inside], rsource)
    if (factor < 1).any():
        at = frequency[inside][np.argmax(factor < 1)]
        raise MeasureError(f"{name}: the noise factor is below 1 at {hertz(at)}, less noise than the source alone")
    return float(10 * np.log10(factor.max()))


def noise(folder):
    op = operating_point(folder, "noise", ("rsource",))
    return [("nf_max_db", noise_figure(folder, "noise", "noise.dat", op["rsource"]))]


def noise_gs(folder):
    op = operating_point(folder, "noise_gs", ("rsource",))
    return [
        ("gs_nf_max_db", noise_figure(folder, "noise_gs", "noise.dat", op["rsource"])),
        ("lg_nf_max_db", noise_figure(folder, "noise_gs", "noise_lg.dat", op["rsource"])),
    ]


def psrr(folder):
    operating_point(folder, "psrr")
    table = sweep(folder, "psrr", "psrr.dat", complex=("vgate", "vsupply"))
    frequency = table["frequency"]
    require_cover(frequency, 1e6, 100e6, "psrr.dat")

    inside = band(frequency, 1e6, 100e6)
    rejection = rejection_db(table["vsupply"][inside], table["vgate"][inside], frequency[inside])
    return [("psrr_min_db", float(rejection.min()))]


def settled_supply(folder, bench, op):
    # settled supply and bias after power-up
    powerup = read_table(folder / "powerup.dat", "time", real=("isupply", "vsupply", "vbias"))
    time = powerup["time"]
    note(bench, f"powerup.dat holds {len(time)} samples up to {time[-1] * 1e6:.4g} us")
    isupply = settled(time, powerup["isupply"])
    vsupply = settled(time, powerup["vsupply"])
    vbias = settled(time, powerup["vbias"])
    if not isupply > 0:
        raise MeasureError(f"the settled supply current is {isupply * 1e3:.4g} mA, where it must be drawn from the supply")
    movement = drift(time, powerup["vbias"])
    if movement > 0.002 * abs(vbias):
        raise MeasureError(
            f"bias not settled: vbias moves by {movement * 1e3:.3g} mV over the last 10 % of the run, "
            f"more than 0.2 % of {vbias:.4g} V"
        )
    settle_us = settle_time(time, powerup["vbias"], vbias) * 1e6

    # A false operating point stops the bench.
    if not agrees(op["isupply"], isupply):
        raise MeasureError(
            f"the .op draws {op['isupply'] * 1e3:.4g} mA where the power-up settles at {isupply * 1e3:.4g} mA"
        )
    note(bench, f"supply {vsupply:.4g} V, {isupply * 1e3:.4g} mA, matching the .op")
    return isupply, vsupply, settle_us


def idle(folder):
    op = operating_point(folder, "idle", ("isupply",))
    isupply, vsupply, settle_us = settled_supply(folder, "idle", op)
    return [
        ("power_mw", vsupply * isupply * 1e3),
        ("isupply_ma", isupply * 1e3),
        ("bias_settle_us", settle_us),
    ]


def logic_events(time, table, op):
    """The times at which the logic moved EN, FAST and READY, each checked against its place in
    the sequence, because a logic that failed to compile or never left reset would still leave
    the testbench a run."""
    tclock, tsleep, twake, tdead = op["tclock"], op["tsleep"], op["twake"], op["tdead"]
    level = table["ven"][time <= op["thold"]].max() / 2
    if not level > 0.2:
        raise MeasureError(f"EN reaches {2 * level:.3g} V while held awake, where it must be at DVDD")
    held = window(time, op["thold"], tsleep)
    if not table["ven"][held].min() > level:
        raise MeasureError("EN falls between the end of the hold and EN_REQ's fall: the logic had not woken from its reset")
    events = {
        "sleep": crossing(time, table["ven"], level, tsleep, rising=False),
        "enable": crossing(time, table["ven"], level, twake, rising=True),
        "fast_rise": crossing(time, table["vfast"], level, twake, rising=True),
        "fast_fall": crossing(time, table["vfast"], level, twake, rising=False),
        "ready": crossing(time, table["vready"], level, twake, rising=True),
    }
    latest = {"sleep": tsleep, "enable": twake}
    for name, edge in latest.items():
        if not 0 < events[name] - edge < LOGIC_LATENCY_CYCLES * tclock:
            raise MeasureError(f"the logic's {name} edge comes {seconds(events[name] - edge)} after its request")
    if not abs(events["fast_rise"] - events["enable"]) < tclock / 4:
        raise MeasureError(f"FAST rises {seconds(events['fast_rise'] - events['enable'])} after EN, where both take the same clock edge")
    if not events["fast_rise"] < events["fast_fall"] < events["ready"] < tdead:
        raise MeasureError("FAST's rise and fall and READY come out of order before DVDD falls")
    return events


def wake(folder):
    op = operating_point(folder, "wake", ("isupply", "vbias", "thold", "tsleep", "twake", "tdead", "tclock"))
    table = read_table(
        folder / "wake.dat", "time", real=("isupply", "idvdd", "viref", "vsupply", "vbias", "ven", "vfast", "vready")
    )
    time = table["time"]
    note("wake", f"wake.dat holds {len(time)} samples up to {time[-1] * 1e6:.4g} us")
    awake, thold, tsleep, twake, tdead = op["isupply"], op["thold"], op["tsleep"], op["twake"], op["tdead"]
    if not awake > 0:
        raise MeasureError(f"the awake op draws {awake * 1e3:.4g} mA, where it must be drawn from the supply")
    if not (thold < tsleep and tsleep + SLEEP_READ_S + SLEEP_WINDOW_S <= twake < tdead and tdead + SLEEP_READ_S <= time[-1]):
        raise MeasureError(
            f"the events at {tsleep * 1e6:.4g}, {twake * 1e6:.4g} and {tdead * 1e6:.4g} us leave no "
            f"{SLEEP_READ_S * 1e6:.4g} us of sleep before each reading in a {time[-1] * 1e6:.4g} us run"
        )
    total = table["isupply"] + table["idvdd"]
    events = logic_events(time, table, op)
    note("wake", ", ".join(f"{name} {seconds(edge)}" for name, edge in events.items()))

    # A false operating point stops the bench, as in tran.
    before = mean_over(time, table["isupply"], thold, tsleep)
    if not agrees(before, awake):
        raise MeasureError(f"the awake op draws {awake * 1e3:.5g} mA where the run draws {before * 1e3:.5g} mA before sleep")

    # sleep current from both supplies, at least 5 us into sleep
    sleep = mean_over(time, total, twake - SLEEP_WINDOW_S, twake)
    dead = mean_over(time, total, time[-1] - SLEEP_WINDOW_S, time[-1])

    # Take the supply current back within 1% of the awake op from EN_REQ's rise, averaged over
    # one period of the 32 MHz clock, because each driver's edge rings the supply network for a
    # fraction of a nanosecond (1.2% for 0.2 ns when FAST falls at fast_cold).
    window(time, twake, tdead)
    grid = np.arange(twake + CLOCK_S, tdead - CLOCK_S, AVERAGE_STEP_S)
    wake_s = settle_time(grid, running_mean(time, table["isupply"], grid, CLOCK_S), awake) - twake

    # BIAS against the awake op as FAST falls, and the step that its fall puts on Cf
    fast_end = events["fast_fall"]
    if not fast_end < tdead - INJECTION_WINDOW_S:
        raise MeasureError(f"FAST falls at {fast_end * 1e6:.4g} us, too close to DVDD's fall at {tdead * 1e6:.4g} us")
    bias_before = mean_over(time, table["vbias"], fast_end - INJECTION_WINDOW_S, fast_end)
    bias_after = mean_over(time, table["vbias"], fast_end + INJECTION_WINDOW_S, fast_end + 2 * INJECTION_WINDOW_S)

    # IREF's pin against the supply while the reference feeds the open switch
    asleep = ((time >= tsleep) & (time <= twake)) | (time >= tdead)
    above = float((table["viref"] - table["vsupply"])[asleep].max())
    note("wake", f"awake {awake * 1e3:.5g} mA, asleep {sleep * 1e6:.4g} uA, awake again after {wake_s * 1e6:.4g} us")
    return [
        ("sleep_ua", sleep * 1e6),
        ("wake_us", wake_s * 1e6),
        ("ready_us", (events["ready"] - twake) * 1e6),
        ("ready_after_wake_us", (events["ready"] - twake - wake_s) * 1e6),
        ("fast_high_us", (events["fast_fall"] - events["fast_rise"]) * 1e6),
        ("dead_dvdd_ua", dead * 1e6),
        ("iref_above_vdd_mv", above * 1e3),
        ("fast_bias_error_mv", abs(bias_before - op["vbias"]) * 1e3),
        ("fast_injection_mv", abs(bias_after - bias_before) * 1e3),
    ]


def tran(folder):
    op = operating_point(folder, "tran", ("isupply", "tkick", "vtone", "ftone", "rsource", "rload"))
    isupply, vsupply, settle_us = settled_supply(folder, "tran", op)

    # ringing after the kick
    kick = read_table(folder / "kick.dat", "time", real=("vout",))
    note("tran", f"kick.dat holds {len(kick['time'])} samples")
    response = kick_response(kick["time"], kick["vout"], op["tkick"])

    # gain at the tone
    tone = read_table(folder / "tone.dat", "time", real=("vout",))
    note("tran", f"tone.dat holds {len(tone['time'])} samples")
    amplitude = tone_amplitude(tone["time"], tone["vout"], op["ftone"])
    return [
        ("power_mw", vsupply * isupply * 1e3),
        ("bias_settle_us", settle_us),
        ("kick_decay_db", float(response.decay_db)),
        ("gain_6g_db", float(transducer_gain_db(amplitude, op["vtone"], op["rsource"], op["rload"]))),
    ]


def kick_lg(folder):
    op = operating_point(folder, "kick_lg", ("isupply", "tkick"))
    kick = read_table(folder / "kick.dat", "time", real=("vout",))
    note("kick_lg", f"kick.dat holds {len(kick['time'])} samples, supply {op['isupply'] * 1e3:.4g} mA")
    response = kick_response(kick["time"], kick["vout"], op["tkick"])
    return [("lg_kick_decay_db", float(response.decay_db))]


def gain_change(folder):
    op = operating_point(folder, "gain_change", ("tup", "tdown", "ftone"))
    table = read_table(folder / "change.dat", "time", real=("vout", "vnode"))
    time, tup, tdown, frequency = table["time"], op["tup"], op["tdown"], op["ftone"]
    note("gain_change", f"change.dat holds {len(time)} samples up to {time[-1] * 1e9:.4g} ns")
    if not (SETTLED_S <= tup and tup + SETTLED_S <= tdown and tdown + SETTLED_S <= time[-1]):
        raise MeasureError(f"LG's edges at {tup * 1e9:.4g} and {tdown * 1e9:.4g} ns leave no {SETTLED_S * 1e9:.4g} ns to settle")

    # tone and baseline a period at a time, at the mixer and at OUT
    starts, _, amplitudes = tone_periods(time, table["vout"], frequency, time[0], time[-1])
    _, baseline, _ = tone_periods(time, table["vnode"], frequency, time[0], time[-1])
    period = 1 / frequency

    def level(stop):
        inside = (starts >= stop - SETTLED_S / 2) & (starts + period <= stop)
        amplitude = float(np.median(amplitudes[inside]))
        if np.ptp(amplitudes[inside]) > 0.02 * amplitude:
            raise MeasureError(f"the tone still moves by more than 2% in the {SETTLED_S / 2 * 1e9:.4g} ns before {stop * 1e9:.4g} ns")
        return amplitude, float(np.median(baseline[inside]))

    high, out_high = level(tup)
    low, out_low = level(tdown)
    again, _ = level(time[-1])
    settle = max(settling_after(starts, amplitudes, tup, tdown, low), settling_after(starts, amplitudes, tdown, time[-1], again))
    shift = max(float(np.abs(baseline[(starts >= tup) & (starts < tdown)] - out_high).max()),
                float(np.abs(baseline[starts >= tdown] - out_low).max()))
    return [
        ("change_step_db", 20 * np.log10(high / low)),
        ("change_settle_ns", settle * 1e9),
        ("change_out_shift_mv", shift * 1e3),
    ]


def loop_gains(folder, bench, name):
    table = sweep(folder, bench, name, complex=LOOP_VECTORS)
    frequency = table["frequency"]
    require_cover(frequency, 0.5e9, 20e9, name)

    # return ratio of each loop over the band
    inside = band(frequency, 0.5e9, 20e9)
    ratios = {}
    for number in (1, 2):
        sides = (table[f"t{number}_{side}"][inside] for side in ("va", "vb", "ia", "ib"))
        try:
            ratios[number] = return_ratio(*sides)
        except MeasureError as error:
            raise MeasureError(f"{name}, loop {number}: {error}") from None

    gain = gain_at_phase_crossing(frequency[inside], ratios[1])
    if gain is None:
        note(bench, f"{name}: T1 does not cross 180 degrees, so the loop stayed degenerative from 0.5 to 20 GHz")
        gain = 0.0
    return gain, float(np.abs(ratios[2]).max())


def loop(folder):
    operating_point(folder, "loop")
    t1, t2 = loop_gains(folder, "loop", "loop.dat")
    return [("t1_gain_at_zero_phase", t1), ("t2_gain_max", t2)]


def loop_gs(folder):
    operating_point(folder, "loop_gs")
    t1, t2 = loop_gains(folder, "loop_gs", "loop.dat")
    lg_t1, lg_t2 = loop_gains(folder, "loop_gs", "loop_lg.dat")
    return [("gs_t1", t1), ("gs_t2", t2), ("lg_t1", lg_t1), ("lg_t2", lg_t2)]


def gain_step(folder):
    operating_point(folder, "lg")
    tables = {}
    for mode in ("hg", "lg", "sleep"):
        name = f"sp_{mode}.dat"
        tables[mode] = sweep(folder, "lg", name, complex=("s11", "s21"))
        require_cover(tables[mode]["frequency"], 3.5e9, 8e9, name)
        if len(tables[mode]["frequency"]) != len(tables["hg"]["frequency"]) or not np.allclose(
            tables[mode]["frequency"], tables["hg"]["frequency"]
        ):
            raise MeasureError(f"{name} is not on the grid of sp_hg.dat")
    frequency = tables["hg"]["frequency"]
    inside = band(frequency, 3.5e9, 8e9)
    s21_min, s11_max, _, s21_1575 = gain_and_match(frequency, tables["hg"]["s21"], tables["hg"]["s11"], "sp_hg.dat")

    # step from the high-gain S21, and the match and isolation in the other modes
    s21_db = {mode: db20(table["s21"], frequency, f"S21 in {mode}")[inside] for mode, table in tables.items()}
    step = s21_db["hg"] - s21_db["lg"]
    lg_s11_db = db20(tables["lg"]["s11"], frequency, "S11 in lg")[inside]
    asleep = read_scalars(folder / "op_sleep.dat", ("iref", "vbias"))
    note("lg", f"asleep, IREF {asleep['iref'] * 1e9:.4g} nA and BIAS {asleep['vbias'] * 1e3:.4g} mV")
    return [
        ("gs_s21_min_db", s21_min),
        ("gs_s11_max_db", s11_max),
        ("gs_s21_1575_db", s21_1575),
        ("gs_notch_db", s21_min - s21_1575),
        ("lg_step_min_db", float(step.min())),
        ("lg_step_max_db", float(step.max())),
        ("lg_s11_max_db", float(lg_s11_db.max())),
        ("off_s21_max_db", float(s21_db["sleep"].max())),
    ]


BENCHES = {
    "sp": sp, "lg": gain_step, "stab": stab, "stab_gs": stab_gs, "noise": noise, "noise_gs": noise_gs, "psrr": psrr,
    "idle": idle, "wake": wake, "tran": tran, "kick_lg": kick_lg, "loop": loop, "loop_gs": loop_gs,
    "gain_change": gain_change,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set (it must name the folder that holds the bench's files)")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
        figures = BENCHES[bench](folder)

        # Print nothing until every figure is finite, because a failing bench must print no figure.
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
