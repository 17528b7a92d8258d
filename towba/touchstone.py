from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from towba.errors import MeasurementError
from towba.table import number, text

REFERENCE = 50.0
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
# Touchstone 1.0's unit where the option line names none
DEFAULT_UNIT = "ghz"
FORMATS = {"ri", "ma", "db"}
PARAMETERS = {"s", "y", "z", "g", "h"}
FIELDS = 9
NOISE_FIELDS = 5
NOISE_HEADING = "noise parameters: frequency (Hz), NFmin (dB), |Gamma_opt|, angle (deg), Rn / 50 ohm"
# scikit-rf turns NFmin, Gamma_opt and Rn into a correlation matrix and back
NOISE_AGREEMENT = 1e-9


@dataclass(frozen=True)
class Noise:
    """A Touchstone 1.0 noise-parameter block: Gamma_opt against the reference, rn = Rn / 50 ohm."""

    frequency: np.ndarray
    nfmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn: np.ndarray


def read(path):
    path = Path(path)
    network, _ = network_of(path)
    return network.f.copy(), network.s.copy()


def read_noise(path):
    """The noise-parameter block, as the text holds it and as scikit-rf reads it, which must agree."""
    path = Path(path)
    network, noise = network_of(path)
    if noise is None:
        raise MeasurementError(f"{path}: no noise-parameter block")
    check_noise_network(path, network, noise)
    return noise


def network_of(path):
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: not a .s2p file")
    rows, noise = check_text(path, text(path))

    try:
        network = skrf.Network(str(path))
    except Exception as error:  # whatever scikit-rf trips on, the file is at fault
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None

    check_network(path, network, rows)
    if network.noisy != (noise is not None):
        raise MeasurementError(f"{path}: scikit-rf and this reader differ on whether it has a noise block")
    return network, noise


def write(path, frequency, s, comments=(), noise=None):
    """Touchstone 1.0, RI against 50 ohm, with each of comments as a '!' line above the option line,
    and the noise-parameter block after the S-parameter rows if noise is given."""
    path = Path(path)
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)

    # inputs
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: not a .s2p file")
    for comment in comments:
        if not comment.isprintable():
            raise MeasurementError(f"{path}: comment {comment!r} is not one printable line")
    if frequency.ndim != 1 or frequency.size == 0 or s.shape != (frequency.size, 2, 2):
        raise MeasurementError(f"{path}: s must have shape (n, 2, 2) for n frequencies")
    check_frequency(path, frequency)
    if not np.isfinite(s).all():
        raise MeasurementError(f"{path}: S parameters not finite")
    if noise is not None:
        noise = checked_noise(path, noise)
        if not noise.frequency[0] < frequency[-1]:
            raise MeasurementError(
                f"{path}: the noise block must start below the last S-parameter frequency, "
                f"{frequency[-1]:g} Hz, to be told from it"
            )
        check_noise_band(path, noise, frequency)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE)
    network.comments = "\n".join(f" {comment}" for comment in comments)
    network.write_touchstone(str(path), skrf_comment=False, form="ri", r_ref=REFERENCE)
    if noise is not None:
        lines = [f"! {NOISE_HEADING}"]
        magnitude, angle = np.abs(noise.gamma_opt), np.angle(noise.gamma_opt, deg=True)
        for row in zip(noise.frequency, noise.nfmin_db, magnitude, angle, noise.rn):
            lines.append(" ".join(f"{value:.12g}" for value in row))
        with open(path, "a") as handle:
            handle.write("\n".join(lines) + "\n")

    # read back
    written_frequency, written_s = read(path)
    if not (
        np.allclose(written_frequency, frequency, rtol=1e-12, atol=0)
        and np.allclose(written_s, s, rtol=1e-12, atol=1e-15)
    ):
        raise MeasurementError(f"{path}: the file written does not read back the same")
    if noise is not None and not same_noise(read_noise(path), noise, 1e-10):
        raise MeasurementError(f"{path}: the noise block written does not read back the same")


def checked_noise(where, noise):
    frequency = np.asarray(noise.frequency, dtype=float)
    values = Noise(
        frequency,
        np.asarray(noise.nfmin_db, dtype=float),
        np.asarray(noise.gamma_opt, dtype=complex),
        np.asarray(noise.rn, dtype=float),
    )
    if frequency.ndim != 1 or frequency.size == 0 or any(
        np.shape(part) != frequency.shape for part in (values.nfmin_db, values.gamma_opt, values.rn)
    ):
        raise MeasurementError(f"{where}: the noise block needs one NFmin, Gamma_opt and Rn a frequency")
    check_frequency(where, frequency)
    if not all(np.isfinite(part).all() for part in (values.nfmin_db, values.gamma_opt, values.rn)):
        raise MeasurementError(f"{where}: noise parameters not finite")
    if (values.nfmin_db < 0).any() or (np.abs(values.gamma_opt) >= 1).any() or (values.rn <= 0).any():
        raise MeasurementError(
            f"{where}: a noise row with NFmin below 0 dB, |Gamma_opt| of 1 or more, or Rn not positive"
        )
    return values


def same_noise(first, second, tolerance):
    return (
        np.allclose(first.frequency, second.frequency, rtol=1e-12, atol=0)
        and np.allclose(first.nfmin_db, second.nfmin_db, rtol=tolerance, atol=tolerance)
        and np.allclose(first.gamma_opt, second.gamma_opt, rtol=tolerance, atol=tolerance)
        and np.allclose(first.rn, second.rn, rtol=tolerance, atol=0)
    )


def check_text(path, content):
    """The number of S-parameter rows, and the noise block or None. The block starts at the first row of
    five fields below the last S-parameter frequency, and runs to the end."""
    options = None
    frequencies = []
    noise_rows = []
    for line_number, line in enumerate(content.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        where = f"{path} line {line_number}"

        if line.startswith("["):
            raise MeasurementError(f"{where}: keyword {line.split()[0]} of Touchstone 2; version 1 only")
        if line.startswith("#"):
            if options is not None:
                raise MeasurementError(f"{where}: a second option line")
            options = check_options(where, line)
            continue
        if options is None:
            raise MeasurementError(f"{where}: data before any option line such as '# Hz S RI R 50'")

        fields = line.split()
        values = [number(field, where) for field in fields]
        frequency = values[0]
        if frequency <= 0:
            raise MeasurementError(f"{where}: frequency {fields[0]} not positive")

        # noise block
        starts = not noise_rows and frequencies and len(fields) == NOISE_FIELDS
        if starts and frequency >= frequencies[-1]:
            raise MeasurementError(
                f"{where}: a noise row must start below the last S-parameter frequency {frequencies[-1]:g}"
            )
        if noise_rows or starts:
            if len(fields) != NOISE_FIELDS:
                raise MeasurementError(f"{where}: {len(fields)} fields, a noise row has {NOISE_FIELDS}")
            if noise_rows and frequency <= noise_rows[-1][0]:
                raise MeasurementError(f"{where}: noise frequency {fields[0]} does not increase")
            noise_rows.append(values)
            continue

        if len(fields) != FIELDS:
            raise MeasurementError(
                f"{where}: {len(fields)} fields, a 2-port row has {FIELDS} (frequency and 4 pairs)"
            )
        if frequencies and frequency <= frequencies[-1]:
            raise MeasurementError(f"{where}: frequency {fields[0]} does not increase")
        frequencies.append(frequency)

    if options is None:
        raise MeasurementError(f"{path}: no option line such as '# Hz S RI R 50'")
    if not frequencies:
        raise MeasurementError(f"{path}: no data rows")
    if not noise_rows:
        return len(frequencies), None

    # the block's frequencies in the option line's unit, the reflection as magnitude and angle whatever
    # the S-parameters' format
    unit = next((field for field in options if field in UNITS), DEFAULT_UNIT)
    rows = np.array(noise_rows)
    noise = Noise(
        rows[:, 0] * UNITS[unit],
        rows[:, 1],
        rows[:, 2] * np.exp(1j * np.radians(rows[:, 3])),
        rows[:, 4],
    )
    return len(frequencies), checked_noise(path, noise)


def check_options(where, line):
    fields = line[1:].lower().split()
    reference = REFERENCE
    index = 0
    while index < len(fields):
        field = fields[index]
        if field == "r":
            if index + 1 == len(fields):
                raise MeasurementError(f"{where}: option R without a value")
            reference = number(fields[index + 1], where)
            index += 2
            continue
        if field in PARAMETERS - {"s"}:
            raise MeasurementError(f"{where}: {field.upper()} parameters; S parameters only")
        if field not in UNITS.keys() | FORMATS | {"s"}:
            raise MeasurementError(f"{where}: unknown option {field}")
        index += 1
    if reference != REFERENCE:
        raise MeasurementError(f"{where}: reference {reference:g} ohm; {REFERENCE:g} ohm only")
    return fields


def check_frequency(path, frequency):
    if not np.isfinite(frequency).all() or (frequency <= 0).any():
        raise MeasurementError(f"{path}: frequencies must be positive and finite")
    if (np.diff(frequency) <= 0).any():
        raise MeasurementError(f"{path}: frequencies must increase")


def check_network(path, network, rows):
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, 2 expected")
    if network.f.shape != (rows,):
        raise MeasurementError(f"{path}: scikit-rf read {network.f.size} of {rows} rows")
    if not np.all(network.z0 == REFERENCE):
        raise MeasurementError(f"{path}: reference impedance not {REFERENCE:g} ohm")
    check_frequency(path, network.f)
    if not np.isfinite(network.s).all():
        raise MeasurementError(f"{path}: S parameters not finite")


def check_noise_band(path, noise, frequency):
    # scikit-rf reads the block back at its own frequencies by interpolating the S-parameters there
    if noise.frequency[0] < frequency[0] or noise.frequency[-1] > frequency[-1]:
        raise MeasurementError(
            f"{path}: noise frequencies {noise.frequency[0]:g} to {noise.frequency[-1]:g} Hz "
            f"lie outside the S-parameters' {frequency[0]:g} to {frequency[-1]:g} Hz"
        )


def check_noise_network(path, network, noise):
    """scikit-rf's reading of the block at its own frequencies, with Rn scaled by the reference."""
    check_noise_band(path, noise, network.f)
    if not np.allclose(network.noise_freq.f, noise.frequency, rtol=1e-12, atol=0):
        raise MeasurementError(f"{path}: scikit-rf reads other noise frequencies")
    at_noise = network.copy()
    at_noise.resample(network.noise_freq)
    theirs = Noise(at_noise.f, at_noise.nfmin_db, at_noise.g_opt, at_noise.rn / REFERENCE)
    if not same_noise(theirs, noise, NOISE_AGREEMENT):
        raise MeasurementError(f"{path}: scikit-rf reads other noise parameters than the block holds")
