import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from towba import measurements, oplog, table, tones
from towba.errors import MeasurementError, report

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORE_SCHEMATIC = ROOT / "spice" / "towba_core.spice"

SMALL_SIGNAL = 1e9
DRIVE = 2e9
STEP = 1.5e-9
SETTLE = 0.5e-9
TONES = (995e6, 1005e6)
TONE_PERIOD = 200e-9
LOAD = 50.0
FIT_RMS_DB = 0.2
FIRST_STEP_DB = 0.5
THIRD_ORDER_DB = 0.5
FLOOR = 1e-5
# GLO as signoff's low-gain rows set it; both modes are set explicitly, whatever the run's own glo
HIGH_GAIN = {"glo": 0}
LOW_GAIN = {"glo": 1}
LOW_GAIN_FOLDER = "low_gain"
# cell 3 in low gain without its stepped drive: the low-gain card scales the high-gain limits by the share
LOW_GAIN_CELL = {**LOW_GAIN, "steps": 0}

PARAMETERS = ("gm", "imax", "i0", "gout", "vhead", "vknee", "cin", "cout", "share", "rgl", "rgr", "rdl", "rdr")
TERMINATIONS = {
    "rgl": "r_gate_left_ohm",
    "rgr": "r_gate_right_ohm",
    "rdl": "r_drain_left_ohm",
    "rdr": "r_drain_right_ohm",
}
PRINTED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|aborted|timestep too small", re.I)


# cell law, as in model/towba.va
def drain_current(vg, vd, gm, imax, i0, gout, vhead, vknee):
    knee = np.tanh((vhead + vd) / vknee) / np.tanh(vhead / vknee)
    return (i0 + imax * np.tanh(gm * vg / imax)) * (1 + gout * vd / i0) * knee - i0


def knee_conductance(i0, vhead, vknee):
    """Output conductance that the knee adds at rest."""
    slope = np.tanh(vhead / vknee)
    return i0 * (1 - slope**2) / (vknee * slope)


def small_signal(y11, y21, y22, frequency=SMALL_SIGNAL):
    """Transconductance, tap capacitances and output conductance from the Y-parameters of one cell."""
    omega = 2 * math.pi * frequency
    if not all(map(np.isfinite, (y11, y21, y22))):
        raise MeasurementError("Y-parameters not finite")
    if not (y11.imag > 0 and y22.imag > 0):
        raise MeasurementError(f"taps not capacitive: Y11 {y11:.4g}, Y22 {y22:.4g} S")
    if not y22.real > 0:
        raise MeasurementError(f"output conductance {y22.real:.4g} S not positive")
    if not abs(np.angle(y21)) < math.pi / 6:
        raise MeasurementError(f"Y21 {y21:.4g} S is no transconductance into the drain tap")
    return {"gm": abs(y21), "cin": y11.imag / omega, "cout": y22.imag / omega, "gout_tap": y22.real}


def drain_share(high, low):
    """The drain line's share of the cell's signal current in low gain, from the Y-parameters of both
    modes: the ratio of the transconductances into the drain tap."""
    for mode, y21 in (("high", high), ("low", low)):
        if not (np.isfinite(y21) and abs(y21) > 0):
            raise MeasurementError(f"Y21 in {mode} gain is {y21:.4g} S")
    if not abs(np.angle(low / high)) < math.pi / 6:
        raise MeasurementError(f"Y21 turns by {math.degrees(np.angle(low / high)):.0f} degrees between the modes")
    share = abs(low) / abs(high)
    if not 0 < share < 1:
        raise MeasurementError(f"the drain line takes {share:.3g} of the cell's current in low gain, not less than all")
    return float(share)


def low_gain_cell(parameters, y11, y21, y22):
    """The high-gain card's parameters in low gain: the drain line's share of the cell's current, and the
    taps' capacitances and output conductance from cell 3's Y-parameters with GLO high. The steering
    device shares MID with the cascode, which then holds the tap less firmly: the tap conductance rises
    about tenfold, which the share alone would scale down instead."""
    taps = small_signal(y11, y21, y22)
    share = drain_share(parameters["y21"], y21)
    gout = taps["gout_tap"] / share - knee_conductance(parameters["i0"], parameters["vhead"], parameters["vknee"])
    if not gout > 0:
        raise MeasurementError(f"the knee takes more than the low-gain tap's output conductance ({gout:.3g} S left)")
    return {**parameters, "share": share, "cin": taps["cin"], "cout": taps["cout"], "gout": gout}


def windows(time, step=STEP, settle=SETTLE):
    length = time[-1] - time[0]
    count = round(length / step)
    if count < 1 or abs(count * step - length) > 1e-3 * step:
        raise MeasurementError(f"the drive lasts {length:g} s, not a whole number of {step:g} s steps")
    return [(time[0] + index * step + settle, time[0] + (index + 1) * step) for index in range(count)]


def fit_limits(drives, cell, frequency=DRIVE):
    """Current limit and knee such that the cell law, on the tap voltages measured at each step of each
    drive, compresses the tap current's fundamental as the cell does. Each drive is time, gate and drain
    about their rest levels, and tap current; its first step is its reference, so that the fit follows
    the compression and leaves the gain to the admittances. cell holds gm, i0, cout and the tap's
    output conductance gout_tap."""
    omega = 2 * math.pi * frequency
    gm, i0, cout, gout_tap = cell["gm"], cell["i0"], cell["cout"], cell["gout_tap"]
    measured, drain_phasors = [], []
    for time, gate, drain, current in drives:
        steps = windows(time)
        if len(steps) < 2:
            raise MeasurementError("a drive needs two steps or more")
        measured.append(np.array([abs(tones.phasor(time, current, frequency, *step)) for step in steps]))
        drain_phasors.append([tones.phasor(time, drain, frequency, *step) for step in steps])
        if not (measured[-1] > 0).all():
            raise MeasurementError("no drive current at 2 GHz in a step")

    def errors_db(limits):
        imax, vhead, vknee = limits
        gout = gout_tap - knee_conductance(i0, vhead, vknee)
        errors = []
        for (time, gate, drain, _), currents, phasors in zip(drives, measured, drain_phasors):
            law = drain_current(gate, drain, gm, imax, i0, gout, vhead, vknee)
            predicted = np.array([
                abs(tones.phasor(time, law, frequency, *step) + 1j * omega * cout * phasor)
                for step, phasor in zip(windows(time), phasors)
            ])
            errors.append(20 * np.log10(predicted / currents))
        return errors

    def residual(limits):
        return np.concatenate([error[1:] - error[0] for error in errors_db(limits)])

    # the knee is shallow in the steps, so its fit has local minima: start from several
    best = None
    for imax in (1.5 * i0, 3 * i0):
        for vhead, vknee in ((1.0, 0.1), (1.3, 0.2), (1.6, 0.15), (1.2, 0.4)):
            result = least_squares(
                residual,
                [imax, vhead, vknee],
                bounds=([0.2 * i0, 0.1, 0.01], [20 * i0, 3.0, 1.0]),
                x_scale=[0.1 * i0, 0.1, 0.05],
            )
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasurementError("the fit of the current limit and knee did not converge")
    imax, vhead, vknee = best.x
    errors = residual(best.x)
    rms = float(np.sqrt(np.mean(errors**2)))
    gout = gout_tap - knee_conductance(i0, vhead, vknee)
    if not (np.isfinite(errors).all() and rms <= FIT_RMS_DB):
        raise MeasurementError(f"the cell law misses the drive steps by {rms:.3g} dB rms")
    if not gout > 0:
        raise MeasurementError(f"the knee takes more than the tap's output conductance ({gout:.3g} S left)")
    first = max(abs(error[0]) for error in errors_db(best.x))
    if not first <= FIRST_STEP_DB:
        raise MeasurementError(f"the law's gain misses a drive's first step by {first:.3g} dB")
    return {"imax": imax, "vhead": vhead, "vknee": vknee, "gout": gout, "fit_rms_db": rms, "errors_db": errors}


def two_tone_dbm(time, output, frequencies, start, stop, load=LOAD):
    """Powers into the load of 2 f1 - f2, f1, f2 and 2 f2 - f1, in dBm."""
    low, high = sorted(frequencies)
    products = [2 * low - high, low, high, 2 * high - low]
    amplitude = np.abs(tones.phasor(time, output, products, start, stop))
    if not (amplitude[[0, 3]] > FLOOR * amplitude[[1, 2]].min()).all():
        raise MeasurementError("the intermodulation products are lost in the numerical floor")
    return 10 * np.log10(amplitude**2 / (2 * load) / 1e-3)


def intercept_dbm(powers):
    """Output third-order intercept from the powers of two_tone_dbm, the lower of its two sides."""
    below, first, second, above = powers
    return float(min(first + (first - below) / 2, second + (second - above) / 2))


def oip3_dbm(time, output, frequencies, start, stop, load=LOAD):
    """Output third-order intercept of two tones, the lower of its two sides."""
    return intercept_dbm(two_tone_dbm(time, output, frequencies, start, stop, load))


def card(parameters, comment, name="towba_fit"):
    lines = [f"* {comment}", f".model {name} towba"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


# simulation
def deck(bench, header, netlist, mode=None):
    """A bench with the corner's header and the netlist after its title, and the header's parameters
    again at its end, so that they override the bench's own (signoff's order); a mode's parameters last."""
    lines = table.text(bench).splitlines()
    parameters = [line for line in table.text(header).splitlines() if line.lower().startswith(".param")]
    parameters += [f".param {name}={value:g}" for name, value in (mode or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], *parameters, ""])


def amplifier(folder):
    """The bench amplifier's subcircuits for the netlist's core: the include of the schematic core goes."""
    source = BENCHES / "towba_amp.spice"
    lines, dropped = [], False
    for line in table.text(source).splitlines():
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            target = (source.parent / words[1]).resolve()
            if target == CORE_SCHEMATIC:
                dropped = True
                continue
            line = f".include {target}"
        lines.append(line)
    if not dropped:
        raise MeasurementError(f"{source} no longer includes {CORE_SCHEMATIC}")
    (folder / source.name).write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, errors="replace"
    )
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasurementError(f"{path}: ngspice exited with status {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if FAILURE.search(line):
            raise MeasurementError(f"{log}: {line.strip()}")
    oplog.check(log)
    return log


def printed(log, names):
    found = {}
    for line in table.text(log).splitlines():
        match = PRINTED.fullmatch(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasurementError(f"{log}: {match[1]} printed twice")
            found[match[1]] = table.number(match[2], f"{log}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{log}: {', '.join(missing)} not printed")
    return found


def compression_db(folder, tran, ac):
    return measurements.compression(
        folder / tran, folder / ac, input_column="vinc", output_column="v(out)", freq=DRIVE, cycles=16
    )["comp_db"]


def cell_run(folder, header, netlist, mode):
    """Cell 3's block simulation in one gain mode: its printed levels and its Y-parameters."""
    log = simulate(folder, "cell", deck(BENCHES / "model_cell.spice", header, netlist, mode))
    names = ["cell_current", "gate_level", "drain_level"]
    names += [f"{y}_{part}" for y in ("y11", "y21", "y22") for part in ("re", "im")]
    values = printed(log, names)
    admittances = tuple(complex(values[f"{y}_re"], values[f"{y}_im"]) for y in ("y11", "y21", "y22"))
    return log, values, admittances


def fit(folder, header, netlist):
    """The high-gain card, towba_fit, from cell 3 and the terminations."""
    log, values, (y11, y21, y22) = cell_run(folder, header, netlist, HIGH_GAIN)
    cell = small_signal(y11, y21, y22)
    cell["y21"] = y21
    cell["i0"] = values["cell_current"]
    if not cell["i0"] > 0:
        raise MeasurementError(f"{log}: cell current {cell['i0']:g} A not positive")

    drives = []
    for name in ("limit.txt", "swing.txt"):
        drive = table.read(folder / name)
        drives.append((
            table.column(drive, "time"),
            table.column(drive, "v(gl3)") - values["gate_level"],
            table.column(drive, "v(dl1)") - values["drain_level"],
            table.column(drive, "tap_current"),
        ))
    limits = fit_limits(drives, cell)

    log = simulate(folder, "termination", deck(BENCHES / "termination.spice", header, netlist, HIGH_GAIN))
    resistances = printed(log, list(TERMINATIONS.values()))
    parameters = {**cell, **limits, "share": 1.0}
    for name, figure in TERMINATIONS.items():
        if not resistances[figure] > 0:
            raise MeasurementError(f"{log}: {figure} = {resistances[figure]:g}")
        parameters[name] = resistances[figure]
    comment = f"cell 3 of the core at this corner, drive steps fitted to {limits['fit_rms_db']:.3f} dB rms"
    (folder / "towba_fit.spice").write_text(card(parameters, comment))
    return parameters


def fit_low_gain(folder, header, netlist, parameters):
    """The low-gain card, towba_fit_lg, added to towba_fit.spice: the high-gain card with the drain line's
    share of the cell's current from cell 3's block simulation rerun with GLO high."""
    low = folder / LOW_GAIN_FOLDER
    low.mkdir(exist_ok=True)
    log, _, (y11, y21, y22) = cell_run(low, header, netlist, LOW_GAIN_CELL)
    try:
        low_gain = low_gain_cell(parameters, y11, y21, y22)
    except MeasurementError as error:
        raise MeasurementError(f"{log}: {error}") from None
    comment = "the same in low gain: the drain line's share and the taps from cell 3 with GLO high"
    with open(folder / "towba_fit.spice", "a") as handle:
        handle.write(card(low_gain, comment, "towba_fit_lg"))
    return low_gain


def bench(folder, header, netlist):
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    amplifier(folder)

    low = folder / LOW_GAIN_FOLDER
    low.mkdir(exist_ok=True)
    amplifier(low)

    # transistors, small signal in both modes
    simulate(folder, "transistor_sp", deck(BENCHES / "sp.spice", header, netlist, HIGH_GAIN))
    transistor_s21 = measurements.sp_figures(folder / "towba.s2p")["s21_1g_db"]
    simulate(low, "transistor_sp", deck(BENCHES / "sp.spice", header, netlist, LOW_GAIN))
    transistor_s21_lg = measurements.sp_figures(low / "towba.s2p")["s21_1g_db"]

    parameters = fit(folder, header, netlist)
    share = fit_low_gain(folder, header, netlist, parameters)["share"]

    # model
    log = simulate(folder, "model", table.text(BENCHES / "model.spice"))
    model = printed(log, ["s21_1g_db", "s21_lg_1g_db"])
    model_s21, model_s21_lg = model["s21_1g_db"], model["s21_lg_1g_db"]
    model_comp = compression_db(folder, "model_tran.txt", "model_ac.txt")
    two_tones = table.read(folder / "model_tones.txt")
    time = table.column(two_tones, "time")
    start, stop = tones.last_cycles_window(time, 1 / TONE_PERIOD, 1)
    intercepts = [
        oip3_dbm(time, table.column(two_tones, name), TONES, start, stop)
        for name in ("v(lowout)", "v(highout)")
    ]
    if abs(intercepts[1] - intercepts[0]) > THIRD_ORDER_DB:
        raise MeasurementError(
            f"OIP3 reads {intercepts[0]:.2f} dBm at -25 dBm a tone and {intercepts[1]:.2f} dBm at -20 dBm: "
            "the products do not rise 3 dB a dB"
        )

    # transistors, compression
    simulate(folder, "transistor_compression", deck(BENCHES / "compression.spice", header, netlist, HIGH_GAIN))
    transistor_comp = compression_db(folder, "tran.txt", "ac.txt")

    figures = {
        "s21_1g_error_db": abs(model_s21 - transistor_s21),
        "model_s21_1g_db": model_s21,
        "transistor_s21_1g_db": transistor_s21,
        "model_comp_db": model_comp,
        "transistor_comp_db": transistor_comp,
        "model_oip3_1g_dbm": intercepts[0],
        "fit_rms_db": parameters["fit_rms_db"],
        "s21_lg_1g_error_db": abs(model_s21_lg - transistor_s21_lg),
        "model_s21_lg_1g_db": model_s21_lg,
        "transistor_s21_lg_1g_db": transistor_s21_lg,
        "drain_share_lg": share,
    }
    return measurements.checked(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m towba.model", description="TOWBA behavioural model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="fit the model to the core and compare it with the transistors")
    command.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    command.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    command.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args(argv)

    def work():
        for name in ("folder", "header", "netlist"):
            if not getattr(arguments, name):
                raise MeasurementError(f"no {name}: give --{name} or run under signoff")
        return bench(arguments.folder, arguments.header, arguments.netlist)

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
