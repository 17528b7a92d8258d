from pathlib import Path

import numpy as np
import pytest

from towba import noise
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_every_point():
    frequency, figure = noise.noise_figure_sweep(CASES / "noise_sweep.txt")
    assert np.allclose(frequency, [1e9, 2e9])
    # source noise alone, then twice its density
    assert np.allclose(figure, [3.0103, 6.0206], atol=1e-4)


def test_agrees_with_spot():
    _, figure = noise.noise_figure_sweep(CASES / "noise_sweep.txt", rs=75)
    assert figure[1] == pytest.approx(noise.noise_figure_at(CASES / "noise_sweep.txt", 2e9, rs=75))


@pytest.mark.parametrize(
    "name", ["noise_1g.txt", "table_nan.txt", "table_no_header.txt", "table_empty.txt", "table_one_row.txt"]
)
def test_refuses(name):
    # a single row is no sweep
    with pytest.raises(MeasurementError):
        noise.noise_figure_sweep(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.noise_figure_sweep(tmp_path / "noise.txt")
