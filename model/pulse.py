# Pulse response and group delay

import numpy as np

PULSE_LOW = 3e9
PULSE_HIGH = 11e9
POINTS = 8192
# The tail after the main lobe is searched for this long, a quarter of the 40 ns repeat.
TAIL_S = 10e-9


class PulseError(Exception):
    """A transfer function that can't give the pulse figures."""


def uniform_step(frequency):
    steps = np.diff(frequency)
    step = steps.mean()
    if not np.allclose(steps, step, rtol=1e-6):
        raise PulseError("the frequency grid is not uniform")
    bins = frequency / step
    if not np.allclose(bins, np.round(bins), atol=1e-6):
        raise PulseError("the frequency grid is not on multiples of its step")
    return step


def band_spectrum(frequency, low=PULSE_LOW, high=PULSE_HIGH):
    # Hann-shaped band, so the input pulse itself has low sidelobes
    inside = (frequency >= low) & (frequency <= high)
    return np.where(inside, np.sin(np.pi * (frequency - low) / (high - low)) ** 2, 0.0)


def analytic(frequency, spectrum):
    """Complex envelope-carrying signal of a one-sided spectrum on the grid, over one repeat."""
    step = uniform_step(frequency)
    if frequency[0] > PULSE_LOW or frequency[-1] < PULSE_HIGH:
        raise PulseError("the grid does not cover the pulse's band")
    bins = np.round(frequency / step).astype(int)
    if bins[-1] >= POINTS:
        raise PulseError("the grid runs past the transform's length")
    line = np.zeros(POINTS, complex)
    line[bins] = spectrum
    signal = np.fft.ifft(line) * POINTS * 2
    time = np.arange(POINTS) / (POINTS * step)
    return time, signal


def pulse(frequency, s21):
    spectrum = band_spectrum(frequency)
    time, source = analytic(frequency, spectrum)
    _, output = analytic(frequency, spectrum * s21)
    return time, source, output


def ringing_db(time, signal):
    """Largest envelope peak after the main lobe, against the main lobe."""
    envelope = np.abs(signal)
    peak = int(np.argmax(envelope))

    # walk down the main lobe to its first minimum
    end = peak
    while end + 1 < len(envelope) and envelope[end + 1] <= envelope[end]:
        end += 1
    tail = (time > time[end]) & (time <= time[peak] + TAIL_S)
    if end == len(envelope) - 1 or not tail.any():
        raise PulseError("the main lobe runs to the end of the window")
    return float(20 * np.log10(envelope[tail].max() / envelope[peak]))


def group_delay(frequency, s21):
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * frequency)


def delay_variation_ps(frequency, s21, low=3.5e9, high=8e9):
    delay = group_delay(frequency, s21)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float((delay[inside].max() - delay[inside].min()) * 1e12)
