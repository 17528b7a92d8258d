import argparse
import io
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from towba import noise, noiseparams, sparams, touchstone
from towba.crossings import corner_table, records
from towba.errors import MeasurementError, refused

VIEW = "extracted layout"
# what each view is, as the Touchstone files and the table say, and how signoff's values.csv names its netlist
VIEWS = {
    "extracted layout": ("configured", "the drawn towba_core extracted by Magic with capacitance only"),
    "schematic": ("schematic", "the towba_core schematic, spice/towba_core.spice, with no wire loads"),
}
BAND = (0.1e9, 3e9)
SWEEP = (10e6, 20e9)
SPOTS = (0.1e9, 1e9, 3e9)
SPOT_AGREEMENT_DB = 0.01
DRIVE = "pavail_dbm"
SPEC_DRIVE_DBM = -3.0
SMALL_SIGNAL_SPREAD_DB = 0.01
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
COLOURS = ("black", "tab:red", "tab:blue", "tab:green", "tab:purple", "tab:orange")
# bench, its settings beside the corner, file prefix, mode: towba_amp's two-port at each corner as
# PREFIX_CORNER.s2p; the low-gain runs are those of the rows that carry at = {glo = 1}
LOW_GAIN = {"glo": 1}
# gain mode, its gain and compression rows of the drive bench, its settings beside the drive level,
# and its marker and line style in the curve
DRIVE_MODES = (
    ("high gain", ("drive_gain", "drive_compression"), {}, ("o", "-")),
    ("low gain", ("drive_gain_lg", "drive_compression_lg"), LOW_GAIN, ("s", "--")),
)
TWO_PORTS = (
    ("sp", {}, "towba", "on in high gain, GLO low, 1.15 mA into IREF"),
    ("sp", LOW_GAIN, "towba_lg", "on in low gain, GLO high, 1.15 mA into IREF"),
    ("off_sp", {}, "towba_off", "power-down, EN low and no current into IREF"),
)
# S-parameter curves: file prefix of the two-ports, picture, title, limit lines (dB)
SPARAMETER_CURVES = (
    ("towba", "towba_sparameters.png", "S-parameters", (8, -8)),
    ("towba_lg", "towba_sparameters_lg.png", "S-parameters in low gain", (-8,)),
)
TWO_PORT_RUN_FILE = "towba.s2p"
# the two-ports that carry a noise-parameter block: file prefix, and the noise bench's settings in that mode
NOISE_BENCH = "noise_params"
NOISE_RUN_FILE = "noise_params.txt"
NOISE_MODES = (("towba", {}), ("towba_lg", LOW_GAIN))
PIXELS = (600, 400)
DPI = 100
LARGEST_PNG = 100_000


@dataclass
class Curve:
    """One datasheet view: its picture and its lines of the markdown table."""

    name: str
    title: str
    png: bytes
    lines: list


# configuration


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def corners(config, locked):
    """The configuration's corners, which must be the locked file's, key for key."""
    ours, theirs = load(config).get("corner", []), load(locked).get("corner", [])
    if not ours:
        raise MeasurementError(f"{config}: no corners")
    described = [[(key, corner.get(key)) for key in ("name",) + CORNER_KEYS] for corner in ours]
    expected = [[(key, corner.get(key)) for key in ("name",) + CORNER_KEYS] for corner in theirs]
    if described != expected:
        raise MeasurementError(f"{config}: its corners are not those of {locked}")
    return ours


def setting(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{where}: {value!r} is not one number")
    return float(value)


def drive_plan(config):
    """Drive levels and corners of the drive rows of both modes, which must agree, each row set for its
    mode and nothing else beside the drive level."""
    rows = {row.get("name"): row for row in load(config).get("spec", [])}
    plans = []
    for mode, names, settings, _ in DRIVE_MODES:
        for name in names:
            if name not in rows:
                raise MeasurementError(f"{config}: no row {name}")
            at = dict(rows[name].get("at", {}))
            levels = at.pop(DRIVE, None)
            where = rows[name].get("corners")
            if not levels or not where or not isinstance(levels, list):
                raise MeasurementError(f"{config}: row {name} names no corners or no list of {DRIVE} levels")
            given = {key: setting(value, f"{config}: row {name}, {key}") for key, value in at.items()}
            if given != settings:
                raise MeasurementError(
                    f"{config}: row {name} is set to {described(given)}, not {described(settings)} for {mode}"
                )
            levels = tuple(sorted(setting(level, f"{config}: row {name}, {DRIVE}") for level in levels))
            plans.append((name, levels, tuple(where)))
    first, *others = plans
    for name, levels, where in others:
        if (levels, where) != first[1:]:
            raise MeasurementError(f"{config}: rows {first[0]} and {name} differ in levels or corners")
    _, levels, where = first
    if len(levels) < 2 or not any(math.isclose(level, SPEC_DRIVE_DBM) for level in levels):
        raise MeasurementError(f"{config}: the drive levels need two or more, {SPEC_DRIVE_DBM:g} dBm among them")
    return np.array(levels), where


def described(settings):
    return ", ".join(f"{key} = {value:g}" for key, value in settings.items()) or "the bench's own settings"


# run folders


def values(run, view=VIEW):
    """Every figure of a signoff sim folder by row and place, all from the view's netlists."""
    checked = records(run)
    if not checked:
        raise MeasurementError(f"{Path(run) / 'spec' / 'values.csv'}: no figures")
    found = {}
    for at, row, where, value, netlist in checked:
        if netlist != VIEWS[view][0]:
            raise MeasurementError(f"{at}: {row} comes from the {netlist}, not the {view}")
        if (row, where) in found:
            raise MeasurementError(f"{at}: {row} at {where} appears twice")
        found[row, where] = value
    return found


def place(where):
    """Corner, drive level and the other settings of a place such as 'tt glo=1 pavail_dbm=-3.0'."""
    corner, *words = where.split()
    level, settings = None, {}
    for word in words:
        name, sep, number = word.partition("=")
        if not sep:
            continue
        try:
            value = float(number)
        except ValueError:
            if name == DRIVE:
                raise MeasurementError(f"place {where!r}: {number!r} is not a number") from None
            value = number
        if name == DRIVE:
            level = value
        else:
            settings[name] = value
    return corner, level, settings


def run_file(run, bench, corner, name, settings=None):
    """A file of one run: signoff names its folder CORNER, or CORNER_NAME_VALUE for each setting, the value
    as the configuration writes it (glo = 1 gives tt_glo_1)."""
    folder = corner + "".join(f"_{key}_{value}" for key, value in (settings or {}).items())
    return Path(run) / "spec" / bench / folder / name


# data


def sparameter_data(two_ports, prefix):
    """One mode's S-parameters by corner, from the two-ports already read."""
    found = {}
    for name, (_, _, corner, frequency, s) in two_ports.items():
        if name == f"{prefix}_{corner['name']}.s2p":
            sparams.band(frequency, frequency, *SWEEP)
            found[corner["name"]] = (frequency, s)
    if not found:
        raise MeasurementError(f"no two-ports {prefix}_CORNER.s2p")
    return found


def two_port_data(run, corner_list, modes):
    """Each mode's S-parameters at each corner, with the corner, by file name."""
    found = {}
    for bench, settings, prefix, mode in modes:
        for corner in corner_list:
            frequency, s = touchstone.read(run_file(run, bench, corner["name"], TWO_PORT_RUN_FILE, settings))
            found[f"{prefix}_{corner['name']}.s2p"] = (bench, mode, corner, frequency, s)
    return found


def noise_parameter_data(run, corner_list, modes=NOISE_MODES):
    """Each noise mode's fitted noise parameters at each corner, as a Touchstone block, by file name."""
    found = {}
    for prefix, settings in modes:
        for corner in corner_list:
            fits = noiseparams.fit_table(run_file(run, NOISE_BENCH, corner["name"], NOISE_RUN_FILE, settings))
            frequency = np.array([fit.frequency for fit in fits])
            # the block spans the band and no more, where the fit's sources were set
            if not (math.isclose(frequency[0], BAND[0]) and math.isclose(frequency[-1], BAND[1])):
                raise MeasurementError(
                    f"{prefix} at {corner['name']}: noise parameters from {hertz(frequency[0])} to "
                    f"{hertz(frequency[-1])}, not the band {hertz(BAND[0])} to {hertz(BAND[1])}"
                )
            found[f"{prefix}_{corner['name']}.s2p"] = touchstone.Noise(
                frequency,
                np.array([fit.nfmin_db for fit in fits]),
                np.array([fit.gamma_opt for fit in fits]),
                np.array([fit.rn for fit in fits]),
            )
    return found


def noise_data(run, names):
    found = {}
    for corner in names:
        path = run_file(run, "noise_sweep", corner, "noise.txt")
        frequency, figure = noise.noise_figure_sweep(path)
        sparams.band(frequency, frequency, *BAND)
        spots = [noise.noise_figure_at(path, at) for at in SPOTS]
        spot = noise.noise_figure_at(run_file(run, "noise", corner, "noise.txt"), 1e9)
        if abs(spot - spots[1]) > SPOT_AGREEMENT_DB:
            raise MeasurementError(
                f"{corner}: the sweep's noise figure at 1 GHz, {spots[1]:.3f} dB, "
                f"is not the spot bench's, {spot:.3f} dB"
            )
        found[corner] = (frequency, figure, spots, spot)
    return found


def drive_data(figures, levels, names, rows=DRIVE_MODES[0][1], settings=None):
    """Gain, compression and small-signal gain of one mode's drive rows at each corner, every level
    present once and every run at the mode's settings."""
    settings = settings or {}
    found = {}
    for corner in names:
        columns = []
        for row in rows:
            taken = {}
            for (name, where), value in figures.items():
                at, level, others = place(where)
                if name != row or at != corner:
                    continue
                if level is None:
                    raise MeasurementError(f"{row} at {where}: no {DRIVE}")
                if others != settings:
                    raise MeasurementError(f"{row} at {where}: not run at {described(settings)}")
                if level in taken:
                    raise MeasurementError(f"{row} at {corner}: {level:g} dBm appears twice")
                taken[level] = value
            present = np.array(sorted(taken))
            if present.shape != levels.shape or not np.allclose(present, levels, rtol=0, atol=1e-9):
                raise MeasurementError(
                    f"{row} at {corner}: drive levels {', '.join(f'{x:g}' for x in present)} dBm, "
                    f"{', '.join(f'{x:g}' for x in levels)} expected"
                )
            columns.append(np.array([taken[level] for level in present]))
        gain, compression = columns
        small_signal = gain + compression
        if np.ptp(small_signal) > SMALL_SIGNAL_SPREAD_DB:
            raise MeasurementError(f"{rows[0]} at {corner}: the small-signal gain differs between drive levels")
        found[corner] = (gain, compression, float(np.mean(small_signal)))
    return found


def drive_modes(figures, levels, names):
    """drive_data of each gain mode, by mode."""
    return {mode: drive_data(figures, levels, names, rows, settings) for mode, rows, settings, _ in DRIVE_MODES}


def input_1db(levels, compression):
    """Available input power where compression first reaches 1 dB, linear between levels; None if never."""
    for index in np.flatnonzero(compression >= 1):
        if index == 0:
            raise MeasurementError(f"compressed by 1 dB already at {levels[0]:g} dBm")
        below, above = compression[index - 1], compression[index]
        position = (1 - below) / (above - below)
        return float(levels[index - 1] + position * (levels[index] - levels[index - 1]))
    return None


def compression_point(levels, gain, compression):
    """Input and output 1 dB compression points, the output the input plus the gain there, or None
    where the sweep ends short of 1 dB: a point beyond the sweep is not extrapolated."""
    point = input_1db(levels, compression)
    if point is None:
        return None
    return point, point + float(np.interp(point, levels, gain))


def least_point(points, index):
    """The corner and point of least input (index 0) or output (index 1) P1dB among the corners that
    reach 1 dB, a tie going to the name first in alphabetical order; None if none does. A corner that
    never reaches it lies beyond the sweep's top level, above every point reached."""
    reached = [(point[index], corner, point) for corner, point in points.items() if point is not None]
    if not reached:
        return None
    _, corner, point = min(reached)
    return corner, point


# pictures


def canvas(title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def rendered(figure, name):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    png = buffer.getvalue()
    if len(png) > LARGEST_PNG:
        raise MeasurementError(f"{name}: {len(png)} bytes, over {LARGEST_PNG}")
    return png


def titled(title, names, view=VIEW):
    return f"{title}, {view}: {', '.join(names)}"


def colour(index):
    return COLOURS[index % len(COLOURS)]


# views


def sparameter_curve(data, name="towba_sparameters.png", title="S-parameters", limits=(8, -8), view=VIEW):
    names = list(data)
    figure, axes = canvas(titled(title, names, view))
    axes.axvspan(*(edge / 1e9 for edge in BAND), color="0.92", zorder=0)
    for level in limits:
        axes.axhline(level, color="0.5", linestyle="--", linewidth=0.7)
    styles = (((1, 0), "S21", "-"), ((0, 0), "S11", "--"), ((1, 1), "S22", ":"))
    for index, (corner, (frequency, s)) in enumerate(data.items()):
        for (row, column), _, style in styles:
            axes.semilogx(frequency / 1e9, sparams.db(s[:, row, column]), style, color=colour(index), linewidth=1)
    corner_handles = [axes.plot([], [], color=colour(index), label=name)[0] for index, name in enumerate(names)]
    trace_handles = [axes.plot([], [], style, color="0.3", label=label)[0] for _, label, style in styles]
    legend = axes.legend(handles=corner_handles, loc="lower left", fontsize=7)
    axes.add_artist(legend)
    axes.legend(handles=trace_handles, loc="lower left", bbox_to_anchor=(0.2, 0), fontsize=7)
    axes.text(0.32, 17, "band 0.1-3 GHz", fontsize=7, ha="center", color="0.35")
    axes.set_xlim(*(edge / 1e9 for edge in SWEEP))
    axes.set_ylim(-40, 20)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("magnitude (dB)", fontsize=9)

    spots = {corner: [sparams.db_at(f, s[:, 1, 0], at) for at in SPOTS] for corner, (f, s) in data.items()}
    edges = {
        corner: (
            sparams.least_db(f, s[:, 1, 0], *BAND)[0],
            sparams.greatest_db(f, s[:, 0, 0], *BAND)[0],
            sparams.greatest_db(f, s[:, 1, 1], *BAND)[0],
        )
        for corner, (f, s) in data.items()
    }
    rows = [(f"S21 at {at / 1e9:g} GHz (dB)", [spots[c][i] for c in names]) for i, at in enumerate(SPOTS)]
    rows += [
        ("S21, least 0.1-3 GHz (dB)", [edges[c][0] for c in names]),
        ("S11, greatest 0.1-3 GHz (dB)", [edges[c][1] for c in names]),
        ("S22, greatest 0.1-3 GHz (dB)", [edges[c][2] for c in names]),
    ]
    return Curve(name, title, rendered(figure, title), table(names, rows))


def noise_curve(data, view=VIEW):
    names = list(data)
    figure, axes = canvas(titled("Noise figure, 290 K", names, view))
    axes.axhline(8, color="0.5", linestyle="--", linewidth=0.7)
    axes.text(0.15, 8.15, "limit at 1 GHz", fontsize=7, color="0.35", va="bottom")
    for index, (corner, (frequency, figure_db, _, _)) in enumerate(data.items()):
        axes.plot(frequency / 1e9, figure_db, color=colour(index), linewidth=1.2, label=corner)
    axes.axvline(1, color="0.5", linestyle=":", linewidth=0.7)
    axes.set_xlim(*(edge / 1e9 for edge in BAND))
    axes.set_ylim(0, max(10, math.ceil(max(float(np.max(d[1])) for d in data.values())) + 1))
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("noise figure (dB)", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)

    rows = [(f"NF at {at / 1e9:g} GHz (dB)", [data[c][2][i] for c in names]) for i, at in enumerate(SPOTS)]
    rows.append(("NF, greatest 0.1-3 GHz (dB)", [float(np.max(data[c][1])) for c in names]))
    rows.append(("NF at 1 GHz, spot bench (dB)", [data[c][3] for c in names]))
    png = rendered(figure, "noise figure")
    return Curve("towba_noise_figure.png", "Noise figure, referred to 290 K", png, table(names, rows))


def drive_curve(levels, data, order, view=VIEW):
    """Gain against available input power in each mode at each drive corner, with the 1 dB points."""
    styles = {mode: style for mode, _, _, style in DRIVE_MODES}
    names = list(dict.fromkeys(corner for corners in data.values() for corner in corners))
    points = {
        mode: {corner: compression_point(levels, gain, compression) for corner, (gain, compression, _) in corners.items()}
        for mode, corners in data.items()
    }
    figure, axes = canvas(titled("Gain against drive at 2 GHz, both gain modes", names, view))
    axes.axvline(SPEC_DRIVE_DBM, color="0.5", linestyle=":", linewidth=0.7)
    spec = int(np.argmin(np.abs(levels - SPEC_DRIVE_DBM)))
    for mode, corners in data.items():
        marker, style = styles[mode]
        for corner, (gain, compression, small_signal) in corners.items():
            tint = colour(order.index(corner))
            axes.plot(levels, gain, marker + style, color=tint, markersize=3.5, linewidth=1.2)
            axes.axhline(small_signal - 1, color=tint, linestyle=":", linewidth=0.7)
            axes.plot(levels[spec], gain[spec], "D", color=tint, markersize=8, markerfacecolor="none")
            point = points[mode][corner]
            if point is not None:
                axes.plot(point[0], point[1] - point[0], "x", color=tint, markersize=9, markeredgewidth=1.5)
    corner_handles = [axes.plot([], [], color=colour(order.index(corner)), label=corner)[0] for corner in names]
    mode_handles = [
        axes.plot([], [], styles[mode][0] + styles[mode][1], color="0.3", markersize=3.5, label=mode)[0]
        for mode in data
    ]
    mode_handles += [
        axes.plot([], [], ":", color="0.3", linewidth=0.7, label="small-signal gain less 1 dB")[0],
        axes.plot([], [], "x", color="0.3", markersize=7, label="1 dB compression")[0],
        axes.plot([], [], "D", color="0.3", markerfacecolor="none", label=f"{SPEC_DRIVE_DBM:g} dBm, specified")[0],
    ]
    legend = axes.legend(handles=corner_handles, loc="center left", fontsize=7)
    axes.add_artist(legend)
    axes.legend(handles=mode_handles, loc="center right", fontsize=7)
    axes.set_xlabel("available input power (dBm)", fontsize=9)
    axes.set_ylabel("gain (dB)", fontsize=9)

    lines = []
    for mode, corners in data.items():
        header = ["available input power (dBm)"]
        for corner in corners:
            header += [f"{corner} gain (dB)", f"{corner} compression (dB)"]
        lines += [f"{mode.capitalize()}:", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
        for index, level in enumerate(levels):
            cells = [f"{level:g}"]
            for gain, compression, _ in corners.values():
                cells += [f"{gain[index]:.2f}", f"{compression[index]:.2f}"]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    lines += compression_table(levels, data, points)
    png = rendered(figure, "gain against drive")
    return Curve("towba_gain_drive.png", "Gain against drive at 2 GHz", png, lines)


def compression_table(levels, data, points):
    """The 1 dB compression points by mode and corner, and each mode's least."""
    top = f"{levels[-1]:g} dBm"
    lines = [
        "1 dB compression points, each interpolated linearly between the two drive levels about it; the sweep",
        f"ends at {top} and is not extrapolated, so a corner still under 1 dB there is marked not reached.",
        "Output P1dB is input P1dB plus the gain at that drive.",
        "",
        "| mode | corner | small-signal gain (dB) | input P1dB (dBm) | gain at P1dB (dB) | output P1dB (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for mode, corners in data.items():
        for corner, (_, _, small_signal) in corners.items():
            point = points[mode][corner]
            if point is None:
                cells = [f"not reached by {top}", "", "not reached"]
            else:
                cells = [f"{point[0]:.1f}", f"{point[1] - point[0]:.2f}", f"{point[1]:.1f}"]
            lines.append(f"| {mode} | {corner} | {small_signal:.2f} | " + " | ".join(cells) + " |")
    lines.append("")
    for mode in data:
        least = [least_point(points[mode], index) for index in (0, 1)]
        if least[0] is None:
            lines.append(f"- {mode}: no corner reaches 1 dB by {top}")
            continue
        (at_input, point_input), (at_output, point_output) = least
        lines.append(
            f"- {mode}: least input P1dB {point_input[0]:.1f} dBm at {at_input}, "
            f"least output P1dB {point_output[1]:.1f} dBm at {at_output}"
        )
    return lines


def hertz(value):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def two_port_header(config, bench, mode, corner, frequency, command, view=VIEW, noise_block=None):
    """The '!' lines of a Touchstone file: what it is, where and how it was made."""
    lines = [
        f"TOWBA towba_amp two-port, S-parameters, mode: {mode}",
        f"{VIEWS[view][1]}, with the bench's line inductors",
        "(Q 10 at 2 GHz), 220 nH drain choke and 1 nF DC blocks",
        "50-ohm ports: port 1 IN, port 2 OUT",
        f"corner {corner['name']}: process {corner['process']}, supply {corner['vdd']} V, "
        f"temperature {corner['temp']} C, resistors {corner.get('res', 'typical')}, "
        f"capacitors {corner.get('cap', 'typical')}",
        f"{hertz(frequency[0])} to {hertz(frequency[-1])}, {frequency.size} points",
    ]
    if noise_block is not None:
        lines += [
            f"noise parameters at {noise_block.frequency.size} frequencies, {hertz(noise_block.frequency[0])} to "
            f"{hertz(noise_block.frequency[-1])}, bench {NOISE_BENCH}:",
            "fitted to .noise at six source impedances a frequency, NFmin referred to 290 K",
        ]
    return lines + [f"written by {command} from {os.path.relpath(config)}, bench {bench}"]


def table(names, rows):
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    return lines + [f"| {label} | " + " | ".join(f"{value:.2f}" for value in cells) + " |" for label, cells in rows]


# record


def markdown(config, corner_list, curves, pictures, output, command, two_ports=(), view=VIEW, noise_blocks=None):
    lines = [
        "# Datasheet curves",
        "",
        f"Written by `{command}`, from one `signoff sim` run of `{config}`: {VIEWS[view][1]},",
        "in the bench parts, at the locked corners, in high gain (GLO low) unless a section says low gain",
        "(GLO high). The noise figure is referred to 290 K at every corner; gain against drive is the",
        "compression bench's transient.",
        "",
    ]
    lines += corner_table(corner_list, "corner")
    lines.append("")
    for curve in curves:
        link = os.path.relpath(Path(pictures) / curve.name, Path(output).parent)
        lines += [f"## {curve.title}", "", f"![{curve.title}]({link})", ""] + curve.lines + [""]
    if two_ports:
        lines += ["## Touchstone files", "", "towba_amp's two-port at each corner, 50 ohm, real and imaginary:", ""]
        for name, (bench, mode, corner, frequency, _) in two_ports.items():
            link = os.path.relpath(Path(pictures) / name, Path(output).parent)
            line = f"- [{name}]({link}): {mode}, {corner['name']}, {hertz(frequency[0])} to {hertz(frequency[-1])}"
            block = (noise_blocks or {}).get(name)
            if block is not None:
                line += (
                    f", with noise parameters at {block.frequency.size} frequencies from "
                    f"{hertz(block.frequency[0])} to {hertz(block.frequency[-1])}"
                )
            lines.append(line)
        lines.append("")
    return "\n".join(lines)


def build(config, locked, run, pictures, output, command, view=VIEW):
    corner_list = corners(config, locked)
    names = [corner["name"] for corner in corner_list]
    levels, drive_corners = drive_plan(config)
    unknown = set(drive_corners) - set(names)
    if unknown:
        raise MeasurementError(f"{config}: drive corners {sorted(unknown)} are not corners")

    # every input read and checked before anything is drawn
    figures = values(run, view)
    two_ports = two_port_data(run, corner_list, TWO_PORTS)
    sp = {prefix: sparameter_data(two_ports, prefix) for prefix, *_ in SPARAMETER_CURVES}
    nf = noise_data(run, names)
    noise_blocks = noise_parameter_data(run, corner_list)
    drive = drive_modes(figures, levels, drive_corners)

    curves = [sparameter_curve(sp[prefix], *rest, view=view) for prefix, *rest in SPARAMETER_CURVES]
    curves += [noise_curve(nf, view), drive_curve(levels, drive, names, view)]
    text = markdown(config, corner_list, curves, pictures, output, command, two_ports, view, noise_blocks)
    Path(pictures).mkdir(parents=True, exist_ok=True)
    for curve in curves:
        (Path(pictures) / curve.name).write_bytes(curve.png)
    for name, (bench, mode, corner, frequency, s) in two_ports.items():
        block = noise_blocks.get(name)
        header = two_port_header(config, bench, mode, corner, frequency, command, view, block)
        touchstone.write(Path(pictures) / name, frequency, s, header, noise=block)
    Path(output).write_text(text)
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towba.datasheet")
    parser.add_argument("config", help="the datasheet's signoff configuration")
    parser.add_argument("run", help="the signoff sim output folder of its benches")
    parser.add_argument("pictures", help="folder for the PNGs and the Touchstone files")
    parser.add_argument("output", help="the markdown table")
    parser.add_argument("--locked", default="signoff/towba.limits.toml")
    parser.add_argument("--command", default="make datasheet")
    parser.add_argument(
        "--view", choices=list(VIEWS), default=VIEW, help="the netlist that every figure must come from"
    )
    arguments = parser.parse_args(argv)
    try:
        build(
            arguments.config, arguments.locked, arguments.run, arguments.pictures, arguments.output,
            arguments.command, arguments.view,
        )
    except (MeasurementError, OSError) as error:
        return refused(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
