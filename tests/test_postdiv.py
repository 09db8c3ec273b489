"""Post-divider figures on synthetic waveforms"""

import numpy as np
import pytest

from shalor import postdiv
from shalor.measure import MeasurementError

from logic_waves import logic_wave

VDD = 1.2
STEP = 1e-12
STOP = 40e-9
PERIODS = {"v(c4)": 250e-12, "v(c2)": 500e-12, "v(c1)": 1e-9}


def square(time, period, start=0.0, stop=None):
    """Edges of a clock that rises at start and runs until stop."""
    stop = time[-1] if stop is None else stop
    rises = np.arange(start, stop, period)
    return sorted([(rise, 1) for rise in rises] + [(rise + period / 2, 0) for rise in rises])


def wave(time, edges, initial=0):
    """Sample a logic signal at this file's supply."""
    return logic_wave(time, edges, VDD, initial)


def record(output_edges, sel_edges=(), enable_edges=(), request_edges=(), gate_edges=None):
    """A bench record with the given output and control edges."""
    time = np.arange(0.0, STOP, STEP)
    data = {"time": time}
    data["v(clk_out)"] = wave(time, output_edges)
    data["v(sel0)"] = wave(time, [(at, value) for at, bit, value in sel_edges if bit == 0])
    data["v(sel1)"] = wave(time, [(at, value) for at, bit, value in sel_edges if bit == 1])
    data["v(sel_req)"] = wave(time, request_edges)
    data["v(out_en)"] = wave(time, enable_edges, initial=1)
    data["v(vdd)"] = np.full_like(time, VDD)
    data["i(vdd)"] = np.full_like(time, -1e-3)
    for name, period in PERIODS.items():
        data[name] = wave(time, square(time, period))
    # Drive the output stage's 4.0 GHz clock in antiphase to c4
    data["v(xdut.c4_drive)"] = VDD - data["v(c4)"]

    # Open every gate once in 4 ns unless told otherwise, the 4.0 GHz one active low
    gate_edges = gate_edges or {}
    for code, name in postdiv.GATES.items():
        enable = wave(time, gate_edges.get(name, square(time, 4e-9, 1e-9)))
        data[name] = VDD - enable if code in postdiv.INVERTED_GATES else enable
    return data


def four_to_two(runt_begin=None, runt_width=None, runt_state="high"):
    """Output at 4.0 GHz, then 2.0 GHz from 16 ns, optionally with one runt."""
    time = np.arange(0.0, STOP, STEP)
    edges = square(time, 250e-12, 0.0, 12e-9) + square(time, 500e-12, 16e-9)
    if runt_begin is not None:
        edges += [(runt_begin, 1 if runt_state == "high" else 0), (runt_begin + runt_width, 0 if runt_state == "high" else 1)]
    return record(
        edges,
        sel_edges=[(10e-9, 0, 1)],
        request_edges=[(10e-9, 1)],
        gate_edges={postdiv.GATES[0]: [(1e-9, 1), (11.5e-9, 0)], postdiv.GATES[1]: [(15.6e-9, 1)]},
    )


def write(data, path):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_clean_change_gives_half_period():
    print("checking a clean change from 4.0 to 2.0 GHz")
    data = four_to_two()
    result = dict(postdiv.figures(data))
    assert result["min_pulse_ratio"] == pytest.approx(0.5, abs=0.01)


def test_high_runt_is_found():
    print("checking a 60 ps high runt against the 250 ps clock")
    data = four_to_two(13e-9, 60e-12, "high")
    assert dict(postdiv.figures(data))["min_pulse_ratio"] == pytest.approx(0.24, abs=0.01)


def test_low_runt_is_found():
    print("checking a 40 ps low notch inside a 2.0 GHz high pulse")
    data = four_to_two(20.1e-9, 40e-12, "low")
    assert dict(postdiv.figures(data))["min_pulse_ratio"] == pytest.approx(0.16, abs=0.01)


def test_worst_of_two_changes_in_either_order():
    print("checking that the shorter of two runts wins in either order")
    for first, second in ((70e-12, 90e-12), (90e-12, 70e-12)):
        time = np.arange(0.0, STOP, STEP)
        edges = square(time, 250e-12, 0.0, 12e-9) + square(time, 500e-12, 16e-9, 26e-9)
        edges += square(time, 250e-12, 30e-9)
        edges += [(13e-9, 1), (13e-9 + first, 0), (27e-9, 1), (27e-9 + second, 0)]
        data = record(
            edges,
            sel_edges=[(10e-9, 0, 1), (24e-9, 0, 0)],
            request_edges=[(10e-9, 1), (24e-9, 0)],
        )
        ratio = dict(postdiv.figures(data))["min_pulse_ratio"]
        assert ratio == pytest.approx(70e-12 / 250e-12, abs=0.01)


def test_faster_clock_of_a_slow_change():
    print("checking that a 2.0 to 1.0 GHz change is judged on 500 ps")
    time = np.arange(0.0, STOP, STEP)
    edges = square(time, 250e-12, 0.0, 8e-9) + square(time, 500e-12, 12e-9, 22e-9)
    edges += [(23e-9, 1), (23e-9 + 150e-12, 0)] + square(time, 1e-9, 26e-9)
    data = record(
        edges,
        sel_edges=[(6e-9, 0, 1), (20e-9, 0, 0), (20.03e-9, 1, 1)],
        request_edges=[(6e-9, 1), (20e-9, 0)],
    )
    assert dict(postdiv.figures(data))["min_pulse_ratio"] == pytest.approx(0.3, abs=0.01)


def test_output_enable_change_uses_selected_clock():
    print("checking out_en off and on with 4.0 GHz selected")
    time = np.arange(0.0, STOP, STEP)
    edges = square(time, 250e-12, 0.0, 12e-9) + [(14e-9, 1), (14e-9 + 100e-12, 0)]
    edges += square(time, 250e-12, 24e-9)
    data = record(edges, enable_edges=[(10e-9, 0), (20e-9, 1)])
    assert dict(postdiv.figures(data))["min_pulse_ratio"] == pytest.approx(0.4, abs=0.01)


def test_output_left_on_old_clock_fails():
    print("checking that a change the output never follows raises")
    time = np.arange(0.0, STOP, STEP)
    data = record(square(time, 250e-12), sel_edges=[(10e-9, 1, 1)], request_edges=[(10e-9, 1)])
    with pytest.raises(MeasurementError, match="output period"):
        postdiv.figures(data)


def test_setup_margin_known():
    print("checking the gate setup margin on a known edge")
    time = np.arange(0.0, 4e-9, STEP)
    clock = wave(time, square(time, 250e-12, 100e-12))
    gate = wave(time, [(1.28e-9, 1), (2.5e-9, 0)])
    margin = postdiv.setup_margin(time, gate, clock, VDD / 2)
    assert margin == pytest.approx(70e-12, abs=2e-12)


def test_hold_margin_known():
    print("checking the gate hold margin on a known edge")
    time = np.arange(0.0, 4e-9, STEP)
    clock = wave(time, square(time, 250e-12, 100e-12))
    gate = wave(time, [(1.28e-9, 1), (2.5e-9, 0)])
    margin = postdiv.hold_margin(time, gate, clock, VDD / 2)
    assert margin == pytest.approx(25e-12, abs=2e-12)


def test_edge_in_high_phase_is_negative():
    print("checking that an enable edge while the clock is high gives negative margins")
    time = np.arange(0.0, 4e-9, STEP)
    clock = wave(time, square(time, 250e-12, 100e-12))
    gate = wave(time, [(1.28e-9, 1), (2.41e-9, 0)])
    assert postdiv.setup_margin(time, gate, clock, VDD / 2) == pytest.approx(-60e-12, abs=2e-12)
    assert postdiv.hold_margin(time, gate, clock, VDD / 2) == pytest.approx(-60e-12, abs=2e-12)


def test_margins_skip_edges_before_start():
    print("checking that enable edges before the first change are left out")
    time = np.arange(0.0, 4e-9, STEP)
    clock = wave(time, square(time, 250e-12, 100e-12))
    gate = wave(time, [(1.33e-9, 1), (2.5e-9, 0)])
    assert postdiv.setup_margin(time, gate, clock, VDD / 2, 2e-9) == pytest.approx(100e-12, abs=2e-12)


def test_power_and_latency():
    print("checking the power and the change latency")
    result = dict(postdiv.figures(four_to_two()))
    assert result["power_mw"] == pytest.approx(1.2, rel=0.01)
    assert result["latency_cycles"] == pytest.approx(6.0, abs=0.01)


def test_main_reads_file(tmp_path, capsys):
    print("checking the script end to end")
    path = write(four_to_two(13e-9, 60e-12), tmp_path / "postdiv.dat")
    assert postdiv.main([str(path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert float(dict(lines)["min_pulse_ratio"]) == pytest.approx(0.24, abs=0.01)


def test_missing_file_fails(tmp_path):
    print("checking a missing record")
    assert postdiv.main([str(tmp_path / "postdiv.dat")]) != 0


def test_garbled_file_fails(tmp_path):
    print("checking a garbled record")
    path = tmp_path / "postdiv.dat"
    path.write_text("time v(clk_out)\n0 0.1\n1e-12 nonsense\n")
    assert postdiv.main([str(path)]) != 0


def test_missing_column_fails(tmp_path):
    print("checking a record without the gate probes")
    data = four_to_two()
    del data["v(xdut.gate2)"]
    path = write(data, tmp_path / "postdiv.dat")
    assert postdiv.main([str(path)]) != 0


def test_missing_output_stage_clock_fails(tmp_path):
    print("checking a record without the output stage's clock")
    data = four_to_two()
    del data[postdiv.GATE_CLOCKS[0]]
    path = write(data, tmp_path / "postdiv.dat")
    assert postdiv.main([str(path)]) != 0


def inverted_gate_record(fall):
    """A record whose active-low 4.0 GHz enable falls once, at the given time."""
    data = record(square(np.arange(0.0, STOP, STEP), 250e-12))
    time = data["time"]
    data[postdiv.GATES[0]] = VDD - wave(time, [(fall, 1)])
    return data


def test_inverted_gate_is_timed_on_the_high_phase():
    print("checking an active-low enable that falls 40 ps into a high phase of c4_drive")
    data = inverted_gate_record(1.165e-9)
    gate, clock = postdiv.gate_waves(data, 0, VDD / 2)
    margin = postdiv.setup_margin(data["time"], gate, clock, VDD / 2)
    assert margin == pytest.approx(85e-12, abs=2e-12)


def test_inverted_gate_edge_in_the_low_phase_is_negative():
    print("checking an active-low enable that falls 35 ps into a low phase of c4_drive")
    data = inverted_gate_record(1.035e-9)
    gate, clock = postdiv.gate_waves(data, 0, VDD / 2)
    margin = postdiv.setup_margin(data["time"], gate, clock, VDD / 2)
    assert margin == pytest.approx(-35e-12, abs=2e-12)
