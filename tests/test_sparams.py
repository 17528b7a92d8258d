import numpy as np
import pytest

from towba import sparams
from towba.errors import MeasurementError

FREQUENCY = np.array([0.05e9, 0.1e9, 0.3e9, 1e9, 2e9, 3e9, 3.1e9, 5e9])


def two_port(s11, s12, s21, s22, count=FREQUENCY.size):
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def test_matched_attenuator():
    s = two_port(0, 0.5, 0.5, 0)
    assert sparams.least_db(FREQUENCY, s[:, 1, 0], 0.1e9, 3e9)[0] == pytest.approx(-6.0206, abs=1e-4)
    assert sparams.least_mu(FREQUENCY, s, 0.1e9, 3e9)[0] == pytest.approx(4, abs=1e-12)


def test_lossless_line():
    transmission = np.exp(-2j * np.pi * FREQUENCY * 123e-12)
    s = two_port(0, transmission, transmission, 0)
    assert np.allclose(sparams.db(s[:, 1, 0]), 0, atol=1e-9)
    assert np.allclose(sparams.mu(s), 1, atol=1e-9)


@pytest.mark.parametrize(
    "s11, s12, s21, s22, expected",
    [
        (0, 0.5j, 2, 0, 1.0),
        (0, 0.5, 4, 0, 0.5),
        (0, 0.5, 1, 0, 2.0),
        # delta = -0.2 + 0.1j, |s22 - delta conj(s11)| = |0.15 - 0.1j| = 0.180278
        # mu = 0.75 / (0.180278 + 0.2); with the ports swapped it would read 1.40833
        (0.5j, 0.1, 2, 0.2, 1.972244),
    ],
)
def test_mu_by_hand(s11, s12, s21, s22, expected):
    assert sparams.mu(two_port(s11, s12, s21, s22, 1))[0] == pytest.approx(expected, abs=1e-6)


def test_mu_below_one_is_found():
    s = two_port(0, 0.5, [2, 2, 2, 2, 4, 2, 2, 2], 0)
    assert sparams.least_mu(FREQUENCY, s, 0.1e9, 3e9) == (pytest.approx(0.5), 2e9)


@pytest.mark.parametrize("exponent, worst", [(0.1, 0.1e9), (-0.1, 3e9)])
def test_least_gain_at_either_edge(exponent, worst):
    s21 = 2 * (FREQUENCY / 1e9) ** exponent
    level, frequency = sparams.least_db(FREQUENCY, s21, 0.1e9, 3e9)
    assert frequency == worst
    assert level == pytest.approx(20 * np.log10(2 * (worst / 1e9) ** exponent), abs=1e-12)
    assert level == pytest.approx({0.1e9: 4.0206, 3e9: 5.0664}[worst], abs=1e-4)


@pytest.mark.parametrize("exponent, worst", [(0.5, 3e9), (-0.5, 0.1e9)])
def test_greatest_match_at_either_edge(exponent, worst):
    s11 = 0.1 * (FREQUENCY / 1e9) ** exponent
    level, frequency = sparams.greatest_db(FREQUENCY, s11, 0.1e9, 3e9)
    assert frequency == worst
    assert level == pytest.approx({3e9: -15.2288, 0.1e9: -10.0}[worst], abs=1e-4)


@pytest.mark.parametrize("exponent, worst", [(1, 3e9), (-1, 0.1e9)])
def test_least_mu_at_either_edge(exponent, worst):
    s21 = 2 * (FREQUENCY / 1e9) ** exponent
    value, frequency = sparams.least_mu(FREQUENCY, two_port(0, 0.1, s21, 0), 0.1e9, 3e9)
    assert frequency == worst
    assert value == pytest.approx(1 / (0.2 * (worst / 1e9) ** exponent))


def test_worst_outside_band_is_not_picked():
    s21 = np.array([0.1, 2.0, 2.0, 1.9, 2.0, 2.0, 0.1, 0.1])
    s11 = np.array([0.9, 0.1, 0.1, 0.2, 0.1, 0.1, 0.9, 0.9])
    s = two_port(s11, 0.01, s21, 0.1)
    assert sparams.least_db(FREQUENCY, s21, 0.1e9, 3e9) == (pytest.approx(20 * np.log10(1.9)), 1e9)
    assert sparams.greatest_db(FREQUENCY, s11, 0.1e9, 3e9) == (pytest.approx(-13.9794, abs=1e-4), 1e9)
    assert sparams.least_mu(FREQUENCY, s, 0.1e9, 3e9)[1] == 1e9


def test_band_edges_within_tolerance():
    frequency, _ = sparams.band(FREQUENCY * (1 + 1e-12), np.ones(8), 0.1e9, 3e9)
    assert frequency.size == 5


@pytest.mark.parametrize("low, high", [(0.04e9, 3e9), (0.1e9, 6e9), (3e9, 0.1e9)])
def test_band_not_covered(low, high):
    with pytest.raises(MeasurementError):
        sparams.band(FREQUENCY, np.ones(8), low, high)


def test_value_at_point_and_between():
    frequency = np.array([0.1e9, 1e9, 3e9])
    s21 = np.array([3.0, 2.5, 2.0])
    assert sparams.db_at(frequency, s21, 1e9) == pytest.approx(7.9588, abs=1e-4)
    # half way in log frequency from 1 to 3 GHz is sqrt(3) GHz: the mean of 7.9588 and 6.0206 dB
    assert sparams.db_at(frequency, s21, np.sqrt(3) * 1e9) == pytest.approx(6.9897, abs=1e-4)
    assert sparams.db_at(frequency, s21, 3e9) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("at", [0.05e9, 3.5e9])
def test_value_outside_data(at):
    with pytest.raises(MeasurementError, match="outside the data"):
        sparams.db_at(np.array([0.1e9, 1e9, 3e9]), np.ones(3), at)
