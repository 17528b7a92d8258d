import argparse
import os
import sys
from pathlib import Path

import numpy as np

from towba import datasheet, measurements, model, table, tones
from towba.errors import MeasurementError, Parser, report

CENTRES = (0.1e9, 0.2e9, 0.5e9, 1e9, 1.5e9, 2e9, 2.5e9, 3e9)
SPACING = 10e6
LEVELS = ("v(lowout)", "v(highout)")
LEVELS_DBM = (-25, -20)
TRANSISTOR_CENTRE = 1e9
TRANSISTOR_CORNER = "tt"
AGREEMENT_DB = 1.0
MODEL_DECK = model.BENCHES / "oip3_model.spice"
MODEL_ROW = "oip3_model_{}"
SPREAD_ROW = "oip3_model_level_spread"
TRANSISTOR_ROWS = ("oip3_transistor_1g", "oip3_transistor_pout_1g")
PICTURE = "towba_oip3.png"


def pair(centre):
    return centre - SPACING / 2, centre + SPACING / 2


def measure(time, output, centre, load=model.LOAD):
    """OIP3, the weaker tone's power and the stronger product under it, over the last whole periods of
    half the spacing, which hold whole periods of both tones and both products."""
    start, stop = tones.last_cycles_window(time, SPACING / 2, 1)
    powers = model.two_tone_dbm(time, output, pair(centre), start, stop, load)
    pout = float(min(powers[1:3]))
    return {
        "oip3_dbm": model.intercept_dbm(powers),
        "pout_dbm": pout,
        "im3_dbc": float(max(powers[0], powers[3])) - pout,
    }


def agreed(intercepts, where):
    """Two levels 5 dB apart read one intercept only if the products rise 3 dB a dB."""
    spread = max(intercepts) - min(intercepts)
    if not spread <= model.THIRD_ORDER_DB:
        readings = ", ".join(f"{value:.2f}" for value in intercepts)
        raise MeasurementError(
            f"{where}: OIP3 reads {readings} dBm at {', '.join(map(str, LEVELS_DBM))} dBm a tone, "
            f"{spread:.2f} dB apart: the products do not rise 3 dB a dB"
        )
    return spread


# model sweep, a command bench


def sweep(folder, header, netlist):
    """Fit the model at the corner, then two tones about each centre at both levels."""
    folder = Path(folder).resolve()
    parameters = model.fit(folder, Path(header).resolve(), Path(netlist).resolve())
    bench = table.text(MODEL_DECK).rstrip("\n")
    figures, spreads = {}, []
    for centre in CENTRES:
        name = f"oip3_{measurements.label(centre)}"
        written = folder / "tones.txt"
        written.unlink(missing_ok=True)
        model.simulate(folder, name, f"{bench}\n.param centre={centre:g}\n")
        if not written.exists():
            raise MeasurementError(f"{folder / name}.spice wrote no tones.txt")
        data = folder / f"{name}.txt"
        os.replace(written, data)
        run = table.read(data)
        time = table.column(run, "time")
        intercepts = [measure(time, table.column(run, level), centre)["oip3_dbm"] for level in LEVELS]
        spreads.append(agreed(intercepts, f"model at {centre / 1e9:g} GHz"))
        figures[f"{name}_dbm"] = intercepts[0]
    figures["level_spread_db"] = max(spreads)
    figures["fit_rms_db"] = parameters["fit_rms_db"]
    return measurements.checked(figures)


# record


def model_table(figures, names):
    found = {}
    for corner in names:
        for centre in CENTRES:
            row = MODEL_ROW.format(measurements.label(centre))
            if (row, corner) not in figures:
                raise MeasurementError(f"no {row} at {corner}")
            found[corner, centre] = figures[row, corner]
        if (SPREAD_ROW, corner) not in figures:
            raise MeasurementError(f"no {SPREAD_ROW} at {corner}")
    return found


def transistor_points(figures):
    """OIP3 and tone power of the transistors by drive level, which must be the two levels at tt."""
    found = {}
    for (row, where), value in figures.items():
        if row in TRANSISTOR_ROWS:
            corner, level, _ = datasheet.place(where)
            if corner != TRANSISTOR_CORNER or level is None:
                raise MeasurementError(f"{row} at {where}: not at {TRANSISTOR_CORNER} with a drive level")
            found.setdefault(level, {})[row] = value
    levels = sorted(found)
    if len(levels) != len(LEVELS_DBM) or not np.allclose(levels, LEVELS_DBM, rtol=0, atol=1e-9):
        raise MeasurementError(
            f"transistor levels {', '.join(f'{x:g}' for x in levels) or 'none'} dBm, "
            f"{', '.join(map(str, LEVELS_DBM))} expected"
        )
    for level in levels:
        missing = [row for row in TRANSISTOR_ROWS if row not in found[level]]
        if missing:
            raise MeasurementError(f"no {', '.join(missing)} at {level:g} dBm")
    agreed([found[level][TRANSISTOR_ROWS[0]] for level in levels], "transistors at 1 GHz")
    return {level: found[level] for level in levels}


def curve(names, found, transistors):
    frequencies = np.array(CENTRES) / 1e9
    figure, axes = datasheet.canvas(f"OIP3, model fitted to the {datasheet.VIEW}: {', '.join(names)}")
    for index, corner in enumerate(names):
        values = [found[corner, centre] for centre in CENTRES]
        axes.plot(frequencies, values, "o-", color=datasheet.colour(index), markersize=3.5, linewidth=1.2, label=corner)
    point = transistors[LEVELS_DBM[0]][TRANSISTOR_ROWS[0]]
    axes.plot(
        TRANSISTOR_CENTRE / 1e9, point, "*", color=datasheet.colour(names.index(TRANSISTOR_CORNER)),
        markersize=12, markeredgecolor="black", label=f"transistors, {TRANSISTOR_CORNER}",
    )
    everything = list(found.values()) + [point]
    axes.set_xlim(0, 3.1)
    axes.set_ylim(np.floor(min(everything)) - 2, np.ceil(max(everything)) + 2)
    axes.set_xlabel("centre frequency (GHz), tones 10 MHz apart", fontsize=9)
    axes.set_ylabel("OIP3 (dBm)", fontsize=9)
    axes.legend(loc="lower left", fontsize=7, ncol=2)

    lines = ["| centre (GHz) | " + " | ".join(f"{corner} (dBm)" for corner in names) + " |"]
    lines.append("|---|" + "---|" * len(names))
    for centre in CENTRES:
        cells = " | ".join(f"{found[corner, centre]:.2f}" for corner in names)
        lines.append(f"| {centre / 1e9:g} | {cells} |")
    png = datasheet.rendered(figure, "OIP3")
    return datasheet.Curve(PICTURE, "OIP3 against frequency", png, lines)


def comparison(names, found, transistors, spreads):
    model_point = found[TRANSISTOR_CORNER, TRANSISTOR_CENTRE]
    transistor_point = transistors[LEVELS_DBM[0]][TRANSISTOR_ROWS[0]]
    difference = transistor_point - model_point
    lines = [
        f"| {TRANSISTOR_CORNER}, 1 GHz | OIP3 (dBm) | output power a tone (dBm) |",
        "|---|---|---|",
    ]
    for level, point in transistors.items():
        lines.append(
            f"| transistors, {level:g} dBm a tone | {point[TRANSISTOR_ROWS[0]]:.2f} | {point[TRANSISTOR_ROWS[1]]:.2f} |"
        )
    lines += [
        f"| model, {LEVELS_DBM[0]} dBm a tone | {model_point:.2f} | |",
        f"| transistors less model | {difference:+.2f} | |",
        "",
    ]
    if abs(difference) <= AGREEMENT_DB:
        lines.append(
            f"The model's OIP3 at 1 GHz lies within {AGREEMENT_DB:g} dB of the transistors' ({difference:+.2f} dB)."
        )
    else:
        lines.append(
            f"FAILURE: the model's OIP3 at 1 GHz is {abs(difference):.2f} dB "
            f"{'under' if difference > 0 else 'over'} the transistors', beyond {AGREEMENT_DB:g} dB; "
            "its OIP3 across the band is not to be relied on."
        )
    intercepts = [point[TRANSISTOR_ROWS[0]] for point in transistors.values()]
    lines.append(
        f"The two levels read OIP3 within {max(intercepts) - min(intercepts):.2f} dB of each other on the "
        f"transistors, and on the model within {max(spreads.values()):.2f} dB at every centre "
        f"(a run fails beyond {model.THIRD_ORDER_DB:g} dB): "
        + ", ".join(f"{corner} {spreads[corner]:.2f} dB" for corner in names)
        + "."
    )
    return lines, difference


def markdown(config, curve_, lines, output, pictures, command):
    link = os.path.relpath(Path(pictures) / curve_.name, Path(output).parent)
    text = [
        "# Two-tone OIP3",
        "",
        f"Written by `{command}`, from one `signoff sim` run of `{config}`; it gates nothing.",
        "",
        "The behavioural model (model/towba.va) is fitted at each locked corner to cell 3 and the terminations",
        "of the drawn core as Magic extracts it (capacitance only), then driven alone with two tones 10 MHz",
        f"apart about each centre frequency, at {LEVELS_DBM[0]} and {LEVELS_DBM[1]} dBm available a tone from 50 ohm.",
        "Fundamentals and products 2f1-f2 and 2f2-f1 come from one DFT over the last 200 ns of each run (whole",
        "periods of the 10 MHz difference, of both tones and of both products), after 200 ns to settle;",
        "OIP3 = Pout + (Pout - PIM3)/2 into 50 ohm, the lower of its two sides, at the lower level.",
        f"The transistor point is towba_amp with the extracted towba_core at {TRANSISTOR_CORNER}, with the same tones",
        "at 1 GHz, one transient a level from the operating point, 40 ns to settle and the same 200 ns window.",
        "",
        f"![{curve_.title}]({link})",
        "",
        "## Model, per corner",
        "",
        *curve_.lines,
        "",
        "## Transistors against the model",
        "",
        *lines,
        "",
    ]
    return "\n".join(text)


def record(config, locked, run, output, pictures, command):
    corner_list = datasheet.load(locked).get("corner", [])
    names = [corner.get("name") for corner in corner_list]
    if not names or TRANSISTOR_CORNER not in names:
        raise MeasurementError(f"{locked}: no corners, or no {TRANSISTOR_CORNER}")

    # every input read and checked before anything is written
    figures = datasheet.values(run)
    found = model_table(figures, names)
    spreads = {corner: figures[SPREAD_ROW, corner] for corner in names}
    transistors = transistor_points(figures)
    curve_ = curve(names, found, transistors)
    lines, difference = comparison(names, found, transistors, spreads)
    text = markdown(config, curve_, lines, output, pictures, command)

    Path(pictures).mkdir(parents=True, exist_ok=True)
    (Path(pictures) / curve_.name).write_bytes(curve_.png)
    Path(output).write_text(text)
    return found, transistors, difference


# commands


def model_command(arguments):
    for name in ("folder", "header", "netlist"):
        if not getattr(arguments, name):
            raise MeasurementError(f"no {name}: give --{name} or run under signoff")
    return sweep(arguments.folder, arguments.header, arguments.netlist)


def tones_command(arguments):
    data = table.read(arguments.file)
    return measurements.checked(
        measure(table.column(data, "time"), table.column(data, arguments.output), arguments.centre)
    )


def record_command(arguments):
    found, transistors, difference = record(
        arguments.config, arguments.locked, arguments.folder, arguments.output, arguments.pictures, arguments.made_by
    )
    return {"transistor_less_model_1g_db": difference}


def parser():
    top = Parser(prog="python -m towba.oip3", description="TOWBA two-tone OIP3")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("model", help="fit the model at the corner and sweep two tones across the band")
    command.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    command.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    command.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    command.set_defaults(run=model_command)

    command = commands.add_parser("tones", help="OIP3 of two tones 10 MHz apart in a transient")
    command.add_argument("file")
    command.add_argument("--output", required=True, metavar="COL")
    command.add_argument("--centre", type=float, required=True, metavar="F")
    command.set_defaults(run=tones_command)

    command = commands.add_parser("record", help="the table and plot from a signoff sim folder")
    command.add_argument("config")
    command.add_argument("folder", help="the signoff sim output folder")
    command.add_argument("output", help="the markdown table")
    command.add_argument("pictures", help="folder for the PNG")
    command.add_argument("--locked", default="signoff/towba.limits.toml")
    command.add_argument("--command", dest="made_by", default="make oip3")
    command.set_defaults(run=record_command)
    return top


def main(argv=None):
    def work():
        arguments = parser().parse_args(argv)
        return arguments.run(arguments)

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
