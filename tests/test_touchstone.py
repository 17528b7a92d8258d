from pathlib import Path

import numpy as np
import pytest

from towba import touchstone
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def test_round_trip(tmp_path):
    generator = np.random.default_rng(7)
    frequency = np.array([1e7, 1e8, 1.5e9, 3e9, 2e10])
    s = generator.normal(size=(5, 2, 2)) + 1j * generator.normal(size=(5, 2, 2))
    path = tmp_path / "round.s2p"

    touchstone.write(path, frequency, s)
    read_frequency, read_s = touchstone.read(path)

    assert np.array_equal(read_frequency, frequency)
    assert np.allclose(read_s, s, rtol=1e-12, atol=0)


def test_round_trip_keeps_s12_apart_from_s21(tmp_path):
    s = np.array([[[0.1, 0.01j], [2.0, -0.2]]])
    touchstone.write(tmp_path / "order.s2p", [1e9], s)
    _, read_s = touchstone.read(tmp_path / "order.s2p")
    assert read_s[0, 1, 0] == 2.0
    assert read_s[0, 0, 1] == 0.01j


def test_comments(tmp_path):
    s = np.array([[[0.1, 0.01], [2.0, 0.2]]])
    touchstone.write(tmp_path / "noted.s2p", [1e9], s, ["first line", "second"])
    assert (tmp_path / "noted.s2p").read_text().splitlines()[:3] == ["! first line", "! second", "# Hz S RI R 50.0 "]
    assert np.array_equal(touchstone.read(tmp_path / "noted.s2p")[1], s)
    with pytest.raises(MeasurementError, match="one printable line"):
        touchstone.write(tmp_path / "broken.s2p", [1e9], s, ["two\nlines"])
    assert not (tmp_path / "broken.s2p").exists()


def test_magnitude_angle_file():
    frequency, s = touchstone.read(CASES / "amplifier_ma.s2p")
    assert np.array_equal(frequency, [1e8, 1e9, 3e9])
    assert np.isclose(s[1, 0, 0], polar(0.20, 150))
    assert np.isclose(s[1, 1, 0], polar(2.50, -100))
    assert np.isclose(s[1, 0, 1], polar(0.02, 60))
    assert np.isclose(s[1, 1, 1], polar(0.25, -60))
    assert np.isclose(s[2, 1, 0], polar(2.00, 170))


def test_db_file_in_megahertz():
    frequency, s = touchstone.read(CASES / "attenuator_db.s2p")
    assert np.array_equal(frequency, [1e8, 3e9])
    assert np.allclose(np.abs(s[:, 1, 0]), 0.5, rtol=1e-5)
    assert np.allclose(np.abs(s[:, 0, 0]), 1e-3, rtol=1e-9)


def test_ngspice_file():
    frequency, s = touchstone.read(CASES / "ngspice_pad.s2p")
    assert np.array_equal(frequency, [1e9])
    assert s[0, 1, 0] == 5.012242e-01
    assert s[0, 0, 0] == -5.191972e-05


@pytest.mark.parametrize(
    "name, fault",
    [
        ("truncated_row.s2p", "line 3: 6 fields"),
        ("text_in_number.s2p", "'2.O' is not a number"),
        ("no_option_line.s2p", "before any option line"),
        ("reference_75.s2p", "reference 75 ohm"),
        ("decreasing_frequency.s2p", "line 3: frequency 1.0e8 does not increase"),
        ("empty.s2p", "empty file"),
        ("three_port.s2p", "line 2: 7 fields"),
        ("nan_value.s2p", "'nan' is not a number"),
        ("y_parameters.s2p", "Y parameters"),
        ("no_such_file.s2p", "no such file"),
        ("noise_1g.txt", "not a .s2p file"),
    ],
)
def test_garbled_file(name, fault):
    with pytest.raises(MeasurementError, match=fault) as error:
        touchstone.read(CASES / name)
    assert name in str(error.value)


def test_option_line_alone(tmp_path):
    path = tmp_path / "header.s2p"
    path.write_text("# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        touchstone.read(path)


@pytest.mark.parametrize(
    "frequency, s, fault",
    [
        ([1e9, 2e9], np.zeros((2, 2, 3)), "shape"),
        ([2e9, 1e9], np.zeros((2, 2, 2)), "increase"),
        ([0.0, 1e9], np.zeros((2, 2, 2)), "positive"),
        ([1e9, 2e9], np.full((2, 2, 2), np.nan), "not finite"),
    ],
)
def test_write_refuses(tmp_path, frequency, s, fault):
    path = tmp_path / "bad.s2p"
    with pytest.raises(MeasurementError, match=fault):
        touchstone.write(path, frequency, s)
    assert not path.exists()
