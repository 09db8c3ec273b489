"""Detector window, static offset and spur measurements on synthetic records"""

from pathlib import Path

import numpy as np
import pytest

from shalor import detector, measure
from shalor.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 125e6
PERIOD = 1 / F_REF
VDD = 1.2
EDGE = 40e-12
CURRENT = 100e-6


def sine_record(amplitude, frequency=F_REF, drift=0.0, periods=4):
    # Ripple on 0.6 V with uneven steps, denser near the start of each period
    base = np.linspace(0, 1, 400, endpoint=False) ** 2
    t = np.concatenate([(k + base) * PERIOD for k in range(periods)] + [[periods * PERIOD]])
    v = 0.6 + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + 0.3)
    return t, v


# Harmonic amplitude

def test_harmonic_amplitude_of_a_known_sine():
    print("harmonic amplitude: 1 mV at 125 MHz with a drift")
    t, v = sine_record(1e-3, drift=2e3)
    assert detector.harmonic_amplitude(t, v, F_REF, 0, 4 * PERIOD) == pytest.approx(1e-3, rel=0.01)


def test_harmonic_amplitude_scales_by_two():
    print("harmonic amplitude: twice the ripple reads twice")
    t, v = sine_record(2e-3)
    assert detector.harmonic_amplitude(t, v, F_REF, 0, 4 * PERIOD) == pytest.approx(2e-3, rel=0.01)


def test_harmonic_amplitude_ignores_the_second_harmonic():
    print("harmonic amplitude: a 250 MHz ripple has no 125 MHz part")
    t, v = sine_record(1e-3, frequency=2 * F_REF)
    assert detector.harmonic_amplitude(t, v, F_REF, 0, 4 * PERIOD) < 5e-5


@pytest.mark.parametrize("start, stop", [(0, PERIOD / 2), (-PERIOD, PERIOD), (PERIOD, 0)])
def test_harmonic_amplitude_rejects_a_bad_window(start, stop):
    print(f"harmonic amplitude: window {start} to {stop} fails")
    t, v = sine_record(1e-3)
    with pytest.raises(MeasurementError):
        detector.harmonic_amplitude(t, v, F_REF, start, stop)


def test_harmonic_amplitude_rejects_missing_samples():
    print("harmonic amplitude: NaN and empty records fail")
    t, v = sine_record(1e-3)
    v[10] = np.nan
    with pytest.raises(MeasurementError):
        detector.harmonic_amplitude(t, v, F_REF, 0, 4 * PERIOD)
    with pytest.raises(MeasurementError):
        detector.harmonic_amplitude([], [], F_REF, 0, 4 * PERIOD)


# Sideband

def test_sideband_of_a_known_ripple():
    print("sideband: 300 MHz/V and 1 mV give -58.4 dBc")
    assert detector.sideband_dbc(300e6, 1e-3, F_REF) == pytest.approx(20 * np.log10(1.2e-3), abs=0.01)
    assert detector.sideband_dbc(300e6, 1e-3, F_REF) == pytest.approx(-58.42, abs=0.01)


def test_sideband_moves_six_db_for_a_factor_of_two():
    print("sideband: twice the ripple or the gain adds 6.02 dB")
    base = detector.sideband_dbc(300e6, 1e-3, F_REF)
    assert detector.sideband_dbc(300e6, 2e-3, F_REF) - base == pytest.approx(6.02, abs=0.01)
    assert detector.sideband_dbc(600e6, 1e-3, F_REF) - base == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(None, 1e-3), (300e6, None), (0, 1e-3), (300e6, -1e-3),
                                             (300e6, float("nan")), ("fast", 1e-3)])
def test_sideband_rejects_a_missing_input(kvco, amplitude):
    print(f"sideband: Kvco {kvco} and ripple {amplitude} fail")
    with pytest.raises(MeasurementError):
        detector.sideband_dbc(kvco, amplitude, F_REF)


# Oscillator gain

def test_kvco_of_a_parabola_in_both_orders():
    print("Kvco: slope of a parabola at 0.5 V, points given in two orders")
    points = np.array([0.35, 0.6, 0.85])
    frequency = 4e9 + 300e6 * (points - 0.6) - 200e6 * (points - 0.6) ** 2
    expected = 300e6 - 400e6 * (0.5 - 0.6)
    assert detector.kvco_at(points, frequency, 0.5) == pytest.approx(expected, rel=1e-6)
    assert detector.kvco_at(points[::-1], frequency[::-1], 0.5) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("points, frequency, vctrl", [
    ([0.35, 0.6, 0.85], [4.1e9, 4.0e9, 3.9e9], 0.6),
    ([0.35, 0.6, 0.85], [3.9e9, 4.0e9, 4.1e9], 0.9),
    ([0.35, 0.6], [3.9e9, 4.0e9], 0.5),
    ([0.35, 0.6, 0.85], [3.9e9, float("nan"), 4.1e9], 0.5),
])
def test_kvco_rejects_a_bad_band(points, frequency, vctrl):
    print(f"Kvco: band {frequency} at {vctrl} V fails")
    with pytest.raises(MeasurementError):
        detector.kvco_at(points, frequency, vctrl)


# Window turn-on

def test_turn_on_skew_each_side_in_both_orders():
    print("window: late turn-on at 450 ps and early at -550 ps, skews in two orders")
    late = np.array([100, 200, 300, 400, 500, 600]) * 1e-12
    assert detector.turn_on_skew(late, [0, 0, 0, 0, 1, 1], "late") == pytest.approx(450e-12)
    assert detector.turn_on_skew(late[::-1], [1, 1, 0, 0, 0, 0], "late") == pytest.approx(450e-12)
    early = -np.array([100, 200, 300, 400, 500, 600, 700]) * 1e-12
    assert detector.turn_on_skew(early, [0, 0, 0, 0, 0, 1, 1], "early") == pytest.approx(-550e-12)
    assert detector.turn_on_skew(early[::-1], [1, 1, 0, 0, 0, 0, 0], "early") == pytest.approx(-550e-12)


@pytest.mark.parametrize("flags", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0, 2, 1]])
def test_turn_on_skew_rejects_an_unclean_flag(flags):
    print(f"window: flags {flags} fail")
    with pytest.raises(MeasurementError):
        detector.turn_on_skew(np.array([1, 2, 3, 4]) * 1e-10, flags, "late")


def test_turn_on_skew_rejects_the_wrong_side():
    print("window: late skews read as early fail")
    with pytest.raises(MeasurementError):
        detector.turn_on_skew(np.array([1, 2, 3, 4]) * 1e-10, [0, 0, 1, 1], "early")


# Detector record

def edge(t, at, rise=True):
    # One 40 ps ramp
    level = np.clip((t - at) / EDGE + 0.5, 0, 1)
    return level if rise else 1 - level


def dead_charge(lead, dead):
    # Pump charge of a lead in s with no charge within dead of zero
    return CURRENT * np.sign(lead) * max(abs(lead) - dead, 0.0)


def detector_record(skews, up_delay=300e-12, dn_delay=340e-12, pulse=600e-12, charge_offset=0.0,
                    up_wide=None, dn_wide=None, capacitance=0.0, leakage=0.0, dead=0.0):
    """Record of cycles at nominal edges: pins, switch gates, probe charge, vctrl and flags.

    Each cycle's charge lands on 1.6 pF and relaxes with 10 ns, and the probe misses what the pump's
    own capacitance gives back as vctrl moves. dead is the half-width of a dead zone about equal
    switch closings.
    """
    nominal, _ = detector.reference_edges(np.asarray(skews))
    t = np.arange(0, nominal[-1] + detector.REFERENCE_PERIOD, 2e-12)
    ref, div, upb, dn, charge, ripple = (np.zeros_like(t) for _ in range(6))
    up_flag, dn_flag = np.zeros_like(t), np.zeros_like(t)
    total = 0.0
    for index, (centre, skew) in enumerate(zip(nominal, skews)):
        reference, divider = centre - skew / 2, centre + skew / 2
        ref += edge(t, reference) - edge(t, reference + PERIOD / 2)
        div += edge(t, divider) - edge(t, divider + PERIOD / 2)
        up_close, dn_close = reference + up_delay, divider + dn_delay
        end = max(up_close, dn_close) + pulse
        upb += edge(t, up_close) - edge(t, end)
        dn += edge(t, dn_close) - edge(t, end)

        # Net charge lands at the end of the pulse
        step = dead_charge(dn_close - up_close, dead) + charge_offset
        total += step
        charge += np.where(t >= end, step, 0.0)
        ripple += np.where(t >= end, step / 1.6e-12 * np.exp(-np.clip(t - end, 0, None) / 10e-9), 0.0)
        if up_wide is not None:
            up_flag += up_wide[index] * (edge(t, centre + 2e-9) - edge(t, centre + 10e-9))
        if dn_wide is not None:
            dn_flag += dn_wide[index] * (edge(t, centre + 2e-9) - edge(t, centre + 10e-9))
    return nominal, {"time": t, "ref": VDD * ref, "div": VDD * div, "upb": VDD * (1 - upb),
                     "dn": VDD * dn, "up_wide": VDD * up_flag, "dn_wide": VDD * dn_flag,
                     "vctrl": 0.6 + ripple, "charge": charge + leakage * t - capacitance * ripple}


def test_read_cycles_finds_edges_charge_and_flags():
    print("cycles: skews, switch delays, charge and flags of a known record")
    skews = [100e-12, -100e-12, 0.0]
    nominal, data = detector_record(skews, up_wide=[1, 0, 0], dn_wide=[0, 1, 0])
    cycles = detector.read_cycles(data, nominal, VDD)
    assert [cycle.skew for cycle in cycles] == pytest.approx(skews, abs=1e-13)
    assert cycles[2].up_close - cycles[2].reference == pytest.approx(300e-12, abs=1e-13)
    assert cycles[2].dn_close - cycles[2].divider == pytest.approx(340e-12, abs=1e-13)
    assert cycles[0].charge == pytest.approx(CURRENT * 140e-12, rel=1e-6)
    assert cycles[1].charge == pytest.approx(-CURRENT * 60e-12, rel=1e-6)
    assert [(cycle.up_wide, cycle.dn_wide) for cycle in cycles] == [(1, 0), (0, 1), (0, 0)]


def test_read_cycles_rejects_a_missing_column_or_edge():
    print("cycles: a record without dn or without divider edges fails")
    nominal, data = detector_record([0.0, 0.0])
    del data["dn"]
    with pytest.raises(MeasurementError):
        detector.read_cycles(data, nominal, VDD)
    nominal, data = detector_record([0.0, 0.0])
    data["div"] = 0 * data["div"]
    with pytest.raises(MeasurementError):
        detector.read_cycles(data, nominal, VDD)


def test_garbled_record_fails():
    print("cycles: a garbled wrdata file fails to read")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "detector_garbled.dat")


# Static offset split

def split(up_delay, dn_delay, charge_offset, net=0.0):
    skews = detector.STATIC_SKEWS
    nominal, data = detector_record(skews, up_delay=up_delay, dn_delay=dn_delay,
                                    charge_offset=charge_offset)
    cycles = detector.read_cycles(data, nominal, VDD)
    return detector.split_offset(cycles, skews, CURRENT + net / 2, CURRENT - net / 2, net)


def test_split_offset_finds_the_skew_part():
    print("static: a 40 ps slower DN path is +40 ps of skew and nothing else")
    static = split(300e-12, 340e-12, 0.0)
    assert static.as_ps(static.skew) == pytest.approx(40, abs=0.5)
    assert static.as_ps(static.total) == pytest.approx(40, abs=0.5)
    assert static.as_ps(static.injection) == pytest.approx(0, abs=0.5)
    assert static.null_skew == pytest.approx(-40e-12, abs=0.5e-12)


def test_split_offset_sign_follows_the_slower_path():
    print("static: a slower UP path gives negative skew")
    static = split(340e-12, 300e-12, 0.0)
    assert static.as_ps(static.skew) == pytest.approx(-40, abs=0.5)


def test_split_offset_separates_mismatch_and_injection():
    print("static: 2 fC more a cycle with 1 uA of mismatch splits into both parts")
    net = 1e-6
    static = split(300e-12, 300e-12, 2e-15, net=net)
    assert static.as_ps(static.total) == pytest.approx(20, abs=0.5)
    assert static.mismatch == pytest.approx(net * static.pulse, rel=1e-9)
    assert static.pulse == pytest.approx(612.5e-12, abs=1e-12)
    assert static.as_ps(static.mismatch) == pytest.approx(6.125, abs=0.1)
    assert static.as_ps(static.injection) == pytest.approx(13.875, abs=0.5)


def test_split_offset_rejects_a_wrong_slope_or_count():
    print("static: a pump current far from the charge slope, or a cycle short, fails")
    nominal, data = detector_record(detector.STATIC_SKEWS)
    cycles = detector.read_cycles(data, nominal, VDD)
    with pytest.raises(MeasurementError):
        detector.split_offset(cycles, detector.STATIC_SKEWS, 2 * CURRENT, 2 * CURRENT, 0.0)
    with pytest.raises(MeasurementError):
        detector.split_offset(cycles[:-1], detector.STATIC_SKEWS, CURRENT, CURRENT, 0.0)
    with pytest.raises(MeasurementError):
        detector.split_offset(cycles, detector.STATIC_SKEWS, CURRENT, None, 0.0)


# Dead zone

DEAD_SKEWS = detector.DEADZONE_SKEWS


def test_deadzone_gains_of_a_straight_line():
    print("dead zone: a straight line of 100 uA with an offset gives 100 uA everywhere and a ratio of 1")
    late, early, far = detector.deadzone_gains(DEAD_SKEWS, CURRENT * DEAD_SKEWS + 3e-15)
    assert late == pytest.approx(CURRENT, rel=1e-6)
    assert early == pytest.approx(CURRENT, rel=1e-6)
    assert far == pytest.approx(CURRENT, rel=1e-6)


def test_deadzone_gains_of_a_known_dead_zone():
    print("dead zone: 3 ps of no charge either side gives 27 uA near zero, 85 uA across 20 ps")
    charges = [dead_charge(skew, 3e-12) for skew in DEAD_SKEWS]
    late, early, far = detector.deadzone_gains(DEAD_SKEWS, charges)
    assert late == pytest.approx(CURRENT * 60 / 222, rel=1e-6)
    assert early == pytest.approx(CURRENT * 60 / 222, rel=1e-6)
    assert far == pytest.approx(0.85 * CURRENT, rel=1e-6)


def test_deadzone_gains_see_half_the_gain_near_zero():
    print("dead zone: half the gain within 5 ps reads 50 uA near zero, so a factor of 2 shows")
    charges = [CURRENT * (skew / 2 if abs(skew) <= 5e-12 else skew - np.sign(skew) * 2.5e-12)
               for skew in DEAD_SKEWS]
    late, early, far = detector.deadzone_gains(DEAD_SKEWS, charges)
    assert late == pytest.approx(CURRENT / 2, rel=1e-6)
    assert early == pytest.approx(CURRENT / 2, rel=1e-6)
    assert far == pytest.approx(0.875 * CURRENT, rel=1e-6)


@pytest.mark.parametrize("dead_side", ["late", "early"])
def test_deadzone_worst_side_in_both_orders(dead_side):
    print(f"dead zone: a flat step on the {dead_side} side only is the worst side, skews in two orders")
    sign = 1 if dead_side == "late" else -1
    charges = np.array([dead_charge(skew, 3e-12) if sign * skew > 0 else CURRENT * (skew + sign * 3e-12)
                        for skew in DEAD_SKEWS])
    for order in (np.arange(DEAD_SKEWS.size), np.arange(DEAD_SKEWS.size)[::-1]):
        late, early, far = detector.deadzone_gains(DEAD_SKEWS[order], charges[order])
        zone = detector.DeadZone(late, early, far, 0.0, DEAD_SKEWS, charges, 0.0)
        dead, live = (late, early) if dead_side == "late" else (early, late)
        assert dead < 0.6 * live
        assert zone.near == pytest.approx(dead)
        assert zone.ratio == pytest.approx(dead / far)


def test_deadzone_gains_reject_swapped_inputs():
    print("dead zone: charge that falls as the divider lags fails")
    with pytest.raises(MeasurementError):
        detector.deadzone_gains(DEAD_SKEWS, -CURRENT * DEAD_SKEWS)


@pytest.mark.parametrize("skews, charges", [
    (DEAD_SKEWS, np.append(CURRENT * DEAD_SKEWS[:-1], np.nan)),
    (DEAD_SKEWS, CURRENT * DEAD_SKEWS[:-1]),
    (DEAD_SKEWS[2:], CURRENT * DEAD_SKEWS[2:]),
    (DEAD_SKEWS[:4], CURRENT * DEAD_SKEWS[:4]),
    (np.append(DEAD_SKEWS, 0.0), CURRENT * np.append(DEAD_SKEWS, 0.0)),
    (DEAD_SKEWS, None),
])
def test_deadzone_gains_reject_a_missing_or_garbled_input(skews, charges):
    print("dead zone: a NaN, a short list, no near pair, no far point or a point on the centre fails")
    with pytest.raises(MeasurementError):
        detector.deadzone_gains(skews, charges)


def dead_zone_record_file(path, skews, up_delay, dn_delay, dead):
    # Write a detector record as the deck does, with the columns in the deck's order
    nominal, data = detector_record(skews, up_delay=up_delay, dn_delay=dn_delay, dead=dead)
    names = ("time",) + detector.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.12e")
    return nominal


@pytest.mark.parametrize("dead, ratio", [(0.0, 1.0), (3e-12, 60 / 222 / 0.85)])
def test_dead_zone_run_centres_on_the_null_skew(monkeypatch, tmp_path, dead, ratio):
    print(f"dead zone: a {dead * 1e12:g} ps dead zone about a -4 ps null reads a ratio of {ratio:.3f}")
    centre = -4e-12
    skews = centre + np.concatenate([np.full(detector.DEADZONE_WARM_CYCLES, DEAD_SKEWS[0]), DEAD_SKEWS])

    def run(deck, folder, outputs=()):
        dead_zone_record_file(Path(folder) / outputs[0], skews, 300e-12, 304e-12, dead)
        return ""

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector.spice, "last_cpu", lambda: 7.5)
    static = detector.StaticOffset(0.0, 0.0, 0.0, 0.0, CURRENT, centre, CURRENT, 600e-12, 300e-12, 304e-12,
                                   0.0, 0.0, 0.0, 0.0)
    zone = detector.dead_zone(tmp_path, tmp_path / "header.sp", tmp_path / "cells.sp", 0.55, VDD, 30, static)
    assert zone.skews == pytest.approx(DEAD_SKEWS, abs=0.1e-12)
    assert zone.ratio == pytest.approx(ratio, abs=0.02)
    assert zone.far == pytest.approx(CURRENT * (1 - dead / 20e-12), rel=0.02)
    assert zone.cpu == 7.5


def test_dead_zone_run_fails_on_a_garbled_record(monkeypatch, tmp_path):
    print("dead zone: a garbled record fails")

    def run(deck, folder, outputs=()):
        (Path(folder) / outputs[0]).write_text((CASES / "detector_garbled.dat").read_text())
        return ""

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector.spice, "last_cpu", lambda: 1.0)
    static = detector.StaticOffset(0.0, 0.0, 0.0, 0.0, CURRENT, 0.0, CURRENT, 600e-12, 300e-12, 300e-12,
                                   0.0, 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        detector.dead_zone(tmp_path, tmp_path / "header.sp", tmp_path / "cells.sp", 0.55, VDD, 30, static)


# Pump capacitance at the probe

def test_pump_capacitance_is_given_back():
    print("cycles: 450 fF on the pump's side and 1 nA of leakage are fitted and given back")
    skews = [200e-12, -150e-12, 100e-12, 0.0]
    nominal, data = detector_record(skews, capacitance=450e-15, leakage=1e-9)
    windows = detector.quiet_windows(detector.read_cycles(data, nominal, VDD), nominal[-1] + PERIOD / 2)
    capacitance = detector.pump_capacitance(data["time"], data["charge"], data["vctrl"], windows)
    assert capacitance == pytest.approx(450e-15, rel=0.03)
    leakage = detector.pump_leakage(data["time"], data["charge"], data["vctrl"], windows, capacitance)
    assert leakage == pytest.approx(1e-9, rel=0.1)
    cycles = detector.read_cycles(data, nominal, VDD, capacitance)
    expected = [CURRENT * (skew + 40e-12) + 1e-9 * PERIOD for skew in skews]
    assert [cycle.charge for cycle in cycles] == pytest.approx(expected, rel=0.02, abs=0.05e-15)


def test_pump_capacitance_matters():
    print("cycles: the probe alone misses the given-back charge by more than 10%")
    skews = [200e-12, -150e-12, 100e-12, 0.0]
    nominal, data = detector_record(skews, capacitance=450e-15)
    t = data["time"]
    begin, end = nominal[0] - PERIOD / 2, nominal[0] + PERIOD / 2
    raw = np.interp(end, t, data["charge"]) - np.interp(begin, t, data["charge"])
    assert abs(raw - CURRENT * 240e-12) > 0.1 * CURRENT * 240e-12


def test_pump_capacitance_needs_a_moving_vctrl():
    print("cycles: a record whose vctrl stays put cannot give the capacitance")
    nominal, data = detector_record([0.0, 0.0, 0.0], dn_delay=300e-12)
    windows = detector.quiet_windows(detector.read_cycles(data, nominal, VDD), nominal[-1] + PERIOD / 2)
    with pytest.raises(MeasurementError):
        detector.pump_capacitance(data["time"], data["charge"], data["vctrl"], windows)


def test_pump_capacitance_rejects_a_wrong_sign():
    print("cycles: a probe that gains charge as vctrl falls fails")
    nominal, data = detector_record([200e-12, -150e-12, 100e-12], capacitance=-450e-15)
    windows = detector.quiet_windows(detector.read_cycles(data, nominal, VDD), nominal[-1] + PERIOD / 2)
    with pytest.raises(MeasurementError):
        detector.pump_capacitance(data["time"], data["charge"], data["vctrl"], windows)


def ramp_record(vctrl, capacitance, leakage, lag=0.0):
    """Probe charge and vctrl of the ramp deck, with a known capacitance and leakage.

    lag is the time constant of a current that follows each change of slope and dies out within the
    deck's margin.
    """
    times, levels, _ = detector.ramp_points(vctrl)
    t = np.arange(0.0, times[-1], 10e-12)
    v = np.interp(t, times, levels)
    current = leakage - capacitance * np.gradient(v, t)
    if lag:
        # Settle each change of slope with the lag
        for corner in times[1:-1]:
            kick = np.where(t >= corner, np.exp(-np.clip(t - corner, 0, None) / lag), 0.0)
            current += 200e-9 * kick
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))])
    return {"time": t, "vctrl": v, "charge": charge}


def test_ramps_return_to_the_start():
    print("capacitance: the ramps leave vctrl where they found it, one span a slope")
    times, levels, spans = detector.ramp_points(0.6)
    assert len(spans) == len(detector.RAMP_SLOPES)
    assert levels[0] == levels[-1] == pytest.approx(0.6)
    assert np.ptp(levels) < 0.06
    for (begin, end), slope in zip(spans, detector.RAMP_SLOPES):
        change = np.interp(end, times, levels) - np.interp(begin, times, levels)
        assert change == pytest.approx(slope * (end - begin), abs=1e-9)


@pytest.mark.parametrize("lag", [0.0, 0.2e-9])
def test_ramp_capacitance_of_a_known_record(lag):
    print(f"capacitance: 300 fF and 20 nA from the ramps, with a {lag * 1e9:g} ns lag at each corner")
    data = ramp_record(0.6, 300e-15, 20e-9, lag=lag)
    assert detector.ramp_capacitance(data, 0.6) == pytest.approx(300e-15, rel=0.01)


def test_ramp_capacitance_rejects_a_short_record():
    print("capacitance: a record without charge, or one that stops early, fails")
    data = ramp_record(0.6, 300e-15, 0.0)
    with pytest.raises(MeasurementError):
        detector.ramp_capacitance({"time": data["time"], "vctrl": data["vctrl"]}, 0.6)
    short = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        detector.ramp_capacitance(short, 0.6)


def ramp_file(path, data, up_level=0.0):
    # Write a ramp record as the deck does, with the switch gates at their resting levels
    t = data["time"]
    columns = [t, data["vctrl"], np.full(t.size, up_level), np.full(t.size, VDD), np.zeros(t.size),
               np.full(t.size, VDD), data["charge"]]
    with open(path, "w") as handle:
        handle.write("time vctrl up upb dn dnb charge\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def fake_capacitance_deck(monkeypatch, tmp_path, up_level=0.0, cpu=12.5):
    # Stand in for ngspice with a ramp record of 450 fF and 5 nA; returns the header and cells paths
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")

    def run(deck, folder, outputs=()):
        ramp_file(Path(folder) / outputs[0], ramp_record(0.55, 450e-15, 5e-9), up_level=up_level)
        return ""

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector.spice, "last_cpu", lambda: cpu)
    return header, netlist


def test_capacitance_run_drives_the_switches_from_the_detector(monkeypatch, tmp_path):
    print("capacitance: the detector drives the open switches, no filter, 450 fF back and the run's CPU")
    header, netlist = fake_capacitance_deck(monkeypatch, tmp_path)
    capacitance, cpu = detector.capacitance_run(tmp_path, header, netlist, 0.55, VDD)
    assert capacitance == pytest.approx(450e-15, rel=0.01)
    assert cpu == 12.5
    lines = (tmp_path / "capacitance.sp").read_text().splitlines()
    assert "Vprobe pump_out vctrl 0" in lines
    assert any(line.startswith("Xpfd ref div up upb dn dnb ") for line in lines)
    assert any(line.startswith("Xpump up upb dn dnb enable pump_out ") for line in lines)
    assert not any(line.startswith("V") and line.split()[1] in ("up", "upb", "dn", "dnb") for line in lines)
    assert not any("loop_filter" in line for line in lines)
    assert not any("vco_core" in line for line in lines)


def test_capacitance_run_fails_on_a_closed_switch(monkeypatch, tmp_path):
    print("capacitance: an up switch left closed through the ramps fails")
    header, netlist = fake_capacitance_deck(monkeypatch, tmp_path, up_level=VDD)
    with pytest.raises(MeasurementError):
        detector.capacitance_run(tmp_path, header, netlist, 0.55, VDD)


def test_switches_open_needs_every_gate():
    print("capacitance: a record without dnb fails")
    data = ramp_record(0.55, 450e-15, 5e-9)
    data.update(up=np.zeros(data["time"].size), upb=np.full(data["time"].size, VDD),
                dn=np.zeros(data["time"].size))
    with pytest.raises(MeasurementError):
        detector.switches_open(data, VDD)


def test_quiet_windows_skip_the_pulses():
    print("cycles: quiet spans start after the last opening and end before the next edge")
    nominal, data = detector_record([300e-12, -300e-12])
    cycles = detector.read_cycles(data, nominal, VDD)
    windows = detector.quiet_windows(cycles, nominal[-1] + PERIOD / 2)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(max(cycles[0].up_open, cycles[0].dn_open) + 0.5e-9, abs=1e-12)
    assert windows[0][1] == pytest.approx(cycles[1].divider - 0.5e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        detector.quiet_windows(cycles[:1], cycles[0].up_open + 1e-9)


# Oscillator load on vctrl

class DeckWritten(Exception):
    """Stops a run once its deck is written."""


def capture_decks(monkeypatch, tmp_path):
    # Stand in for ngspice, keeping each deck's lines and stopping before any record is read
    header, netlist = tmp_path / "header.sp", tmp_path / "cells.sp"
    written = {}

    def run(deck, folder, outputs=()):
        written[Path(deck).stem] = Path(deck).read_text().splitlines()
        raise DeckWritten()

    monkeypatch.setattr(detector.spice, "run", run)
    return header, netlist, written


def oscillator_load(lines):
    # The vco_core instance and bit sources on vctrl
    cores = [line.split() for line in lines if line.split()[-1:] == ["vco_core"]]
    bits = {line.split()[1]: line.split()[3] for line in lines
            if line.split()[:1] in (["Vb0"], ["Vb1"], ["Vb2"], ["Vb3"], ["Vb4"], ["Vb5"])}
    return cores, bits


@pytest.mark.parametrize("code, levels", [(37, ("{vdd}", "0", "{vdd}", "0", "0", "{vdd}")),
                                          (26, ("0", "{vdd}", "0", "{vdd}", "{vdd}", "0"))])
def test_every_vctrl_deck_holds_the_oscillator_at_the_band_code(monkeypatch, tmp_path, code, levels):
    print(f"vctrl load: window, static, dead-zone and spur decks carry vco_core at code {code}")
    header, netlist, written = capture_decks(monkeypatch, tmp_path)
    static = detector.StaticOffset(0.0, 0.0, 0.0, 0.0, CURRENT, 0.0, CURRENT, 600e-12, 300e-12, 340e-12,
                                   0.0, 250e-15, 0.0, 0.0)
    runs = [lambda: detector.window(tmp_path, header, netlist, 0.55, VDD, code),
            lambda: detector.static_offset(tmp_path, header, netlist, 0.55, VDD, code, CURRENT, CURRENT, 0.0,
                                           0.0, 250e-15),
            lambda: detector.dead_zone(tmp_path, header, netlist, 0.55, VDD, code, static),
            lambda: detector.reference_spur(tmp_path, header, netlist, 0.55, VDD, code, static, 300e6)]
    for run in runs:
        with pytest.raises(DeckWritten):
            run()
    assert sorted(written) == ["deadzone", "spur0", "static", "window_coarse"]
    for name, lines in written.items():
        cores, bits = oscillator_load(lines)
        assert len(cores) == 1, name
        assert cores[0][1:14] == ["tank_p", "tank_n", "vctrl", "b0", "b1", "b2", "b3", "b4", "b5", "tail_off",
                                  "vdd", "0", "0"], name
        assert bits == {f"b{bit}": level for bit, level in enumerate(levels)}, name
        assert "Vtail_off tail_off 0 0" in lines and "Xcoil_load tank_p tank_n vdd coil" in lines, name
        assert "Xfilter vctrl precharge vmid vdd 0 loop_filter" in lines, name


@pytest.mark.parametrize("code", [None, 64, -1, True, 5.0, "5"])
def test_a_vctrl_deck_without_a_band_code_fails(tmp_path, code):
    print(f"vctrl load: code {code!r} writes no deck")
    deck = tmp_path / "window.sp"
    nominal, edges = detector.reference_edges(np.zeros(3))
    with pytest.raises(MeasurementError):
        detector.write_deck(deck, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "window.dat",
                            edges, nominal[-1] + PERIOD, 0.55, code)
    assert not deck.exists()


def test_the_detector_figures_need_a_band_code(tmp_path):
    print("vctrl load: the detector figures without a code fail before any run")
    with pytest.raises(TypeError):
        detector.figures(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, VDD, 0.55, 300e6,
                         CURRENT, CURRENT, 0.0)


# Decks that the detector figures run

@pytest.mark.parametrize("both, expected", [(True, ["capacitance", "window", "static", "deadzone", "spur"]),
                                            (False, ["capacitance", "window", "static"])])
def test_the_loop_bench_leaves_out_the_dead_zone_and_spur(monkeypatch, tmp_path, both, expected):
    print(f"detector figures: dead zone and spur {'run' if both else 'left out'}")
    ran = []
    static = detector.StaticOffset(0.0, 0.0, 0.0, 0.0, CURRENT, 0.0, CURRENT, 600e-12, 300e-12, 340e-12,
                                   0.0, 250e-15, 0.0, 0.0)

    def stand_in(name, value):
        def run(*arguments, **keywords):
            ran.append(name)
            return value
        return run

    monkeypatch.setattr(detector, "capacitance_run", stand_in("capacitance", (250e-15, 1.0)))
    monkeypatch.setattr(detector, "window", stand_in("window", detector.Window(-600e-12, 600e-12, 0.0, 1.0)))
    monkeypatch.setattr(detector, "static_offset", stand_in("static", static))
    monkeypatch.setattr(detector, "dead_zone", stand_in(
        "deadzone", detector.DeadZone(CURRENT, CURRENT, CURRENT, 0.0, np.zeros(2), np.zeros(2), 1.0)))
    monkeypatch.setattr(detector, "reference_spur", stand_in("spur", detector.Spur(1e-4, 3e8, -75.0, 0.0, 0.0, 1.0)))
    found = detector.figures(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, VDD, 0.55, 300e6,
                             CURRENT, CURRENT, 0.0, 23, spur_and_dead_zone=both)
    assert sorted(ran) == sorted(expected)
    assert ("ref_spur_dbc" in found) == both and ("pfd_deadzone_gain_ratio" in found) == both
    assert found["window_late_ps"] == pytest.approx(600) and found["static_pulse_ps"] == pytest.approx(600)
