import os

import pytest

from towba import cost
from towba.errors import MeasurementError


def run_folder(root, path, start, end, names=("run.log.cmd", "run.log")):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    command, log = (folder / name for name in names)
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return folder


def test_sums_spec_runs_and_a_faults_nested_runs(tmp_path):
    run_folder(tmp_path, "spec/compression/tt", 1000, 1100)
    run_folder(tmp_path, "spec/model/tt", 1000, 1250, names=("command.log.cmd", "command.log"))
    run_folder(tmp_path, "faults/short/run/spec/model/tt", 2000, 2030, names=("command.log.cmd", "command.log"))
    # the fault's own signoff run and the extraction are not simulations
    run_folder(tmp_path, "faults/short", 1900, 2100)
    run_folder(tmp_path, "cells/towba_core", 900, 990)
    times = cost.run_times(tmp_path)
    assert sorted(times.values()) == [30, 100, 250]


def test_summary_names_the_longest_run_in_both_orders(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    run_folder(first, "spec/sp/tt", 0, 10)
    run_folder(first, "spec/enable/tt", 0, 180)
    run_folder(second, "spec/enable/tt", 0, 180)
    run_folder(second, "spec/sp/tt", 0, 10)
    lines = cost.summary([first, second])
    assert "longest 180 s (spec/enable/tt)" in lines[0]
    assert "longest 180 s (spec/enable/tt)" in lines[1]
    assert lines[-1] == "simulation time summed over 2 configurations: 6.3 min"


def test_a_run_without_its_log_fails(tmp_path):
    folder = run_folder(tmp_path, "spec/sp/tt", 0, 10)
    (folder / "run.log").unlink()
    with pytest.raises(MeasurementError, match="did not end"):
        cost.run_times(tmp_path)


def test_a_folder_with_no_simulation_fails(tmp_path):
    run_folder(tmp_path, "cells/towba_core", 0, 10)
    with pytest.raises(MeasurementError, match="no simulation"):
        cost.run_times(tmp_path)
    assert cost.main([str(tmp_path / "missing")]) == 2
