import numpy as np
import pytest

from towba import measurements, tones
from towba.__main__ import main
from towba.errors import MeasurementError

from tests.test_cli import CASES, failed, run, write_table

TONE = 100e6
GAIN = 4.0
EDGE = 20.5e-9


def time_axis(stop=1.5e-6):
    return np.linspace(0, stop, int(stop / 0.15e-9) + 1)


def enable_ramp(time):
    # EN rises over 1 ns from 20 ns, so it crosses half its level at 20.5 ns
    return np.clip((time - 20e-9) / 1e-9, 0, 1) * 1.8


def write_run(folder, gain_of_time, time=None, gss=GAIN):
    time = time_axis() if time is None else time
    incoming = 0.005 * np.sin(2 * np.pi * TONE * time)
    outgoing = -gain_of_time(time) * incoming + 1e-3 * time / time[-1]
    tran = folder / "tran.txt"
    ac = folder / "ac.txt"
    write_table(tran, {"time": time, "vinc": incoming, "v(out)": outgoing, "v(en)": enable_ramp(time)})
    write_table(ac, {"frequency": [TONE], "gss": [gss]})
    return tran, ac


def exponential(start, tau):
    def gain(time):
        return GAIN * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0) + 1e-3
    return gain


def enable(tran, ac, **options):
    return measurements.enable_time(
        tran, ac, input_column="vinc", output_column="v(out)", enable_column="v(en)", freq=TONE, **options
    )


def test_rising_edge():
    time = np.linspace(0, 100e-9, 1001)
    assert tones.rising_edge(time, enable_ramp(time), 0.9) == pytest.approx(EDGE, abs=1e-12)
    with pytest.raises(MeasurementError, match="never rises"):
        tones.rising_edge(time, 1.8 - enable_ramp(time), 0.9)


def test_exponential_approach(tmp_path):
    # within 1 dB once 1 - exp(-x) reaches 10^(-1/20), at x = 2.216 time constants
    start, tau = EDGE + 0.3e-6, 0.3e-6
    figures = enable(*write_run(tmp_path, exponential(start, tau), time_axis(3e-6)))
    expected = start + tau * np.log(1 / (1 - 10 ** (-1 / 20))) - EDGE
    assert figures["enable_time_us"] == pytest.approx(1e6 * expected, abs=0.015)
    assert figures["on_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-9)
    assert figures["settled_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


def test_tolerance(tmp_path):
    start, tau = EDGE + 0.3e-6, 0.3e-6
    files = write_run(tmp_path, exponential(start, tau), time_axis(3e-6))
    tight = enable(*files, tolerance=0.1)["enable_time_us"]
    expected = start + tau * np.log(1 / (1 - 10 ** (-0.1 / 20))) - EDGE
    assert tight == pytest.approx(1e6 * expected, abs=0.015)
    assert tight > enable(*files)["enable_time_us"]


def test_overshoot_counts_until_it_ends(tmp_path):
    # on at 0.5 us, 2.3 dB high from 0.8 to 1.1 us: the last period outside ends at 1.1 us
    def gain(time):
        level = np.where(time > EDGE + 0.5e-6, GAIN, 1e-3)
        return np.where((time > EDGE + 0.8e-6) & (time < EDGE + 1.1e-6), 1.3 * GAIN, level)

    assert enable(*write_run(tmp_path, gain))["enable_time_us"] == pytest.approx(1.1, abs=0.011)


def test_not_settled(tmp_path):
    with pytest.raises(MeasurementError, match="ends at"):
        enable(*write_run(tmp_path, exponential(EDGE + 1.2e-6, 0.3e-6)))
    with pytest.raises(MeasurementError, match="ends at"):
        enable(*write_run(tmp_path, lambda time: 1.3 * exponential(EDGE, 0.1e-6)(time)))


def test_already_on(tmp_path):
    with pytest.raises(MeasurementError, match="first period"):
        enable(*write_run(tmp_path, lambda time: GAIN + 0 * time))


def test_enable_never_rises(tmp_path):
    tran, ac = write_run(tmp_path, exponential(EDGE, 0.1e-6))
    time = time_axis()
    write_table(tran, {"time": time, "vinc": time, "v(out)": time, "v(en)": 1.8 - enable_ramp(time)})
    with pytest.raises(MeasurementError, match="never rises"):
        enable(tran, ac)


def test_cli(capsys, tmp_path):
    tran, ac = write_run(tmp_path, exponential(EDGE + 0.3e-6, 0.3e-6))
    status, figures, err = run(
        capsys, "enable", tran, ac, "--input", "vinc", "--output", "V(OUT)", "--enable", "v(en)", "--freq", TONE
    )
    assert status == 0 and err == ""
    assert list(figures) == ["on_gain_db", "settled_gain_db", "enable_time_us"]
    assert figures["enable_time_us"] == pytest.approx(0.965, abs=0.015)


@pytest.mark.parametrize(
    "change",
    [
        {"--enable": "v(gate)"},
        {"--freq": 200e6},
        {"tran": CASES / "table_text.txt"},
        {"ac": CASES / "table_text.txt"},
        {"gss": -1.0},
    ],
)
def test_cli_fails(capsys, tmp_path, change):
    tran, ac = write_run(tmp_path, exponential(EDGE + 0.3e-6, 0.3e-6), gss=change.get("gss", GAIN))
    options = {"--input": "vinc", "--output": "v(out)", "--enable": "v(en)", "--freq": TONE}
    options.update({key: value for key, value in change.items() if key.startswith("--")})
    argv = [change.get("tran", tran), change.get("ac", ac)]
    for key, value in options.items():
        argv += [key, value]
    failed(capsys, "enable", *argv)


def test_missing_file(capsys, tmp_path):
    failed(capsys, "enable", tmp_path / "none.txt", tmp_path / "none.txt", "--input", "vinc",
           "--output", "v(out)", "--enable", "v(en)", "--freq", TONE)
