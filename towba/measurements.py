import math
import re

from towba import noise, noiseparams, sparams, table, tones, touchstone
from towba.errors import MeasurementError

BAND = (0.1e9, 3e9)
MU_BAND = (10e6, 20e9)


def megahertz(frequency):
    whole = round(frequency / 1e6) if math.isfinite(frequency) else 0
    if whole <= 0 or not math.isclose(frequency, whole * 1e6, rel_tol=1e-9):
        raise MeasurementError(f"{frequency:g} Hz is not a whole number of MHz")
    return whole


def label(frequency):
    whole = megahertz(frequency)
    return f"{whole // 1000}g" if whole % 1000 == 0 else f"{whole}mhz"


def checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} comes out as {value}")
    return figures


def sp_figures(path, band=BAND, mu_band=MU_BAND, at=1e9):
    """Band edges, ripple, stability and S21 at one frequency and at 3 GHz of a 2-port Touchstone file."""
    frequency, s = touchstone.read(path)
    s11, s21, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 1, 1]
    low, high = band
    mu_min, mu_frequency = sparams.least_mu(frequency, s, *mu_band)
    s21_min = sparams.least_db(frequency, s21, low, high)[0]
    s21_max = sparams.greatest_db(frequency, s21, low, high)[0]
    return checked({
        "s21_min_db": s21_min,
        "s21_max_db": s21_max,
        "s21_ripple_db": s21_max - s21_min,
        "s11_max_db": sparams.greatest_db(frequency, s11, low, high)[0],
        "s22_max_db": sparams.greatest_db(frequency, s22, low, high)[0],
        "mu_min": mu_min,
        "mu_min_freq_ghz": mu_frequency / 1e9,
        f"s21_{label(at)}_db": sparams.db_at(frequency, s21, at),
        "s21_3g_db": sparams.db_at(frequency, s21, 3e9),
    })


def noise_figure(path, at=1e9, rs=50.0, name=None):
    name = name or f"nf_{label(at)}_db"
    if not re.fullmatch(r"\w+", name):
        raise MeasurementError(f"figure name {name!r} is not a single word")
    return checked({name: noise.noise_figure_at(path, at, rs)})


def noise_parameters(path):
    """NFmin, Gamma_opt, Rn and the fit's rank, condition number and residual at each frequency of the
    noise-parameter bench's table, and the band's worst of each."""
    fits = noiseparams.fit_table(path)
    figures = {}
    for fit in fits:
        at = label(fit.frequency)
        figures.update({
            f"nfmin_{at}_db": fit.nfmin_db,
            f"gamma_opt_mag_{at}": fit.gamma_opt_mag,
            f"gamma_opt_deg_{at}": fit.gamma_opt_deg,
            f"rn_{at}_ohm": fit.rn_ohm,
            f"rn_{at}": fit.rn,
            f"fit_rank_{at}": fit.rank,
            f"fit_condition_{at}": fit.condition,
            f"fit_residual_{at}_db": fit.residual_db,
        })
    figures.update({
        "nfmin_max_db": max(fit.nfmin_db for fit in fits),
        "fit_rank_min": min(fit.rank for fit in fits),
        "fit_condition_max": max(fit.condition for fit in fits),
        "fit_residual_max_db": max(fit.residual_db for fit in fits),
        "fit_frequencies": len(fits),
    })
    return checked(figures)


def tone_gains(path, input_column, output_column, freqs, start, stop):
    """Gain of each tone over one window of a transient, and the least of them as gain_db."""
    names = [f"gain_{megahertz(frequency)}mhz_db" for frequency in freqs]
    if len(set(names)) != len(names):
        raise MeasurementError("a tone frequency is given twice")
    data = table.read(path)
    gains = tones.gain_db(
        table.column(data, "time"),
        table.column(data, input_column),
        table.column(data, output_column),
        freqs,
        start,
        stop,
    )
    figures = dict(zip(names, gains))
    figures["gain_db"] = min(gains)
    return checked(figures)


def small_signal_gain_db(ac_path, freq):
    """The ac run's gss at freq, in dB."""
    gss = table.value_at(table.read(ac_path, least_rows=1), "gss", freq)
    if not gss > 0:
        raise MeasurementError(f"{ac_path}: gss {gss:g} at {freq:g} Hz not positive")
    return 20 * math.log10(gss)


def compression(tran_path, ac_path, input_column, output_column, freq, cycles, drift=()):
    """Large-signal gain over the last cycles of a transient against the ac run's gss, and the drift
    of each drift column between the halves of that window."""
    if drift and cycles % 2:
        raise MeasurementError("drift needs an even number of cycles, so that each half holds whole periods")
    transient = table.read(tran_path)
    gain_ss = small_signal_gain_db(ac_path, freq)

    # large signal
    time = table.column(transient, "time")
    start, stop = tones.last_cycles_window(time, freq, cycles)
    gain_ls = tones.gain_db(
        time,
        table.column(transient, input_column),
        table.column(transient, output_column),
        freq,
        start,
        stop,
    )
    figures = {
        "gain_ss_db": gain_ss,
        "gain_ls_db": gain_ls,
        "comp_db": tones.compression_db(gain_ss, gain_ls),
    }

    # drain drift
    for name in drift:
        word = re.sub(r"\W", "_", name.lower())
        signal = table.column(transient, name)
        figures[f"drift_{word}_mv"] = 1e3 * tones.drift(time, signal, start, stop)
    return checked(figures)


def enable_time(tran_path, ac_path, input_column, output_column, enable_column, freq, tolerance=1.0):
    """Time from the enable column's rise through half its final level to the end of the last period
    whose tone gain lies more than tolerance dB from the ac run's gss, in microseconds."""
    transient = table.read(tran_path)
    on_gain = small_signal_gain_db(ac_path, freq)

    time = table.column(transient, "time")
    enable = table.column(transient, enable_column)
    edge = tones.rising_edge(time, enable, enable[-1] / 2)
    settling, settled_gain = tones.settling_time(
        time,
        table.column(transient, input_column),
        table.column(transient, output_column),
        freq,
        on_gain,
        tolerance,
        edge,
    )
    return checked({
        "on_gain_db": on_gain,
        "settled_gain_db": settled_gain,
        "enable_time_us": 1e6 * settling,
    })
