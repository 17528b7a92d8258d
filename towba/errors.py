import argparse
import sys


class MeasurementError(ValueError):
    """A figure that cannot be measured from the data given."""


class Parser(argparse.ArgumentParser):
    """A command line whose usage errors are reported as measurement errors, on one line."""

    def error(self, message):
        raise MeasurementError(message)


def refused(error):
    """Print why a measurement was refused, on one line of stderr, and return the exit code 2."""
    print("error:", " ".join(str(error).split()), file=sys.stderr)
    return 2


def report(work):
    """Print the figures that work() returns as "name = value" lines and return 0, or print its error
    on one line of stderr and return 2, so that no figure stands beside a failure."""
    try:
        figures = work()
    except (MeasurementError, OSError) as error:
        return refused(error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
