import pytest

from towba import crossings

CONFIG = """
kind = "models"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.71
temp = 85
res = "high"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 8
unit = "dB"
about = "Least gain"

[[spec]]
name = "ring"
figure = "kick.ratio"
max = 0.01
about = "Ringing ratio"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(root, corner, gain, ring, gain_status="met on the schematic", ring_status="met on the schematic"):
    spec = root / corner / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        f"row,where,value,unit,netlist\ngain,{corner},{gain},dB,schematic\nring,{corner},{ring},,schematic\n"
    )
    (spec / "table.md").write_text(
        HEADER
        + f"| Least gain | at least 8 | {gain} | dB | {corner} | {gain} | {gain} | {gain_status} |\n"
        + f"| Ringing ratio | at most 0.01 | {ring} |  | {corner} | {ring} | {ring} | {ring_status} |\n"
    )


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG)
    return path


def record(tmp_path, config):
    output = tmp_path / "crossings.md"
    status = crossings.main(["record", str(config), str(tmp_path / "runs"), str(output), "--command", "make x"])
    return status, output


def test_table_in_corner_order(tmp_path, config):
    write_run(tmp_path / "runs", "slow", 12.5, 3e-10)
    write_run(tmp_path / "runs", "fast", 9.25, 0.002)
    status, output = record(tmp_path, config)
    assert status == 0
    text = output.read_text()
    assert "| Least gain | at least 8 | dB | schematic | 12.5 | 9.25 |" in text
    assert "| Ringing ratio | at most 0.01 |  | schematic | 3e-10 | 0.002 |" in text
    assert "| fast | ff | 1.71 | 85 | high |" in text and "| slow | ss | 1.71 | -40 | typical |" in text
    assert "`make x`" in text and "no extracted layout" in text
    assert "Every row holds at every crossing." in text


@pytest.mark.parametrize("slow_gain, fast_gain, where", [(7.5, 9.0, "slow"), (9.0, 7.5, "fast")])
def test_missed_figure_is_marked_where_it_misses(tmp_path, config, slow_gain, fast_gain, where):
    missed, met = "missed on the schematic", "met on the schematic"
    write_run(tmp_path / "runs", "slow", slow_gain, 1e-9, gain_status=missed if where == "slow" else met)
    write_run(tmp_path / "runs", "fast", fast_gain, 1e-9, gain_status=missed if where == "fast" else met)
    status, output = record(tmp_path, config)
    assert status == 0
    text = output.read_text()
    assert "7.5 missed" in text and "9 missed" not in text
    assert f"- gain at {where}: 7.5 dB" in text
    assert "Every row holds" not in text


def test_extracted_netlist_is_not_called_schematic(tmp_path, config):
    write_run(tmp_path / "runs", "slow", 12.0, 1e-9)
    write_run(tmp_path / "runs", "fast", 11.0, 1e-9)
    values = tmp_path / "runs" / "fast" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("schematic", "layout"))
    status, output = record(tmp_path, config)
    assert status == 0
    assert "no extracted layout" not in output.read_text()


def test_missing_run_fails(tmp_path, config, capsys):
    write_run(tmp_path / "runs", "slow", 12.0, 1e-9)
    status, output = record(tmp_path, config)
    assert status == 2 and not output.exists()
    assert "fast" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["12.0,dB", "nan,dB", "twelve,dB"])
def test_garbled_value_fails(tmp_path, config, garble):
    write_run(tmp_path / "runs", "slow", 12.0, 1e-9)
    write_run(tmp_path / "runs", "fast", 11.0, 1e-9)
    values = tmp_path / "runs" / "fast" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("11.0,dB,schematic", garble))
    status, output = record(tmp_path, config)
    assert status == 2 and not output.exists()


def test_row_missing_from_a_run_fails(tmp_path, config, capsys):
    write_run(tmp_path / "runs", "slow", 12.0, 1e-9)
    write_run(tmp_path / "runs", "fast", 11.0, 1e-9)
    values = tmp_path / "runs" / "fast" / "spec" / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[:2]) + "\n")
    status, output = record(tmp_path, config)
    assert status == 2
    assert "ring" in capsys.readouterr().err


def test_run_that_failed_fails(tmp_path, config, capsys):
    write_run(tmp_path / "runs", "slow", 12.0, 1e-9)
    write_run(tmp_path / "runs", "fast", 11.0, 1e-9, ring_status="failed: ngspice error")
    status, output = record(tmp_path, config)
    assert status == 2 and not output.exists()
    assert "ring" in capsys.readouterr().err


def test_corner_names(config, capsys):
    assert crossings.main(["corners", str(config)]) == 0
    assert capsys.readouterr().out.split() == ["slow", "fast"]
