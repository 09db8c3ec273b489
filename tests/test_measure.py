"""Waveform measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from shalor.measure import (
    MeasurementError,
    amplitude,
    amplitude_spread_pct,
    average_power,
    band_overlap,
    band_reach,
    crossings,
    frequency,
    mean_step,
    phase_errors,
    post_script,
    pulse_widths,
    read_columns,
    read_wrdata,
)

CASES = Path(__file__).parent / "cases"

# rc_pulse.txt was written by running `PDK=ihp-sg13g2 ngspice -b rc_pulse.sp` in tests/cases with
# ngspice-45. The deck drives a 1.2 V, 4 ns pulse train with 2 ps edges into 1 kohm and 200 fF.
RC_FILE = CASES / "rc_pulse.txt"
RC_TAU = 1e3 * 200e-15
RC_PERIOD = 4e-9


@pytest.fixture(scope="module")
def rc():
    return read_wrdata(RC_FILE)


def sine(frequency_hz=4.0e9, peak=0.3, offset=0.6, cycles=40, steps=50):
    # Start a quarter step late so no sample lands on the mid level
    t = (np.arange(cycles * steps + 1) + 0.25) / (frequency_hz * steps)
    return t, offset + peak * np.sin(2 * math.pi * frequency_hz * t)


# read_wrdata


def test_read_wrdata_rc_case(rc):
    assert list(rc) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(rc["time"]) == 209
    assert rc["time"][0] == 0.0
    assert rc["time"][-1] == pytest.approx(17e-9)
    assert rc["v(in)"].max() == pytest.approx(1.2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_empty.txt", "empty"),
        ("wrdata_short_header.txt", "columns"),
        ("wrdata_second_header.txt", "not numeric"),
        ("wrdata_one_row.txt", "at least 2"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_repeated_name.txt", "repeats"),
    ],
)
def test_read_wrdata_garbled(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


# crossings


def test_crossings_triangle_exact():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_none_is_empty():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.0], 0.5, "rise").size == 0


def test_crossings_rc_case(rc):
    # Compare with the exponential's half point after each 50% input edge
    rises = crossings(rc["time"], rc["v(out)"], 0.6, "rise")
    falls = crossings(rc["time"], rc["v(out)"], 0.6, "fall")
    delay = RC_TAU * math.log(2)
    assert rises == pytest.approx(1.001e-9 + delay + RC_PERIOD * np.arange(4), abs=5e-12)
    assert falls == pytest.approx(3.003e-9 + delay + RC_PERIOD * np.arange(4), abs=5e-12)


@pytest.mark.parametrize(
    "t, v, level, edge",
    [
        ([0.0, 1.0], [0.0, 1.0], 0.5, "up"),
        ([0.0, 1.0], [0.0, float("nan")], 0.5, "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
        ([], [], 0.5, "rise"),
        ([0.0, 1.0], [0.0, 1.0], float("nan"), "rise"),
        ([0.0, 1.0], ["a", "b"], 0.5, "rise"),
    ],
)
def test_crossings_garbled(t, v, level, edge):
    with pytest.raises(MeasurementError):
        crossings(t, v, level, edge)


# frequency


def test_frequency_sine():
    t, v = sine()
    assert frequency(t, v, 0.6, 1e-9, 9e-9) == pytest.approx(4.0e9, rel=1e-6)


def test_frequency_ignores_duty_cycle():
    # Shift the level so high and low halves differ
    t, v = sine(frequency_hz=2.0e9)
    assert frequency(t, v, 0.8, 1e-9, 19e-9) == pytest.approx(2.0e9, rel=1e-5)


def test_frequency_rc_case(rc):
    result = frequency(rc["time"], rc["v(out)"], 0.6, 0.0, 17e-9)
    assert result == pytest.approx(1 / RC_PERIOD, rel=1e-5)


def test_frequency_too_few_rises():
    t, v = sine()
    with pytest.raises(MeasurementError, match="at least 3"):
        frequency(t, v, 0.6, 1e-9, 1.4e-9)


def test_frequency_flat_signal():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="0 rising"):
        frequency(t, np.full_like(t, 0.6), 0.3, 0, 10e-9)


def test_frequency_window_outside_record():
    t, v = sine()
    with pytest.raises(MeasurementError, match="outside the record"):
        frequency(t, v, 0.6, 1e-9, 20e-9)
    with pytest.raises(MeasurementError, match="not after start"):
        frequency(t, v, 0.6, 5e-9, 1e-9)


# amplitude


def test_amplitude_sine():
    t, v = sine(peak=0.25)
    assert amplitude(t, v, 1e-9, 9e-9) == pytest.approx(0.25, rel=5e-3)


def test_amplitude_uses_window_only():
    t = np.linspace(0, 10, 11)
    v = np.where(t < 5, 2.0 * np.sin(t), 0.5 * np.sin(t))
    assert amplitude(t, v, 5, 10) == pytest.approx((v[5:].max() - v[5:].min()) / 2)


def test_amplitude_rc_case(rc):
    assert amplitude(rc["time"], rc["v(out)"], 2e-9, 17e-9) == pytest.approx(0.6, rel=1e-3)


def test_amplitude_empty_window():
    with pytest.raises(MeasurementError, match="samples"):
        amplitude([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.2, 0.4)


# pulse_widths


def test_pulse_widths_square():
    # Build a 30% duty square wave with linear 0.1 edges
    t = [0.0, 1.0, 1.1, 4.0, 4.1, 11.0, 11.1, 14.0, 14.1, 20.0]
    v = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    pulses = pulse_widths(t, v, 0.5)
    assert [state for _, _, state in pulses] == ["high", "low", "high"]
    assert [begin for begin, _, _ in pulses] == pytest.approx([1.05, 4.05, 11.05])
    assert [width for _, width, _ in pulses] == pytest.approx([3.0, 7.0, 3.0])


def test_pulse_widths_drops_partial_pulses():
    t = [0.0, 1.0, 1.1, 4.0, 4.1, 11.0, 11.1, 14.0, 14.1, 20.0]
    v = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    pulses = pulse_widths(t, v, 0.5, start=2.0, stop=12.0)
    assert pulses == [pytest.approx((4.05, 7.0, "low"))]
    assert pulse_widths(t, v, 0.5, start=2.0, stop=5.0) == []


def test_pulse_widths_rc_case(rc):
    pulses = pulse_widths(rc["time"], rc["v(in)"], 0.6)
    high = [width for _, width, state in pulses if state == "high"]
    low = [width for _, width, state in pulses if state == "low"]
    assert pulses[0][2] == "high"
    assert high == pytest.approx([2.002e-9] * 4, abs=1e-13)
    assert low == pytest.approx([1.998e-9] * 3, abs=1e-13)


def test_pulse_widths_garbled():
    with pytest.raises(MeasurementError):
        pulse_widths([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasurementError):
        pulse_widths([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, start=3.0)


# phase_errors


def test_phase_errors_sign():
    errors = phase_errors([10.0, 20.0, 30.0], [12.0, 19.0, 33.0])
    assert errors == pytest.approx([2.0, -1.0, 3.0])


@pytest.mark.parametrize(
    "divider, expected",
    [
        ([8.0, 13.0], -2.0),
        ([7.0, 12.0], 2.0),
        ([9.5, 10.5], -0.5),
    ],
)
def test_phase_errors_picks_nearest(divider, expected):
    assert phase_errors([10.0], divider) == pytest.approx([expected])


def test_phase_errors_beyond_last_divider_edge():
    assert phase_errors([10.0, 20.0], [1.0, 2.0]) == pytest.approx([-8.0, -18.0])


@pytest.mark.parametrize(
    "reference, divider",
    [
        ([], [1.0]),
        ([1.0], []),
        ([1.0], [2.0, float("nan")]),
        ([float("nan")], [1.0]),
        ([1.0], [3.0, 2.0]),
    ],
)
def test_phase_errors_garbled(reference, divider):
    with pytest.raises(MeasurementError):
        phase_errors(reference, divider)


# average_power


def test_average_power_constant():
    t = np.linspace(0, 10e-9, 11)
    assert average_power(t, np.full_like(t, 1e-3), 1.2, 0, 10e-9) == pytest.approx(1.2e-3)


def test_average_power_weights_uneven_steps():
    # Crowd samples into a 1 ns burst of 10 mA, as ngspice does around edges
    t = np.concatenate((np.linspace(0, 1e-9, 101), [1.001e-9, 10e-9]))
    current = np.concatenate((np.full(101, 10e-3), [0.0, 0.0]))
    expected = 1.2 * 10e-3 * 1.0005e-9 / 10e-9
    assert average_power(t, current, 1.2, 0, 10e-9) == pytest.approx(expected, rel=1e-9)


def test_average_power_interpolates_window_ends():
    t = [0.0, 1e-9, 2e-9]
    current = [0.0, 1e-3, 2e-3]
    assert average_power(t, current, 1.2, 0.5e-9, 1.5e-9) == pytest.approx(1.2e-3)


def test_average_power_rc_case(rc):
    # Expect C V^2 f, since each cycle charges the capacitor from the source
    current = -rc["i(v1)"]
    result = average_power(rc["time"], current, rc["v(in)"], 1e-9, 17e-9)
    assert result == pytest.approx(200e-15 * 1.2**2 / RC_PERIOD, rel=0.01)


def test_average_power_ngspice_sign_raises(rc):
    with pytest.raises(MeasurementError, match="sign"):
        average_power(rc["time"], rc["i(v1)"], rc["v(in)"], 1e-9, 17e-9)


def test_average_power_garbled():
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, 1e-3)
    with pytest.raises(MeasurementError):
        average_power(t, current, float("nan"), 0, 10e-9)
    with pytest.raises(MeasurementError):
        average_power(t, current[:5], 1.2, 0, 10e-9)
    with pytest.raises(MeasurementError):
        average_power(t, current, 1.2, 0, 11e-9)
    with pytest.raises(MeasurementError):
        average_power(t, np.zeros_like(t), 1.2, 0, 10e-9)


# mean_step


def test_mean_step_unsorted():
    assert mean_step([4.3e9, 4.0e9, 4.1e9]) == pytest.approx(0.15e9)


@pytest.mark.parametrize("mids", [[], [4.0e9], [4.0e9, 4.0e9], [4.0e9, float("nan")]])
def test_mean_step_garbled(mids):
    with pytest.raises(MeasurementError):
        mean_step(mids)


# band_overlap and band_reach


def bands(low_gaps, high_gaps):
    # Build three bands 0.1 GHz apart, code 0 the fastest as in the bank
    mid = np.array([4.1e9, 4.0e9, 3.9e9])
    return mid - np.array(low_gaps), mid, mid + np.array(high_gaps)


def test_band_overlap_either_pair_least():
    # Put the 0.2 step overlap on the upper pair, then on the lower pair
    low, mid, high = bands([0.06e9, 0.07e9, 0.05e9], [0.05e9, 0.06e9, 0.07e9])
    assert band_overlap(low, mid, high) == pytest.approx(0.2)
    low, mid, high = bands([0.07e9, 0.06e9, 0.05e9], [0.05e9, 0.07e9, 0.06e9])
    assert band_overlap(low, mid, high) == pytest.approx(0.2)


def test_band_overlap_gap_is_negative():
    low, mid, high = bands([0.03e9, 0.03e9, 0.03e9], [0.03e9, 0.03e9, 0.03e9])
    assert band_overlap(low, mid, high) == pytest.approx(-0.4)


def test_band_overlap_orders_by_mid():
    low, mid, high = bands([0.06e9, 0.07e9, 0.05e9], [0.05e9, 0.06e9, 0.07e9])
    order = [2, 0, 1]
    assert band_overlap(low[order], mid[order], high[order]) == pytest.approx(0.2)


def test_band_reach_per_code():
    low, mid, high = bands([0.05e9, 0.08e9, 0.02e9], [0.03e9, 0.07e9, 0.06e9])
    below, above = band_reach(low, mid, high)
    assert below == pytest.approx([0.5, 0.8, 0.2])
    assert above == pytest.approx([0.3, 0.7, 0.6])


@pytest.mark.parametrize("function", [band_overlap, band_reach])
def test_band_functions_garbled(function):
    low, mid, high = bands([0.05e9] * 3, [0.05e9] * 3)
    with pytest.raises(MeasurementError, match="f_low < f_mid < f_high"):
        function(high, mid, low)
    with pytest.raises(MeasurementError, match="differ in length"):
        function(low[:2], mid, high)
    with pytest.raises(MeasurementError):
        function(low[:1], mid[:1], high[:1])
    with pytest.raises(MeasurementError):
        function(np.where(mid > 4.05e9, np.nan, low), mid, high)


# amplitude_spread_pct


@pytest.mark.parametrize(
    "amplitudes, expected",
    [
        ([0.30, 0.33, 0.21], 25.0),
        ([0.30, 0.39, 0.27], 21.875),
        ([0.39, 0.30, 0.27], 21.875),
    ],
)
def test_amplitude_spread_largest_deviation(amplitudes, expected):
    assert amplitude_spread_pct(amplitudes) == pytest.approx(expected)


@pytest.mark.parametrize(
    "amplitudes", [[], [0.3], [0.3, float("nan")], [0.3, 0.0], [0.3, -0.3], "0.3 0.3"]
)
def test_amplitude_spread_garbled(amplitudes):
    with pytest.raises(MeasurementError):
        amplitude_spread_pct(amplitudes)


# read_columns and post_script


def write_record(path, text):
    path.write_text(text)
    return path


def test_read_columns_gives_the_named_columns(tmp_path):
    path = write_record(tmp_path / "run.dat", "time v(out) v(vdd)\n0 0.1 1.2\n1e-9 1.1 1.2\n")
    record = read_columns(path, ["time", "v(out)", "v(out)"])
    assert record["v(out)"] == pytest.approx([0.1, 1.1])


@pytest.mark.parametrize("text", ["time v(vdd)\n0 1.2\n1e-9 1.2\n", "time v(out)\n0 x\n1e-9 1.1\n", ""])
def test_read_columns_fails_on_a_missing_column_or_a_garbled_file(tmp_path, text):
    path = write_record(tmp_path / "run.dat", text)
    with pytest.raises(MeasurementError):
        read_columns(path, ["time", "v(out)"])


def test_post_script_prints_each_figure_and_exits_zero(tmp_path, capsys):
    path = write_record(tmp_path / "run.dat", "time v(out)\n0 0.25\n1e-9 0.75\n")
    def figures(found):
        return [("peak_v", read_columns(found, ["v(out)"])["v(out)"].max()), ("count", 2)]

    assert post_script("bench", path, figures) == 0
    printed = capsys.readouterr().out
    assert "peak_v = 0.75\n" in printed and "count = 2\n" in printed


def test_post_script_fails_on_a_missing_record(tmp_path, capsys):
    def figures(found):
        return [("peak_v", read_columns(found, ["v(out)"])["v(out)"].max())]

    assert post_script("bench", tmp_path / "absent.dat", figures) == 1
    captured = capsys.readouterr()
    assert "peak_v" not in captured.out and "cannot read" in captured.err
