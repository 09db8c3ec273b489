"""Core-driven post-divider figures on synthetic waveforms"""

import numpy as np
import pytest

from shalor import postdiv, postdiv_core
from shalor.measure import MeasurementError

from logic_waves import logic_wave

VDD = 1.14
STEP = 1e-12
STOP = 40e-9
FAST = 1 / 4.1e9


def wave(time, edges, initial=0):
    """Sample a logic signal at this file's supply."""
    return logic_wave(time, edges, VDD, initial)


def clock(period, start=0.0, stop=STOP, high=0.5):
    """Edges of a clock with the given high fraction that rises at start."""
    rises = np.arange(start, stop, period)
    return [(rise, 1) for rise in rises] + [(rise + high * period, 0) for rise in rises]


def record(output_edges, c4_high=0.5, startup_period=None, sel_edges=(), request_edges=()):
    """A bench record with out_en rising at 10 ns and the chain at 4.1 GHz."""
    time = np.arange(0.0, STOP, STEP)
    data = {"time": time, "v(vdd)": np.full_like(time, VDD)}

    # Run the chain, optionally at another period before out_en rises
    c4 = clock(FAST, 10e-9 - 4 * FAST, high=c4_high)
    if startup_period is not None:
        c4 = clock(startup_period, 0.0, 10e-9 - 5 * FAST) + c4
    data["v(c4)"] = wave(time, c4)
    data["v(c2)"] = wave(time, clock(2 * FAST))
    data["v(c1)"] = wave(time, clock(4 * FAST))

    # Swing the tank 0.8 V peak differential
    phase = 2 * np.pi * time / FAST
    data["v(p)"] = VDD + 0.4 * np.sin(phase)
    data["v(n)"] = VDD - 0.4 * np.sin(phase)

    # Drive the controls
    data["v(out_en)"] = wave(time, [(10e-9, 1)])
    data["v(sel0)"] = wave(time, [(at, value) for at, bit, value in sel_edges if bit == 0])
    data["v(sel1)"] = wave(time, [(at, value) for at, bit, value in sel_edges if bit == 1])
    data["v(sel_req)"] = wave(time, request_edges)
    data["v(clk_out)"] = wave(time, output_edges)
    return data


def four_then_two(**options):
    """Output enabled at 4.1 GHz, then changed to the 2.05 GHz clock at 20 ns, acting 3 ns later."""
    output = clock(FAST, 10e-9 + 4 * FAST, 23e-9) + clock(2 * FAST, 23e-9 + 2 * FAST)
    return record(output, sel_edges=[(20.01e-9, 0, 1)], request_edges=[(20e-9, 1)], **options)


def write(data, path):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_clean_enable_and_change():
    print("checking a clean enable and change on a 4.1 GHz chain")
    result = dict(postdiv_core.figures(four_then_two()))
    assert result["min_pulse_ratio"] == pytest.approx(0.5, abs=0.01)
    assert result["c4_duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert result["tank_swing_v"] == pytest.approx(0.8, abs=0.005)


def test_periods_start_at_the_enable():
    print("checking that the start-up clocks before out_en leave the periods alone")
    data = four_then_two(startup_period=2 * FAST)
    periods = postdiv.clock_periods(data, VDD / 2, 10e-9)
    assert periods[0] == pytest.approx(FAST, rel=0.002)
    assert postdiv.clock_periods(data, VDD / 2)[0] > 1.05 * FAST
    assert dict(postdiv_core.figures(data))["min_pulse_ratio"] == pytest.approx(0.5, abs=0.01)


def test_duty_known_and_swapped():
    print("checking the c4 duty at 30% and with its edges swapped")
    data = four_then_two(c4_high=0.3)
    assert dict(postdiv_core.figures(data))["c4_duty_pct"] == pytest.approx(30.0, abs=0.5)
    time = data["time"]
    swapped = postdiv_core.duty(time, VDD - data["v(c4)"], VDD / 2, 10e-9, time[-1])
    assert swapped == pytest.approx(0.7, abs=0.005)


def test_chain_at_half_the_frequency_fails():
    print("checking that a chain at 2.05 GHz, with every clock halved, raises")
    data = four_then_two()
    time = data["time"]
    for name, period in (("v(c4)", 2 * FAST), ("v(c2)", 4 * FAST), ("v(c1)", 8 * FAST)):
        data[name] = wave(time, clock(period))
    with pytest.raises(MeasurementError, match="c4 period"):
        postdiv_core.figures(data)


@pytest.mark.parametrize("name, period", [("v(c2)", 1.5 * FAST), ("v(c1)", 2 * FAST)])
def test_divider_that_does_not_halve_fails(name, period):
    print(f"checking that {name} at {period * 1e12:.0f} ps raises")
    data = four_then_two()
    data[name] = wave(data["time"], clock(period))
    with pytest.raises(MeasurementError, match="times c4"):
        postdiv_core.figures(data)


def test_checked_chain_accepts_the_target():
    print("checking that a 4.0 GHz chain divided by 2 and 4 passes the chain check")
    postdiv_core.check_chain({0: 250e-12, 1: 500e-12, 2: 1000e-12})
    postdiv_core.check_chain({0: 1 / 4.1e9, 1: 2 / 4.1e9, 2: 4 / 4.1e9})


def test_output_at_twice_the_period_fails():
    print("checking that an output on c2 with c4 selected raises")
    output = clock(2 * FAST, 10e-9 + 4 * FAST)
    data = record(output, sel_edges=[(20.01e-9, 0, 1)], request_edges=[(20e-9, 1)])
    with pytest.raises(MeasurementError, match="output period"):
        postdiv_core.figures(data)


def test_no_output_after_enable_fails():
    print("checking that an output left low after out_en raises")
    output = clock(2 * FAST, 23e-9)
    data = record(output, sel_edges=[(20.01e-9, 0, 1)], request_edges=[(20e-9, 1)])
    with pytest.raises(MeasurementError, match="fewer than two output edges"):
        postdiv_core.figures(data)


def test_worst_pulse_in_either_order():
    print("checking that the shorter of two runts wins in either order")
    for first, second in ((70e-12, 90e-12), (90e-12, 70e-12)):
        output = clock(FAST, 10e-9 + 4 * FAST, 23e-9) + clock(2 * FAST, 23e-9 + 2 * FAST, 33e-9)
        output += clock(FAST, 33e-9 + 2 * FAST)
        output += [(23.25e-9, 1), (23.25e-9 + first, 0), (33.3e-9, 1), (33.3e-9 + second, 0)]
        data = record(output, sel_edges=[(20.01e-9, 0, 1), (30.01e-9, 0, 0)],
                      request_edges=[(20e-9, 1), (30e-9, 0)])
        ratio = dict(postdiv_core.figures(data))["min_pulse_ratio"]
        assert ratio == pytest.approx(70e-12 / FAST, abs=0.01)


def test_main_reads_file(tmp_path, capsys):
    print("checking the script end to end")
    path = write(four_then_two(), tmp_path / "postdiv_core.dat")
    assert postdiv_core.main([str(path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert float(dict(lines)["min_pulse_ratio"]) == pytest.approx(0.5, abs=0.01)


def test_missing_file_fails(tmp_path):
    print("checking a missing record")
    assert postdiv_core.main([str(tmp_path / "absent.dat")]) == 1


def test_missing_column_fails(tmp_path):
    print("checking a record without the tank")
    data = four_then_two()
    del data["v(n)"]
    assert postdiv_core.main([str(write(data, tmp_path / "postdiv_core.dat"))]) == 1


def test_garbled_record_fails(tmp_path):
    print("checking a record with a garbled row")
    path = write(four_then_two(), tmp_path / "postdiv_core.dat")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert postdiv_core.main([str(path)]) == 1
