import numpy as np
import pytest

from towba import tones
from towba.errors import MeasurementError

GIGAHERTZ = 1e9
OMEGA = 2 * np.pi * GIGAHERTZ


def uniform(stop, points=20001):
    return np.linspace(0, stop, points)


def test_peak_amplitude_and_gain():
    time = uniform(10e-9)
    incoming = 0.1 * np.cos(OMEGA * time + 0.3)
    outgoing = 0.2 * np.cos(OMEGA * time - 1.1)
    assert abs(tones.phasor(time, incoming, GIGAHERTZ, 0, 10e-9)) == pytest.approx(0.1, rel=1e-5)
    assert tones.gain_db(time, incoming, outgoing, GIGAHERTZ, 0, 10e-9) == pytest.approx(6.0206, abs=1e-4)


def test_phase_convention():
    time = uniform(10e-9)
    assert tones.phasor(time, np.sin(OMEGA * time), GIGAHERTZ, 0, 10e-9) == pytest.approx(-1j, abs=1e-5)
    assert tones.phasor(time, np.cos(OMEGA * time + 0.5), GIGAHERTZ, 0, 10e-9) == pytest.approx(
        np.exp(0.5j), abs=1e-5
    )


def test_inverted_output():
    time = uniform(10e-9)
    incoming = 0.1 * np.sin(OMEGA * time)
    window = (2e-9, 10e-9)
    ratio = tones.phasor(time, -2 * incoming, GIGAHERTZ, *window) / tones.phasor(time, incoming, GIGAHERTZ, *window)
    assert ratio == pytest.approx(-2, abs=1e-6)
    assert tones.gain_db(time, incoming, -2 * incoming, GIGAHERTZ, *window) == pytest.approx(6.0206, abs=1e-4)


def three_tones(time):
    return (
        0.3 * np.sin(2 * np.pi * 0.1e9 * time)
        + 0.2 * np.cos(2 * np.pi * 1e9 * time + 0.5)
        + 0.1 * np.sin(2 * np.pi * 3e9 * time - 1.0)
    )


def test_three_tones_together():
    time = uniform(10e-9)
    amplitude = tones.phasor(time, three_tones(time), [0.1e9, 1e9, 3e9], 0, 10e-9)
    assert np.abs(amplitude) == pytest.approx([0.3, 0.2, 0.1], abs=1e-5)
    assert np.angle(amplitude) == pytest.approx([-np.pi / 2, 0.5, -1.0 - np.pi / 2], abs=1e-4)


@pytest.mark.xfail(strict=True, reason="a tone not asked for leaks through the fitted straight line")
def test_three_tones_one_at_a_time():
    time = uniform(10e-9)
    for frequency, expected in [(0.1e9, 0.3), (1e9, 0.2), (3e9, 0.1)]:
        amplitude = tones.phasor(time, three_tones(time), frequency, 0, 10e-9)
        assert abs(amplitude) == pytest.approx(expected, abs=1e-3)


def test_tone_on_ramp():
    # three periods of a sine-phased tone: a line fitted alone would cost 0.6 dB here
    time = uniform(3e-9, 3001)
    signal = 0.1 * np.sin(OMEGA * time) + 0.05 + 2e6 * time
    level = 20 * np.log10(abs(tones.phasor(time, signal, GIGAHERTZ, 0, 3e-9)) / 0.1)
    assert level == pytest.approx(0, abs=0.01)


def test_uneven_steps():
    generator = np.random.default_rng(3)
    time = np.concatenate([[0], np.sort(generator.uniform(0, 5e-9, 4000)), [5e-9]])
    incoming = 0.1 * np.cos(OMEGA * time)
    outgoing = -0.35 * np.sin(OMEGA * time)
    assert tones.gain_db(time, incoming, outgoing, GIGAHERTZ, 0, 5e-9) == pytest.approx(
        20 * np.log10(3.5), abs=1e-3
    )


def test_window_not_whole_periods():
    time = uniform(10e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tones.phasor(time, np.cos(OMEGA * time), GIGAHERTZ, 0, 9.5e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tones.phasor(time, np.cos(OMEGA * time), [1e9, 0.25e9], 0, 10e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 9e-9), (2e-9, 12e-9), (5e-9, 5e-9)])
def test_window_outside_data(start, stop):
    time = uniform(10e-9)
    with pytest.raises(MeasurementError, match="window"):
        tones.phasor(time, np.cos(OMEGA * time), GIGAHERTZ, start, stop)


def test_last_cycles_window():
    time = uniform(10e-9)
    assert tones.last_cycles_window(time, GIGAHERTZ, 4) == pytest.approx((6e-9, 10e-9))
    with pytest.raises(MeasurementError, match="fewer than 11 periods"):
        tones.last_cycles_window(time, GIGAHERTZ, 11)


@pytest.mark.parametrize("phase", [0, np.pi / 2])
def test_soft_clip_compression(phase):
    # fundamental of tanh(cos x): (2/pi) integral of tanh(cos x) cos x over 0..pi
    # = 1 - 1/4 + 1/12 - 17/576 + ... = 0.811676, so the gain 2 falls by 1.81235 dB
    time = uniform(20e-9, 40001)
    incoming = 0.5 * np.cos(OMEGA * time + phase)
    outgoing = np.tanh(2 * incoming)
    start, stop = tones.last_cycles_window(time, GIGAHERTZ, 10)
    large_signal = tones.gain_db(time, incoming, outgoing, GIGAHERTZ, start, stop)
    assert large_signal == pytest.approx(20 * np.log10(2 * 0.811676), abs=0.005)
    assert tones.compression_db(20 * np.log10(2), large_signal) == pytest.approx(1.81235, abs=0.005)


def test_compression_sign():
    assert tones.compression_db(10.0, 9.0) == 1.0
    assert tones.compression_db(9.0, 10.0) == -1.0


@pytest.mark.parametrize("slope, expected", [(-3e6, -12e-3), (3e6, 12e-3)])
def test_drift_of_ramp(slope, expected):
    # the halves of 2 to 10 ns are 4 ns apart
    time = uniform(10e-9, 1001)
    drain = 1.2 + slope * time + 0.4 * np.sin(OMEGA * time)
    assert tones.drift(time, drain, 2e-9, 10e-9) == pytest.approx(expected, abs=1e-5)


def test_drift_outside_data():
    time = uniform(10e-9, 1001)
    with pytest.raises(MeasurementError):
        tones.drift(time, time, 2e-9, 11e-9)
