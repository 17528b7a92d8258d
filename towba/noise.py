import numpy as np

from towba import table
from towba.errors import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise_v_per_rthz, rs=50.0):
    """Noise factor of an amplifier whose bench source and load resistors are noiseless.

    inoise is the input-referred density in V/sqrt(Hz), referred to the source voltage, and rs the
    source's resistance, the real part of its impedance: the form holds for a series source of any
    reactance. Both may be arrays of one shape.
    """
    inoise = np.asarray(inoise_v_per_rthz, dtype=float)
    resistance = np.asarray(rs, dtype=float)
    bad = ~(np.isfinite(resistance) & (resistance > 0))
    if bad.any():
        raise MeasurementError(f"source resistance {float(resistance[bad].flat[0]):g} ohm not positive")
    if not np.isfinite(inoise).all() or (inoise < 0).any():
        raise MeasurementError("input noise density must be finite and not negative")
    return 1 + inoise**2 / (4 * BOLTZMANN * T0 * resistance)


def noise_figure_db(inoise_v_per_rthz, rs=50.0):
    """Noise figure in dB of noise_factor's amplifier."""
    return 10 * np.log10(noise_factor(inoise_v_per_rthz, rs))


def noise_figure_at(path, frequency=1e9, rs=50.0):
    # a spot noise run writes a single row
    data = table.read(path, least_rows=1)
    return float(noise_figure_db(table.value_at(data, "inoise_spectrum", frequency), rs))


def noise_figure_sweep(path, rs=50.0):
    """Frequency and noise figure at every point of a swept .noise table."""
    data = table.read(path)
    frequency = table.column(data, "frequency")
    if not (frequency > 0).all():
        raise MeasurementError(f"{path}: frequencies must be positive")
    return frequency.copy(), noise_figure_db(table.column(data, "inoise_spectrum"), rs)
