import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from towba import touchstone
from towba.__main__ import main

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
OMEGA = 2 * np.pi * 1e9


def run(capsys, *argv):
    status = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, err


def failed(capsys, *argv):
    status, figures, err = run(capsys, *argv)
    assert status == 2
    assert figures == {}
    assert err.startswith("error: ") and err.count("\n") == 1
    return err


def write_table(path, columns):
    lines = [" " + "  ".join(f"{name:<14}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + "  ".join(f"{value:.12e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def amplifier(tmp_path):
    frequency = np.unique(np.concatenate([np.geomspace(10e6, 20e9, 61), [0.1e9, 1e9, 3e9]]))
    ratio = frequency / 1e9
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 * np.sqrt(ratio)
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = 2.5 / (1 + 1j * frequency / 10e9)
    s[:, 1, 1] = 0.2 * ratio**-0.2
    path = tmp_path / "amplifier.s2p"
    touchstone.write(path, frequency, s)
    return path


def test_sp(capsys, amplifier):
    status, figures, err = run(capsys, "sp", amplifier)
    assert status == 0 and err == ""
    assert list(figures) == [
        "s21_min_db",
        "s21_max_db",
        "s21_ripple_db",
        "s11_max_db",
        "s22_max_db",
        "mu_min",
        "mu_min_freq_ghz",
        "s21_1g_db",
        "s21_3g_db",
    ]
    assert figures["s21_1g_db"] == pytest.approx(7.9588 - 0.0432, abs=1e-3)
    assert figures["s21_3g_db"] == pytest.approx(7.9588 - 0.3743, abs=1e-3)
    assert figures["s21_min_db"] == figures["s21_3g_db"]
    assert figures["s21_max_db"] == pytest.approx(7.9588 - 0.0004, abs=1e-3)
    assert figures["s21_ripple_db"] == pytest.approx(0.3743 - 0.0004, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-15.2288, abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(-9.9794, abs=1e-3)
    assert figures["mu_min"] > 1


def test_sp_band_and_frequency(capsys, amplifier):
    status, figures, _ = run(capsys, "sp", amplifier, "--band", 1e9, 3e9, "--at", 0.5e9)
    assert status == 0
    assert "s21_500mhz_db" in figures and "s21_1g_db" not in figures
    assert figures["s22_max_db"] == pytest.approx(-13.9794, abs=1e-3)


def test_sp_plot(capsys, amplifier, tmp_path):
    png = tmp_path / "amplifier.png"
    status, figures, _ = run(capsys, "sp", amplifier, "--plot", png)
    assert status == 0 and len(figures) == 9
    width, height = struct.unpack(">II", png.read_bytes()[16:24])
    assert (width, height) == (800, 500)


@pytest.mark.parametrize(
    "name",
    ["truncated_row.s2p", "text_in_number.s2p", "no_option_line.s2p", "reference_75.s2p", "empty.s2p"],
)
def test_sp_garbled(capsys, name, tmp_path):
    err = failed(capsys, "sp", CASES / name, "--plot", tmp_path / "garbled.png")
    assert name in err
    assert not (tmp_path / "garbled.png").exists()


def test_sp_band_not_covered(capsys):
    err = failed(capsys, "sp", CASES / "amplifier_ma.s2p")
    assert "does not cover" in err


def test_noise(capsys):
    assert run(capsys, "noise", CASES / "noise_1g.txt")[:2] == (0, {"nf_1g_db": pytest.approx(3.0103, abs=1e-4)})
    assert run(capsys, "noise", CASES / "noise_sweep.txt", "--at", 2e9)[1] == {
        "nf_2g_db": pytest.approx(6.0206, abs=1e-4)
    }
    assert run(capsys, "noise", CASES / "noise_1g.txt", "--name", "nf_hot_db", "--rs", 25)[1] == {
        "nf_hot_db": pytest.approx(10 * np.log10(3), abs=1e-4)
    }


@pytest.mark.parametrize("name", ["table_nan.txt", "table_complex.txt", "table_empty.txt", "missing.txt"])
def test_noise_garbled(capsys, name):
    failed(capsys, "noise", CASES / name)


def test_noise_frequency_absent(capsys):
    assert "no point at 3e+09" in failed(capsys, "noise", CASES / "noise_sweep.txt", "--at", 3e9)


def transient(path, gains):
    time = np.linspace(0, 10e-9, 20001)
    incoming = sum(0.01 * np.sin(2 * np.pi * f * time) for f in (0.1e9, 1e9, 3e9))
    outgoing = sum(-g * 0.01 * np.sin(2 * np.pi * f * time) for f, g in zip((0.1e9, 1e9, 3e9), gains))
    return write_table(path, {"time": time, "v(in)": incoming, "v(out)": outgoing})


@pytest.mark.parametrize("gains", [(2.0, 2.5, 3.0), (3.0, 2.5, 2.0)])
def test_tones(capsys, tmp_path, gains):
    path = transient(tmp_path / "tones.txt", gains)
    status, figures, _ = run(
        capsys, "tones", path, "--input", "v(in)", "--output", "V(OUT)",
        "--freqs", 0.1e9, 1e9, 3e9, "--start", 0, "--stop", 10e-9,
    )
    assert status == 0
    expected = [20 * np.log10(gain) for gain in gains]
    assert figures == {
        "gain_100mhz_db": pytest.approx(expected[0], abs=1e-3),
        "gain_1000mhz_db": pytest.approx(expected[1], abs=1e-3),
        "gain_3000mhz_db": pytest.approx(expected[2], abs=1e-3),
        "gain_db": pytest.approx(6.0206, abs=1e-3),
    }


@pytest.mark.parametrize(
    "argv",
    [
        ["--freqs", 0.1e9, 1e9, "--start", 0, "--stop", 9.5e-9],
        ["--freqs", 1e9, "--start", 0, "--stop", 11e-9],
        ["--freqs", 1e9, 1e9, "--start", 0, "--stop", 10e-9],
    ],
)
def test_tones_bad_window(capsys, tmp_path, argv):
    path = transient(tmp_path / "tones.txt", (2, 2, 2))
    failed(capsys, "tones", path, "--input", "v(in)", "--output", "v(out)", *argv)


def test_tones_garbled(capsys):
    failed(capsys, "tones", CASES / "table_text.txt", "--input", "v(in)", "--output", "v(out)",
           "--freqs", 1e9, "--start", 0, "--stop", 1e-9)


@pytest.fixture
def compression_files(tmp_path):
    time = np.linspace(0, 20e-9, 40001)
    incoming = 0.5 * np.sin(OMEGA * time)
    drain = 1.8 - 2e6 * time + 0.3 * np.cos(OMEGA * time)
    tran = write_table(
        tmp_path / "tran.txt",
        {"time": time, "v(in)": incoming, "v(out)": np.tanh(2 * incoming), "v(d1)": drain},
    )
    ac = write_table(tmp_path / "ac.txt", {"frequency": [0.1e9, 1e9, 3e9], "gss": [2.1, 2.0, 1.5]})
    return tran, ac


def test_compression(capsys, compression_files):
    tran, ac = compression_files
    status, figures, _ = run(
        capsys, "compression", tran, ac, "--input", "v(in)", "--output", "v(out)",
        "--freq", 1e9, "--cycles", 10, "--drift", "v(d1)",
    )
    assert status == 0
    # over the last 10 ns the halves are 5 ns apart on a 2 mV/ns fall
    assert figures == {
        "gain_ss_db": pytest.approx(6.0206, abs=1e-4),
        "gain_ls_db": pytest.approx(6.0206 - 1.8123, abs=0.005),
        "comp_db": pytest.approx(1.8123, abs=0.005),
        "drift_v_d1__mv": pytest.approx(-10.0, abs=0.01),
    }


@pytest.mark.parametrize(
    "argv",
    [
        ["--freq", 2e9, "--cycles", 10],
        ["--freq", 1e9, "--cycles", 30],
        ["--freq", 1e9, "--cycles", 5, "--drift", "v(d1)"],
        ["--freq", 1e9, "--cycles", 10, "--drift", "v(d2)"],
    ],
)
def test_compression_fails(capsys, compression_files, argv):
    tran, ac = compression_files
    failed(capsys, "compression", tran, ac, "--input", "v(in)", "--output", "v(out)", *argv)


def test_compression_garbled_ac(capsys, compression_files):
    tran, _ = compression_files
    failed(capsys, "compression", tran, CASES / "table_complex.txt", "--input", "v(in)",
           "--output", "v(out)", "--freq", 1e9, "--cycles", 10)


def test_plot(capsys, amplifier, tmp_path):
    png = tmp_path / "plot.png"
    assert run(capsys, "plot", amplifier, png) == (0, {}, "")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_garbled(capsys, tmp_path):
    failed(capsys, "plot", CASES / "three_port.s2p", tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def test_usage_error(capsys):
    failed(capsys, "tones", CASES / "noise_1g.txt", "--input", "v(in)")
    failed(capsys, "spectrum", CASES / "noise_1g.txt")


def test_exit_status_of_module():
    good = subprocess.run(
        [sys.executable, "-m", "towba", "noise", str(CASES / "noise_1g.txt")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert (good.returncode, good.stdout, good.stderr) == (0, "nf_1g_db = 3.0103\n", "")

    bad = subprocess.run(
        [sys.executable, "-m", "towba", "sp", str(CASES / "empty.s2p")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert (bad.returncode, bad.stdout) == (2, "")
    assert bad.stderr.startswith("error: ") and "empty file" in bad.stderr
