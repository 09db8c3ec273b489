"""Post-divider start-up figures on synthetic waveforms"""

import numpy as np
import pytest

from shalor import postdiv_start
from shalor.measure import MeasurementError

VDD = 1.2
STEP = 1e-12
ENABLE = 20e-9
STOP = 30e-9


def bump(time, at, height, width=100e-12):
    """A triangle of the given height centred on at."""
    return height * np.clip(1.0 - np.abs(time - at) / (width / 2), 0.0, None)


def pulse(time, start, width, height=VDD, edge=10e-12):
    """A trapezoid pulse that rises at start and falls width later."""
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((start + width + edge - time) / edge, 0.0, 1.0)
    return height * np.minimum(rise, fall)


def record(clk_out, enable=ENABLE, ramp=2e-9):
    """A bench record with the supply ramped up from zero and one rise of out_en."""
    time = np.arange(0.0, STOP, STEP)
    out_en = VDD * np.clip((time - enable) / 40e-12 + 0.5, 0.0, 1.0)
    return {
        "time": time,
        "v(clk_out)": clk_out(time),
        "v(out_en)": out_en,
        "v(vdd)": VDD * np.clip(time / ramp, 0.0, 1.0),
    }


def enabled_clock(time, count=5, height=VDD):
    """count full 250 ps pulses from 2 ns after out_en."""
    return sum(pulse(time, ENABLE + 2e-9 + k * 500e-12, 250e-12, height) for k in range(count))


def write(path, data):
    """Write a record as ngspice wrdata does."""
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_quiet_start_gives_known_figures():
    data = record(lambda t: bump(t, 5e-9, 0.05) + enabled_clock(t))
    result = dict(postdiv_start.figures(data))
    assert result["quiet_ratio"] == pytest.approx(0.05 / VDD, abs=2e-4)
    assert result["enabled_pulses"] == 5


def test_pin_is_judged_from_supply_up():
    # Ramp the supply to 0.95 of its value at 1.9 ns
    data = record(lambda t: bump(t, 1.5e-9, 0.5) + bump(t, 1.95e-9, 0.06, 50e-12) + enabled_clock(t))
    result = dict(postdiv_start.figures(data))
    assert result["quiet_ratio"] == pytest.approx(0.06 / VDD, abs=2e-3)


def test_dead_supply_raises():
    data = record(lambda t: np.zeros_like(t))
    data["v(vdd)"][:] = 0.0
    with pytest.raises(MeasurementError):
        postdiv_start.figures(data)


def test_leaked_pulse_fails_the_row():
    data = record(lambda t: pulse(t, 8e-9, 250e-12) + enabled_clock(t))
    ratio = dict(postdiv_start.figures(data))["quiet_ratio"]
    assert ratio > 0.1
    assert ratio == pytest.approx(1.0, abs=1e-3)


def test_leak_after_enable_is_not_counted_before():
    data = record(lambda t: bump(t, 5e-9, 0.03) + pulse(t, 25e-9, 250e-12))
    result = dict(postdiv_start.figures(data))
    assert result["quiet_ratio"] == pytest.approx(0.03 / VDD, abs=2e-4)
    assert result["enabled_pulses"] == 1


@pytest.mark.parametrize("first, second", [(0.04, 0.09), (0.09, 0.04)])
def test_highest_bump_is_taken_in_either_order(first, second):
    data = record(lambda t: bump(t, 5e-9, first) + bump(t, 12e-9, second) + enabled_clock(t))
    assert dict(postdiv_start.figures(data))["quiet_ratio"] == pytest.approx(0.09 / VDD, abs=2e-4)


def test_half_swung_pulses_are_not_full():
    data = record(lambda t: enabled_clock(t, count=3) + pulse(t, ENABLE + 6e-9, 250e-12, 0.8))
    assert dict(postdiv_start.figures(data))["enabled_pulses"] == 3


def test_dead_output_counts_zero():
    data = record(lambda t: np.zeros_like(t))
    result = dict(postdiv_start.figures(data))
    assert result["enabled_pulses"] == 0
    assert result["quiet_ratio"] == 0.0


def test_out_en_that_never_rises_raises():
    data = record(lambda t: np.zeros_like(t), enable=2 * STOP)
    with pytest.raises(MeasurementError):
        postdiv_start.figures(data)


def test_file_round_trip(tmp_path):
    path = tmp_path / "postdiv_start.dat"
    write(path, record(lambda t: bump(t, 5e-9, 0.05) + enabled_clock(t)))
    assert postdiv_start.main(["postdiv_start", str(path)]) == 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        postdiv_start.load(tmp_path / "absent.dat")
    assert postdiv_start.main(["postdiv_start", str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "postdiv_start.dat"
    path.write_text("time v(clk_out) v(out_en) v(vdd)\n0 0 0 1.2\n1e-12 0 zero 1.2\n2e-12 0 0\n")
    with pytest.raises(MeasurementError):
        postdiv_start.load(path)


def test_missing_column_raises(tmp_path):
    path = tmp_path / "postdiv_start.dat"
    data = record(lambda t: np.zeros_like(t))
    del data["v(out_en)"]
    write(path, data)
    with pytest.raises(MeasurementError):
        postdiv_start.load(path)
