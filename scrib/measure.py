"""Measurements on sampled filter outputs: impulse-response DTFT, -3 dB search, settling and sine fit."""

import math

import numpy as np


class MeasurementError(ValueError):
    """Raised when a record is missing, garbled or too short to measure."""


def _finite_array(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need a 1-D record of at least {minimum} points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: record holds NaN or infinite values")
    return array


def dtft(response, frequencies, sample_rate):
    """Transfer function of a sampled impulse response, zero-padded to infinite length.

    The sum is evaluated directly, which equals an FFT padded without limit and
    avoids reading the curve between bins.
    """
    response = _finite_array(response, "impulse response")
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    index = np.arange(response.size)
    phase = -2j * math.pi * np.outer(frequencies, index) / sample_rate
    return np.exp(phase) @ response


def gain_db(response, frequency, sample_rate):
    value = abs(dtft(response, [frequency], sample_rate)[0])
    if value <= 0:
        raise MeasurementError(f"zero response at {frequency} Hz")
    return 20 * math.log10(value)


def f3db(response, sample_rate, reference_hz=10e3, points=2000):
    """Lowest frequency at which the gain falls 3 dB below its value at reference_hz."""
    reference = gain_db(response, reference_hz, sample_rate)
    grid = np.linspace(reference_hz, sample_rate / 2, points)
    magnitude = 20 * np.log10(np.abs(dtft(response, grid, sample_rate)) + 1e-300) - reference
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its reference gain")
    high = grid[below[0]]
    low = grid[below[0] - 1] if below[0] > 0 else reference_hz

    # bisection on the exact transfer function
    for _ in range(60):
        middle = 0.5 * (low + high)
        if gain_db(response, middle, sample_rate) - reference < -3.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def transfer_figures(response, sample_rate, amplitude, record_min=3e-6):
    """Gain, -3 dB frequency and attenuations from the baseline-subtracted output samples.

    response[0] is the first sample after the input impulse. amplitude is the
    input step in volts held for one sample.
    """
    samples = _finite_array(response, "impulse response")
    if amplitude == 0:
        raise MeasurementError("impulse amplitude is zero")
    if samples.size / sample_rate < record_min:
        raise MeasurementError(
            f"record of {samples.size / sample_rate * 1e6:.2f} us is shorter than {record_min * 1e6:.2f} us")
    h = samples / amplitude
    gain_10k = gain_db(h, 10e3, sample_rate)
    return {
        "gain_10k_db": gain_10k,
        "f3db_mhz": f3db(h, sample_rate) / 1e6,
        "atten_6m_db": gain_10k - gain_db(h, 6e6, sample_rate),
        "atten_20m_db": gain_10k - gain_db(h, 20e6, sample_rate),
        "atten_40m_db": gain_10k - gain_db(h, 40e6, sample_rate),
    }


def impulse_figures(response, sample_rate, amplitude, ring_window=(2e-6, 3e-6), record_min=3e-6):
    """Figures of the impulse bench: those of transfer_figures() and the ring, the largest sample in
    ring_window after the impulse against the peak."""
    figures = transfer_figures(response, sample_rate, amplitude, record_min)
    h = _finite_array(response, "impulse response") / amplitude
    start, stop = (int(round(t * sample_rate)) for t in ring_window)
    tail = h[start:stop]
    if tail.size < stop - start:
        raise MeasurementError("record ends before the ring window")
    figures["ring_pct"] = 100 * np.max(np.abs(tail)) / np.max(np.abs(h))
    return figures


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, by linear interpolation."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample_at(time, signal, instants):
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasurementError("sampling instant outside the record")
    return np.interp(instants, time, signal)


def settle_time(time, signal, final, band, start=0.0, hold=0.5e-6):
    """Time after start from which signal stays within band of final.

    The record must run at least hold beyond that point, or it is taken as truncated.
    """
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    if band <= 0:
        raise MeasurementError("settling band must be positive")
    keep = time >= start
    time, signal = time[keep], signal[keep]
    if time.size < 2:
        raise MeasurementError("no record after the start")
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    settled = time[0] if outside.size == 0 else time[min(outside[-1] + 1, time.size - 1)]
    if time[-1] - settled < hold:
        raise MeasurementError("record ends before the output has held within the band")
    return settled - start


def sine_fit(time, signal, frequencies):
    """Least-squares amplitudes of tones at the given frequencies, with an offset."""
    time = _finite_array(time, "time", minimum=4)
    signal = _finite_array(signal, "signal", minimum=4)
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * time), np.sin(2 * math.pi * frequency * time)]
    basis = np.column_stack(columns)
    if time.size < basis.shape[1] * 2:
        raise MeasurementError("too few samples for the tones fitted")
    weights, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    amplitudes = [math.hypot(weights[1 + 2 * k], weights[2 + 2 * k]) for k in range(len(frequencies))]
    return weights[0], amplitudes


def worst(values, key):
    """Entry of values whose key is largest, for reports that print the worst case."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=key)
