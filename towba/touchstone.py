from pathlib import Path

import numpy as np
import skrf

from towba.errors import MeasurementError
from towba.table import number, text

REFERENCE = 50.0
UNITS = {"hz", "khz", "mhz", "ghz"}
FORMATS = {"ri", "ma", "db"}
PARAMETERS = {"s", "y", "z", "g", "h"}
FIELDS = 9


def read(path):
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: not a .s2p file")
    rows = check_text(path, text(path))

    try:
        network = skrf.Network(str(path))
    except Exception as error:  # whatever scikit-rf trips on, the file is at fault
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None

    check_network(path, network, rows)
    return network.f.copy(), network.s.copy()


def write(path, frequency, s, comments=()):
    """Touchstone 1.0, RI against 50 ohm, with each of comments as a '!' line above the option line."""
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

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=REFERENCE)
    network.comments = "\n".join(f" {comment}" for comment in comments)
    network.write_touchstone(str(path), skrf_comment=False, form="ri", r_ref=REFERENCE)

    # read back
    written_frequency, written_s = read(path)
    if not (
        np.allclose(written_frequency, frequency, rtol=1e-12, atol=0)
        and np.allclose(written_s, s, rtol=1e-12, atol=1e-15)
    ):
        raise MeasurementError(f"{path}: the file written does not read back the same")


def check_text(path, content):
    options = None
    frequencies = []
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
        if len(fields) != FIELDS:
            raise MeasurementError(
                f"{where}: {len(fields)} fields, a 2-port row has {FIELDS} (frequency and 4 pairs)"
            )
        frequency = number(fields[0], where)
        for field in fields[1:]:
            number(field, where)
        if frequency <= 0:
            raise MeasurementError(f"{where}: frequency {fields[0]} not positive")
        if frequencies and frequency <= frequencies[-1]:
            raise MeasurementError(f"{where}: frequency {fields[0]} does not increase")
        frequencies.append(frequency)

    if options is None:
        raise MeasurementError(f"{path}: no option line such as '# Hz S RI R 50'")
    if not frequencies:
        raise MeasurementError(f"{path}: no data rows")
    return len(frequencies)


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
        if field not in UNITS | FORMATS | {"s"}:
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
