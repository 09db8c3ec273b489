"""Oscillator sweep reader tests"""

import re
from pathlib import Path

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
    assert "Xcore p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd_core 0 bypass vco_core" in text
    assert "Vbypass bypass_source 0 {vdd}" in text
    assert "Xbypass_buffer bypass bypass_source vdd 0 sg13g2_buf_1" in text


def test_deck_keeps_the_tail_filter_in_at_one_code(tmp_path):
    print("checking the tail filter's bypass at one code and at two")
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    levels = {}
    for codes in ((31,), (31, 32), (32, 31)):
        points = oscillator.schedule(list(codes), oscillator.VCTRL_POINTS)
        oscillator.write_deck(tmp_path / "sweep.sp", header, netlist, tmp_path / "wave.txt", points=points)
        lines = (tmp_path / "sweep.sp").read_text().splitlines()
        sources = [line for line in lines if line.startswith("Vbypass ")]
        assert len(sources) == 1, codes
        levels[codes] = sources[0].split()[-1]
        print(f"codes {codes}: bypass {levels[codes]}")
    assert levels == {(31,): "0", (31, 32): "{vdd}", (32, 31): "{vdd}"}


@pytest.mark.parametrize("codes, bypass, level", [((0,), True, "{vdd}"), ((31, 32), False, "0")])
def test_deck_holds_the_bypass_as_asked(tmp_path, codes, bypass, level):
    print(f"holding the bypass {'on' if bypass else 'off'} at codes {codes}")
    points = oscillator.schedule(list(codes), (0.85,))
    oscillator.write_deck(tmp_path / "sweep.sp", tmp_path / "header.sp", tmp_path / "cells.sp",
                          tmp_path / "wave.txt", points=points, bypass=bypass)
    sources = [line for line in (tmp_path / "sweep.sp").read_text().splitlines()
               if line.startswith("Vbypass ")]
    assert [source.split()[-1] for source in sources] == [level]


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


# Code schedule


def test_release_waits_longer_with_the_released_weight():
    print("checking the wait after each kind of code change")
    assert oscillator.code_settle(30, 31) == oscillator.CODE_SETTLE_S
    assert oscillator.code_settle(1, 2) == oscillator.CODE_SETTLE_S
    assert oscillator.code_settle(3, 4) > oscillator.CODE_SETTLE_S
    assert oscillator.code_settle(32, 31) > oscillator.code_settle(3, 4)
    assert oscillator.code_settle(32, 31) == pytest.approx(
        oscillator.CODE_SETTLE_S + oscillator.RELEASE_TAU_S * np.log(32))

    # Check the schedule uses it
    points = oscillator.schedule([31, 32], (0.6,))
    assert points[1].start - points[1].change == pytest.approx(oscillator.code_settle(31, 32))


# Bias network loss


def tank_voltage(frequency_hz, conductance, capacitance=1.0e-12, inductance=1.2e-9):
    # Voltage of a parallel tank fed 1 A
    omega = 2 * np.pi * frequency_hz
    return 1.0 / (conductance + 1j * (omega * capacitance - 1.0 / (omega * inductance)))


def write_loss_wave(path, built, unbiased, codes=(0, 63), shift=0.02e-12):
    # Each code's built tank, and the reference with a little less capacitance
    frequency_hz = np.linspace(oscillator.LOSS_START_HZ, oscillator.LOSS_STOP_HZ, 401)
    columns, names = [frequency_hz], ["frequency"]
    for code in codes:
        capacitance = 1.0e-12 + 0.5e-12 * code / 63
        for kind, conductance, c in (("built", built[code], capacitance),
                                     ("unbiased", unbiased[code], capacitance - shift)):
            voltage = tank_voltage(frequency_hz, conductance, c)
            columns += [voltage.real, voltage.imag]
            names += [f"re_{kind}{code}", f"im_{kind}{code}"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    return path


def test_loss_of_a_known_tank(tmp_path):
    print("checking the loss of tanks with known conductances")
    own = {0: 1 / 400, 63: 1 / 240}
    built = {0: own[0] * 1.031, 63: own[63] * 1.0025}
    losses = oscillator.read_loss(write_loss_wave(tmp_path / "loss.txt", built, own))
    assert losses[0] == pytest.approx(3.1, rel=1e-3)
    assert losses[63] == pytest.approx(0.25, rel=1e-2)


def test_loss_keeps_built_and_reference_apart(tmp_path):
    print("checking a reference that loses more than the built tank")
    own = {0: 1 / 400, 63: 1 / 240}
    built = {0: own[0] / 1.05, 63: own[63]}
    losses = oscillator.read_loss(write_loss_wave(tmp_path / "loss.txt", built, own))
    assert losses[0] == pytest.approx(-100 * (1 - 1 / 1.05), rel=1e-3)


def test_resonance_of_a_known_tank():
    print("checking resonance and conductance")
    frequency_hz = np.linspace(3e9, 5e9, 201)
    voltage = tank_voltage(frequency_hz, 1 / 300)
    f0, conductance = oscillator.resonance(frequency_hz, oscillator.admittance(voltage.real, voltage.imag))
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(1.2e-9 * 1e-12)), rel=1e-4)
    assert conductance == pytest.approx(1 / 300, rel=1e-6)


def test_resonance_outside_the_sweep_raises():
    print("checking a resonance outside the sweep")
    frequency_hz = np.linspace(5e9, 6e9, 101)
    voltage = tank_voltage(frequency_hz, 1 / 300)
    with pytest.raises(MeasurementError):
        oscillator.resonance(frequency_hz, oscillator.admittance(voltage.real, voltage.imag))


def test_loss_wave_missing_a_column_raises(tmp_path):
    print("checking a loss record without the reference tank")
    path = tmp_path / "loss.txt"
    path.write_text("frequency re_built0 im_built0\n3e9 1 1\n4e9 1 -1\n5e9 1 -2\n")
    with pytest.raises(MeasurementError):
        oscillator.read_loss(path, codes=(0,))


def test_loss_wave_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        oscillator.read_loss(tmp_path / "absent.txt")


def test_unbiased_core_swaps_only_the_plate_resistors():
    print("checking the reference copy of the core")
    text = (Path(__file__).parents[1] / "spice" / "vco_core.sp").read_text()
    copy, swapped = oscillator.unbiased_core(text)
    assert swapped == 12
    assert copy.startswith(".subckt vco_core_unbiased ")
    assert copy.rstrip().endswith(".ends vco_core_unbiased")
    assert "Xfeed vctrl tune vss rppd" in copy
    assert "Rbias_p0 plate_p0 off0 1g" in copy
    assert not re.search(r"^Xbias_", copy, flags=re.M)


def test_unbiased_core_without_the_core_raises():
    with pytest.raises(MeasurementError):
        oscillator.unbiased_core(".subckt other a b\nR1 a b 1k\n.ends other\n")


def test_unbiased_core_without_bias_resistors_raises():
    with pytest.raises(MeasurementError):
        oscillator.unbiased_core(".subckt vco_core p n\nXr p n vss rppd w=1u l=1u\n.ends vco_core\n")


def test_loss_deck_holds_both_copies(tmp_path):
    print("checking the written loss deck")
    netlist = tmp_path / "cells.sp"
    netlist.write_text((Path(__file__).parents[1] / "spice" / "vco_core.sp").read_text())
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    columns = oscillator.write_loss_deck(tmp_path / "loss.sp", header, netlist, tmp_path / "loss.txt")
    text = (tmp_path / "loss.sp").read_text()
    assert columns == ["built0", "unbiased0", "built63", "unbiased63"]
    assert ".subckt vco_core_unbiased" in text
    assert "Xcore_built0 p_built0 n_built0 vctrl low low low low low low 0 vdd 0 low vco_core" in text
    assert ("Xcore_unbiased63 p_unbiased63 n_unbiased63 vctrl high high high high high high 0 vdd 0 low "
            "vco_core_unbiased") in text
    assert "Itest_built0 n_built0 p_built0 DC 0 AC 1" in text


# Code settling


def settling_wave(change, tau, jump_hz, f_final=3.9e9, stop=100e-9, steps=5e-12, scatter_hz=0.0,
                  drift_hz_per_s=0.0):
    # Frequency steps at change and relaxes exponentially to f_final
    time = np.arange(0.0, stop, steps)
    offset = np.where(time >= change, jump_hz * np.exp(-(time - change) / tau), jump_hz)
    f_now = f_final + offset + drift_hz_per_s * np.maximum(time - change, 0.0)

    # Scatter each 1 ns stretch by a fixed draw, as the readings of a fine time step scatter
    if scatter_hz:
        draws = np.random.default_rng(1).uniform(-scatter_hz, scatter_hz, int(stop / 1e-9) + 1)
        f_now = f_now + draws[(time / 1e-9).astype(int)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f_now[:-1] * steps)))
    return time, 0.8 * np.sin(phase)


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_settling_time_of_a_known_relaxation(tau):
    print(f"checking the settling of a 10 MHz step with a {tau * 1e9:g} ns time constant")
    time, vdiff = settling_wave(20e-9, tau, 10e6)
    expected = tau * np.log(10e6 / oscillator.SETTLE_TOLERANCE_HZ)
    measured = oscillator.settling_time(time, vdiff, 20e-9, 99e-9)
    assert measured == pytest.approx(expected, abs=1.5e-9)


def test_settling_time_with_scattered_readings():
    print("checking the settling of a 10 MHz step read through 0.2 MHz of window scatter")
    time, vdiff = settling_wave(20e-9, 5e-9, 10e6, scatter_hz=0.2e6)
    expected = 5e-9 * np.log(10e6 / oscillator.SETTLE_TOLERANCE_HZ)
    measured = oscillator.settling_time(time, vdiff, 20e-9, 99e-9)
    assert measured == pytest.approx(expected, abs=1.5e-9)


def test_slow_drift_under_scatter_raises():
    print("checking a frequency that still drifts 0.5 MHz over the final stretch")
    time, vdiff = settling_wave(20e-9, 5e-9, 10e6, scatter_hz=0.2e6, drift_hz_per_s=0.5e6 / 10e-9)
    with pytest.raises(MeasurementError):
        oscillator.settling_time(time, vdiff, 20e-9, 99e-9)


def test_settling_time_of_a_settled_step_is_zero():
    time, vdiff = settling_wave(20e-9, 1e-9, 0.0)
    assert oscillator.settling_time(time, vdiff, 20e-9, 99e-9) == 0.0


def test_unsettled_frequency_raises():
    print("checking a frequency that has not settled")
    time, vdiff = settling_wave(20e-9, 60e-9, 20e6)
    with pytest.raises(MeasurementError):
        oscillator.settling_time(time, vdiff, 20e-9, 99e-9)


def test_short_record_after_the_change_raises():
    time, vdiff = settling_wave(20e-9, 5e-9, 10e6)
    with pytest.raises(MeasurementError):
        oscillator.settling_time(time, vdiff, 20e-9, 29e-9)


def test_settle_schedule_holds_each_code():
    points = oscillator.settle_schedule()
    assert [point.code for point in points] == list(oscillator.SETTLE_CODES)
    for previous, point in zip(points, points[1:]):
        assert point.change == pytest.approx(previous.stop)
        assert point.stop - point.change == pytest.approx(oscillator.SETTLE_HOLD_S)


# Ripple line


def ripple(peak, frequency_hz=8.0e9, other=0.0, stop=20e-9, steps=5e-12):
    # Mid-rail with a slow ramp, the line and a 4 GHz line beside it
    time = np.arange(0.0, stop, steps)
    value = (0.6 + 2e6 * time + peak * np.sin(2 * np.pi * frequency_hz * time + 0.4)
             + other * np.sin(2 * np.pi * 4.0e9 * time))
    return time, value


@pytest.mark.parametrize("peak", [0.018, 0.036, 0.0007])
def test_line_amplitude_of_a_known_line(peak):
    print(f"checking a {peak * 1e3:g} mV line at 8 GHz")
    time, value = ripple(peak, other=0.01)
    assert oscillator.line_amplitude(time, value, 8.0e9, 1e-9, 19e-9) == pytest.approx(peak, rel=0.03, abs=2e-4)


def test_line_amplitude_ignores_a_line_elsewhere():
    print("checking that a 4 GHz line does not count at 8 GHz")
    time, value = ripple(0.0, other=0.018)
    assert oscillator.line_amplitude(time, value, 8.0e9, 1e-9, 19e-9) < 5e-4


def test_line_amplitude_of_a_short_window_raises():
    time, value = ripple(0.018)
    with pytest.raises(MeasurementError):
        oscillator.line_amplitude(time, value, 8.0e9, 1e-9, 1.3e-9)


def test_line_amplitude_of_garbled_input_raises():
    time, value = ripple(0.018)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        oscillator.line_amplitude(time, value, 8.0e9, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        oscillator.line_amplitude([], [], 8.0e9, 1e-9, 19e-9)
