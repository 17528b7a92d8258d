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
# gain mode; the transistor rows, OIP3 and output power a tone, and their settings beside the level; the
# model's rows at 1 GHz, OIP3, gain and the spread between the two levels
MODES = (
    ("high gain", ("oip3_transistor_1g", "oip3_transistor_pout_1g"), {},
     ("oip3_model_1g", "oip3_model_gain_1g", SPREAD_ROW)),
    ("low gain", ("oip3_transistor_1g_lg", "oip3_transistor_pout_1g_lg"), datasheet.LOW_GAIN,
     ("oip3_model_lg_1g", "oip3_model_gain_lg_1g", "oip3_model_level_spread_lg")),
)
TRANSISTOR_ROWS = MODES[0][1]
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


def tone_runs(folder, name, bench, centre):
    """The model deck in folder, with the card written there, at one centre: measure() at each level."""
    written = folder / "tones.txt"
    written.unlink(missing_ok=True)
    model.simulate(folder, name, f"{bench}\n.param centre={centre:g}\n")
    if not written.exists():
        raise MeasurementError(f"{folder / name}.spice wrote no tones.txt")
    data = folder / f"{name}.txt"
    os.replace(written, data)
    run = table.read(data)
    time = table.column(run, "time")
    return [measure(time, table.column(run, level), centre) for level in LEVELS]


def sweep(folder, header, netlist):
    """Fit the model at the corner, then two tones about each centre at both levels; then the low-gain
    card at 1 GHz."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    parameters = model.fit(folder, header, netlist)
    bench = table.text(MODEL_DECK).rstrip("\n")
    figures, spreads = {}, []
    for centre in CENTRES:
        name = f"oip3_{measurements.label(centre)}"
        runs = tone_runs(folder, name, bench, centre)
        intercepts = [run["oip3_dbm"] for run in runs]
        spreads.append(agreed(intercepts, f"model at {centre / 1e9:g} GHz"))
        figures[f"{name}_dbm"] = intercepts[0]
        if centre == TRANSISTOR_CENTRE:
            figures["gain_1g_db"] = runs[0]["pout_dbm"] - LEVELS_DBM[0]
    figures["level_spread_db"] = max(spreads)
    figures["fit_rms_db"] = parameters["fit_rms_db"]

    # the deck names one card, so the low-gain card goes under that name into a folder of its own
    low_gain = model.fit_low_gain(folder, header, netlist, parameters)
    low = folder / model.LOW_GAIN_FOLDER
    low.mkdir(exist_ok=True)
    comment = "the low-gain card, its current limit and knee the high-gain fit's scaled by the share"
    (low / "towba_fit.spice").write_text(model.card(low_gain, comment))
    runs = tone_runs(low, f"oip3_lg_{measurements.label(TRANSISTOR_CENTRE)}", bench, TRANSISTOR_CENTRE)
    intercepts = [run["oip3_dbm"] for run in runs]
    figures["oip3_lg_1g_dbm"] = intercepts[0]
    figures["gain_lg_1g_db"] = runs[0]["pout_dbm"] - LEVELS_DBM[0]
    figures["level_spread_lg_db"] = agreed(intercepts, "model in low gain at 1 GHz")
    figures["drain_share_lg"] = low_gain["share"]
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


def model_modes(figures, names):
    """The model at 1 GHz in each mode and corner: OIP3, gain and IIP3, and the spread of its two levels."""
    found = {}
    for mode, _, _, rows in MODES:
        for corner in names:
            missing = [row for row in rows if (row, corner) not in figures]
            if missing:
                raise MeasurementError(f"no {', '.join(missing)} at {corner}")
            intercept, gain, spread = (figures[row, corner] for row in rows)
            found[mode, corner] = {"oip3": intercept, "gain": gain, "iip3": intercept - gain, "spread": spread}
    return found


def transistor_points(figures, rows=TRANSISTOR_ROWS, settings=None):
    """OIP3, tone power, gain and IIP3 of the transistors in one mode by drive level, which must be the
    two levels at tt, each run at the mode's settings."""
    settings = settings or {}
    found = {}
    for (row, where), value in figures.items():
        if row in rows:
            corner, level, others = datasheet.place(where)
            if corner != TRANSISTOR_CORNER or level is None:
                raise MeasurementError(f"{row} at {where}: not at {TRANSISTOR_CORNER} with a drive level")
            if others != settings:
                raise MeasurementError(f"{row} at {where}: not run at {datasheet.described(settings)}")
            if row in found.get(level, {}):
                raise MeasurementError(f"{row} at {where} appears twice")
            found.setdefault(level, {})[row] = value
    levels = sorted(found)
    if len(levels) != len(LEVELS_DBM) or not np.allclose(levels, LEVELS_DBM, rtol=0, atol=1e-9):
        raise MeasurementError(
            f"{rows[0]}: transistor levels {', '.join(f'{x:g}' for x in levels) or 'none'} dBm, "
            f"{', '.join(map(str, LEVELS_DBM))} expected"
        )
    points = {}
    for level in levels:
        missing = [row for row in rows if row not in found[level]]
        if missing:
            raise MeasurementError(f"no {', '.join(missing)} at {level:g} dBm")
        intercept, pout = found[level][rows[0]], found[level][rows[1]]
        gain = pout - level
        points[level] = {"oip3": intercept, "pout": pout, "gain": gain, "iip3": intercept - gain}
    agreed([point["oip3"] for point in points.values()], f"transistors at 1 GHz, {rows[0]}")
    return points


def transistor_modes(figures):
    return {mode: transistor_points(figures, rows, settings) for mode, rows, settings, _ in MODES}


def curve(names, found, modes, transistors):
    frequencies = np.array(CENTRES) / 1e9
    figure, axes = datasheet.canvas(f"OIP3, model fitted to the {datasheet.VIEW}: {', '.join(names)}")
    for index, corner in enumerate(names):
        values = [found[corner, centre] for centre in CENTRES]
        axes.plot(frequencies, values, "o-", color=datasheet.colour(index), markersize=3.5, linewidth=1.2, label=corner)
    for index, corner in enumerate(names):
        axes.plot(
            TRANSISTOR_CENTRE / 1e9, modes["low gain", corner]["oip3"], "s", color=datasheet.colour(index),
            markersize=5, markerfacecolor="none", label="model, low gain, 1 GHz" if index == 0 else None,
        )
    tint = datasheet.colour(names.index(TRANSISTOR_CORNER))
    points = []
    for mode, face in (("high gain", tint), ("low gain", "white")):
        point = transistors[mode][LEVELS_DBM[0]]["oip3"]
        points.append(point)
        axes.plot(
            TRANSISTOR_CENTRE / 1e9, point, "*", color=tint, markerfacecolor=face, markersize=12,
            markeredgecolor="black", label=f"transistors, {TRANSISTOR_CORNER}, {mode}",
        )
    everything = list(found.values()) + [value["oip3"] for value in modes.values()] + points
    axes.set_xlim(0, 3.1)
    axes.set_ylim(np.floor(min(everything)) - 2, np.ceil(max(everything)) + 2)
    axes.set_xlabel("centre frequency (GHz), tones 10 MHz apart", fontsize=9)
    axes.set_ylabel("OIP3 (dBm)", fontsize=9)
    axes.legend(loc="center right", fontsize=7, ncol=2)

    lines = ["High gain:", "", "| centre (GHz) | " + " | ".join(f"{corner} (dBm)" for corner in names) + " |"]
    lines.append("|---|" + "---|" * len(names))
    for centre in CENTRES:
        cells = " | ".join(f"{found[corner, centre]:.2f}" for corner in names)
        lines.append(f"| {centre / 1e9:g} | {cells} |")
    lines += ["", "Both modes at 1 GHz, at the lower level:", ""]
    lines += ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for mode, *_ in MODES:
        for key, label in (("oip3", "OIP3 (dBm)"), ("gain", "gain (dB)"), ("iip3", "IIP3 (dBm)")):
            cells = " | ".join(f"{modes[mode, corner][key]:.2f}" for corner in names)
            lines.append(f"| {mode}, {label} | {cells} |")
    png = datasheet.rendered(figure, "OIP3")
    return datasheet.Curve(PICTURE, "OIP3 against frequency", png, lines)


def signed(value):
    # no -0.00 where a difference rounds to nothing
    return f"{round(value, 2) + 0.0:+.2f}"


def comparison(names, modes, transistors):
    lines = [
        f"| {TRANSISTOR_CORNER}, 1 GHz | OIP3 (dBm) | output power a tone (dBm) | gain (dB) | IIP3 (dBm) |",
        "|---|---|---|---|---|",
    ]
    differences, verdicts = {}, []
    for mode, *_ in MODES:
        for level, point in transistors[mode].items():
            lines.append(
                f"| {mode}, transistors, {level:g} dBm a tone | {point['oip3']:.2f} | {point['pout']:.2f} | "
                f"{point['gain']:.2f} | {point['iip3']:.2f} |"
            )
        model_point = modes[mode, TRANSISTOR_CORNER]
        transistor_point = transistors[mode][LEVELS_DBM[0]]
        lines.append(
            f"| {mode}, model, {LEVELS_DBM[0]} dBm a tone | {model_point['oip3']:.2f} | "
            f"{model_point['gain'] + LEVELS_DBM[0]:.2f} | {model_point['gain']:.2f} | {model_point['iip3']:.2f} |"
        )
        difference = transistor_point["oip3"] - model_point["oip3"]
        differences[mode] = difference
        lines.append(
            f"| {mode}, transistors less model | {signed(difference)} | | "
            f"{signed(transistor_point['gain'] - model_point['gain'])} | "
            f"{signed(transistor_point['iip3'] - model_point['iip3'])} |"
        )
        if abs(difference) <= AGREEMENT_DB:
            verdicts.append(
                f"In {mode} the model's OIP3 at 1 GHz lies within {AGREEMENT_DB:g} dB of the transistors' "
                f"({signed(difference)} dB)."
            )
        else:
            verdicts.append(
                f"FAILURE: in {mode} the model's OIP3 at 1 GHz is {abs(difference):.2f} dB "
                f"{'under' if difference > 0 else 'over'} the transistors', beyond {AGREEMENT_DB:g} dB; "
                "its OIP3 in that mode is not to be relied on."
            )
    lines += ["", *verdicts]
    for mode, *_ in MODES:
        intercepts = [point["oip3"] for point in transistors[mode].values()]
        spreads = {corner: modes[mode, corner]["spread"] for corner in names}
        where = "at every centre" if mode == "high gain" else "at 1 GHz"
        lines.append(
            f"In {mode} the two levels read OIP3 within {max(intercepts) - min(intercepts):.2f} dB of each other "
            f"on the transistors, and on the model within {max(spreads.values()):.2f} dB {where} "
            f"(a run fails beyond {model.THIRD_ORDER_DB:g} dB): "
            + ", ".join(f"{corner} {spreads[corner]:.2f} dB" for corner in names)
            + "."
        )
    return lines, differences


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
        "In low gain (GLO high) the model is its low-gain card, run at 1 GHz alone: the drain line's share of",
        "each cell's current and the taps' capacitances and output conductance come from cell 3 with GLO high,",
        "while the current limit and knee are the high-gain fit's scaled by the share, not fitted in low gain.",
        f"The transistor points are towba_amp with the extracted towba_core at {TRANSISTOR_CORNER}, in each mode, with",
        "the same tones at 1 GHz, one transient a level from the operating point, 40 ns to settle and the same",
        "200 ns window. The gain is the weaker tone's output power less the available power a tone, in the same",
        "run, and IIP3 = OIP3 less that gain.",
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
    modes = model_modes(figures, names)
    transistors = transistor_modes(figures)
    curve_ = curve(names, found, modes, transistors)
    lines, differences = comparison(names, modes, transistors)
    text = markdown(config, curve_, lines, output, pictures, command)

    Path(pictures).mkdir(parents=True, exist_ok=True)
    (Path(pictures) / curve_.name).write_bytes(curve_.png)
    Path(output).write_text(text)
    return found, transistors, differences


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
    _, _, differences = record(
        arguments.config, arguments.locked, arguments.folder, arguments.output, arguments.pictures, arguments.made_by
    )
    return {
        "transistor_less_model_1g_db": differences["high gain"],
        "transistor_less_model_lg_1g_db": differences["low gain"],
    }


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
