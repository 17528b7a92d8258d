import math
import struct

import numpy as np
import pytest

from towba import datasheet, oip3
from towba.errors import MeasurementError

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"
"""
# 1 V peak into 50 ohm is 10 dBm; products 0.02 of it are 33.98 dB under
TONE_DBM = 10.0
PRODUCT = 0.02
EXPECTED = TONE_DBM - 20 * math.log10(PRODUCT) / 2


def two_tones(centre, below, above, length=250e-9, points=200_001):
    time = np.linspace(0, length, points)
    low, high = oip3.pair(centre)
    signal = (
        np.cos(2 * np.pi * low * time + 0.3)
        + np.sin(2 * np.pi * high * time)
        + below * np.cos(2 * np.pi * (2 * low - high) * time + 1.1)
        + above * np.sin(2 * np.pi * (2 * high - low) * time - 0.7)
    )
    return time, signal


@pytest.mark.parametrize("centre", oip3.CENTRES)
def test_known_products(centre):
    time, signal = two_tones(centre, PRODUCT, PRODUCT)
    figures = oip3.measure(time, signal, centre)
    # half the 33.98 dB, added: a factor of 2 or a sign gives 43.98 or -6.99 dBm
    assert figures["oip3_dbm"] == pytest.approx(EXPECTED, abs=0.01)
    assert figures["pout_dbm"] == pytest.approx(TONE_DBM, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(PRODUCT), abs=0.01)


@pytest.mark.parametrize("below, above", [(PRODUCT, PRODUCT / 2), (PRODUCT / 2, PRODUCT)])
def test_worse_side_taken(below, above):
    time, signal = two_tones(3e9, below, above)
    assert oip3.measure(time, signal, 3e9)["oip3_dbm"] == pytest.approx(EXPECTED, abs=0.01)


def test_cubic_at_3_ghz():
    time = np.linspace(0, 250e-9, 400_001)
    low, high = oip3.pair(3e9)
    drive = 0.02 * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    # a1 x - a3 x^3 meets its products at a1 sqrt(4 a1 / (3 a3)) volts out: 29.31 dBm into 50 ohm
    expected = 10 * math.log10(4**2 * (16 / 3) / (2 * 50) / 1e-3)
    assert oip3.measure(time, 4 * drive - drive**3, 3e9)["oip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_linear_output_fails():
    time, signal = two_tones(1e9, 0, 0)
    with pytest.raises(MeasurementError, match="floor"):
        oip3.measure(time, signal, 1e9)


def test_short_run_fails():
    time, signal = two_tones(1e9, PRODUCT, PRODUCT, length=150e-9)
    with pytest.raises(MeasurementError, match="fewer than"):
        oip3.measure(time, signal, 1e9)


def test_levels_must_agree():
    assert oip3.agreed([20.0, 20.4], "here") == pytest.approx(0.4)
    with pytest.raises(MeasurementError, match="3 dB a dB"):
        oip3.agreed([20.0, 20.6], "here")


def write_table(path, time, signal):
    lines = [" time            v(out)"] + [f" {t:.9e}  {v:.9e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")


def test_tones_command(tmp_path, capsys):
    path = tmp_path / "tones.txt"
    write_table(path, *two_tones(1e9, PRODUCT, PRODUCT, points=40_001))
    assert oip3.main(["tones", str(path), "--output", "v(out)", "--centre", "1e9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["oip3_dbm"]) == pytest.approx(EXPECTED, abs=0.01)


def garble(path):
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    # a run cut off as it wrote a line
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5] + [lines[-5].split()[0]]) + "\n")


@pytest.mark.parametrize(
    "spoil, arguments, message",
    [
        (garble, [], "not a number"),
        (truncate, [], "fields"),
        (lambda path: path.unlink(), [], "no such file"),
        (lambda path: path.write_text(""), [], "empty"),
        (lambda path: None, ["--output", "v(in)"], "no column"),
    ],
)
def test_spoilt_tones_fail(tmp_path, capsys, spoil, arguments, message):
    path = tmp_path / "tones.txt"
    write_table(path, *two_tones(1e9, PRODUCT, PRODUCT, points=40_001))
    spoil(path)
    argv = ["tones", str(path), "--output", "v(out)", "--centre", "1e9"]
    assert oip3.main(argv[:2] + (arguments or argv[2:4]) + argv[4:]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_model_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert oip3.main(["model"]) == 2
    assert capsys.readouterr().err.startswith("error: no folder")


# record

MODEL = {"tt": 20.4, "ss_hot": 18.2}
# the model at 1 GHz, tt and ss_hot: OIP3 in low gain, gain in high gain and in low gain
MODEL_LOW = {"tt": 9.0, "ss_hot": 7.5}
MODEL_GAIN = {"tt": 12.3, "ss_hot": 9.8}
MODEL_GAIN_LOW = {"tt": 0.4, "ss_hot": -1.6}
# OIP3 and output power a tone at each level
TRANSISTOR = {-25: (20.9, -12.9), -20: (20.7, -7.9)}
TRANSISTOR_LOW = {-25: (9.4, -24.6), -20: (9.3, -19.65)}


@pytest.fixture
def project(tmp_path):
    (tmp_path / "locked.toml").write_text(CORNERS)
    records = ["row,where,value,unit,netlist"]
    for corner, level in MODEL.items():
        for index, centre in enumerate(oip3.CENTRES):
            row = oip3.MODEL_ROW.format(oip3.measurements.label(centre))
            records.append(f"{row},{corner},{level + 0.01 * index},dBm,configured")
        records.append(f"{oip3.SPREAD_ROW},{corner},0.05,dB,configured")
        records.append(f"oip3_model_gain_1g,{corner},{MODEL_GAIN[corner]},dB,configured")
        records.append(f"oip3_model_lg_1g,{corner},{MODEL_LOW[corner]},dBm,configured")
        records.append(f"oip3_model_gain_lg_1g,{corner},{MODEL_GAIN_LOW[corner]},dB,configured")
        records.append(f"oip3_model_level_spread_lg,{corner},0.04,dB,configured")
    for level, (intercept, pout) in TRANSISTOR.items():
        records.append(f"oip3_transistor_1g,tt pavail_dbm={level},{intercept},dBm,configured")
        records.append(f"oip3_transistor_pout_1g,tt pavail_dbm={level},{pout},dBm,configured")
    for level, (intercept, pout) in TRANSISTOR_LOW.items():
        records.append(f"oip3_transistor_1g_lg,tt glo=1 pavail_dbm={level},{intercept},dBm,configured")
        records.append(f"oip3_transistor_pout_1g_lg,tt glo=1 pavail_dbm={level},{pout},dBm,configured")
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text("\n".join(records) + "\n")
    return tmp_path


def generate(project):
    return oip3.main([
        "record", "records/towba_oip3.toml", str(project / "run"), str(project / "oip3.md"), str(project),
        "--locked", str(project / "locked.toml"), "--command", "make oip3",
    ])


def test_record(project, capsys):
    assert generate(project) == 0
    png = (project / oip3.PICTURE).read_bytes()
    assert struct.unpack(">II", png[16:24]) == (600, 400)
    assert len(png) < datasheet.LARGEST_PNG
    text = (project / "oip3.md").read_text()
    assert "`make oip3`" in text
    assert "| centre (GHz) | tt (dBm) | ss_hot (dBm) |" in text
    assert "| 0.1 | 20.40 | 18.20 |" in text
    assert "| 3 | 20.47 | 18.27 |" in text
    # the model at 1 GHz, tt, is the fourth centre: 20.43 dBm; IIP3 is OIP3 less the gain
    assert "| high gain, transistors, -25 dBm a tone | 20.90 | -12.90 | 12.10 | 8.80 |" in text
    assert "| high gain, transistors, -20 dBm a tone | 20.70 | -7.90 | 12.10 | 8.60 |" in text
    assert "| high gain, model, -25 dBm a tone | 20.43 | -12.70 | 12.30 | 8.13 |" in text
    assert "| high gain, transistors less model | +0.47 | | -0.20 | +0.67 |" in text
    assert "| low gain, transistors, -25 dBm a tone | 9.40 | -24.60 | 0.40 | 9.00 |" in text
    assert "| low gain, transistors, -20 dBm a tone | 9.30 | -19.65 | 0.35 | 8.95 |" in text
    assert "| low gain, model, -25 dBm a tone | 9.00 | -24.60 | 0.40 | 8.60 |" in text
    assert "| low gain, transistors less model | +0.40 | | +0.00 | +0.40 |" in text
    assert "| low gain, OIP3 (dBm) | 9.00 | 7.50 |" in text
    assert "| low gain, IIP3 (dBm) | 8.60 | 9.10 |" in text
    assert "| high gain, IIP3 (dBm) | 8.13 | 8.43 |" in text
    assert "In low gain the model's OIP3 at 1 GHz lies within 1 dB of the transistors' (+0.40 dB)." in text
    assert "In low gain the two levels read OIP3 within 0.10 dB of each other on the transistors" in text
    assert "FAILURE" not in text
    assert "](towba_oip3.png)" in text
    out = capsys.readouterr().out
    assert "transistor_less_model_1g_db = 0.47" in out
    assert "transistor_less_model_lg_1g_db = 0.4" in out


def edit(project, old, new):
    path = project / "run" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_model_far_from_transistors_is_said(project):
    edit(project, "oip3_transistor_1g,tt pavail_dbm=-25,20.9", "oip3_transistor_1g,tt pavail_dbm=-25,23.0")
    edit(project, "oip3_transistor_1g,tt pavail_dbm=-20,20.7", "oip3_transistor_1g,tt pavail_dbm=-20,23.1")
    assert generate(project) == 0
    text = (project / "oip3.md").read_text()
    assert "FAILURE: in high gain the model's OIP3 at 1 GHz is 2.57 dB under the transistors'" in text
    assert "In low gain the model's OIP3 at 1 GHz lies within 1 dB" in text


def test_model_far_in_low_gain_is_said(project):
    edit(project, "oip3_model_lg_1g,tt,9.0", "oip3_model_lg_1g,tt,11.0")
    assert generate(project) == 0
    text = (project / "oip3.md").read_text()
    assert "FAILURE: in low gain the model's OIP3 at 1 GHz is 1.60 dB over the transistors'" in text
    assert "In high gain the model's OIP3 at 1 GHz lies within 1 dB" in text


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("oip3_model_2g,ss_hot", "oip3_model_2gx,ss_hot", "no oip3_model_2g at ss_hot"),
        ("oip3_model_1g,tt,20.43", "oip3_model_1g,tt,nan", "nan"),
        ("oip3_model_1g,tt,20.43", "oip3_model_1g,tt,20.4.3", "not a number"),
        ("tt pavail_dbm=-20,20.7", "tt pavail_dbm=-20,21.5", "3 dB a dB"),
        ("_1g,tt pavail_dbm=-20", "_1g,tt pavail_dbm=-15", "transistor levels -25, -20, -15 dBm"),
        ("oip3_transistor_1g,tt pavail_dbm=-25", "oip3_transistor_1g,ss_hot pavail_dbm=-25", "not at tt"),
        ("dBm,configured", "dBm,schematic", "not the extracted layout"),
        ("oip3_model_lg_1g,ss_hot", "oip3_model_lg_2g,ss_hot", "no oip3_model_lg_1g at ss_hot"),
        ("oip3_model_gain_1g,tt", "oip3_model_gainx_1g,tt", "no oip3_model_gain_1g at tt"),
        ("oip3_transistor_1g_lg,tt glo=1 pavail_dbm=-25", "oip3_transistor_1g_lg,tt pavail_dbm=-25",
         "not run at glo = 1"),
        ("oip3_transistor_1g,tt pavail_dbm=-25", "oip3_transistor_1g,tt glo=1 pavail_dbm=-25",
         "not run at the bench's own settings"),
        ("oip3_transistor_pout_1g_lg,tt glo=1 pavail_dbm=-20", "oip3_transistor_pout_1g_lg,tt glo=1 pavail_dbm=-25",
         "appears twice"),
        ("tt glo=1 pavail_dbm=-20,9.3", "tt glo=1 pavail_dbm=-20,10.0", "3 dB a dB"),
    ],
)
def test_spoilt_record_fails(project, capsys, old, new, message):
    edit(project, old, new)
    assert generate(project) == 2
    assert message in capsys.readouterr().err
    assert not (project / "oip3.md").exists()
    assert not (project / oip3.PICTURE).exists()


def test_missing_run_fails(project, capsys):
    (project / "run" / "spec" / "values.csv").unlink()
    assert generate(project) == 2
    assert "no such file" in capsys.readouterr().err
    assert not (project / "oip3.md").exists()


def test_sweep_writes_the_low_gain_card_and_runs_it(tmp_path, monkeypatch):
    # the fits and ngspice stand aside: each run writes two tones of known products, ten times weaker in low gain
    card = {name: 1.0 for name in oip3.model.PARAMETERS}
    monkeypatch.setattr(oip3.model, "fit", lambda *arguments: {**card, "fit_rms_db": 0.01})
    monkeypatch.setattr(oip3.model, "fit_low_gain", lambda *arguments: {**card, "share": 0.3})
    simulated = []

    def simulate(folder, name, text):
        simulated.append((folder, name, text))
        centre = float(text.rsplit(".param centre=", 1)[1])
        time, signal = two_tones(centre, PRODUCT, PRODUCT, length=210e-9, points=100_001)
        scale = 0.1 if folder.name == oip3.model.LOW_GAIN_FOLDER else 1.0
        write = [" time            v(lowout)       v(highout)"]
        write += [f" {t + 190e-9:.12e}  {scale * v:.9e}  {scale * v:.9e}" for t, v in zip(time, signal)]
        (folder / "tones.txt").write_text("\n".join(write) + "\n")

    monkeypatch.setattr(oip3.model, "simulate", simulate)
    figures = oip3.sweep(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    low = tmp_path / oip3.model.LOW_GAIN_FOLDER
    assert [name for _, name, _ in simulated][-1] == "oip3_lg_1g"
    assert [folder for folder, _, _ in simulated] == [tmp_path] * len(oip3.CENTRES) + [low]
    written = (low / "towba_fit.spice").read_text()
    assert ".model towba_fit towba" in written and "+ share=0.3" in written
    assert figures["oip3_1g_dbm"] == pytest.approx(EXPECTED, abs=0.01)
    # 1 V peak into 50 ohm from -25 dBm available is 35 dB of gain; 0.1 V is 15 dB
    assert figures["gain_1g_db"] == pytest.approx(35.0, abs=0.01)
    assert figures["oip3_lg_1g_dbm"] == pytest.approx(EXPECTED - 20, abs=0.01)
    assert figures["gain_lg_1g_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["level_spread_lg_db"] == pytest.approx(0, abs=1e-9)
    assert figures["drain_share_lg"] == 0.3
