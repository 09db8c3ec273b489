"""Loop bench measurement tests"""

import numpy as np
import pytest

from shalor import loop

STEP = 5e-12


def clock(time, edges, high=4e-9):
    # Square wave rising at each edge with 20 ps ramps
    level = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / 20e-12 + 0.5, 0, 1)
        level = np.maximum(level, 1.2 * (rise - fall))
    return level


def loop_record(errors, first=2e-9):
    # Reference on an 8 ns grid, divider late by each known error
    reference = first + np.arange(len(errors)) * loop.REFERENCE_PERIOD
    divider = reference + np.asarray(errors)
    time = np.arange(0.0, reference[-1] + 6e-9, STEP)
    return {"time": time, "v(ref_clk)": clock(time, reference), "v(div_clk)": clock(time, divider)}


def test_phase_errors_follow_a_known_decay():
    print("measuring a 100 ps step that decays to -15 ps")
    known = 100e-12 * np.exp(-np.arange(12) / 3.0) - 15e-12
    reference, errors = loop.phase_error_trace(loop_record(known), 2e-9, 11)
    assert reference[0] == pytest.approx(2e-9, abs=1e-12)
    assert errors == pytest.approx(known, abs=0.5e-12)


def test_divider_ahead_gives_a_negative_error():
    print("checking the sign when the divider leads")
    _, errors = loop.phase_error_trace(loop_record([-40e-12] * 4), 2e-9, 3)
    assert np.all(errors < -39e-12)


def test_too_few_edges_fail():
    with pytest.raises(loop.LoopError):
        loop.phase_error_trace(loop_record([0.0] * 4), 2e-9, 10)


def test_missing_column_fails():
    data = loop_record([0.0] * 4)
    del data["v(div_clk)"]
    with pytest.raises(loop.LoopError):
        loop.phase_error_trace(data, 2e-9, 3)


def test_settled_errors_take_the_largest_magnitude_in_either_order():
    print("picking the worst of the last 8 cycles")
    early = [100e-12, 80e-12]
    last = [20e-12, -30e-12, 5e-12, 0.0, -10e-12, 10e-12, 2e-12, 1e-12]
    for order in (last, last[::-1]):
        worst, mean = loop.settled_errors(early + order)
        assert worst == pytest.approx(30e-12)
        assert mean == pytest.approx(np.mean(last))


def test_settled_errors_ignore_the_early_cycles():
    worst, mean = loop.settled_errors([500e-12] + [-12e-12] * 8)
    assert worst == pytest.approx(12e-12)
    assert mean == pytest.approx(-12e-12)


def test_settled_errors_fail_on_short_or_nan_input():
    with pytest.raises(loop.LoopError):
        loop.settled_errors([1e-12] * 7)
    with pytest.raises(loop.LoopError):
        loop.settled_errors([1e-12] * 7 + [float("nan")])


def test_a_divider_at_twice_the_rate_fails():
    print("checking that a divide-by-16 output is refused")
    data = loop_record([0.0] * 6)
    fast = 2e-9 + np.arange(12) * loop.REFERENCE_PERIOD / 2
    data["v(div_clk)"] = clock(data["time"], fast, high=2e-9)
    with pytest.raises(loop.LoopError):
        loop.phase_error_trace(data, 2e-9, 5)


def test_agreement_is_the_largest_difference_in_percent_of_the_step():
    print("comparing two traces that differ most by 12 ps in the third cycle")
    modelled = 100e-12 * np.exp(-np.arange(10) / 3.0)
    transistor = modelled.copy()
    transistor[2] += 12e-12
    transistor[6] -= 5e-12
    assert loop.agreement_pct(transistor, modelled) == pytest.approx(12.0)
    assert loop.agreement_pct(modelled, transistor) == pytest.approx(12.0)


def test_agreement_fails_on_unequal_or_nan_traces():
    with pytest.raises(loop.LoopError):
        loop.agreement_pct(np.zeros(41), np.zeros(40))
    with pytest.raises(loop.LoopError):
        loop.agreement_pct([0.0, float("nan")], [0.0, 0.0])


def test_static_error_removes_the_offset_free_response():
    print("subtracting a model trace that settles to -6 ps from one at -20 ps")
    transistor = np.concatenate([[100e-12, 40e-12], np.full(8, -20e-12)])
    ideal = np.concatenate([[100e-12, 45e-12], np.full(8, -6e-12)])
    assert loop.static_error(transistor, ideal) == pytest.approx(-14e-12)
    assert loop.static_error(ideal, transistor) == pytest.approx(14e-12)


def test_background_returns_its_value_or_raises_its_error():
    assert loop.Background(lambda value: value * 2, 21).value() == 42
    with pytest.raises(ZeroDivisionError):
        loop.Background(lambda: 1 / 0).value()


def test_preset_secant_meets_a_bent_tuning_curve(monkeypatch):
    print("finding the preset on a tank that bends by 20 MHz/V^2")
    runs = []

    def tank(header, netlist, folder, code, voltage, index):
        runs.append(voltage)
        offset = voltage - 0.5823
        return 4.0e9 + 480e6 * offset + 20e6 * offset ** 2, {"index": index}

    monkeypatch.setattr(loop, "open_loop", tank)
    voltage, frequency, _ = loop.find_preset(None, None, None, 25, 0.5943, 480e6)
    assert abs(frequency - 4.0e9) <= loop.PRESET_TOLERANCE_HZ
    assert voltage == pytest.approx(0.5823, abs=1e-3)
    assert len(runs) == 3


def test_preset_secant_fails_on_a_flat_tank(monkeypatch):
    monkeypatch.setattr(loop, "open_loop", lambda *arguments: (4.01e9, {}))
    with pytest.raises(loop.LoopError):
        loop.find_preset(None, None, None, 25, 0.6, 480e6)


SEQUENCER_CELLS = """.subckt postdiv_flop d q clk vdd vss
Xinner q d vdd vss postdiv_inv
.ends postdiv_flop

.subckt postdiv_sequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en rst_n on4 on2 on1 vdd vss
Xon4 next4 on4 on4_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear
Xon1 next1 on1 on1_n c1_logic c1_logic_b rst_n vdd vss postdiv_flop_clear
.ends postdiv_sequencer

.subckt postdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss
Xsequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en rst_n on4 on2 on1 vdd vss postdiv_sequencer
.ends postdiv
"""


def test_held_sequencer_keeps_its_ports_and_holds_its_outputs_low():
    print("holding the sequencer: three outputs low through 1k, every other cell untouched")
    held = loop.hold_sequencer(SEQUENCER_CELLS).splitlines()
    start = held.index(".subckt postdiv_sequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en "
                       "rst_n on4 on2 on1 vdd vss")
    assert held[start + 1:start + 5] == ["Ron4 on4 vss 1k", "Ron2 on2 vss 1k", "Ron1 on1 vss 1k",
                                         ".ends postdiv_sequencer"]
    assert "Xinner q d vdd vss postdiv_inv" in held
    assert any(line.startswith("Xsequencer ") for line in held)
    assert not any(line.startswith("Xon4 ") for line in held)


def test_held_sequencer_holds_the_named_outputs_high():
    print("holding the sequencer as in lock at 4.0 GHz: on4 high, on2 and on1 low")
    held = loop.hold_sequencer(SEQUENCER_CELLS, high=("on4",)).splitlines()
    start = held.index(".subckt postdiv_sequencer c1_logic c1_logic_b sel0 sel1 sel_req out_en "
                       "rst_n on4 on2 on1 vdd vss")
    assert held[start + 1:start + 4] == ["Ron4 on4 vdd 1k", "Ron2 on2 vss 1k", "Ron1 on1 vss 1k"]
    held = loop.hold_sequencer(SEQUENCER_CELLS, high=("on1",)).splitlines()
    assert held[start + 1:start + 4] == ["Ron4 on4 vss 1k", "Ron2 on2 vss 1k", "Ron1 on1 vdd 1k"]
    with pytest.raises(loop.LoopError):
        loop.hold_sequencer(SEQUENCER_CELLS, high=("on8",))


def test_held_sequencer_of_the_real_post_divider():
    print("holding the sequencer of spice/postdiv.sp leaves no flip-flop in it")
    text = (loop.ROOT / "spice/postdiv.sp").read_text()
    held = loop.hold_sequencer(text).splitlines()
    start = next(index for index, line in enumerate(held) if line.startswith(".subckt postdiv_sequencer"))
    assert held[start + 4].startswith(".ends")
    assert sum(line.startswith("X") for line in held) < sum(line.startswith("X") for line in text.splitlines())


@pytest.mark.parametrize("broken", ["missing", "twice", "ports", "unended"])
def test_held_sequencer_fails_on_a_netlist_it_cannot_hold(broken):
    print(f"holding the sequencer of a netlist with the sequencer {broken} fails")
    text = SEQUENCER_CELLS
    if broken == "missing":
        text = text.replace("postdiv_sequencer", "postdiv_control")
    elif broken == "twice":
        text = text + text
    elif broken == "ports":
        text = text.replace("on4 on2 on1 vdd vss\nXon4", "on2 on4 on1 vdd vss\nXon4")
    else:
        text = text.replace(".ends postdiv_sequencer\n", "").replace(".ends postdiv_flop\n", "")
        text = text.replace(".ends postdiv\n", "")
    with pytest.raises(loop.LoopError):
        loop.hold_sequencer(text)


def open_record(divider_first, buffer_delay=67.5e-12, stop=30e-9):
    # Open-loop record: reference on the nominal grid late by the buffer, divider every 8 ns
    time = np.arange(0.0, stop, STEP)
    reference = np.arange(1, 4) * loop.REFERENCE_PERIOD + buffer_delay
    divider = divider_first + np.arange(0, 4) * loop.REFERENCE_PERIOD
    divider = divider[divider + 4.2e-9 < stop]
    return {"time": time, "v(ref_clk)": clock(time, reference), "v(div_clk)": clock(time, divider)}


def test_anchor_is_the_first_divider_edge_after_21_ns():
    print("anchoring on divider edges at 1.5, 9.5, 17.5 and 25.5 ns: edge 3 at 25.5 ns, buffer 67.5 ps")
    number, edge, delay = loop.anchor_edge(open_record(1.5e-9))
    assert number == 3
    assert edge == pytest.approx(25.5e-9, abs=0.5e-12)
    assert delay == pytest.approx(67.5e-12, abs=0.5e-12)


def test_anchor_fails_without_a_late_edge_or_a_column():
    print("anchoring fails on a record that stops before 21 ns or lacks the divider")
    with pytest.raises(loop.LoopError):
        loop.anchor_edge(open_record(1.5e-9, stop=20e-9))
    record = open_record(1.5e-9)
    del record["v(div_clk)"]
    with pytest.raises(loop.LoopError):
        loop.anchor_edge(record)


def test_predicted_anchor_lies_on_the_line_through_two_runs():
    print("predicting the anchor halfway between runs with edges at 25.40 and 25.46 ns")
    points = [(0.57, 3.9995e9, open_record(1.40e-9)), (0.56, 3.9945e9, open_record(1.46e-9))]
    number, edge, delay = loop.predicted_anchor(points, 0.565)
    assert number == 3
    assert edge == pytest.approx(25.43e-9, abs=0.5e-12)
    assert delay == pytest.approx(67.5e-12, abs=0.5e-12)
    assert loop.predicted_anchor(points[::-1], 0.565)[1] == pytest.approx(edge, abs=0.1e-12)


def test_no_prediction_when_the_runs_anchor_on_different_edges():
    print("no prediction when one run's anchor is edge 3 and the other's edge 2")
    points = [(0.57, 3.9995e9, open_record(1.40e-9)), (0.56, 3.9945e9, open_record(5.6e-9))]
    assert loop.predicted_anchor(points, 0.565) is None


def test_anchor_holds_within_a_picosecond_either_side():
    print("an early run placed 0.4 ps off holds, 3 ps off either way or one edge off does not")
    record = open_record(1.5e-9)
    assert loop.anchor_holds((3, 25.5e-9 + 0.4e-12, 67.5e-12), record)
    assert not loop.anchor_holds((3, 25.5e-9 + 3e-12, 67.5e-12), record)
    assert not loop.anchor_holds((3, 25.5e-9 - 3e-12, 67.5e-12), record)
    assert not loop.anchor_holds((2, 25.5e-9, 67.5e-12), record)


@pytest.mark.parametrize("argv", [[], ["--cycles", "40"], ["--workers", "0"], ["--workers", "2x"]])
def test_bench_fails_without_a_good_worker_count(argv, monkeypatch):
    print(f"starting the loop bench with {argv}")
    monkeypatch.setattr(loop.spice, "_workers", None)
    with pytest.raises(SystemExit):
        loop.main(argv)


def test_background_marks_its_decks_foremost_only_when_asked():
    print("reading the foremost mark inside a plain and a foremost background thread")
    read = lambda: getattr(loop.spice._foremost, "value", False)
    assert loop.Background(read).value() is False
    assert loop.Background(read, foremost=True).value() is True
