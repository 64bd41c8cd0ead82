# Transient figures

from collections import namedtuple

import numpy as np

from .data import MeasureError

TIME_TOLERANCE = 1e-15
WINDOW_SAMPLES = 3

Kick = namedtuple("Kick", "baseline peak early tail late decay_db")


def seconds(value):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(value) >= scale:
            return f"{value / scale:.6g} {unit}"
    return f"{value / 1e-12:.6g} ps"


def window(time, start, stop):
    inside = (time >= start - TIME_TOLERANCE) & (time <= stop + TIME_TOLERANCE)
    count = int(inside.sum())
    if count < WINDOW_SAMPLES:
        raise MeasureError(f"{seconds(start)} to {seconds(stop)} holds {count} samples, fewer than {WINDOW_SAMPLES}")
    return inside


def mean_over(time, values, start, stop):
    # Weight by time, because the simulator's step is not uniform.
    window(time, start, stop)
    inner = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inner, [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def settled(time, values, fraction=0.05):
    start = time[-1] - fraction * (time[-1] - time[0])
    return mean_over(time, values, start, time[-1])


def drift(time, values, fraction=0.10):
    start = time[-1] - fraction * (time[-1] - time[0])
    inside = window(time, start, time[-1])
    samples = np.append(values[inside], np.interp(start, time, values))
    return float(samples.max() - samples.min())


def settle_time(time, values, final, tolerance=0.01):
    limit = tolerance * abs(final)
    outside = np.abs(values - final) > limit
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        raise MeasureError(f"the signal is still {tolerance:.0%} away from {final:.6g} at the end of the run")

    # interpolate where the signal enters the band
    edge = final + np.sign(values[last] - final) * limit
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def kick_response(time, vout, tkick, max_step=3e-12):
    if time[0] > tkick - 0.5e-9 + TIME_TOLERANCE:
        raise MeasureError(f"the run starts at {seconds(time[0])}, after the baseline window that opens 0.5 ns before the kick")
    if time[-1] < tkick + 40e-9 - TIME_TOLERANCE:
        raise MeasureError(f"the run ends at {seconds(time[-1])}, before {seconds(tkick + 40e-9)} (40 ns after the kick)")

    # check the step over the decay window, counting the steps that straddle its edges
    first = int(np.searchsorted(time, tkick + 10e-9, side="right")) - 1
    last = int(np.searchsorted(time, tkick + 40e-9, side="left"))
    step = float(np.diff(time[max(first, 0):last + 1]).max())
    if step > max_step + TIME_TOLERANCE:
        raise MeasureError(f"the time step reaches {seconds(step)} between 10 and 40 ns after the kick, above {seconds(max_step)}")

    # envelope around the baseline
    baseline = mean_over(time, vout, tkick - 0.5e-9, tkick)
    envelope = np.abs(vout - baseline)
    peak = float(envelope[time >= tkick - TIME_TOLERANCE].max())
    late = float(envelope[window(time, tkick + 10e-9, tkick + 40e-9)].max())
    if late == 0:
        raise MeasureError("the output is flat from 10 to 40 ns after the kick, so the decay has no level")

    # Judge growth about a straight line fitted from 10 to 40 ns. The kick shifts the bias
    # filter, which recovers over microseconds, and that drift must not read as a growing mode.
    uniform = np.linspace(tkick + 10e-9, tkick + 40e-9, 30001)
    slope, offset = np.polyfit(uniform - tkick, np.interp(uniform, time, vout), 1)
    ringing = np.abs(vout - (offset + slope * (time - tkick)))
    early = float(ringing[window(time, tkick + 10e-9, tkick + 20e-9)].max())
    tail = float(ringing[window(time, tkick + 30e-9, tkick + 40e-9)].max())
    if not tail < early:
        raise MeasureError(f"envelope does not decay: {tail:.4g} V from 30 to 40 ns against {early:.4g} V from 10 to 20 ns")
    return Kick(baseline, peak, early, tail, late, 20 * np.log10(late / peak))


def tone_amplitude(time, vout, frequency, span=3e-9, periods_min=10, points_min=20):
    period = 1 / frequency
    periods = int(np.floor(span * frequency * (1 + 1e-9)))
    if periods < periods_min:
        raise MeasureError(f"the last {seconds(span)} hold {periods} periods of the tone, fewer than {periods_min}")
    start = time[-1] - periods * period
    if start < time[0] - TIME_TOLERANCE:
        raise MeasureError(f"the run lasts {seconds(time[-1] - time[0])}, shorter than {periods} tone periods")

    # Refuse a coarse run, because linear resampling would shrink the tone.
    inside = window(time, start, time[-1])
    step = float(np.diff(time[max(int(np.argmax(inside)) - 1, 0):]).max())
    if step > period / points_min + TIME_TOLERANCE:
        raise MeasureError(f"the time step reaches {seconds(step)} in the tone window, above a {points_min}th of a period")

    # resample whole periods and take the bin at the tone
    points = max(points_min, int(np.ceil(period / step))) * periods
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, vout)
    samples = samples - samples.mean()
    phasor = 2 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(abs(phasor))


def transducer_gain_db(amplitude, vtone, rsource, rload):
    for name, value in (("vtone", vtone), ("rsource", rsource), ("rload", rload)):
        if not value > 0:
            raise MeasureError(f"{name} is {value}, where it must be positive")
    if amplitude == 0:
        raise MeasureError("the output holds no tone")
    return 20 * np.log10(2 * amplitude / vtone) + 10 * np.log10(rsource / rload)


def running_mean(time, values, grid, span):
    """Time-weighted mean of values over the span before each time of the grid."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    return (np.interp(grid, time, integral) - np.interp(grid - span, time, integral)) / span


def tone_periods(time, values, frequency, start, stop):
    """Mean and tone amplitude over each whole period of the tone from start to stop."""
    period = 1 / frequency
    count = int(np.floor((stop - start) * frequency * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns holds no whole period of the tone")
    window(time, start, stop)
    starts = start + np.arange(count) * period
    points = 64
    phase = 2 * np.pi * np.arange(points) / points
    grid = starts[:, None] + (np.arange(points) / points) * period
    samples = np.interp(grid, time, values)
    means = samples.mean(axis=1)
    amplitudes = 2 / points * np.abs(np.sum((samples - means[:, None]) * np.exp(-1j * phase), axis=1))
    return starts, means, amplitudes


def settling_after(starts, amplitudes, edge, end, final, tolerance=0.1):
    """Time from the edge to the start of the first period after which every period up to the end
    holds the tone within the tolerance of its final amplitude."""
    after = np.flatnonzero((starts >= edge) & (starts < end))
    outside = np.abs(amplitudes[after] / final - 1) > tolerance
    if not outside.any():
        return float(starts[after[0]] - edge)
    last = int(np.flatnonzero(outside)[-1])
    if last == len(after) - 1:
        raise MeasureError(f"the tone is still {tolerance:.0%} away from its final amplitude {(end - edge) * 1e9:.4g} ns after the edge")
    return float(starts[after[last + 1]] - edge)


def crossing(time, values, level, start, rising):
    """Time of the first crossing of the level after start, in the given direction."""
    after = np.flatnonzero(time >= start)
    if len(after) < 2:
        raise MeasureError(f"nothing follows {seconds(start)}")
    samples = values[after]
    above = samples > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if not len(edges):
        raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {seconds(start)}")
    first = after[edges[0]]
    fraction = (level - values[first]) / (values[first + 1] - values[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))
