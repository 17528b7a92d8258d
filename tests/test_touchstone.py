from pathlib import Path

import numpy as np
import pytest
import skrf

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


def noise_block(frequency=(1e8, 5e8, 1e9, 3e9)):
    frequency = np.array(frequency)
    return touchstone.Noise(
        frequency,
        np.linspace(2.5, 4.0, frequency.size),
        polar(np.linspace(0.2, 0.5, frequency.size), np.linspace(-150, 120, frequency.size)),
        np.linspace(0.3, 0.9, frequency.size),
    )


def two_port(frequency):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.1, 0.01, polar(3, -45), 0.2
    return s


def test_noise_block_file():
    frequency, s = touchstone.read(CASES / "noise_block.s2p")
    assert np.array_equal(frequency, [1e8, 1e9, 3e9])
    assert np.isclose(s[2, 1, 0], polar(2.00, 170))
    noise = touchstone.read_noise(CASES / "noise_block.s2p")
    # GHz as the option line says, and the reflection as magnitude and angle though S is MA or RI
    assert np.array_equal(noise.frequency, [1e8, 1e9, 2e9])
    assert np.array_equal(noise.nfmin_db, [2.5, 3.0, 3.5])
    assert np.allclose(noise.gamma_opt, [polar(0.4, 20), polar(0.3, -45), polar(0.2, 135)], rtol=1e-12)
    assert np.array_equal(noise.rn, [0.6, 0.5, 0.4])


def test_noise_round_trip(tmp_path):
    frequency = np.geomspace(1e7, 2e10, 41)
    noise = noise_block()
    path = tmp_path / "noisy.s2p"
    touchstone.write(path, frequency, two_port(frequency), ["noise below"], noise=noise)

    lines = path.read_text().splitlines()
    block = lines.index("! " + touchstone.NOISE_HEADING)
    assert block == len(lines) - 5 and lines[block - 1].startswith("20000000000")
    assert lines[block + 1].split() == ["100000000", "2.5", "0.2", "-150", "0.3"]
    read = touchstone.read_noise(path)
    assert np.array_equal(read.frequency, noise.frequency)
    assert np.allclose(read.nfmin_db, noise.nfmin_db, rtol=1e-12)
    assert np.allclose(read.gamma_opt, noise.gamma_opt, rtol=1e-11)
    assert np.allclose(read.rn, noise.rn, rtol=1e-12)
    assert np.array_equal(touchstone.read(path)[0], frequency)


# scikit-rf divides NaN by NaN outside the block's band
@pytest.mark.filterwarnings("ignore:invalid value encountered:RuntimeWarning")
def test_scikit_rf_reads_the_noise_block(tmp_path):
    frequency = np.unique(np.concatenate([np.geomspace(1e7, 2e10, 41), noise_block().frequency]))
    noise = noise_block()
    path = tmp_path / "noisy.s2p"
    touchstone.write(path, frequency, two_port(frequency), noise=noise)

    network = skrf.Network(str(path))
    assert network.noisy
    assert np.allclose(network.noise_freq.f, noise.frequency, rtol=1e-12)
    # at the S-parameter points that are noise frequencies, and not outside the block's band
    inside = np.isin(network.f, noise.frequency)
    assert inside.sum() == noise.frequency.size
    assert np.allclose(network.nfmin_db[inside], noise.nfmin_db, rtol=1e-9)
    assert np.allclose(network.g_opt[inside], noise.gamma_opt, rtol=1e-9)
    # version 1 holds Rn over 50 ohm; scikit-rf gives it in ohm
    assert np.allclose(network.rn[inside], 50 * noise.rn, rtol=1e-9)
    # outside it scikit-rf gives NaN, which its nfmin_db shows as -100 dB
    outside = (network.f < noise.frequency[0]) | (network.f > noise.frequency[-1])
    assert outside.any() and np.isnan(network.nfmin[outside]).all() and np.isnan(network.rn[outside]).all()


def test_no_noise_block():
    with pytest.raises(MeasurementError, match="no noise-parameter block"):
        touchstone.read_noise(CASES / "amplifier_ma.s2p")


@pytest.mark.parametrize(
    "name, fault",
    [
        ("noise_block_late.s2p", "line 4: a noise row must start below the last S-parameter frequency"),
        ("noise_row_short.s2p", "line 5: 4 fields, a noise row has 5"),
        ("noise_row_decreasing.s2p", "line 5: noise frequency 0.2 does not increase"),
        ("noise_gamma_one.s2p", r"\|Gamma_opt\| of 1 or more"),
        ("noise_row_text.s2p", "line 4: '2O' is not a number"),
    ],
)
def test_garbled_noise_block(name, fault):
    for reader in (touchstone.read, touchstone.read_noise):
        with pytest.raises(MeasurementError, match=fault) as error:
            reader(CASES / name)
        assert name in str(error.value)


@pytest.mark.parametrize(
    "noise, fault",
    [
        (noise_block((2e10, 3e10)), "must start below the last S-parameter frequency"),
        (noise_block((1e8, 3e10)), "outside the S-parameters'"),
        (noise_block((1e6, 1e9)), "outside the S-parameters'"),
        (noise_block((1e9, 1e8)), "increase"),
        (
            touchstone.Noise(np.array([1e9, 2e9]), np.array([3.0]), np.array([0.1, 0.2]), np.array([0.5, 0.5])),
            "one NFmin",
        ),
        (touchstone.Noise(np.array([1e9]), np.array([3.0]), np.array([1.2]), np.array([0.5])), "of 1 or more"),
        (touchstone.Noise(np.array([1e9]), np.array([3.0]), np.array([0.2]), np.array([0.0])), "Rn not positive"),
        (touchstone.Noise(np.array([1e9]), np.array([np.nan]), np.array([0.2]), np.array([0.5])), "not finite"),
    ],
)
def test_write_refuses_noise(tmp_path, noise, fault):
    frequency = np.geomspace(1e7, 2e10, 11)
    path = tmp_path / "bad.s2p"
    with pytest.raises(MeasurementError, match=fault):
        touchstone.write(path, frequency, two_port(frequency), noise=noise)
    assert not path.exists()
