import numpy as np

from towba.errors import MeasurementError

EDGE = 1e-9


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if not 0 < low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    if frequency.min() > low * (1 + EDGE) or frequency.max() < high * (1 - EDGE):
        raise MeasurementError(
            f"data {frequency.min():g} to {frequency.max():g} Hz does not cover "
            f"the band {low:g} to {high:g} Hz"
        )
    inside = (frequency >= low * (1 - EDGE)) & (frequency <= high * (1 + EDGE))
    return frequency[inside], values[inside]


def least_db(frequency, values, low, high):
    frequency, values = band(frequency, values, low, high)
    level = db(values)
    worst = np.argmin(level)
    return float(level[worst]), float(frequency[worst])


def greatest_db(frequency, values, low, high):
    frequency, values = band(frequency, values, low, high)
    level = db(values)
    worst = np.argmax(level)
    return float(level[worst]), float(frequency[worst])


def db_at(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    level = db(values)
    exact = np.flatnonzero(np.isclose(frequency, at, rtol=EDGE, atol=0))
    if exact.size:
        return float(level[exact[0]])
    if not frequency[0] < at < frequency[-1]:
        raise MeasurementError(
            f"{at:g} Hz lies outside the data {frequency[0]:g} to {frequency[-1]:g} Hz"
        )

    # linear in dB against log frequency
    above = np.searchsorted(frequency, at)
    below = above - 1
    position = np.log(at / frequency[below]) / np.log(frequency[above] / frequency[below])
    return float(level[below] + position * (level[above] - level[below]))


def mu(s):
    """Edwards-Sinsky stability factor; above 1 the two-port is unconditionally stable."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_mu(frequency, s, low, high):
    frequency, s = band(frequency, s, low, high)
    values = mu(s)
    worst = np.argmin(values)
    return float(values[worst]), float(frequency[worst])
