"""Mid-rail switch tests"""

import numpy as np
import pytest

from shalor import measure, switches

PASSED = np.round(np.arange(0.30, 0.905, 0.01), 3)
BESIDE_OHM = {"precharge": 1e12, "bypass": 9.4e3, "tail": 1.75e6}


def runs(resistance):
    # Closed and open runs of switches of the given resistances, each beside its resistor
    closed, opened = {"pass_v": PASSED.copy()}, {"pass_v": PASSED.copy()}
    for name in switches.SWITCHES:
        value = resistance[name] if callable(resistance[name]) else np.full(PASSED.size, resistance[name])
        beside = switches.STEP_V / BESIDE_OHM[name]
        closed[f"{name}_a"] = switches.STEP_V / value + beside
        opened[f"{name}_a"] = np.full(PASSED.size, beside)
    closed["open_a"] = opened["open_a"] = (PASSED - 0.6) * 1e-10
    return closed, opened


def write_run(path, data):
    # Write a run as ngspice's wrdata does
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# On-resistance


def test_known_resistances_come_back():
    print("switches test: 800, 450 and 620 ohm beside their resistors")
    closed, opened = runs({"precharge": 800.0, "bypass": 450.0, "tail": 620.0})
    for name, expected in (("precharge", 800.0), ("bypass", 450.0), ("tail", 620.0)):
        found, _ = switches.on_resistance(closed, opened, name)
        print(f"switches test: {name} {found:.1f} ohm")
        assert found == pytest.approx(expected, rel=1e-6)


def test_worst_is_the_largest_in_both_orders():
    print("switches test: resistance rising and falling over the span")
    rising = lambda: 500.0 + 4000.0 * (PASSED - 0.3)
    falling = lambda: 3000.0 - 4000.0 * (PASSED - 0.3)
    closed, opened = runs({"precharge": rising(), "bypass": falling(), "tail": 700.0})
    high, where_high = switches.on_resistance(closed, opened, "precharge")
    low, where_low = switches.on_resistance(closed, opened, "bypass")
    print(f"switches test: rising {high:.0f} ohm at {where_high} V, falling {low:.0f} ohm at {where_low} V")
    assert where_high == pytest.approx(0.62) and high == pytest.approx(500.0 + 4000.0 * 0.32)
    assert where_low == pytest.approx(0.55) and low == pytest.approx(3000.0 - 4000.0 * 0.25)


def test_values_outside_the_span_are_left_out():
    print("switches test: a high resistance below the span")
    tail = np.full(PASSED.size, 600.0)
    tail[PASSED < 0.5] = 50e3
    closed, opened = runs({"precharge": 800.0, "bypass": 450.0, "tail": tail})
    assert switches.on_resistance(closed, opened, "tail")[0] == pytest.approx(600.0)


def test_swapped_runs_fail():
    print("switches test: closed and open runs swapped")
    closed, opened = runs({"precharge": 800.0, "bypass": 450.0, "tail": 620.0})
    with pytest.raises(measure.MeasurementError):
        switches.on_resistance(opened, closed, "bypass")


def test_mismatched_or_short_runs_fail():
    print("switches test: runs of other voltages, a span outside the sweep, an unknown switch")
    closed, opened = runs({"precharge": 800.0, "bypass": 450.0, "tail": 620.0})
    shifted = dict(opened, pass_v=PASSED + 0.005)
    with pytest.raises(measure.MeasurementError):
        switches.on_resistance(closed, shifted, "tail")
    with pytest.raises(measure.MeasurementError):
        switches.on_resistance(closed, opened, "tail", span=(0.95, 1.0))
    with pytest.raises(measure.MeasurementError):
        switches.on_resistance(closed, opened, "clamp")
    broken = dict(closed, tail_a=closed["tail_a"][:-1])
    with pytest.raises(measure.MeasurementError):
        switches.on_resistance(broken, opened, "tail")


# Leakage and figures


def test_open_leakage_is_read_at_each_end():
    print("switches test: leakage at 0.35 and 0.85 V")
    closed, opened = runs({"precharge": 800.0, "bypass": 450.0, "tail": 620.0})
    values = switches.figures(closed, opened)
    assert values["open_leak_low_pa"] == pytest.approx(-25.0)
    assert values["open_leak_high_pa"] == pytest.approx(25.0)
    assert values["precharge_ohm"] == pytest.approx(800.0)
    with pytest.raises(measure.MeasurementError):
        switches.open_leakage(opened, 0.95)


# Files and decks


def test_runs_are_read_from_files(tmp_path):
    print("switches test: a written run, one without a column and one garbled")
    closed, _ = runs({"precharge": 800.0, "bypass": 450.0, "tail": 620.0})
    write_run(tmp_path / "on.dat", closed)
    read = switches.read_run(tmp_path / "on.dat")
    assert np.allclose(read["tail_a"], closed["tail_a"])
    write_run(tmp_path / "short.dat", {name: value for name, value in closed.items() if name != "bypass_a"})
    with pytest.raises(measure.MeasurementError):
        switches.read_run(tmp_path / "short.dat")
    text = (tmp_path / "on.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasurementError):
        switches.read_run(tmp_path / "garbled.dat")
    backwards = {name: value[::-1] for name, value in closed.items()}
    write_run(tmp_path / "backwards.dat", backwards)
    with pytest.raises(measure.MeasurementError):
        switches.read_run(tmp_path / "backwards.dat")


def test_header_of_the_cold_slow_crossing():
    print("switches test: models, temperature and supply at ss, -40 C and 1.14 V")
    lines = switches.header_lines("slow_cold", pdk_root="/kit")
    assert lines[0].endswith("cornerMOSlv.lib mos_ss")
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert ".temp -40" in lines and ".param vdd=1.14" in lines
    with pytest.raises(ValueError):
        switches.header_lines("cold")


def test_deck_holds_the_cells_and_the_body(tmp_path):
    print("switches test: the written deck")
    switches.write_deck(tmp_path / "deck.sp", "fast", pdk_root="/kit")
    text = (tmp_path / "deck.sp").read_text()
    assert "cornerMOSlv.lib mos_ff" in text and ".temp -40" in text
    assert "spice/vco_core.sp" in text and "spice/loop_filter.sp" in text
    assert "Vgate pass xcore.tail_gate 1m" in text
    assert text.count("wrdata") == 2
