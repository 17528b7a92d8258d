import math

import numpy as np
import pytest

from towba import measurements, model, touchstone
from towba.errors import MeasurementError


def write_table(path, columns):
    lines = [" " + "  ".join(f"{name:<14}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + "  ".join(f"{value:.12e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def test_labels():
    assert measurements.label(1e9) == "1g"
    assert measurements.label(0.5e9) == "500mhz"
    assert measurements.megahertz(2.5e9) == 2500
    for frequency in (1.5e5, 0.0, math.nan):
        with pytest.raises(MeasurementError, match="whole number of MHz"):
            measurements.label(frequency)


def test_checked():
    assert measurements.checked({"a": 1.0}) == {"a": 1.0}
    with pytest.raises(MeasurementError, match="b comes out as nan"):
        measurements.checked({"a": 1.0, "b": math.nan})


def test_sp_defaults(tmp_path):
    frequency = np.unique(np.concatenate([np.geomspace(10e6, 20e9, 41), [0.1e9, 1e9, 3e9]]))
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = 0.1, 0.01, 4, 0.1
    path = tmp_path / "flat.s2p"
    touchstone.write(path, frequency, s)
    figures = measurements.sp_figures(path)
    assert figures["s21_1g_db"] == pytest.approx(12.0412, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-20, abs=1e-9)
    assert figures["s21_ripple_db"] == pytest.approx(0, abs=1e-9)
    assert measurements.sp_figures(path, band=(0.1e9, 3e9), mu_band=(10e6, 20e9), at=1e9) == figures


def test_model_compression(tmp_path):
    # model.compression_db's keyword call: 2 GHz, 16 cycles, no drift
    time = np.linspace(0, 20e-9, 40001)
    incoming = 0.5 * np.sin(2 * np.pi * 2e9 * time)
    write_table(tmp_path / "tran.txt", {"time": time, "vinc": incoming, "v(out)": np.tanh(2 * incoming)})
    write_table(tmp_path / "ac.txt", {"frequency": [1e9, 2e9, 3e9], "gss": [2.1, 2.0, 1.5]})
    assert model.compression_db(tmp_path, "tran.txt", "ac.txt") == pytest.approx(1.8123, abs=0.005)
    with pytest.raises(MeasurementError, match="even number of cycles"):
        measurements.compression(
            tmp_path / "tran.txt", tmp_path / "ac.txt", input_column="vinc", output_column="v(out)",
            freq=2e9, cycles=15, drift=["v(out)"],
        )
