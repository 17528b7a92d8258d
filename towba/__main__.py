import sys

from towba import measurements, oplog
from towba.errors import Parser, report


def plot(path_s2p, path_png):
    # matplotlib takes a second to import; only plotting commands pay for it
    from towba.plot import s_parameter_plot

    s_parameter_plot(path_s2p, path_png)


def sp(arguments):
    figures = measurements.sp_figures(arguments.file, band=arguments.band, mu_band=arguments.mu_band, at=arguments.at)
    if arguments.plot:
        plot(arguments.file, arguments.plot)
    return figures


def noise_figure(arguments):
    return measurements.noise_figure(arguments.file, at=arguments.at, rs=arguments.rs, name=arguments.name)


def noise_parameters(arguments):
    return measurements.noise_parameters(arguments.file)


def tone_gains(arguments):
    return measurements.tone_gains(
        arguments.file,
        input_column=arguments.input,
        output_column=arguments.output,
        freqs=arguments.freqs,
        start=arguments.start,
        stop=arguments.stop,
    )


def compression(arguments):
    return measurements.compression(
        arguments.tran_file,
        arguments.ac_file,
        input_column=arguments.input,
        output_column=arguments.output,
        freq=arguments.freq,
        cycles=arguments.cycles,
        drift=arguments.drift,
    )


def enable_time(arguments):
    return measurements.enable_time(
        arguments.tran_file,
        arguments.ac_file,
        input_column=arguments.input,
        output_column=arguments.output,
        enable_column=arguments.enable,
        freq=arguments.freq,
        tolerance=arguments.tolerance,
    )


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
    command.add_argument("--band", nargs=2, type=float, default=list(measurements.BAND), metavar=("LOW", "HIGH"))
    command.add_argument("--mu-band", nargs=2, type=float, default=list(measurements.MU_BAND), metavar=("LOW", "HIGH"))
    command.add_argument("--at", type=float, default=1e9, metavar="FREQ")
    command.add_argument("--plot", metavar="PNG")
    command.set_defaults(run=sp)

    command = commands.add_parser("noise", help="noise figure from a .noise wrdata table")
    command.add_argument("file")
    command.add_argument("--at", type=float, default=1e9, metavar="FREQ")
    command.add_argument("--rs", type=float, default=50.0, metavar="OHMS")
    command.add_argument("--name")
    command.set_defaults(run=noise_figure)

    command = commands.add_parser("noiseparams", help="noise parameters from the noise-parameter bench's table")
    command.add_argument("file")
    command.set_defaults(run=noise_parameters)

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

    command = commands.add_parser("enable", help="time from EN rising to a tone's gain within tolerance of the on state")
    command.add_argument("tran_file")
    command.add_argument("ac_file")
    command.add_argument("--input", required=True, metavar="COL")
    command.add_argument("--output", required=True, metavar="COL")
    command.add_argument("--enable", required=True, metavar="COL")
    command.add_argument("--freq", type=float, required=True, metavar="F")
    command.add_argument("--tolerance", type=float, default=1.0, metavar="DB")
    command.set_defaults(run=enable_time)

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
