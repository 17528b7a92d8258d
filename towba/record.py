import argparse
import sys
from pathlib import Path

from towba.crossings import figure, values
from towba.errors import MeasurementError, refused


def table(runs, rows, largest=False):
    """One column a run, one line a row; every run must hold every row. With largest, a row repeated over
    mismatch samples shows its largest sample and their count."""
    found = {label: values(folder, samples=largest) for label, folder in runs}
    lines = ["| row | " + " | ".join(label for label, _ in runs) + " |", "|---|" + "---|" * len(runs)]
    for row in rows:
        cells = []
        for label, folder in runs:
            if row not in found[label]:
                raise MeasurementError(f"{folder}: no figure for {row}")
            if largest:
                samples = found[label][row]
                cells.append(f"{figure(max(samples))} (largest of {len(samples)})" if len(samples) > 1
                             else figure(samples[0]))
            else:
                cells.append(figure(found[label][row][0]))
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towba.record")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    parser.add_argument("--text", default="", help="the paragraph under the title")
    parser.add_argument("--rows", nargs="+", required=True)
    parser.add_argument("--largest", action="store_true", help="rows repeated over mismatch samples: the largest")
    parser.add_argument("--run", dest="runs", action="append", required=True, metavar="LABEL=FOLDER",
                        help="a signoff sim output folder, one column")
    arguments = parser.parse_args(argv)
    try:
        runs = []
        for run in arguments.runs:
            label, sep, folder = run.partition("=")
            if not sep or not label or not folder:
                raise MeasurementError(f"{run!r} is not LABEL=FOLDER")
            runs.append((label, folder))
        lines = [f"# {arguments.title}", ""]
        if arguments.text:
            lines += [arguments.text, ""]
        lines += table(runs, arguments.rows, arguments.largest)
    except MeasurementError as error:
        return refused(error)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
