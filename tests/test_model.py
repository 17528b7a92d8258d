import math

import numpy as np
import pytest

from towba import model, tones
from towba.errors import MeasurementError

OMEGA = 2 * np.pi * 1e9
CELL = {"gm": 28e-3, "i0": 5.8e-3, "cin": 140e-15, "cout": 120e-15, "gout_tap": 0.2e-3}
LIMITS = {"imax": 10e-3, "vhead": 1.2, "vknee": 0.15}


def admittances(gm=CELL["gm"], cin=CELL["cin"], cout=CELL["cout"], gout=CELL["gout_tap"], delay=6e-12):
    y11 = 2e-6 + 1j * OMEGA * cin
    y21 = gm * np.exp(-1j * OMEGA * delay)
    y22 = gout + 1j * OMEGA * cout
    return y11, y21, y22


def test_known_cell():
    cell = model.small_signal(*admittances())
    assert cell["gm"] == pytest.approx(28e-3, rel=1e-9)
    assert cell["cin"] == pytest.approx(140e-15, rel=1e-9)
    assert cell["cout"] == pytest.approx(120e-15, rel=1e-9)
    assert cell["gout_tap"] == pytest.approx(0.2e-3, rel=1e-9)


@pytest.mark.parametrize(
    "y11, y21, y22",
    [
        (admittances()[0], -admittances()[1], admittances()[2]),
        (-admittances()[0], admittances()[1], admittances()[2]),
        (admittances()[0], admittances()[1], -admittances()[2]),
        (admittances()[0], admittances()[1], np.conj(admittances()[2])),
        (admittances()[0], complex(np.nan, 0), admittances()[2]),
    ],
)
def test_swapped_sign_fails(y11, y21, y22):
    with pytest.raises(MeasurementError):
        model.small_signal(y11, y21, y22)


def test_law_at_rest():
    gout = CELL["gout_tap"] - model.knee_conductance(CELL["i0"], LIMITS["vhead"], LIMITS["vknee"])
    parameters = (CELL["gm"], LIMITS["imax"], CELL["i0"], gout, LIMITS["vhead"], LIMITS["vknee"])
    step = 1e-6
    assert model.drain_current(0.0, 0.0, *parameters) == pytest.approx(0, abs=1e-15)
    gm = (model.drain_current(step, 0.0, *parameters) - model.drain_current(-step, 0.0, *parameters)) / (2 * step)
    go = (model.drain_current(0.0, step, *parameters) - model.drain_current(0.0, -step, *parameters)) / (2 * step)
    assert gm == pytest.approx(CELL["gm"], rel=1e-6)
    assert go == pytest.approx(CELL["gout_tap"], rel=1e-6)


def stepped_drive(limits, load, amplitudes=(0.1, 0.2, 0.3, 0.4)):
    """Time, gate, drain and tap current of a cell that follows the law exactly, in the bench's steps."""
    time = np.linspace(0, len(amplitudes) * model.STEP, 3001)
    index = np.minimum((time / model.STEP).astype(int), len(amplitudes) - 1)
    gate = np.array(amplitudes)[index] * np.sin(2 * np.pi * model.DRIVE * time)
    gout = CELL["gout_tap"] - model.knee_conductance(CELL["i0"], limits["vhead"], limits["vknee"])
    parameters = (CELL["gm"], limits["imax"], CELL["i0"], gout, limits["vhead"], limits["vknee"])
    drain = -load * model.drain_current(gate, 0.0, *parameters)
    current = model.drain_current(gate, drain, *parameters) + CELL["cout"] * np.gradient(drain, time)
    return time, gate, drain, current


def both_loads(limits):
    return [stepped_drive(limits, 25.0), stepped_drive(limits, 150.0)]


def test_known_tanh_limit():
    fitted = model.fit_limits(both_loads(LIMITS), CELL)
    assert fitted["imax"] == pytest.approx(10e-3, rel=0.01)
    assert fitted["fit_rms_db"] < 0.01


def test_limit_twice_as_high():
    limits = {**LIMITS, "imax": 20e-3}
    assert model.fit_limits(both_loads(limits), CELL)["imax"] == pytest.approx(20e-3, rel=0.01)


def test_known_knee():
    # the knee takes more than 0.3 dB of the swing's last step, so the fit must place it
    time, _, _, current = stepped_drive(LIMITS, 150.0)
    without = stepped_drive({**LIMITS, "vhead": 5.0}, 150.0)[3]
    last = model.windows(time)[-1]
    share = abs(tones.phasor(time, current, model.DRIVE, *last)) / abs(tones.phasor(time, without, model.DRIVE, *last))
    assert 20 * np.log10(share) < -0.3
    fitted = model.fit_limits(both_loads(LIMITS), CELL)
    assert fitted["vhead"] == pytest.approx(1.2, abs=0.05)
    assert fitted["vknee"] == pytest.approx(0.15, abs=0.05)


def test_drive_of_no_whole_steps_fails():
    drives = both_loads(LIMITS)
    keep = drives[0][0] < 5e-9
    drives[0] = tuple(column[keep] for column in drives[0])
    with pytest.raises(MeasurementError, match="whole number"):
        model.fit_limits(drives, CELL)


def test_law_that_cannot_fit_fails():
    # a current that grows with drive faster than any limit allows
    drives = [(time, gate, drain, current * (1 + 20 * np.abs(gate))) for time, gate, drain, current in both_loads(LIMITS)]
    with pytest.raises(MeasurementError, match="rms"):
        model.fit_limits(drives, CELL)


def two_tones(below, above, time):
    low, high = model.TONES
    return (
        np.cos(2 * np.pi * low * time)
        + np.cos(2 * np.pi * high * time)
        + below * np.cos(2 * np.pi * (2 * low - high) * time)
        + above * np.cos(2 * np.pi * (2 * high - low) * time)
    )


@pytest.mark.parametrize("below, above", [(0.01, 0.02), (0.02, 0.01)])
def test_oip3_takes_the_worse_side(below, above):
    time = np.linspace(0, model.TONE_PERIOD, 40001)
    # 1 V peak into 50 ohm is 10 dBm; a product 0.02 of it is -23.98 dBm
    expected = 10 + (10 - (10 + 20 * math.log10(0.02))) / 2
    oip3 = model.oip3_dbm(time, two_tones(below, above, time), model.TONES, 0, model.TONE_PERIOD)
    assert oip3 == pytest.approx(expected, abs=1e-3)


def test_oip3_of_a_cubic():
    time = np.linspace(0, model.TONE_PERIOD, 40001)
    low, high = model.TONES
    drive = 0.02 * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    output = 4 * drive - drive**3
    # a1 x - a3 x^3 meets its products at a1 sqrt(4 a1 / (3 a3)) volts out: 9.238 V, 29.31 dBm into 50 ohm
    expected = 10 * math.log10(4**2 * (16 / 3) / (2 * 50) / 1e-3)
    oip3 = model.oip3_dbm(time, output, model.TONES, 0, model.TONE_PERIOD)
    assert oip3 == pytest.approx(expected, abs=0.01)


def test_linear_output_has_no_oip3():
    time = np.linspace(0, model.TONE_PERIOD, 40001)
    with pytest.raises(MeasurementError):
        model.oip3_dbm(time, two_tones(0, 0, time), model.TONES, 0, model.TONE_PERIOD)


def test_printed_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\ny11_re = 2.1e-06\ny11_im = 8.9e-04\n")
    assert model.printed(log, ["y11_re", "y11_im"]) == {"y11_re": 2.1e-06, "y11_im": 8.9e-04}


@pytest.mark.parametrize(
    "text, message",
    [
        ("y11_re = 2.1e-06\n", "y11_im not printed"),
        ("y11_re = 2.1e-06\ny11_im = 8.9e-0.4\n", "not a number"),
        ("y11_re = 2.1e-06\ny11_im = 8.9e-04\ny11_im = 8.9e-04\n", "printed twice"),
        ("y11_re = 2.1e-06\ny11_im = nan\n", "not a number"),
        ("", "empty"),
    ],
)
def test_garbled_printed_values_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model.printed(log, ["y11_re", "y11_im"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model.printed(tmp_path / "run.log", ["y11_re"])


def test_failed_simulation_fails(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nXU1 a b missing_subcircuit\n.control\nop\n.endc\n"
    with pytest.raises(MeasurementError):
        model.simulate(tmp_path, "broken", deck)


def test_deck_takes_the_corner_parameters_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models.spice\n.param vdd=1.71\n.temp 85\n")
    bench = tmp_path / "bench.spice"
    bench.write_text("TOWBA bench\n.param vdd=1.8\nVDD vdd 0 {vdd}\n")
    lines = model.deck(bench, header, tmp_path / "cells.spice").splitlines()
    assert lines[:3] == ["TOWBA bench", f".include {header}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[-1] == ".param vdd=1.71"


def test_amplifier_leaves_the_core_to_the_netlist(tmp_path):
    model.amplifier(tmp_path)
    text = (tmp_path / "towba_amp.spice").read_text()
    assert "towba_core.spice" not in text
    assert f".include {model.BENCHES / 'parts.spice'}" in text
    assert ".subckt towba_amp IN OUT IREF EN GLO VDD VSS" in text


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 2
    assert capsys.readouterr().err.startswith("error: no folder")


def test_drive_at_twice_the_gain_fails():
    drives = [(time, gate, drain, 2 * current) for time, gate, drain, current in both_loads(LIMITS)]
    with pytest.raises(MeasurementError, match="first step"):
        model.fit_limits(drives, CELL)


def test_drain_share_of_a_quarter():
    high = admittances()[1]
    assert model.drain_share(high, 0.25 * high) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize(
    "factor, message",
    [
        (1.2, "not less than all"),
        (-0.25, "turns by"),
        (0.25j, "turns by"),
        (0, "in low gain"),
        (complex(np.nan, 0), "in low gain"),
    ],
)
def test_drain_share_out_of_reach_fails(factor, message):
    high = admittances()[1]
    with pytest.raises(MeasurementError, match=message):
        model.drain_share(high, factor * high)


def high_gain_card():
    y11, y21, y22 = admittances()
    cell = model.small_signal(y11, y21, y22)
    gout = cell["gout_tap"] - model.knee_conductance(CELL["i0"], LIMITS["vhead"], LIMITS["vknee"])
    return {**cell, **LIMITS, "y21": y21, "i0": CELL["i0"], "gout": gout, "share": 1.0}


def test_low_gain_cell_holds_the_taps():
    # a quarter of the current, a tap conductance ten times as high and less drain capacitance
    parameters = high_gain_card()
    y11, y21, _ = admittances()
    y22 = 10 * CELL["gout_tap"] + 1j * OMEGA * 95e-15
    low = model.low_gain_cell(parameters, y11, 0.25 * y21, y22)
    assert low["share"] == pytest.approx(0.25, rel=1e-9)
    assert low["cout"] == pytest.approx(95e-15, rel=1e-9)
    assert {name: low[name] for name in ("gm", "imax", "i0", "vhead", "vknee")} == {
        name: parameters[name] for name in ("gm", "imax", "i0", "vhead", "vknee")
    }
    # the law's tap conductance, scaled by the share, is the measured one
    law = (low["gm"], low["imax"], low["i0"], low["gout"], low["vhead"], low["vknee"])
    step = 1e-6
    go = low["share"] * (model.drain_current(0.0, step, *law) - model.drain_current(0.0, -step, *law)) / (2 * step)
    assert go == pytest.approx(10 * CELL["gout_tap"], rel=1e-6)
    assert parameters["share"] == 1.0


def test_low_gain_tap_under_the_knee_fails():
    # a knee 0.3 V under the drain adds 2.8 mS at rest, more than the low-gain tap's 0.08 mS over the share
    parameters = {**high_gain_card(), "vhead": 0.3}
    y11, y21, _ = admittances()
    y22 = 0.1 * CELL["gout_tap"] + 1j * OMEGA * 95e-15
    with pytest.raises(MeasurementError, match="knee"):
        model.low_gain_cell(parameters, y11, 0.25 * y21, y22)


def test_card_names_the_mode():
    parameters = {name: 1.0 for name in model.PARAMETERS}
    text = model.card({**parameters, "share": 0.3}, "low gain", "towba_fit_lg")
    assert ".model towba_fit_lg towba" in text.splitlines()
    assert "+ share=0.3" in text.splitlines()
    assert ".model towba_fit towba" in model.card(parameters, "high gain").splitlines()


def test_deck_sets_the_mode_after_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.param glo=0\n")
    bench = tmp_path / "bench.spice"
    bench.write_text("TOWBA bench\n.param glo=0\nVGLO glo 0 {glo}\n")
    lines = model.deck(bench, header, tmp_path / "cells.spice", model.LOW_GAIN).splitlines()
    assert lines[-2:] == [".param glo=0", ".param glo=1"]
