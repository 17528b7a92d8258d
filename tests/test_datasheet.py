import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from towba import datasheet, noiseparams, touchstone
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"

BOLTZMANN = 1.380649e-23
LEVELS = (-20, -10, -3, 0)
CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
"""
ROWS = """
[[spec]]
name = "drive_gain"
figure = "drive.gain_ls_db"
corners = ["tt", "ff_cold"]
at = {pavail_dbm = [-20, -10, -3, 0]}

[[spec]]
name = "drive_compression"
figure = "drive.comp_db"
corners = ["tt", "ff_cold"]
at = {pavail_dbm = [-20, -10, -3, 0]}

[[spec]]
name = "drive_gain_lg"
figure = "drive.gain_ls_db"
corners = ["tt", "ff_cold"]
at = {glo = 1, pavail_dbm = [-20, -10, -3, 0]}

[[spec]]
name = "drive_compression_lg"
figure = "drive.comp_db"
corners = ["tt", "ff_cold"]
at = {glo = 1, pavail_dbm = [-20, -10, -3, 0]}
"""
# compression at the levels: 1 dB is crossed halfway from -3 to 0 dBm at tt, never at ff_cold
COMPRESSION = {"tt": (0.0, 0.2, 0.6, 1.4), "ff_cold": (0.0, 0.1, 0.3, 0.5)}
SMALL_SIGNAL = {"tt": 12.0, "ff_cold": 14.0}
# low gain: 1 dB three quarters of the way from -3 to 0 dBm at tt, and at -3 dBm exactly at ff_cold
COMPRESSION_LOW = {"tt": (0.0, 0.1, 0.4, 1.2), "ff_cold": (0.0, 0.3, 1.0, 1.6)}
SMALL_SIGNAL_LOW = {"tt": 0.5, "ff_cold": 1.0}


def noise_parameter_table(path, scale=1.0, name="noise_params_pad.txt"):
    """The bench's table of the pad case, its input noise scaled by scale: Rn and Fmin - 1 go as its square."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = (CASES / name).read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[-1] = f"{float(fields[-1]) * scale:.9e}"
        rows.append(" " + "  ".join(fields) + " ")
    path.write_text("\n".join(rows) + "\n")


def noise_table(path, frequencies, density):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" frequency       inoise_spectrum"]
    lines += [f" {frequency:.8e}  {density:.9e} " for frequency in frequencies]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "datasheet.toml").write_text(CORNERS + ROWS)
    (tmp_path / "locked.toml").write_text(CORNERS)
    run = tmp_path / "run" / "spec"
    frequency = np.unique(np.concatenate([np.geomspace(10e6, 20e9, 81), [0.1e9, 1e9, 3e9]]))
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    records = ["row,where,value,unit,netlist"]
    for corner in ("tt", "ff_cold"):
        # 4 is 12.04 dB, 0.1 is -20 dB
        s = np.empty((frequency.size, 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.1, 0.01, 4, 0.1
        (run / "sp" / corner).mkdir(parents=True)
        touchstone.write(run / "sp" / corner / "towba.s2p", frequency, s)
        # low gain: S21 1, 0 dB, and S22 0.2, -13.98 dB
        low = s.copy()
        low[:, 1, 0], low[:, 1, 1] = 1, 0.2
        (run / "sp" / f"{corner}_glo_1").mkdir(parents=True)
        touchstone.write(run / "sp" / f"{corner}_glo_1" / "towba.s2p", frequency, low)
        # power-down: S21 0.04, -28 dB
        (run / "off_sp" / corner).mkdir(parents=True)
        touchstone.write(run / "off_sp" / corner / "towba.s2p", frequency, s / 100)
        # the source's own noise alone: 3.01 dB
        noise_table(run / "noise_sweep" / corner / "noise.txt", np.linspace(0.1e9, 3e9, 59), source)
        noise_table(run / "noise" / corner / "noise.txt", [1e9], source)
        # noise parameters: the pad in high gain, and twice its input noise in low gain
        noise_parameter_table(run / "noise_params" / corner / "noise_params.txt")
        noise_parameter_table(run / "noise_params" / f"{corner}_glo_1" / "noise_params.txt", 2.0)
        for level, compression in zip(LEVELS, COMPRESSION[corner]):
            where = f"{corner} pavail_dbm={float(level)}"
            records.append(f"drive_gain,{where},{SMALL_SIGNAL[corner] - compression},dB,configured")
            records.append(f"drive_compression,{where},{compression},dB,configured")
        for level, compression in zip(LEVELS, COMPRESSION_LOW[corner]):
            where = f"{corner} glo=1 pavail_dbm={float(level)}"
            records.append(f"drive_gain_lg,{where},{SMALL_SIGNAL_LOW[corner] - compression},dB,configured")
            records.append(f"drive_compression_lg,{where},{compression},dB,configured")
    (run / "values.csv").write_text("\n".join(records) + "\n")
    return tmp_path


def generate(project, *options):
    return datasheet.main([
        str(project / "datasheet.toml"), str(project / "run"), str(project / "doc"), str(project / "curves.md"),
        "--locked", str(project / "locked.toml"), "--command", "make datasheet", *options,
    ])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_known_data(project):
    assert generate(project) == 0
    for name in ("towba_sparameters.png", "towba_sparameters_lg.png", "towba_noise_figure.png", "towba_gain_drive.png"):
        path = project / "doc" / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100_000
    text = (project / "curves.md").read_text()
    assert "`make datasheet`" in text
    assert "| S21 at 1 GHz (dB) | 12.04 | 12.04 |" in text
    assert "| S11, greatest 0.1-3 GHz (dB) | -20.00 | -20.00 |" in text
    low_gain = text[text.index("## S-parameters in low gain"):text.index("## Noise figure")]
    assert "| S21 at 1 GHz (dB) | 0.00 | 0.00 |" in low_gain
    assert "| S22, greatest 0.1-3 GHz (dB) | -13.98 | -13.98 |" in low_gain
    assert "](doc/towba_sparameters_lg.png)" in low_gain
    assert "| S21 at 1 GHz (dB) | 12.04 | 12.04 |" in text[: text.index("## S-parameters in low gain")]
    assert "| NF at 3 GHz (dB) | 3.01 | 3.01 |" in text
    drive = text[text.index("## Gain against drive"):text.index("## Touchstone files")]
    high, low = drive[drive.index("High gain:"):drive.index("Low gain:")], drive[drive.index("Low gain:"):]
    assert "| -3 | 11.40 | 0.60 | 13.70 | 0.30 |" in high
    assert "| -3 | 0.10 | 0.40 | 0.00 | 1.00 |" in low
    # output P1dB is the input's plus the gain there, small-signal less 1 dB
    assert "| high gain | tt | 12.00 | -1.5 | 11.00 | 9.5 |" in drive
    assert "| high gain | ff_cold | 14.00 | not reached by 0 dBm |  | not reached |" in drive
    assert "| low gain | tt | 0.50 | -0.8 | -0.50 | -1.2 |" in drive
    assert "| low gain | ff_cold | 1.00 | -3.0 | 0.00 | -3.0 |" in drive
    assert "- high gain: least input P1dB -1.5 dBm at tt, least output P1dB 9.5 dBm at tt" in drive
    assert "- low gain: least input P1dB -3.0 dBm at ff_cold, least output P1dB -3.0 dBm at ff_cold" in drive
    assert "ends at 0 dBm and is not extrapolated" in drive
    assert "](doc/towba_gain_drive.png)" in text


def test_title_names_view_and_corners():
    assert datasheet.titled("Noise figure", ["tt", "ss_hot"]) == "Noise figure, extracted layout: tt, ss_hot"
    assert datasheet.titled("S-parameters", ["tt"], "schematic") == "S-parameters, schematic: tt"


def test_run_file_of_a_setting():
    assert datasheet.run_file("run", "sp", "tt", "towba.s2p", {"glo": 1}).parts[-2] == "tt_glo_1"
    assert datasheet.run_file("run", "sp", "tt", "towba.s2p").parts[-2] == "tt"


def test_schematic_view(project):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",configured", ",schematic"))
    assert generate(project) == 2
    assert generate(project, "--view", "schematic") == 0
    assert "the towba_core schematic" in " ".join(header(project / "doc" / "towba_lg_tt.s2p"))
    assert "the towba_core schematic" in (project / "curves.md").read_text()


def truncate_touchstone(project):
    path = project / "run" / "spec" / "sp" / "tt" / "towba.s2p"
    path.write_text(path.read_text()[:-40])


def drop_noise(project):
    (project / "run" / "spec" / "noise_sweep" / "ff_cold" / "noise.txt").unlink()


def nan_noise(project):
    path = project / "run" / "spec" / "noise_sweep" / "tt" / "noise.txt"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")


def drop_low_gain_noise_parameters(project):
    (project / "run" / "spec" / "noise_params" / "ff_cold_glo_1" / "noise_params.txt").unlink()


def ring_noise_parameters(project):
    shutil.copy(CASES / "noise_params_ring.txt", project / "run" / "spec" / "noise_params" / "tt" / "noise_params.txt")


def bench_error_noise_parameters(project):
    path = project / "run" / "spec" / "noise_params" / "tt_glo_1" / "noise_params.txt"
    shutil.copy(CASES / "noise_params_bench_error.txt", path)


def short_band_noise_parameters(project):
    path = project / "run" / "spec" / "noise_params" / "tt" / "noise_params.txt"
    lines = path.read_text().splitlines()
    # the 3 GHz sources dropped
    path.write_text("\n".join(lines[:-6]) + "\n")


def louder_spot(project):
    noise_table(project / "run" / "spec" / "noise" / "tt" / "noise.txt", [1e9], 1e-9)


def edit_values(old, new):
    def edit(project):
        path = project / "run" / "spec" / "values.csv"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return edit


def other_corners(project):
    (project / "locked.toml").write_text(CORNERS.replace("vdd = 1.89", "vdd = 1.71"))


@pytest.mark.parametrize(
    "garble",
    [
        truncate_touchstone,
        drop_noise,
        nan_noise,
        louder_spot,
        drop_low_gain_noise_parameters,
        ring_noise_parameters,
        bench_error_noise_parameters,
        short_band_noise_parameters,
        edit_values("drive_gain,tt pavail_dbm=-3.0,11.4", "drive_gain,tt pavail_dbm=-3.0,nan"),
        edit_values("drive_compression,ff_cold pavail_dbm=0.0,", "drive_compression,ff_cold pavail_dbm=1.0,"),
        edit_values("drive_gain,tt pavail_dbm=-20.0,", "drive_gain,tt pavail_dbm=-3,"),
        edit_values("0.0,dB,configured", "0.0,dB,schematic"),
        # a low-gain row run in high gain, and a high-gain row run in low gain
        edit_values("drive_gain_lg,tt glo=1 pavail_dbm=-3.0", "drive_gain_lg,tt pavail_dbm=-3.0"),
        edit_values("drive_compression,ff_cold pavail_dbm=0.0", "drive_compression,ff_cold glo=1 pavail_dbm=0.0"),
        edit_values("drive_compression_lg,ff_cold glo=1 pavail_dbm=0.0,", "drive_compression_lg,ff_cold glo=1,"),
        edit_values("row,where,value,unit,netlist", "row,value,unit"),
        other_corners,
    ],
)
def test_refuses_and_draws_nothing(project, garble, capsys):
    garble(project)
    assert generate(project) == 2
    assert capsys.readouterr().err.startswith("error: ")
    assert not (project / "doc").exists()
    assert not (project / "curves.md").exists()


def test_missing_run(project):
    (project / "run" / "spec" / "values.csv").unlink()
    assert generate(project) == 2
    assert not (project / "doc").exists()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('name = "drive_gain_lg"', 'name = "drive_gain_low"', "no row drive_gain_lg"),
        ("at = {glo = 1, pavail_dbm = [-20, -10, -3, 0]}\n\n", "at = {pavail_dbm = [-20, -10, -3, 0]}\n\n",
         "drive_gain_lg is set to the bench's own settings, not glo = 1 for low gain"),
        ("at = {pavail_dbm = [-20, -10, -3, 0]}\n\n[[spec]]\nname = \"drive_compression\"",
         "at = {glo = 0, pavail_dbm = [-20, -10, -3, 0]}\n\n[[spec]]\nname = \"drive_compression\"",
         "drive_gain is set to glo = 0, not the bench's own settings for high gain"),
        ("glo = 1, pavail_dbm = [-20, -10, -3, 0]}\n\n[[spec]]\nname = \"drive_compression_lg\"",
         "glo = 1, pavail_dbm = [-20, -10, -3, 3]}\n\n[[spec]]\nname = \"drive_compression_lg\"",
         "rows drive_gain and drive_gain_lg differ"),
        ("glo = 1, pavail_dbm", "glo = [0, 1], pavail_dbm", "is not one number"),
    ],
)
def test_drive_plan_refuses(project, capsys, old, new, message):
    path = project / "datasheet.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert generate(project) == 2
    assert message in capsys.readouterr().err
    assert not (project / "doc").exists()


def test_place():
    assert datasheet.place("tt glo=1 pavail_dbm=-3.0") == ("tt", -3.0, {"glo": 1})
    assert datasheet.place("ff_cold pavail_dbm=0.0 glo=1") == ("ff_cold", 0.0, {"glo": 1})
    assert datasheet.place("tt") == ("tt", None, {})
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.place("tt pavail_dbm=high")


def test_known_compression_curve():
    # third-order compression grows with input power in mW: 1 dB at -1 dBm, 12 dB small-signal gain
    levels = np.arange(-20.0, 6.01, 0.5)
    compression = 10 * np.log10(1 + (10 ** 0.1 - 1) * 10 ** ((levels + 1) / 10))
    point = datasheet.compression_point(levels, 12.0 - compression, compression)
    assert point[0] == pytest.approx(-1.0, abs=0.02)
    assert point[1] == pytest.approx(-1.0 + 11.0, abs=0.03)
    # the same curve cut off at -1.5 dBm is marked, never extrapolated
    short = levels <= -1.5
    assert datasheet.compression_point(levels[short], 12.0 - compression[short], compression[short]) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_least_point_either_order(reverse):
    # the least input and the least output lie at different corners; one corner never reaches 1 dB
    points = {"tt": (-1.0, 10.2), "ff_cold": (-2.5, 10.9), "ss_hot": None}
    if reverse:
        points = dict(reversed(points.items()))
    assert datasheet.least_point(points, 0) == ("ff_cold", (-2.5, 10.9))
    assert datasheet.least_point(points, 1) == ("tt", (-1.0, 10.2))
    assert datasheet.least_point({"tt": None, "ff_cold": None}, 0) is None


def test_input_1db():
    levels = np.array([-20.0, -10.0, -3.0, 0.0])
    assert datasheet.input_1db(levels, np.array([0.0, 0.2, 0.6, 1.4])) == pytest.approx(-1.5)
    assert datasheet.input_1db(levels, np.array([0.0, 0.1, 0.3, 0.5])) is None
    with pytest.raises(MeasurementError):
        datasheet.input_1db(levels, np.array([1.2, 1.3, 1.4, 1.5]))


def header(path):
    lines = path.read_text().splitlines()
    return [line[1:].strip() for line in lines[: next(i for i, line in enumerate(lines) if line.startswith("#"))]]


def test_touchstone_files(project, monkeypatch):
    monkeypatch.chdir(project)
    assert datasheet.main(["datasheet.toml", "run", "doc", "curves.md", "--locked", "locked.toml"]) == 0
    assert sorted(path.name for path in (project / "doc").glob("*.s2p")) == [
        "towba_ff_cold.s2p", "towba_lg_ff_cold.s2p", "towba_lg_tt.s2p", "towba_off_ff_cold.s2p", "towba_off_tt.s2p",
        "towba_tt.s2p",
    ]
    lines = header(project / "doc" / "towba_ff_cold.s2p")
    assert lines[0] == "TOWBA towba_amp two-port, S-parameters, mode: on in high gain, GLO low, 1.15 mA into IREF"
    text = " ".join(lines)
    for part in ("capacitance only", "line inductors (Q 10 at 2 GHz)", "220 nH drain choke", "1 nF DC blocks"):
        assert part in text
    assert "50-ohm ports: port 1 IN, port 2 OUT" in lines
    assert (
        "corner ff_cold: process ff, supply 1.89 V, temperature -40 C, resistors high, capacitors high" in lines
    )
    assert "resistors typical, capacitors typical" in " ".join(header(project / "doc" / "towba_tt.s2p"))
    assert "10 MHz to 20 GHz, 84 points" in lines
    assert lines[-1] == "written by make datasheet from datasheet.toml, bench sp"
    assert str(project) not in (project / "doc" / "towba_tt.s2p").read_text()
    listed = (project / "curves.md").read_text()
    assert "- [towba_tt.s2p](doc/towba_tt.s2p): on in high gain, GLO low, 1.15 mA into IREF, tt, 10 MHz to 20 GHz" in listed
    assert "- [towba_lg_tt.s2p](doc/towba_lg_tt.s2p): on in low gain, GLO high, 1.15 mA into IREF, tt," in listed

    written = touchstone.read(project / "doc" / "towba_ff_cold.s2p")
    source = touchstone.read(project / "run" / "spec" / "sp" / "ff_cold" / "towba.s2p")
    assert np.array_equal(written[0], source[0]) and np.array_equal(written[1], source[1])


def test_touchstone_modes(project):
    saved = project / "off_sp_saved"
    (project / "run" / "spec" / "off_sp").rename(saved)
    assert generate(project) == 2
    assert not (project / "doc").exists()

    saved.rename(project / "run" / "spec" / "off_sp")
    assert generate(project) == 0
    assert header(project / "doc" / "towba_off_tt.s2p")[0].endswith("mode: power-down, EN low and no current into IREF")
    assert header(project / "doc" / "towba_off_tt.s2p")[-1].endswith("bench off_sp")
    assert touchstone.read(project / "doc" / "towba_off_tt.s2p")[1][0, 1, 0] == pytest.approx(0.04)
    assert header(project / "doc" / "towba_tt.s2p")[0].endswith("mode: on in high gain, GLO low, 1.15 mA into IREF")
    assert header(project / "doc" / "towba_lg_tt.s2p")[0].endswith("mode: on in low gain, GLO high, 1.15 mA into IREF")
    assert header(project / "doc" / "towba_lg_tt.s2p")[-1].endswith("bench sp")
    assert touchstone.read(project / "doc" / "towba_lg_tt.s2p")[1][0, 1, 0] == pytest.approx(1)


def test_missing_low_gain_run_refuses(project):
    (project / "run" / "spec" / "sp" / "ff_cold_glo_1" / "towba.s2p").unlink()
    assert generate(project) == 2
    assert not (project / "doc").exists()


def test_noise_parameter_blocks(project):
    assert generate(project) == 0
    fits = noiseparams.fit_table(project / "run" / "spec" / "noise_params" / "tt" / "noise_params.txt")
    high = touchstone.read_noise(project / "doc" / "towba_tt.s2p")
    low = touchstone.read_noise(project / "doc" / "towba_lg_tt.s2p")
    assert np.allclose(high.frequency, [1e8, 2e8, 5e8, 1e9, 1.5e9, 2e9, 2.5e9, 3e9], rtol=1e-12)
    assert np.allclose(high.nfmin_db, [fit.nfmin_db for fit in fits], rtol=1e-10)
    assert np.allclose(high.gamma_opt, [fit.gamma_opt for fit in fits], rtol=1e-10)
    assert np.allclose(high.rn, [fit.rn_ohm / 50 for fit in fits], rtol=1e-10)
    # low gain's table is the pad's with twice the input noise: four times Rn, the same Gamma_opt
    assert np.allclose(low.rn, 4 * high.rn, rtol=1e-6)
    assert np.allclose(low.gamma_opt, high.gamma_opt, atol=1e-6)
    assert np.allclose(10 ** (low.nfmin_db / 10) - 1, 4 * (10 ** (high.nfmin_db / 10) - 1), rtol=1e-6)
    # power-down has none; the S-parameters read back as before
    with pytest.raises(MeasurementError, match="no noise-parameter block"):
        touchstone.read_noise(project / "doc" / "towba_off_tt.s2p")
    assert touchstone.read(project / "doc" / "towba_tt.s2p")[0].size == 84

    lines = header(project / "doc" / "towba_lg_ff_cold.s2p")
    assert "noise parameters at 8 frequencies, 100 MHz to 3 GHz, bench noise_params:" in lines
    assert not any("noise parameters" in line for line in header(project / "doc" / "towba_off_ff_cold.s2p"))
    listed = (project / "curves.md").read_text()
    assert "1.15 mA into IREF, tt, 10 MHz to 20 GHz, with noise parameters at 8 frequencies from 100 MHz to 3 GHz" in listed


# scikit-rf divides NaN by NaN outside the block's band
@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")
def test_scikit_rf_reads_the_datasheet_noise_block(project):
    import skrf

    assert generate(project) == 0
    network = skrf.Network(str(project / "doc" / "towba_tt.s2p"))
    fits = noiseparams.fit_table(project / "run" / "spec" / "noise_params" / "tt" / "noise_params.txt")
    # 0.1, 1 and 3 GHz are S-parameter points as well
    for fit in (fits[0], fits[3], fits[-1]):
        index = int(np.flatnonzero(np.isclose(network.f, fit.frequency, rtol=1e-9))[0])
        assert network.nfmin_db[index] == pytest.approx(fit.nfmin_db, abs=1e-9)
        assert network.g_opt[index] == pytest.approx(fit.gamma_opt, abs=1e-9)
        assert network.rn[index] == pytest.approx(fit.rn_ohm, rel=1e-9)


def test_project_drive_plan():
    levels, corners = datasheet.drive_plan(Path(__file__).parent.parent / "datasheet" / "towba_datasheet.toml")
    assert corners == ("tt", "ff_cold")
    assert levels[0] == -20 and levels[-1] == 6 and -3 in levels
