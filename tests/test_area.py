"""Block area tests"""

from pathlib import Path

import pytest

from shalor import area

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cells():
    return area.read_cells(CASES / "area_cells.lef")


def test_cells_come_from_macro_sizes_only(cells):
    print("reading two macros and a site from a LEF snippet")
    assert cells == {"sg13g2_inv_1": (1.44, 3.78), "sg13g2_nand2_1": (1.92, 3.78)}


def test_known_block_sums_every_kind_of_device(cells):
    print("summing transistors, a capacitor, a folded resistor and two kit cells")
    transistors = 3 * (4 * 0.5 + 1 + 2) + (2 * 1 + 2 * 0.68)
    capacitor = 10 * 5
    resistor = 0.5 * (2 * 20 + 2 * 0.61)
    kit_cells = 1.44 * 3.78 + 1.92 * 3.78
    expected = transistors + capacitor + resistor + kit_cells
    assert area.device_area(CASES / "area_known.sp", "known", cells) == pytest.approx(expected, rel=1e-9)


def test_nested_subcircuits_count_once_for_each_placement(cells):
    print("counting a unit placed twice in each of two pairs and once on its own")
    path = CASES / "area_nested.sp"
    assert area.device_area(path, "unit", cells) == pytest.approx(1.5, rel=1e-9)
    assert area.device_area(path, "pair", cells) == pytest.approx(4.5, rel=1e-9)
    assert area.device_area(path, "nested", cells) == pytest.approx(15.0, rel=1e-9)


def test_expressions_read_like_the_post_divider():
    scope = {"wn": 8e-6, "ng": 4.0}
    value = area.evaluate("{wn/ng*0.34e-6*(floor(ng/2)+1)}", scope, "test")
    assert value == pytest.approx(2.04e-12, rel=1e-12)
    assert area.evaluate("1.5meg", {}, "test") == pytest.approx(1.5e6)


def test_missing_or_garbled_inputs_fail(cells, tmp_path, monkeypatch):
    print("checking that each bad input raises instead of giving zero")
    with pytest.raises(area.AreaError, match="cannot read"):
        area.device_area(CASES / "area_missing.sp", "missing", cells)
    with pytest.raises(area.AreaError, match="unknown cell no_such_cell"):
        area.device_area(CASES / "area_unknown_cell.sp", "unknown", cells)
    with pytest.raises(area.AreaError, match="cannot read '2..5u'"):
        area.device_area(CASES / "area_garbled.sp", "garbled", cells)
    with pytest.raises(area.AreaError, match="sg13g2_nand2_1 is not in the LEF"):
        area.device_area(CASES / "area_known.sp", "known", {"sg13g2_inv_1": (1.44, 3.78)})
    with pytest.raises(area.AreaError, match="defines no subcircuit"):
        area.device_area(CASES / "area_known.sp", "absent", cells)
    with pytest.raises(area.AreaError, match="3,78"):
        area.read_cells(CASES / "area_cells_garbled.lef")
    with pytest.raises(area.AreaError, match="unknown parameter"):
        area.evaluate("{wp*2}", {"wn": 1e-6}, "test")

    # Point the kit at a folder that does not exist
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(area.AreaError, match="nokit"):
        area.block_areas()


def test_every_block_of_the_ip_gives_an_estimate():
    print("estimating every block in spice/ with the kit's LEF")
    devices = area.device_areas()
    estimates = area.block_areas()
    assert set(estimates) == set(area.BLOCKS)
    for block, estimate in estimates.items():
        assert estimate == pytest.approx(devices[block] / area.UTILISATION)
        assert estimate > 0
    counts = area.instance_counts()
    assert counts["cml2cmos"] == 2 and counts["tspc_div2"] == 4
