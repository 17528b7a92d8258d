import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from towba.errors import MeasurementError, refused



def configuration(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    corners = data.get("corner", [])
    rows = data.get("spec", [])
    if not corners or not rows:
        raise MeasurementError(f"{path}: no corners or no rows")
    return corners, rows


def records(run):
    """The checked lines of a signoff sim folder's values.csv: line number, row, place, figure, netlist."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    checked = []
    for line, record in enumerate(lines, 2):
        fields = [record.get(key) for key in ("row", "where", "value", "unit", "netlist")]
        if None in fields or None in record:
            raise MeasurementError(f"{path}:{line}: not five fields under the header")
        name, where, value, _, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{line}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{line}: {name} is {value}")
        checked.append((f"{path}:{line}", name, where, value, netlist))
    return checked


def values(run, samples=False):
    """Each row's figure and netlist; with samples, a row of a mismatch run keeps every sample's figure."""
    found = {}
    for at, name, _, value, netlist in records(run):
        if samples:
            found.setdefault(name, []).append(value)
            continue
        if name in found:
            raise MeasurementError(f"{at}: {name} appears twice")
        found[name] = (value, netlist)
    return found


def statuses(run):
    """Limit and status of each row in signoff's own table, by the row's description."""
    path = Path(run) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    header = [cell.strip().lower() for cell in lines[0].strip("|").split("|")] if lines else []
    if not {"row", "limit", "status"} <= set(header):
        raise MeasurementError(f"{path}: no header with row, limit and status")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: {line!r} has {len(cells)} cells, not {len(header)}")
        record = dict(zip(header, cells))
        found[record["row"]] = (record["limit"], record["status"])
    return found


def gather(config, runs):
    corners, rows = configuration(config)
    table = {}
    for corner in corners:
        run = Path(runs) / corner["name"]
        figures, judged = values(run), statuses(run)
        for row in rows:
            if row["name"] not in figures:
                raise MeasurementError(f"{run}: no figure for {row['name']}")
            if row["about"] not in judged:
                raise MeasurementError(f"{run}: no status for {row['name']}")
            value, netlist = figures[row["name"]]
            limit, status = judged[row["about"]]
            if not status.startswith(("met", "missed", "measured")):
                raise MeasurementError(f"{run}: {row['name']} was not judged ({status})")
            table[row["name"], corner["name"]] = (value, limit, status, netlist)
    return corners, rows, table


def corner_table(corners, heading):
    """The corners' process, supply, temperature and passives as markdown lines."""
    lines = [f"| {heading} | process | supply (V) | temperature (C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def figure(value):
    return f"{value:.4g}"


def markdown(corners, rows, table, command):
    names = [corner["name"] for corner in corners]
    netlists = {entry[3] for entry in table.values()}
    if netlists == {"schematic"}:
        source = "The figures come from the schematic; no extracted layout took part."
    else:
        source = "The figures come from the netlists that the netlist column names."
    lines = [
        "# Corner crossings",
        "",
        "Each block's shortest bench was run once at every crossing of process, supply, temperature and",
        "passives that the specification's ranges allow, outside CI, by `" + command + "`.",
        source,
        "In the netlist column, schematic is the core's schematic and configured the netlists that the",
        "configuration names, which for towba_core is its drawn layout, extracted with capacitance.",
        "A figure marked missed lies outside the row's limit.",
        "",
    ]
    lines += corner_table(corners, "crossing")
    lines += [
        "",
        "| row | limit | unit | netlist | " + " | ".join(names) + " |",
        "|---|---|---|---|" + "---|" * len(names),
    ]
    missed = []
    for row in rows:
        cells = []
        for name in names:
            value, _, status, _ = table[row["name"], name]
            if status.startswith("missed"):
                cells.append(figure(value) + " missed")
                missed.append(f"{row['name']} at {name}: {figure(value)} {row.get('unit', '')}".rstrip())
            else:
                cells.append(figure(value))
        limit = table[row["name"], names[0]][1]
        netlist = ", ".join(sorted({table[row["name"], name][3] for name in names}))
        lines.append(f"| {row['about']} | {limit} | {row.get('unit', '')} | {netlist} | " + " | ".join(cells) + " |")
    lines.append("")
    if missed:
        lines.append("Rows missed at a crossing:")
        lines.append("")
        lines += [f"- {entry}" for entry in missed]
    else:
        lines.append("Every row holds at every crossing.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towba.crossings")
    commands = parser.add_subparsers(dest="action", required=True)
    listing = commands.add_parser("corners", help="the crossings' corner names")
    listing.add_argument("config")
    record = commands.add_parser("record", help="the crossings' figures as a markdown table")
    record.add_argument("config")
    record.add_argument("runs", help="folder with one signoff sim output folder per corner")
    record.add_argument("output")
    record.add_argument("--command", default="make crossings")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "corners":
            corners, _ = configuration(arguments.config)
            print(" ".join(corner["name"] for corner in corners))
            return 0
        text = markdown(*gather(arguments.config, arguments.runs), arguments.command)
    except MeasurementError as error:
        return refused(error)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
