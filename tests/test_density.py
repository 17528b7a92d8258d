import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from towba import density
from towba.density import Current, Cuts, Drawing, Metal, Row, Seed, Strips, Taps
from towba.errors import MeasurementError

VIA = 0.15
VIA_PITCH = 0.32


def write(path, shapes, name="case"):
    """A GDS of one top cell holding rectangles (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*density.LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def via_array(x1, y1, columns, rows):
    return [("via", x1 + i * VIA_PITCH, y1 + j * VIA_PITCH, x1 + i * VIA_PITCH + VIA, y1 + j * VIA_PITCH + VIA)
            for i in range(columns) for j in range(rows)]


def stacks(tmp_path):
    # one met2 bus over two met1 columns: a full array under the first, one row of four under the second
    shapes = [("met2", 0, 0, 20, 3), ("met1", 1, 0, 5, 3), ("met1", 12, 0, 13.5, 3)]
    shapes += via_array(1.2, 0.2, 12, 8)
    shapes += via_array(12.1, 1.3, 4, 1)
    return Drawing(write(tmp_path / "stacks.gds", shapes))


def test_one_row_stack_fails_where_a_count_per_net_passes(tmp_path):
    drawing = stacks(tmp_path)
    net = Seed("met2", 10, 1.5)
    sections = [Cuts("full array", "via", net, db.DBox(1, 0, 5, 3), Current("cell")),
                Cuts("one row", "via", net, db.DBox(12, 0, 13.5, 3), Current("cell"))]
    rows, (ratio, name) = density.judge(drawing, sections, {"cell": 5.0})
    full, row = rows
    assert row.drawn.startswith("4 cuts")
    assert row.limit == pytest.approx(4 * 0.29)
    assert row.ratio == pytest.approx(4 * 0.29 / 5.0)
    assert row.ratio < 1
    assert full.drawn.startswith("96 cuts")
    assert full.ratio > 1
    assert (ratio, name) == (row.ratio, "one row")
    # counted per net, the 100 cuts would hide the row
    every = drawing.crossings(net, "via", db.DBox(0, 0, 20, 3), "per net")
    assert sum(crossing.count for crossing in every) == 100
    assert 100 * 0.29 / 5.0 > 1


def pad(tmp_path):
    # one finger's strip: diff, three licons, li, two mcons, a 0.30 x 0.59 met1 pad, one via into a met2 bus
    shapes = [("diff", 0.0, 0.0, 0.6, 2.0), ("li", 0.065, 0.0, 0.235, 2.0)]
    shapes += [("licon", 0.065, 1.0 + k * 0.34, 0.235, 1.17 + k * 0.34) for k in range(3)]
    shapes += [ ("mcon", 0.065, 1.4, 0.235, 1.57), ("mcon", 0.065, 1.76, 0.235, 1.93),
              ("met1", 0.0, 1.36, 0.3, 1.95), ("via", 0.075, 1.6, 0.225, 1.75), ("met2", -2.0, 1.5, 2.0, 1.95)]
    return Drawing(write(tmp_path / "pad.gds", shapes))


def test_a_finger_pad_carrying_one_finger_passes(tmp_path):
    drawing = pad(tmp_path)
    net = Seed("li", 0.15, 1.0)
    box = db.DBox(-0.1, -0.1, 0.4, 2.1)
    finger = Current("finger")
    sections = [Cuts("pad via", "via", net, box, finger), Cuts("pad mcon", "mcon", net, box, finger),
                Metal("pad met1", "met1", net, box, "y", finger, each=True), Strips("strip", net, box, finger)]
    rows, (ratio, name) = density.judge(drawing, sections, {"finger": 7.5 / 40})
    via, mcon, met1, strip = rows
    assert via.ratio == pytest.approx(0.29 / (7.5 / 40))
    assert mcon.ratio == pytest.approx(2 * 0.36 / (7.5 / 40))
    assert met1.limit == pytest.approx(0.3 * 2.8)
    assert min(via.ratio, mcon.ratio, met1.ratio) > 1
    assert strip.limit is None and strip.ratio is None
    assert strip.drawn.startswith("1 strip, 3 licons each; no limit")
    assert name == "pad via"
    # the same pad against the whole cell's current is no finding
    rows, _ = density.judge(drawing, sections[:1], {"finger": 7.5})
    assert rows[0].ratio < 1


def bus(tmp_path, neck_at):
    shapes = [("met2", 0, 0, neck_at - 0.5, 4), ("met2", neck_at - 0.5, 1.75, neck_at + 0.5, 2.25),
              ("met2", neck_at + 0.5, 0, 30, 4)]
    return Drawing(write(tmp_path / f"bus_{neck_at:g}.gds", shapes))


@pytest.mark.parametrize("neck_at", [6.0, 24.0])
def test_a_neck_in_a_wide_bus_fails(tmp_path, neck_at):
    drawing = bus(tmp_path, neck_at)
    section = Metal("bus", "met2", Seed("met2", 1, 1), db.DBox(0, 0, 30, 4), "x", Current("cell"))
    rows, (ratio, _) = density.judge(drawing, [section], {"cell": 5.0})
    assert rows[0].drawn.startswith("0.500 um")
    at = float(rows[0].drawn.split("x = ")[1])
    assert neck_at - 0.5 < at < neck_at + 0.5
    assert ratio == pytest.approx(0.5 * 2.8 / 5.0)
    assert ratio < 1


def test_the_same_bus_without_its_neck_passes(tmp_path):
    drawing = Drawing(write(tmp_path / "wide.gds", [("met2", 0, 0, 30, 4)]))
    section = Metal("bus", "met2", Seed("met2", 1, 1), db.DBox(0, 0, 30, 4), "x", Current("cell"))
    _, (ratio, _) = density.judge(drawing, [section], {"cell": 5.0})
    assert ratio == pytest.approx(4 * 2.8 / 5.0)


def test_a_bus_carries_the_taps_beyond_each_line(tmp_path):
    # ten pads along a 0.45 um bus fed at its left end
    shapes = [("met2", 0, 0, 10, 0.45)]
    for k in range(10):
        x = 0.5 + k
        shapes += [("met1", x, -0.5, x + 0.3, 0.45), ("via", x + 0.075, 0.15, x + 0.225, 0.3)]
    drawing = Drawing(write(tmp_path / "taps.gds", shapes))
    net = Seed("met2", 5, 0.2)
    section = Metal("bus", "met2", net, db.DBox(0, 0, 10, 0.45), "x", Current("strip"),
                    taps=Taps(feed=0.0, box=db.DBox(0, -1, 10, 1)))
    rows, (ratio, _) = density.judge(drawing, [section], {"strip": 0.15})
    assert rows[0].current == pytest.approx(10 * 0.15)
    assert ratio == pytest.approx(0.45 * 2.8 / 1.5)


def fingers(tmp_path):
    # four fingers on one diff, strips A A B A B: the first finger's strips are tied, a dummy
    shapes = [("diff", 0, 0, 2.1, 2)]
    nets = "AABAB"
    for k, net in enumerate(nets):
        x = 0.45 * k
        shapes += [("li", x + 0.065, -0.015, x + 0.235, 2.015), ("mcon", x + 0.065, 0.9, x + 0.235, 1.07)]
        if net == "A":
            shapes += [("met1", x, 0.85, x + 0.3, 3.0), ("via", x + 0.075, 2.6, x + 0.225, 2.75)]
        else:
            shapes += [("met1", x, -1.0, x + 0.3, 1.12), ("via", x + 0.075, -0.75, x + 0.225, -0.6)]
    for g in range(4):
        x = 0.45 * g + 0.3
        shapes.append(("poly", x, -0.13, x + 0.15, 2.13))
    shapes += [("met2", -0.5, 2.5, 2.6, 3.0), ("met2", -0.5, -1.0, 2.6, -0.5)]
    return Drawing(write(tmp_path / "fingers.gds", shapes))


def test_fingers_a_strip_serves(tmp_path):
    drawing = fingers(tmp_path)
    a = Seed("met2", 0, 2.7)
    b = Seed("met2", 0, -0.7)
    strips = sorted(drawing.strips(a, db.DBox(-1, -1, 3, 3), "A") + drawing.strips(b, db.DBox(-1, -1, 3, 3), "B"),
                    key=lambda strip: strip.bbox().left)
    assert [drawing.fingers(strip) for strip in strips] == [0, 1, 2, 2, 1]
    section = Cuts("A pads", "via", a, db.DBox(-1, 2, 3, 3), Current("finger", 1, per_finger=True))
    rows, _ = density.judge(drawing, [section], {"finger": 0.2})
    assert rows[0].current == pytest.approx(2 * 0.2)


def test_least_is_the_least_in_either_order():
    low = Row("low", "via", 1.16, 7.5, 1.16 / 7.5, "")
    high = Row("high", "met2", 4.2, 7.5, 4.2 / 7.5, "")
    none = Row("strip", "li", None, 0.15, None, "")
    idle = Row("idle", "via", 0.29, 0.0, math.inf, "")
    assert density.least([low, high, none, idle]) == (low.ratio, "low")
    assert density.least([idle, none, high, low]) == (low.ratio, "low")


@pytest.mark.parametrize("order", ["row first", "array first"])
def test_the_least_crossing_in_a_box_in_either_order(tmp_path, order):
    row = via_array(1.1, 1.3, 4, 1)
    array = via_array(11.2, 0.2, 12, 8)
    columns = [("met1", 1, 0, 2.5, 3), ("met1", 11, 0, 15, 3)]
    cuts = row + array if order == "row first" else array + row
    drawing = Drawing(write(tmp_path / "order.gds", [("met2", 0, 0, 20, 3)] + columns + cuts))
    section = Cuts("both", "via", Seed("met2", 8, 1.5), db.DBox(0, 0, 20, 3), Current("cell"))
    rows, (ratio, _) = density.judge(drawing, [section], {"cell": 5.0})
    assert "2 crossings, least 4 cuts" in rows[0].drawn
    assert ratio == pytest.approx(4 * 0.29 / 5.0)


def test_a_missing_layer_fails(tmp_path):
    drawing = Drawing(write(tmp_path / "met1.gds", [("met1", 0, 0, 5, 1)]))
    with pytest.raises(MeasurementError, match="no via"):
        density.judge(drawing, [Cuts("row", "via", Seed("met1", 1, 0.5), db.DBox(0, 0, 5, 1), Current("cell"))],
                      {"cell": 1.0})
    with pytest.raises(MeasurementError, match="no met2"):
        density.judge(drawing, [Metal("bus", "met2", Seed("met2", 1, 0.5), db.DBox(0, 0, 5, 1), "x",
                                      Current("cell"))], {"cell": 1.0})


def test_an_empty_gds_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no shapes"):
        Drawing(write(tmp_path / "empty.gds", []))
    with pytest.raises(MeasurementError, match="no such file"):
        Drawing(tmp_path / "absent.gds")


def test_a_seed_off_the_metal_or_an_empty_box_fails(tmp_path):
    drawing = bus(tmp_path, 15.0)
    with pytest.raises(MeasurementError, match="no met2 shape"):
        density.judge(drawing, [Metal("bus", "met2", Seed("met2", 50, 50), db.DBox(0, 0, 30, 4), "x",
                                      Current("cell"))], {"cell": 1.0})
    with pytest.raises(MeasurementError, match="no met2 of the net"):
        density.judge(drawing, [Metal("bus", "met2", Seed("met2", 1, 1), db.DBox(40, 0, 50, 4), "x",
                                      Current("cell"))], {"cell": 1.0})
    with pytest.raises(MeasurementError, match="no current 'drain'"):
        density.judge(drawing, [Metal("bus", "met2", Seed("met2", 1, 1), db.DBox(0, 0, 30, 4), "x",
                                      Current("drain"))], {"cell": 1.0})


def test_the_core_command_fails_on_a_gds_without_the_core(tmp_path, capsys):
    path = write(tmp_path / "wide.gds", [("met2", 0, 0, 30, 4)])
    assert density.main([str(path), "--cell-ma", "7.5"]) == 2
    assert "no label DL1" in capsys.readouterr().err


def test_the_drawn_core_gives_every_path(tmp_path, capsys):
    # the core drawn by its own script, as make layout draws it
    root = Path(__file__).resolve().parents[1]
    gds = tmp_path / "towba_core.gds"
    subprocess.run([sys.executable, str(root / "layout" / "towba_core.py"), str(gds)], check=True, cwd=root)
    assert density.main([str(gds), "--cell-ma", "7.5", "--finger-ma", str(7.5 / 40), "--steering-ma", "5"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("density_ratio_min = ")
    table = [line for line in lines if line.startswith("| ") and not line.startswith("| section")]
    for prefix in ("cell 3 drain: via row under", "cell 3 steering VDD: via row under", "cell 3 MID:",
                   "cell 3 CS source pads: via", "cell 3 ground: via4", "bias IREF: via2", "bias X: via2",
                   "bias ground: via4", "VDD strap: met3"):
        assert any(line.startswith(f"| {prefix}") for line in table), prefix
    for line in table:
        fields = [field.strip() for field in line.strip("|").split("|")]
        assert fields[4] == "none" if fields[1] == "li" else float(fields[4]) > 0


LOG = """cg_vds_peak         =  1.812983e+00 at=  2.194440e-08
cell3_drain_ma      =  6.638891e+00 from=  1.400000e-08 to=  2.200000e-08
drain_sum_ma        =  3.978209e+01 from=  1.400000e-08 to=  2.200000e-08
steering_sum_ma     =  8.623541e-03 from=  1.400000e-08 to=  2.200000e-08
"""


def test_run_currents_from_a_compression_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    found = density.run_currents(tmp_path)
    assert found == {"cell3_drain_ma": 6.638891, "drain_sum_ma": 39.78209, "steering_sum_ma": 0.008623541}
    (tmp_path / "run.log").write_text(LOG.replace("steering_sum_ma", "steering"))
    with pytest.raises(MeasurementError, match="0 values of steering_sum_ma"):
        density.run_currents(tmp_path)
    with pytest.raises(MeasurementError, match="no such file"):
        density.run_currents(tmp_path / "absent")
