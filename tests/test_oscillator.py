"""Oscillator sweep reader tests"""

import numpy as np
import pytest

from shalor import oscillator
from shalor.measure import MeasurementError

STEP_S = 5e-12
BAND_STEP_HZ = 15e6
BELOW_HZ = 40e6
ABOVE_HZ = 55e6


def tuning_table(order="falling"):
    # Build bands 15 MHz apart, each 40 MHz below and 55 MHz above its middle
    codes = np.arange(oscillator.CODES)
    if order == "falling":
        f_mid = 4.5e9 - codes * BAND_STEP_HZ
    else:
        f_mid = 3.555e9 + codes * BAND_STEP_HZ
    return np.column_stack([f_mid - BELOW_HZ, f_mid, f_mid + ABOVE_HZ])


def write_wave(path, frequency, amplitude, current=5e-3):
    # Hold each point's frequency and amplitude from its change to the next, with continuous phase
    points = oscillator.schedule()
    time = np.arange(0.0, oscillator.stop_time(points), STEP_S)
    f_now = np.empty_like(time)
    a_now = np.empty_like(time)
    for point in points:
        column = oscillator.VCTRL_POINTS.index(point.vctrl)
        later = time >= point.change
        f_now[later] = frequency[point.code, column]
        a_now[later] = amplitude[point.code, column]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f_now[:-1] * STEP_S)))
    vdiff = a_now * np.sin(phase)
    icore = np.full_like(time, current)

    # Write it as wrdata does
    with open(path, "w") as handle:
        handle.write("time vdiff icore\n")
        np.savetxt(handle, np.column_stack([time, vdiff, icore]), fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def flat_sweep(tmp_path_factory):
    print("writing a synthetic sweep with falling bands")
    frequency = tuning_table("falling")
    amplitude = np.full_like(frequency, 0.8)
    path = write_wave(tmp_path_factory.mktemp("wave") / "flat.txt", frequency, amplitude)
    return frequency, oscillator.read_sweep(path)


def test_schedule_covers_every_point_once():
    points = oscillator.schedule()
    pairs = {(point.code, point.vctrl) for point in points}
    assert len(points) == len(pairs) == oscillator.CODES * len(oscillator.VCTRL_POINTS)

    # Check windows follow each other and hold at least four periods at 3.5 GHz
    for previous, point in zip(points, points[1:]):
        assert point.change >= previous.stop
    for point in points:
        assert point.start > point.change
        assert (point.stop - point.start) * 3.5e9 >= 4
    assert oscillator.stop_time(points) > points[-1].stop


def test_known_frequencies_and_amplitudes(flat_sweep):
    frequency, sweep = flat_sweep
    print("checking frequency, amplitude and current per point")
    np.testing.assert_allclose(sweep.frequency, frequency, rtol=2e-4)
    np.testing.assert_allclose(sweep.amplitude, 0.8, rtol=5e-3)
    np.testing.assert_allclose(sweep.current, 5e-3, rtol=1e-9)


def test_known_figures(flat_sweep):
    _, sweep = flat_sweep
    figures = sweep.figures
    print(f"figures {figures}")
    assert figures["fmax_ghz"] == pytest.approx(4.555, abs=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(3.515, abs=1e-3)
    assert figures["mean_step_mhz"] == pytest.approx(15.0, rel=2e-3)

    # Overlap is the lower band's top less the upper band's bottom, 80 MHz
    assert figures["band_overlap"] == pytest.approx(80 / 15, rel=5e-3)
    assert figures["amplitude_spread_pct"] == pytest.approx(0.0, abs=0.5)

    # Reach must keep below and above apart
    np.testing.assert_allclose(sweep.reach_below, 40 / 15, rtol=5e-3)
    np.testing.assert_allclose(sweep.reach_above, 55 / 15, rtol=5e-3)


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_worst_figures_in_both_code_orders(tmp_path, order):
    print(f"checking worst figures with bands {order} with code")
    frequency = tuning_table(order)
    amplitude = np.full_like(frequency, 0.8)

    # Narrow one band at its bottom and raise one amplitude, at opposite ends of the codes
    narrow, loud = (5, 60) if order == "falling" else (60, 5)
    frequency[narrow, 0] = frequency[narrow, 1] - 20e6
    amplitude[loud, :] = 0.9
    sweep = oscillator.read_sweep(write_wave(tmp_path / "wave.txt", frequency, amplitude))

    mean = (0.9 + 63 * 0.8) / 64
    assert sweep.figures["amplitude_spread_pct"] == pytest.approx((0.9 - mean) / mean * 100, rel=2e-2)
    assert sweep.figures["reach_below_min"] == pytest.approx(20 / 15, rel=5e-3)
    assert int(np.argmin(sweep.reach_below)) == narrow
    assert sweep.figures["fmin_ghz"] == pytest.approx(frequency.min() / 1e9, abs=1e-3)
    assert sweep.figures["fmax_ghz"] == pytest.approx(frequency.max() / 1e9, abs=1e-3)


def test_double_frequency_is_not_accepted(tmp_path):
    print("checking a sweep at twice the frequency")
    frequency = tuning_table("falling") * 2
    sweep = oscillator.read_sweep(write_wave(tmp_path / "double.txt", frequency, np.full_like(frequency, 0.8)))
    assert sweep.figures["fmax_ghz"] == pytest.approx(4.555 * 2, abs=2e-3)
    assert not np.allclose(sweep.frequency, tuning_table("falling"), rtol=0.1)


def test_frequency_falling_with_vctrl_raises(tmp_path):
    print("checking a varactor of the wrong sign")
    frequency = tuning_table("falling")[:, ::-1].copy()
    path = write_wave(tmp_path / "swapped.txt", frequency, np.full_like(frequency, 0.8))
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(path)


def test_current_of_wrong_sign_raises(tmp_path):
    print("checking a core current of the wrong sign")
    frequency = tuning_table("falling")
    path = write_wave(tmp_path / "current.txt", frequency, np.full_like(frequency, 0.8), current=-5e-3)
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(path)


def test_missing_file_raises(tmp_path):
    print("checking a missing waveform")
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    print("checking a garbled waveform")
    path = tmp_path / "garbled.txt"
    path.write_text("time vdiff icore\n0 0.1 0.005\n1e-12 nonsense 0.005\n")
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(path)


def test_missing_column_raises(tmp_path):
    print("checking a waveform without the core current")
    path = tmp_path / "column.txt"
    path.write_text("time vdiff\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(path)


def test_truncated_file_raises(tmp_path):
    print("checking a waveform cut short")
    frequency = tuning_table("falling")
    path = write_wave(tmp_path / "full.txt", frequency, np.full_like(frequency, 0.8))
    lines = path.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        oscillator.read_sweep(short)


def test_deck_runs_one_transient_at_the_shared_step(tmp_path):
    print("checking the written deck")
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    points = oscillator.write_deck(tmp_path / "sweep.sp", header, netlist, tmp_path / "wave.txt")
    text = (tmp_path / "sweep.sp").read_text()

    assert points == oscillator.schedule()
    assert text.count("\ntran ") == 1
    assert f"tran {oscillator.MAX_STEP_S:.6g} {oscillator.stop_time():.6g} 0 {oscillator.MAX_STEP_S:.6g}" in text
    assert ".options method=trap" in text
    assert text.count("pre_osdi ") == len(oscillator.OSDI_FILES)
    assert f"wrdata {(tmp_path / 'wave.txt').resolve()} vdiff icore" in text
    for bit in range(oscillator.BITS):
        assert f"Xdrive{bit} b{bit} drive{bit} vdd 0 sg13g2_buf_1" in text


def test_deck_rejects_unknown_options(tmp_path):
    print("checking unknown deck options")
    with pytest.raises(ValueError):
        oscillator.write_deck(tmp_path / "a.sp", tmp_path / "h", tmp_path / "n", tmp_path / "w", loads="ideal")
    with pytest.raises(ValueError):
        oscillator.write_deck(tmp_path / "a.sp", tmp_path / "h", tmp_path / "n", tmp_path / "w", bias="ideal")


def test_read_points_on_a_short_schedule(tmp_path):
    # Three codes at two vctrl values, each point at its own known frequency
    points = oscillator.schedule([26, 27, 28], (0.5, 0.7))
    known = {(point.code, point.vctrl): 3.9e9 + 10e6 * point.code + 200e6 * point.vctrl
             for point in points}
    time = np.arange(0.0, oscillator.stop_time(points), STEP_S)
    f_now = np.empty_like(time)
    for point in points:
        f_now[time >= point.change] = known[(point.code, point.vctrl)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f_now[:-1] * STEP_S)))
    path = tmp_path / "points.txt"
    with open(path, "w") as handle:
        handle.write("time vdiff icore\n")
        np.savetxt(handle, np.column_stack([time, 0.8 * np.sin(phase), np.zeros_like(time)]),
                   fmt="%.9e")
    measured = oscillator.read_points(path, points)
    assert set(measured) == set(known)
    for key, value in known.items():
        assert measured[key] == pytest.approx(value, rel=2e-4)


def test_read_points_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        oscillator.read_points(tmp_path / "absent.txt", oscillator.schedule([0], (0.6,)))
