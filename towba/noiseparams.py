import math
from dataclasses import dataclass

import numpy as np

from towba import noise, table
from towba.errors import MeasurementError

REFERENCE = 50.0
COEFFICIENTS = 4
# the form's four coefficients and one source more, so that the residual judges the fit
LEAST_SOURCES = 5
# singular values under this share of the largest count as zero
RANK_TOLERANCE = 1e-9
# the bench's six sources give about 21 at every frequency; five on a ring of constant |Gamma_s|, a line
# of resistors or 50 ohm with series reactances give rank 3, and one point of a ring moved out by 0.001
# gives about 5000
CONDITION_BOUND = 1e3
# a linear two-port fits the form exactly: more than this is a bench error
RESIDUAL_BOUND_DB = 0.01
LEAST_FMIN = 1 - 1e-9
COLUMNS = ("frequency", "resistance", "inductance", "capacitance", "inoise_spectrum")


@dataclass(frozen=True)
class NoiseParameters:
    """One frequency's fit: Gamma_opt against 50 ohm, Rn in ohm, the residual the largest over the
    sources of the measured less the fitted noise figure, in dB."""

    frequency: float
    nfmin_db: float
    gamma_opt: complex
    rn_ohm: float
    rank: int
    condition: float
    residual_db: float
    sources: int

    @property
    def gamma_opt_mag(self):
        return abs(self.gamma_opt)

    @property
    def gamma_opt_deg(self):
        return math.degrees(math.atan2(self.gamma_opt.imag, self.gamma_opt.real))

    @property
    def rn(self):
        """Rn normalised to 50 ohm, as Touchstone holds it."""
        return self.rn_ohm / REFERENCE

    @property
    def y_opt(self):
        """The optimum source admittance in S."""
        return complex(admittance(self.gamma_opt))


def gamma(admittance):
    """Reflection against 50 ohm of a source admittance in S."""
    y = np.asarray(admittance, dtype=complex) * REFERENCE
    return (1 - y) / (1 + y)


def admittance(reflection):
    """Source admittance in S of a reflection against 50 ohm."""
    reflection = np.asarray(reflection, dtype=complex)
    return (1 - reflection) / (1 + reflection) / REFERENCE


def noise_factor(nfmin_db, gamma_opt, rn_ohm, source_admittance):
    """F of the form at each source admittance: the fit's inverse, for checks."""
    y_source = np.asarray(source_admittance, dtype=complex)
    y_opt = admittance(gamma_opt)
    return 10 ** (nfmin_db / 10) + rn_ohm / y_source.real * np.abs(y_source - y_opt) ** 2


def fit(source_admittance, factor, frequency=0.0):
    """Noise parameters from F at each source admittance (S).

    F = Fmin + (Rn / Gs) |Ys - Yopt|^2 makes F Gs linear in (Gs, Gs^2 + Bs^2, Bs, 1). Each row is divided
    by its Gs, so that the least-squares residual is one of F, and admittances are taken against 1/50 S,
    so that the condition number is that of the source set. Refuses sources on one circle or line of the
    admittance plane (rank under 4, or a condition number over CONDITION_BOUND), a fit whose largest
    residual exceeds RESIDUAL_BOUND_DB, and parameters that no two-port has."""
    where = f"{frequency / 1e9:g} GHz" if frequency else "noise-parameter fit"
    y = np.asarray(source_admittance, dtype=complex) * REFERENCE
    factor = np.asarray(factor, dtype=float)

    # inputs
    if y.ndim != 1 or factor.shape != y.shape:
        raise MeasurementError(f"{where}: one noise factor for each source admittance")
    if y.size < LEAST_SOURCES:
        raise MeasurementError(f"{where}: {y.size} sources, {LEAST_SOURCES} or more needed")
    if not (np.isfinite(y).all() and np.isfinite(factor).all()):
        raise MeasurementError(f"{where}: source admittances and noise factors must be finite")
    if not (y.real > 0).all():
        raise MeasurementError(f"{where}: a source conductance is not positive")
    if not (factor >= 1).all():
        raise MeasurementError(f"{where}: a noise factor is below 1")

    # source set
    g, b = y.real, y.imag
    design = np.column_stack([g, g * g + b * b, b, np.ones_like(g)]) / g[:, None]
    singular = np.linalg.svd(design, compute_uv=False)
    rank = int(np.sum(singular > singular[0] * RANK_TOLERANCE))
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else math.inf
    if rank < COEFFICIENTS:
        raise MeasurementError(
            f"{where}: the sources give rank {rank} of {COEFFICIENTS}: they lie on one circle or line of the "
            "admittance plane (a ring of constant |Gamma_s|, resistors alone, one resistance with reactances)"
        )
    if condition > CONDITION_BOUND:
        raise MeasurementError(
            f"{where}: the sources' condition number {condition:.3g} is over {CONDITION_BOUND:g}: "
            "they lie near one circle or line of the admittance plane"
        )

    # coefficients
    (linear, rn, susceptance, constant), *_ = np.linalg.lstsq(design, factor, rcond=None)
    if not rn > 0:
        raise MeasurementError(f"{where}: Rn comes out {rn * REFERENCE:.4g} ohm, not positive")
    b_opt = -susceptance / (2 * rn)
    g_opt_squared = constant / rn - b_opt**2
    if not g_opt_squared > 0:
        raise MeasurementError(f"{where}: the fit gives no positive optimum source conductance")
    g_opt = math.sqrt(g_opt_squared)
    fmin = linear + 2 * rn * g_opt
    if not fmin >= LEAST_FMIN:
        raise MeasurementError(f"{where}: Fmin comes out {fmin:.6g}, below 1")

    # residual
    fitted = design @ np.array([linear, rn, susceptance, constant])
    if not (fitted > 0).all():
        raise MeasurementError(f"{where}: the fit gives a noise factor that is not positive")
    residual_db = float(np.max(np.abs(10 * np.log10(factor / fitted))))
    if residual_db > RESIDUAL_BOUND_DB:
        raise MeasurementError(
            f"{where}: largest residual {residual_db:.3g} dB, over {RESIDUAL_BOUND_DB:g} dB: "
            "a linear two-port fits exactly, so the bench is in error"
        )

    return NoiseParameters(
        frequency=float(frequency),
        nfmin_db=10 * math.log10(fmin),
        gamma_opt=complex(gamma(complex(g_opt, b_opt) / REFERENCE)),
        rn_ohm=float(rn * REFERENCE),
        rank=rank,
        condition=condition,
        residual_db=residual_db,
        sources=int(y.size),
    )


def source_admittance(frequency, resistance, inductance, capacitance):
    """Admittance of a series R, L and C at each frequency."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    return 1 / impedance


def sources(path):
    """Each frequency of the bench's table, ascending, with its source admittances and noise factors."""
    data = table.read(path, least_rows=LEAST_SOURCES)
    frequency, resistance, inductance, capacitance, inoise = (table.column(data, name) for name in COLUMNS)
    if not (frequency > 0).all():
        raise MeasurementError(f"{path}: frequencies must be positive")
    if not (inductance >= 0).all() or not (capacitance > 0).all():
        raise MeasurementError(f"{path}: a source inductance is negative or a capacitance not positive")
    factor = noise.noise_factor(inoise, resistance)
    ys = source_admittance(frequency, resistance, inductance, capacitance)

    found = []
    left = np.ones(frequency.size, dtype=bool)
    for at in np.unique(frequency):
        same = left & np.isclose(frequency, at, rtol=table.MATCH, atol=0)
        if not same.any():
            continue
        left &= ~same
        found.append((float(at), ys[same], factor[same]))
    return found


def fit_table(path):
    """The noise parameters at each frequency of the bench's table, ascending; any refusal fails all."""
    fits = []
    for frequency, ys, factor in sources(path):
        try:
            fits.append(fit(ys, factor, frequency))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return fits
