import pytest

from towba import record

HEADER = "row,where,value,unit,netlist\n"


def write_run(root, name, lines):
    spec = root / name / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return root / name


def test_columns_follow_the_runs(tmp_path):
    c = write_run(tmp_path, "c", ["mu_min,ss_cold,1.104,,configured", "comp,ss_cold,0.81,dB,configured"])
    rc = write_run(tmp_path, "rc", ["mu_min,ss_cold,1.250,,configured", "comp,ss_cold,0.62,dB,configured"])
    out = tmp_path / "record.md"
    status = record.main([str(out), "--title", "T", "--rows", "comp", "mu_min", "--run", f"C={c}", "--run", f"RC={rc}"])
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# T"
    assert lines[2] == "| row | C | RC |"
    assert lines[4] == "| comp | 0.81 | 0.62 |"
    assert lines[5] == "| mu_min | 1.104 | 1.25 |"


@pytest.mark.parametrize("lines", [[], ["comp,ss_cold,high,dB,configured"], ["comp,ss_cold,nan,dB,configured"]])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, lines):
    run = write_run(tmp_path, "c", lines)
    out = tmp_path / "record.md"
    assert record.main([str(out), "--title", "T", "--rows", "comp", "--run", f"C={run}"]) == 2
    assert not out.exists()
    assert capsys.readouterr().err.startswith("error: ")


def test_run_without_label_fails(tmp_path, capsys):
    run = write_run(tmp_path, "c", ["comp,ss_cold,0.8,dB,configured"])
    assert record.main([str(tmp_path / "r.md"), "--title", "T", "--rows", "comp", "--run", str(run)]) == 2


def test_missing_folder_fails(tmp_path):
    assert record.main([str(tmp_path / "r.md"), "--title", "T", "--rows", "comp", "--run", f"C={tmp_path / 'none'}"]) == 2


def test_largest_of_the_samples(tmp_path):
    run = write_run(tmp_path, "m", ["comp,ff_cold sample 1,0.74,dB,configured", "comp,ff_cold sample 2,0.91,dB,configured",
                                    "comp,ff_cold sample 3,0.62,dB,configured", "gain,ff_cold,13.9,dB,configured"])
    out = tmp_path / "record.md"
    assert record.main([str(out), "--title", "T", "--largest", "--rows", "comp", "gain", "--run", f"M={run}"]) == 0
    lines = out.read_text().splitlines()
    assert lines[4] == "| comp | 0.91 (largest of 3) |"
    assert lines[5] == "| gain | 13.9 |"


def test_repeated_row_fails_without_largest(tmp_path):
    run = write_run(tmp_path, "m", ["comp,ff_cold sample 1,0.74,dB,configured", "comp,ff_cold sample 2,0.91,dB,configured"])
    assert record.main([str(tmp_path / "r.md"), "--title", "T", "--rows", "comp", "--run", f"M={run}"]) == 2
