import argparse
import math
import re
import sys

from towba import noise, oplog, sparams, table, tones, touchstone
from towba.errors import MeasurementError, report


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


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


def plot(path_s2p, path_png):
    # matplotlib takes a second to import; only plotting commands pay for it
    from towba.plot import s_parameter_plot

    s_parameter_plot(path_s2p, path_png)


def sp(arguments):
    frequency, s = touchstone.read(arguments.file)
    s11, s21, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 1, 1]
    low, high = arguments.band
    mu_min, mu_frequency = sparams.least_mu(frequency, s, *arguments.mu_band)
    figures = checked({
        "s21_min_db": sparams.least_db(frequency, s21, low, high)[0],
        "s11_max_db": sparams.greatest_db(frequency, s11, low, high)[0],
        "s22_max_db": sparams.greatest_db(frequency, s22, low, high)[0],
        "mu_min": mu_min,
        "mu_min_freq_ghz": mu_frequency / 1e9,
        f"s21_{label(arguments.at)}_db": sparams.db_at(frequency, s21, arguments.at),
        "s21_3g_db": sparams.db_at(frequency, s21, 3e9),
    })
    if arguments.plot:
        plot(arguments.file, arguments.plot)
    return figures


def noise_figure(arguments):
    name = arguments.name or f"nf_{label(arguments.at)}_db"
    if not re.fullmatch(r"\w+", name):
        raise MeasurementError(f"figure name {name!r} is not a single word")
    return checked({name: noise.noise_figure_at(arguments.file, arguments.at, arguments.rs)})


def tone_gains(arguments):
    names = [f"gain_{megahertz(frequency)}mhz_db" for frequency in arguments.freqs]
    if len(set(names)) != len(names):
        raise MeasurementError("a tone frequency is given twice")
    data = table.read(arguments.file)
    gains = tones.gain_db(
        table.column(data, "time"),
        table.column(data, arguments.input),
        table.column(data, arguments.output),
        arguments.freqs,
        arguments.start,
        arguments.stop,
    )
    figures = dict(zip(names, gains))
    figures["gain_db"] = min(gains)
    return checked(figures)


def compression(arguments):
    if arguments.drift and arguments.cycles % 2:
        raise MeasurementError("--drift needs an even --cycles, so that each half holds whole periods")
    transient = table.read(arguments.tran_file)
    small_signal = table.read(arguments.ac_file, least_rows=1)

    # small signal
    gss = table.value_at(small_signal, "gss", arguments.freq)
    if not gss > 0:
        raise MeasurementError(f"{arguments.ac_file}: gss {gss:g} at {arguments.freq:g} Hz not positive")
    gain_ss = 20 * math.log10(gss)

    # large signal
    time = table.column(transient, "time")
    start, stop = tones.last_cycles_window(time, arguments.freq, arguments.cycles)
    gain_ls = tones.gain_db(
        time,
        table.column(transient, arguments.input),
        table.column(transient, arguments.output),
        arguments.freq,
        start,
        stop,
    )
    figures = {
        "gain_ss_db": gain_ss,
        "gain_ls_db": gain_ls,
        "comp_db": tones.compression_db(gain_ss, gain_ls),
    }

    # drain drift
    for name in arguments.drift:
        word = re.sub(r"\W", "_", name.lower())
        signal = table.column(transient, name)
        figures[f"drift_{word}_mv"] = 1e3 * tones.drift(time, signal, start, stop)
    return checked(figures)


def plot_only(arguments):
    plot(arguments.file, arguments.png)
    return {}


def operating_point(arguments):
    oplog.check(arguments.log)
    return {}


def parser():
    top = Parser(prog="python -m towba", description="TOWBA measurements")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sp", help="figures from a 2-port Touchstone file")
    command.add_argument("file")
    command.add_argument("--band", nargs=2, type=float, default=[0.1e9, 3e9], metavar=("LOW", "HIGH"))
    command.add_argument("--mu-band", nargs=2, type=float, default=[10e6, 20e9], metavar=("LOW", "HIGH"))
    command.add_argument("--at", type=float, default=1e9, metavar="FREQ")
    command.add_argument("--plot", metavar="PNG")
    command.set_defaults(run=sp)

    command = commands.add_parser("noise", help="noise figure from a .noise wrdata table")
    command.add_argument("file")
    command.add_argument("--at", type=float, default=1e9, metavar="FREQ")
    command.add_argument("--rs", type=float, default=50.0, metavar="OHMS")
    command.add_argument("--name")
    command.set_defaults(run=noise_figure)

    command = commands.add_parser("tones", help="gain of each tone of a transient")
    command.add_argument("file")
    command.add_argument("--input", required=True, metavar="COL")
    command.add_argument("--output", required=True, metavar="COL")
    command.add_argument("--freqs", nargs="+", type=float, required=True, metavar="F")
    command.add_argument("--start", type=float, required=True, metavar="T0")
    command.add_argument("--stop", type=float, required=True, metavar="T1")
    command.set_defaults(run=tone_gains)

    command = commands.add_parser("compression", help="gain compression of a transient")
    command.add_argument("tran_file")
    command.add_argument("ac_file")
    command.add_argument("--input", required=True, metavar="COL")
    command.add_argument("--output", required=True, metavar="COL")
    command.add_argument("--freq", type=float, required=True, metavar="F")
    command.add_argument("--cycles", type=int, required=True, metavar="N")
    command.add_argument("--drift", nargs="+", default=[], metavar="COL")
    command.set_defaults(run=compression)

    command = commands.add_parser("oplog", help="fail where the operating point came from the transient fallback")
    command.add_argument("log")
    command.set_defaults(run=operating_point)

    command = commands.add_parser("plot", help="S21, S11 and S22 against frequency")
    command.add_argument("file")
    command.add_argument("png")
    command.set_defaults(run=plot_only)
    return top


def main(argv=None):
    def work():
        arguments = parser().parse_args(argv)
        return arguments.run(arguments)

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
