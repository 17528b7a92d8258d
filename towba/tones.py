import numpy as np

from towba.errors import MeasurementError

POINTS_PER_PERIOD = 64
WHOLE = 1e-6
EDGE = 1e-9


def check_waveform(time, signal):
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional, of one length")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasurementError("waveform not finite")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("time does not increase")


def check_window(time, start, stop):
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    slack = EDGE * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the data {time[0]:g} to {time[-1]:g} s"
        )


def whole_periods(frequencies, start, stop):
    counts = frequencies * (stop - start)
    for frequency, count in zip(frequencies, counts):
        whole = 0 < frequency < np.inf and round(count) >= 1
        if not whole or abs(count - round(count)) > WHOLE * count:
            raise MeasurementError(
                f"window {start:g} to {stop:g} s holds {count:.6g} periods of {frequency:g} Hz, "
                "not a whole number"
            )
    return np.round(counts)


def phasor(time, signal, frequency, start, stop):
    """Complex peak amplitude A e^(j phi) of A cos(2 pi f t + phi) in the window.

    Give every tone present at once: they are fitted together. Harmonics are not; over
    n periods a harmonic k of amplitude a moves the tone by up to 24 a / (k (2 pi n)^2).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    check_waveform(time, signal)
    check_window(time, start, stop)
    periods = whole_periods(frequencies, start, stop)

    # uniform grid
    count = int(POINTS_PER_PERIOD * periods.max())
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, signal)

    # The straight line is fitted together with the tones: fitted alone, it takes up part
    # of a sine-phased tone and leaves 1 - 24/(2 pi n)^2 of it over n periods (0.2 dB at 5).
    offset = grid - (start + stop) / 2
    angles = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.column_stack([np.ones(count), offset, np.cos(angles), np.sin(angles)])
    level, slope = np.linalg.lstsq(basis, samples, rcond=None)[0][:2]
    samples = samples - level - slope * offset

    # single-bin dft
    amplitude = 2 / count * np.exp(-1j * angles.T) @ samples
    return amplitude if np.ndim(frequency) else amplitude[0]


def gain_db(time, input, output, frequency, start, stop):
    incoming = np.abs(phasor(time, input, frequency, start, stop))
    outgoing = np.abs(phasor(time, output, frequency, start, stop))
    if not (incoming > 0).all():
        raise MeasurementError("no input tone in the window")
    return 20 * np.log10(outgoing / incoming)


def last_cycles_window(time, frequency, cycles):
    if not (0 < frequency < np.inf and cycles >= 1):
        raise MeasurementError(f"{cycles} periods of {frequency:g} Hz make no window")
    stop = float(time[-1])
    start = stop - cycles / frequency
    if start < time[0] - EDGE * (time[-1] - time[0]):
        raise MeasurementError(f"the data holds fewer than {cycles} periods of {frequency:g} Hz")
    return start, stop


def compression_db(small_signal_db, large_signal_db):
    return small_signal_db - large_signal_db


def mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(points, time, signal), points) / (stop - start)


def drift(time, signal, start, stop):
    """Mean of the second half of the window less that of the first.

    Each half must hold whole periods of any tone on the signal, or the tone leaks in.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_waveform(time, signal)
    check_window(time, start, stop)
    middle = (start + stop) / 2
    return float(mean(time, signal, middle, stop) - mean(time, signal, start, middle))


def rising_edge(time, signal, level):
    """First time the signal rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    check_waveform(time, signal)
    above = signal >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        raise MeasurementError(f"the signal never rises through {level:g}")
    k = rises[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def settling_time(time, input, output, frequency, reference_db, tolerance_db, start):
    """Time from start to the end of the last whole period after it whose tone gain lies more than
    tolerance_db from reference_db. The first period must lie outside and the last inside, so that the
    data shows both the start and the settled gain."""
    period = 1 / frequency
    count = int((time[-1] - start) * frequency * (1 + 1e-9))
    if count < 2:
        raise MeasurementError(f"the data holds fewer than two periods of {frequency:g} Hz after {start:g} s")
    stops = start + period * np.arange(1, count + 1)
    gains = np.array([gain_db(time, input, output, frequency, stop - period, stop) for stop in stops])
    outside = np.abs(gains - reference_db) > tolerance_db
    if not outside[0]:
        raise MeasurementError(
            f"the gain is {gains[0]:.2f} dB in the first period, already within {tolerance_db:g} dB of "
            f"{reference_db:.2f} dB"
        )
    if outside[-1]:
        raise MeasurementError(
            f"the gain ends at {gains[-1]:.2f} dB, not within {tolerance_db:g} dB of {reference_db:.2f} dB"
        )
    last = np.flatnonzero(outside)[-1]
    return float(stops[last] - start), float(gains[-1])
