"""Current path check tests"""

import json

import klayout.db as db
import pytest

from shalor import paths

# A via of the kit's size and its spacing
VIA, SPACE = 0.19, 0.29


def write_cell(folder, shapes, labels=(), name="probe"):
    """Write a cell of boxes, given as (layer, x1, y1, x2, y2), and labels as (metal, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*paths.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    for metal, text, x, y in labels:
        cell.shapes(layout.layer(paths.LAYERS[metal][0], paths.LABEL)).insert(db.DText(text, x, y))
    gds = folder / "probe.gds"
    layout.write(str(gds))
    return gds


def write_notes(folder, steps, name="probe"):
    notes = folder / "probe.json"
    notes.write_text(json.dumps({"cell": name, "paths": steps}))
    return notes


def via_row(layer, x, y, count):
    """A row of vias starting at (x, y)."""
    return [(layer, x + index * (VIA + SPACE), y, x + index * (VIA + SPACE) + VIA, y + VIA) for index in range(count)]


def test_wire_of_known_resistance_and_density(tmp_path):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 0.5)], [("metal3", "vss", 1.0, 0.25)])
    notes = write_notes(tmp_path, {"wire": [{"layer": "metal3", "net": "vss", "at": [0, 0.25, 10, 0.25], "ma": 0.25}]})
    _, described = paths.read_notes(notes)
    drawing = paths.Drawing(gds, "probe")
    ohm, volts, worst, step, _ = paths.measure(drawing, "wire", described["wire"])

    # 20 squares of 88 mohm, and 0.25 mA on 0.5 um against 2 mA/um derated to about half
    assert ohm == pytest.approx(20 * 0.088, rel=0.01)
    assert volts == pytest.approx(20 * 0.088 * 0.25e-3, rel=0.01)
    assert worst == pytest.approx(0.25 / (2.0 * 0.5 * paths.DERATE), rel=0.01)
    assert paths.DERATE == pytest.approx(0.50, abs=0.01)
    assert step.startswith("metal3")


def test_vertical_wire_and_top_metal_sheet(tmp_path):
    gds = write_cell(tmp_path, [("topmetal2", 0.0, 0.0, 2.0, 40.0)])
    notes = write_notes(tmp_path, {"bus": [{"layer": "topmetal2", "net": "p", "at": [1, 0, 1, 40], "ma": 8.0}]})
    _, described = paths.read_notes(notes)
    ohm, _, worst, _, _ = paths.measure(paths.Drawing(gds, "probe"), "bus", described["bus"])
    assert ohm == pytest.approx(20 * 0.011, rel=0.01)
    assert worst == pytest.approx(8.0 / (16.0 * 2.0 * paths.DERATE), rel=0.01)


def test_narrow_part_sets_the_density_at_either_end(tmp_path):
    for narrow, wide in (((0.0, 0.0, 2.0, 0.4), (2.0, 0.0, 10.0, 1.0)), ((8.0, 0.0, 10.0, 0.4), (0.0, 0.0, 8.0, 1.0))):
        folder = tmp_path / f"at{narrow[0]:.0f}"
        folder.mkdir()
        gds = write_cell(folder, [("metal2", *narrow), ("metal2", *wide)])
        notes = write_notes(folder, {"wire": [{"layer": "metal2", "net": "tail", "at": [0, 0.2, 10, 0.2], "ma": 0.3}]})
        _, described = paths.read_notes(notes)
        ohm, _, worst, _, _ = paths.measure(paths.Drawing(gds, "probe"), "wire", described["wire"])
        assert ohm == pytest.approx(0.088 * (2 / 0.4 + 8 / 1.0), rel=0.02)
        assert worst == pytest.approx(0.3 / (2.0 * 0.4 * paths.DERATE), rel=0.01)


def two_level_path(folder, vias):
    """Metal3 into metal4 through a box of vias, 1 mA of DC."""
    shapes = [("metal3", 0.0, 0.0, 10.0, 2.0), ("metal4", 8.0, 0.0, 20.0, 2.0)]
    for row in range(vias[1]):
        shapes += via_row("via3", 8.1, 0.1 + row * (VIA + SPACE), vias[0])
    gds = write_cell(folder, shapes, [("metal4", "vss", 19.0, 1.0)])
    steps = [
        {"layer": "metal3", "net": "vss", "at": [0, 1, 9, 1], "ma": 1.0},
        {"layer": "via3", "net": "vss", "at": [8, 0, 10, 2], "ma": 1.0},
        {"layer": "metal4", "net": "vss", "at": [9, 1, 20, 1], "ma": 1.0},
    ]
    return gds, write_notes(folder, {"drop": steps})


def test_milliamp_drop_at_one_via_fails(tmp_path, capsys):
    gds, notes = two_level_path(tmp_path, (1, 1))
    limits = {"drop": {"mv": 50.0, "dc": True}}
    assert paths.check(gds, notes, limits=limits) == 1
    printed = capsys.readouterr().out
    assert "FAIL drop" in printed
    assert "5.00 times the current rule at via3" in printed


def test_milliamp_drop_at_an_array_passes(tmp_path, capsys):
    gds, notes = two_level_path(tmp_path, (4, 4))
    limits = {"drop": {"mv": 50.0, "dc": True}}
    assert paths.check(gds, notes, limits=limits) == 0
    printed = capsys.readouterr().out
    assert "pass drop" in printed

    # 16 vias of 9 ohm in parallel and 0.2 mA each against 0.2 mA derated
    _, described = paths.read_notes(notes)
    ohm, _, worst, step, _ = paths.measure(paths.Drawing(gds, "probe"), "drop", described["drop"])
    assert ohm == pytest.approx(9 * 0.088 / 2 + 9.0 / 16 + 11 * 0.088 / 2, rel=0.02)
    assert worst == pytest.approx(1.0 / (2.0 * 2.0 * paths.DERATE), rel=0.02)
    assert step.startswith("metal")


def test_worst_step_found_in_either_order(tmp_path):
    gds, notes = two_level_path(tmp_path, (1, 1))
    _, described = paths.read_notes(notes)
    drawing = paths.Drawing(gds, "probe")
    for steps in (described["drop"], list(reversed(described["drop"]))):
        ohm, _, worst, step, _ = paths.measure(drawing, "drop", steps)
        assert step.startswith("via3")
        assert worst == pytest.approx(1.0 / (0.4 * paths.DERATE), rel=0.01)
        assert ohm == pytest.approx(9 * 0.088 / 2 + 9.0 + 11 * 0.088 / 2, rel=0.02)


def test_resistance_over_its_limit_fails(tmp_path, capsys):
    gds, notes = two_level_path(tmp_path, (4, 4))
    limits = {"drop": {"ohm": 0.5, "dc": False}}
    assert paths.check(gds, notes, limits=limits) == 1
    assert "ohm over 0.500" in capsys.readouterr().out


def test_missing_layer_fails(tmp_path, capsys):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 1.0)])
    notes = write_notes(tmp_path, {"wire": [{"layer": "metal5", "net": "p", "at": [0, 0.5, 10, 0.5], "ma": 1.0}]})
    assert paths.check(gds, notes, limits={"wire": {"ohm": 1.0, "dc": False}}) == 1
    assert "layer metal5 is missing" in capsys.readouterr().out


def test_gap_in_a_wire_fails(tmp_path, capsys):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 4.0, 1.0), ("metal3", 6.0, 0.0, 10.0, 1.0)])
    notes = write_notes(tmp_path, {"wire": [{"layer": "metal3", "net": "p", "at": [0, 0.5, 10, 0.5], "ma": 1.0}]})
    assert paths.check(gds, notes, limits={"wire": {"ohm": 1.0, "dc": False}}) == 1
    assert "metal3 is missing at" in capsys.readouterr().out


def test_net_split_in_two_fails(tmp_path, capsys):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 4.0, 1.0), ("metal3", 6.0, 0.0, 10.0, 1.0)])
    steps = [{"layer": "metal3", "net": "tail", "at": [0, 0.5, 4, 0.5], "ma": 1.0},
             {"layer": "metal3", "net": "tail", "at": [6, 0.5, 10, 0.5], "ma": 1.0}]
    notes = write_notes(tmp_path, {"wire": steps})
    assert paths.check(gds, notes, limits={"wire": {"ohm": 1.0, "dc": False}}) == 1
    assert "the tail steps lie on separate nets" in capsys.readouterr().out


def test_two_nets_shorted_fail(tmp_path, capsys):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 1.0)])
    steps = [{"layer": "metal3", "net": "plate_p0", "at": [0, 0.5, 4, 0.5], "ma": 1.0},
             {"layer": "metal3", "net": "plate_n0", "at": [6, 0.5, 10, 0.5], "ma": 1.0}]
    notes = write_notes(tmp_path, {"loop": steps})
    assert paths.check(gds, notes, limits={"loop": {"ohm": 1.0, "dc": False}}) == 1
    assert "plate_p0 and plate_n0 are one drawn net" in capsys.readouterr().out


def test_step_on_another_labelled_net_fails(tmp_path, capsys):
    gds = write_cell(tmp_path, [("metal4", 0.0, 0.0, 10.0, 1.0)], [("metal4", "p", 5.0, 0.5)])
    notes = write_notes(tmp_path, {"wire": [{"layer": "metal4", "net": "vss", "at": [0, 0.5, 10, 0.5], "ma": 1.0}]})
    assert paths.check(gds, notes, limits={"wire": {"mv": 10.0, "dc": True}}) == 1
    assert "lies on p" in capsys.readouterr().out


def test_path_left_out_of_the_notes_fails(tmp_path):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 1.0)])
    notes = write_notes(tmp_path, {"wire": [{"layer": "metal3", "net": "p", "at": [0, 0.5, 10, 0.5], "ma": 1.0}]})
    with pytest.raises(paths.PathError, match="tail to vss is not noted"):
        paths.check(gds, notes)


def test_garbled_or_missing_inputs_fail(tmp_path):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 1.0)])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "probe", "paths": {"wire": [{"layer": "metal3", "at": [0, 0.5')
    short = write_notes(tmp_path, {"wire": [{"layer": "metal3", "net": "p", "at": [0, 0.5, 10], "ma": 1.0}]})
    for notes in (garbled, short, tmp_path / "absent.json"):
        assert paths.main(["--gds", str(gds), "--notes", str(notes)]) == 1
    assert paths.main(["--gds", str(tmp_path / "absent.gds"), "--notes", str(short)]) == 1


def test_slanted_run_fails(tmp_path):
    gds = write_cell(tmp_path, [("metal3", 0.0, 0.0, 10.0, 10.0)])
    drawing = paths.Drawing(gds, "probe")
    with pytest.raises(paths.PathError, match="not straight"):
        drawing.wire("metal3", 0, 0, 10, 10)
