import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towba import noise
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_source_noise_alone_is_3_db():
    inoise = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise.noise_figure_db(inoise) == pytest.approx(3.0103, abs=1e-4)


def test_pad_at_27_c():
    # a matched pad of loss L at T: F = 1 + (L - 1) T / 290, here L = 4 and T = 300.15 K
    inoise = math.sqrt(3 * 4 * BOLTZMANN * 300.15 * 50)
    assert noise.noise_figure_db(inoise) == pytest.approx(6.1331, abs=1e-4)


def test_source_resistance():
    inoise = math.sqrt(4 * BOLTZMANN * 290 * 75)
    assert noise.noise_figure_db(inoise, rs=75) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_db(inoise, rs=50) == pytest.approx(10 * math.log10(2.5), abs=1e-4)


@pytest.mark.parametrize("inoise, rs", [(np.nan, 50), (-1e-9, 50), (1e-9, 0)])
def test_refuses(inoise, rs):
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(inoise, rs)


def test_table_at_frequency():
    assert noise.noise_figure_at(CASES / "noise_sweep.txt") == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_at(CASES / "noise_sweep.txt", 2e9) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasurementError, match="no point at 3e"):
        noise.noise_figure_at(CASES / "noise_sweep.txt", 3e9)


@pytest.mark.parametrize("name", ["table_nan.txt", "table_no_header.txt", "table_empty.txt"])
def test_garbled_table(name):
    with pytest.raises(MeasurementError):
        noise.noise_figure_at(CASES / name)


def test_pad_in_ngspice_at_85_c(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(
        ["ngspice", "-b", str(CASES / "pad_noise.cir")],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 0, run.stderr

    expected = 10 * math.log10(1 + 3 * 358.15 / 290)
    assert expected == pytest.approx(6.726, abs=1e-3)
    assert noise.noise_figure_at(tmp_path / "pad_noise.txt") == pytest.approx(expected, abs=0.02)


def test_noise_factor_of_a_series_source():
    # F = 1 + inoise^2 / (4 k T0 Rs) for the source's resistance, whatever its reactance
    inoise = math.sqrt(4 * BOLTZMANN * 290 * 30)
    assert noise.noise_factor(inoise, 30.0) == pytest.approx(2.0)
    assert np.allclose(noise.noise_factor([inoise, inoise], np.array([30.0, 60.0])), [2.0, 1.5])
    with pytest.raises(MeasurementError, match="-5 ohm not positive"):
        noise.noise_factor([inoise, inoise], np.array([30.0, -5.0]))
