import pytest

from towba import oplog
from towba.__main__ import main
from towba.errors import MeasurementError

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\n"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" + CLEAN


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    oplog.check(log)


def test_transient_fallback_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(FALLBACK)
    with pytest.raises(MeasurementError, match="transient fallback"):
        oplog.check(log)
    assert main(["oplog", str(log)]) == 2
    assert capsys.readouterr().out == ""


def test_log_without_analysis_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * deck\n")
    with pytest.raises(MeasurementError, match="no analysis"):
        oplog.check(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        oplog.check(tmp_path / "absent.log")
