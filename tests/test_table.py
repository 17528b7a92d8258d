from pathlib import Path

import numpy as np
import pytest

from towba import table
from towba.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_ngspice_table():
    data = table.read(CASES / "noise_sweep.txt")
    assert list(data) == ["frequency", "inoise_spectrum"]
    assert np.array_equal(data["frequency"], [1e9, 2e9])
    assert table.column(data, "INOISE_SPECTRUM")[1] == 1.549944922e-09


def test_value_at():
    data = table.read(CASES / "noise_sweep.txt")
    assert table.value_at(data, "inoise_spectrum", 2e9) == 1.549944922e-09
    assert table.value_at(data, "inoise_spectrum", 1e9 * (1 + 1e-7)) == 8.948611177e-10
    with pytest.raises(MeasurementError, match="no point at 1.5e"):
        table.value_at(data, "inoise_spectrum", 1.5e9)


def test_missing_column():
    data = table.read(CASES / "noise_sweep.txt")
    with pytest.raises(MeasurementError, match="no column onoise_spectrum"):
        table.column(data, "onoise_spectrum")


def test_one_row_when_allowed():
    data = table.read(CASES / "noise_1g.txt", least_rows=1)
    assert data["inoise_spectrum"][0] == 8.948611177e-10


@pytest.mark.parametrize(
    "name, fault",
    [
        ("table_short_row.txt", "line 3: 2 fields"),
        ("table_text.txt", "is not a number"),
        ("table_nan.txt", "'nan' is not a number"),
        ("table_no_header.txt", "no header"),
        ("table_one_row.txt", "too few data rows"),
        ("table_not_increasing.txt", "line 4: time does not increase"),
        ("table_complex.txt", "v\\(out\\) appears twice"),
        ("table_empty.txt", "empty file"),
        ("no_such_table.txt", "no such file"),
    ],
)
def test_garbled_table(name, fault):
    with pytest.raises(MeasurementError, match=fault) as error:
        table.read(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize(
    "field, fault",
    [
        ("1e999", "overflows"),
        ("inf", "not a number"),
        ("1_0", "not a number"),
        ("1.2.3", "not a number"),
        ("--1", "not a number"),
        ("\u0661", "not a number"),
    ],
)
def test_field_numpy_would_take(tmp_path, field, fault):
    path = tmp_path / "field.txt"
    path.write_text(f" time v(out)\n 0 0\n 1e-9 {field}\n 2e-9 0\n", encoding="utf-8")
    with pytest.raises(MeasurementError, match=f"line 3: .*{fault}"):
        table.read(path)
