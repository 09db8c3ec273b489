"""Loop model tests"""

import dataclasses
import math

import numpy as np
import pytest

import model
from model import DESIGN, Loop, ParameterError, Parameters, design, transfer
from model.parameters import parallel

PERIOD = DESIGN.reference_period_s


def linear_parameters(pump_a, kvco, resistance, c1, c2, delay=0.0):
    """One band with a straight tuning line and flat pump currents over a wide vctrl range."""
    vctrl = (-10.0, 10.0)
    return dataclasses.replace(
        DESIGN,
        tuning_vctrl=vctrl,
        tuning_codes=(32,),
        tuning_hz=(tuple(4.0e9 + kvco * (v - 0.6) for v in vctrl),),
        pump_vctrl=vctrl,
        pump_up_a=(pump_a, pump_a),
        pump_dn_a=(pump_a, pump_a),
        pump_leakage_a=(0.0, 0.0),
        filter_r_ohm=resistance,
        filter_c1_f=c1,
        filter_c2_f=c2,
        divider_delay_s=delay,
    )


def with_pump(p, up_scale=1.0, dn_scale=1.0, leakage=0.0):
    """DESIGN with the pump's up and down currents scaled and a flat leakage."""
    return dataclasses.replace(
        p,
        pump_up_a=tuple(up_scale * np.array(p.pump_up_a)),
        pump_dn_a=tuple(dn_scale * np.array(p.pump_dn_a)),
        pump_leakage_a=tuple(leakage for _ in p.pump_vctrl),
    )


def locked_loop(p, cycles=80):
    """A loop run near lock with the pump on, and the time of its next reference edge."""
    band = p.search_band()
    loop = transfer.settled_loop(p, band, p.vctrl_for(band, p.target_hz))
    references = loop.time + PERIOD / 4 + PERIOD * np.arange(cycles)
    transfer.drive(loop, references, references[-1] + PERIOD / 2, [(loop.time, {"pump_en": True})])
    return loop, references[-1] + PERIOD


# Type-II loop against its closed form

def test_phase_step_follows_the_second_order_closed_form():
    # A 200 kHz natural frequency with damping 0.5 and a tiny ripple capacitor
    pump_a, kvco, division = 10e-6, 100e6, 32
    natural = 2 * math.pi * 200e3
    damping = 0.5
    gain = pump_a * kvco / division
    c1 = gain / natural ** 2
    resistance = 2 * damping * natural / gain
    p = linear_parameters(pump_a, kvco, resistance, c1, c1 / 1000, delay=150e-12)

    step = 50e-12
    errors = model.step_response(p, step, 400, band=32)
    print(f"model: step response of {errors.size} edges, last {errors[-1] * 1e12:.3f} ps")

    # Compare with step * exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    t = PERIOD * np.arange(errors.size)
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = step * np.exp(-damping * natural * t) * (
        np.cos(damped * t) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    assert np.max(np.abs(errors - expected)) < 0.02 * step


def test_phase_step_with_twice_the_pump_current_misses_the_closed_form():
    natural = 2 * math.pi * 200e3
    gain = 10e-6 * 100e6 / 32
    c1 = gain / natural ** 2
    resistance = natural / gain
    p = linear_parameters(20e-6, 100e6, resistance, c1, c1 / 1000)
    step = 50e-12
    errors = model.step_response(p, step, 400, band=32)
    t = PERIOD * np.arange(errors.size)
    damped = natural * math.sqrt(0.75)
    expected = step * np.exp(-0.5 * natural * t) * (np.cos(damped * t) - 0.5 / math.sqrt(0.75) * np.sin(damped * t))
    assert np.max(np.abs(errors - expected)) > 0.1 * step


def test_step_starts_at_the_step_with_the_divider_lagging():
    # The up pulse speeds the oscillator a little before the first divider edge arrives
    errors = model.step_response(DESIGN, 100e-12, 5)
    assert errors[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert errors[1] < errors[0]


# Event-driven loop against its z-domain reduction

@pytest.mark.parametrize("offset_hz", [0.0, 0.5e6, -0.5e6])
def test_small_step_agrees_with_the_z_domain_reduction(offset_hz):
    step = 20e-12
    event = model.step_response(DESIGN, step, 40, offset_hz=offset_hz)
    linear = transfer.linear_step_response(DESIGN, step, 40, offset_hz=offset_hz)
    print(f"model: largest difference {np.max(np.abs(event - linear)) * 1e15:.1f} fs at {offset_hz / 1e6:g} MHz")
    assert event.shape == linear.shape == (41,)
    assert np.max(np.abs(event - linear)) < 0.01 * step


def test_design_crossover_and_margin():
    f = np.logspace(5, 7.5, 400)
    gain = transfer.open_loop(DESIGN, f)
    crossover = f[np.argmin(np.abs(np.abs(gain) - 1))]
    margin = 180 + np.degrees(np.angle(transfer.open_loop(DESIGN, crossover)))
    print(f"model: crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} degrees")
    assert 1.4e6 < crossover < 2.8e6
    assert margin >= 60


def optimal_loop(ratio, pump_scale=1.0, resistance=12e3, c2=4.6e-12, kvco=300e6):
    """A type-II third-order loop with C1 + C2 = ratio C2, crossing at the zero's and pole's geometric mean."""
    c1 = (ratio - 1) * c2
    crossing = math.sqrt(ratio) / (resistance * c1)

    # Pump current for unit gain there: Icp Kvco sqrt(b) / (N w^2 (C1 + C2)) = 1
    pump_a = DESIGN.division * crossing ** 2 * (c1 + c2) / (math.sqrt(ratio) * kvco)
    p = linear_parameters(pump_scale * pump_a, kvco, resistance, c1, c2)
    return p, crossing / (2 * math.pi)


def design_point(p):
    # Design point at the one listed band
    return transfer.design_point(p, transfer.operating_point(p, band=32))


def continuous_peaking_db(p, kvco):
    # Closed-loop peaking of the continuous-time loop, on its own grid
    f = np.logspace(3, 7.5, 20000)
    s = 2j * np.pi * f
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = p.pump_current(0.6) * kvco * impedance / (p.division * s)
    closed = 20 * np.log10(np.abs(gain / (1 + gain)))
    return float(closed.max() - closed[0])


@pytest.mark.parametrize("ratio", [14, 7])
def test_design_point_of_a_loop_at_its_best_margin(ratio):
    p, crossover = optimal_loop(ratio)
    margin = math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio))))
    found = design_point(p)
    print(f"design point: (C1+C2)/C2 = {ratio} crosses at {found.crossover_hz / 1e6:.3f} MHz "
          f"(expected {crossover / 1e6:.3f}) with {found.phase_margin_deg:.2f} degrees (expected {margin:.2f}), "
          f"peaking {found.peaking_db:.2f} dB")
    assert found.crossover_hz == pytest.approx(crossover, rel=0.005)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.3)
    assert found.peaking_db == pytest.approx(continuous_peaking_db(p, 300e6), abs=0.05)


def test_design_point_off_its_best_margin():
    # Four times the pump current doubles the crossover at high gain and loses margin
    p, crossover = optimal_loop(14, pump_scale=4.0)
    best = design_point(optimal_loop(14)[0])
    found = design_point(p)
    print(f"design point: four times the pump crosses at {found.crossover_hz / 1e6:.3f} MHz "
          f"with {found.phase_margin_deg:.2f} degrees")
    assert 1.6 * crossover < found.crossover_hz < 4.0 * crossover
    assert 0 < found.phase_margin_deg < best.phase_margin_deg - 5
    assert found.peaking_db > best.peaking_db


def test_design_point_refuses_a_loop_that_never_crosses():
    print("design point: a pump of 1 pA leaves the gain below one everywhere, and a NaN C2 fails")
    p, _ = optimal_loop(14)
    with pytest.raises(ParameterError):
        design_point(p.replace(pump_up_a=(1e-12, 1e-12), pump_dn_a=(1e-12, 1e-12)))
    with pytest.raises(ParameterError):
        design_point(p.replace(filter_c2_f=float("nan")))


def test_transfer_functions_at_their_limits():
    assert abs(transfer.from_divider(DESIGN, 1e3)) == pytest.approx(32, rel=1e-3)
    assert abs(transfer.from_oscillator(DESIGN, 1e3)) < 1e-3
    assert abs(transfer.from_oscillator(DESIGN, 60e6)) == pytest.approx(1, abs=0.1)

    # Pump noise at low offsets is undone by the loop: divider gain over the pump gain
    point = transfer.operating_point(DESIGN)
    expected = 2 * math.pi * DESIGN.division / point.pump_a
    assert abs(transfer.from_pump_current(DESIGN, 1e3)) == pytest.approx(expected, rel=1e-2)
    assert abs(transfer.from_resistor(DESIGN, 1e8)) < abs(transfer.from_resistor(DESIGN, 1e6))
    with pytest.raises(ParameterError):
        transfer.open_loop(DESIGN, [1e6, float("nan")])


# Static offset from pump mismatch and leakage

@pytest.mark.parametrize("up_scale, dn_scale", [(1.0, 1.04), (1.04, 1.0)])
def test_mismatch_gives_offset_of_mismatch_times_reset_pulse(up_scale, dn_scale):
    p = with_pump(DESIGN, up_scale, dn_scale)
    errors = model.step_response(p, 0.0, 1500)
    settled = float(np.mean(errors[-50:]))

    # Up and down charge balance when the up pulse is longer by the offset
    band = p.search_band()
    vctrl = p.vctrl_for(band, p.target_hz)
    up = np.interp(vctrl, p.pump_vctrl, p.pump_up_a)
    dn = np.interp(vctrl, p.pump_vctrl, p.pump_dn_a)
    expected = p.reset_pulse_s * (dn - up) / up
    print(f"model: settled offset {settled * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert abs(expected) > 20e-12
    assert settled == pytest.approx(expected, abs=1e-12)

    # Without offsets the same loop settles on zero
    clean = model.step_response(p.without_offsets(), 0.0, 1500)
    assert abs(np.mean(clean[-50:])) < 0.2e-12


def test_leakage_into_vctrl_makes_the_divider_lead():
    leakage = 100e-9
    p = with_pump(DESIGN, leakage=leakage)
    errors = model.step_response(p, 0.0, 1500)
    expected = -leakage * PERIOD / DESIGN.pump_current(0.57)
    assert float(np.mean(errors[-50:])) == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_detector_skew_moves_the_divider_by_the_skew(skew):
    p = dataclasses.replace(DESIGN, detector_skew_s=skew, divider_delay_s=100e-12)
    errors = model.step_response(p, 0.0, 1500)
    assert float(np.mean(errors[-50:])) == pytest.approx(-skew, abs=0.5e-12)


def test_injected_charge_makes_the_divider_lead():
    charge = 2e-15
    p = dataclasses.replace(DESIGN, reset_charge_c=charge)
    errors = model.step_response(p, 0.0, 1500)
    expected = -charge / DESIGN.pump_current(0.57)
    print(f"model: injected charge gives {np.mean(errors[-50:]) * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert float(np.mean(errors[-50:])) == pytest.approx(expected, abs=0.5e-12)
    clean = model.step_response(p.without_offsets(), 0.0, 1500)
    assert abs(np.mean(clean[-50:])) < 0.2e-12


# Reference that stops

def test_stopped_reference_droops_then_tristates():
    p = DESIGN
    loop, last = locked_loop(p)
    loop.advance(last)

    # Run past the next divider edge with no reference
    while not loop.dn:
        loop.advance(loop.next_event())
    start, v0, v1 = loop.time, loop.vctrl, loop.c1_voltage
    assert loop.vctrl > 0.35

    # Droop with DN on, against the filter's answer to a constant current
    # The voltage across R relaxes with the ripple time constant, and the charge falls at I
    total = p.filter_c1_f + p.filter_c2_f
    ripple = p.filter_r_ohm * p.filter_c1_f * p.filter_c2_f / total
    current = p.pump_current(v0)
    for span in (0.5e-9, 1e-9, 2e-9):
        loop.advance(start + span)
        across = -current * ripple / p.filter_c2_f + (v0 - v1 + current * ripple / p.filter_c2_f) * math.exp(-span / ripple)
        expected = (p.filter_c2_f * v0 + p.filter_c1_f * v1 - current * span + p.filter_c1_f * across) / total
        assert loop.dn and not loop.up
        assert loop.vctrl == pytest.approx(expected, abs=1e-6)
        assert v0 - loop.vctrl > current * span / total

    # The divider runs on while DN stays on
    rises = []
    while loop.time < start + 40e-9:
        rises += [time for time, _, level in loop.advance(loop.next_event()) if level == 1]
    print(f"model: vctrl drooped from {v0:.4f} to {loop.vctrl:.4f} V over 40 ns, {len(rises)} divider edges")
    assert 4 <= len(rises) <= 6
    assert loop.vctrl < v0 - 0.1

    # Tri-state: the charge on both capacitors stays put
    loop.set_controls(pump_en=False)
    charge = p.filter_c1_f * loop.c1_voltage + p.filter_c2_f * loop.vctrl
    loop.advance(loop.time + 500e-9)
    assert p.filter_c1_f * loop.c1_voltage + p.filter_c2_f * loop.vctrl == pytest.approx(charge, rel=1e-9)
    assert loop.vctrl == pytest.approx(charge / total, abs=1e-6)
    assert loop.dn


def test_bias_off_stops_the_oscillator_and_the_divider():
    loop = Loop(DESIGN)
    assert loop.next_event() == math.inf
    assert loop.advance(1e-6) == []
    loop.set_controls(bias_en=True)
    assert loop.next_event() == pytest.approx(1e-6 + DESIGN.bias_settle_s)
    loop.advance(1e-6 + DESIGN.bias_settle_s + 20e-9)
    assert loop.frequency > 3e9
    loop.set_controls(bias_en=False)
    assert loop.frequency == 0.0
    assert loop.next_event() == math.inf or loop.next_event() <= loop.time + DESIGN.divider_delay_s


def test_precharge_settles_on_vmid():
    loop = Loop(DESIGN)
    loop.set_controls(bias_en=True, precharge=True)
    loop.advance(4e-6)
    print(f"model: vctrl {loop.vctrl:.4f} V after 4 us of precharge")
    assert loop.vctrl == pytest.approx(DESIGN.vmid_v, abs=1e-3)


def precharge_settle(p, limit=4e-6, step=5e-9):
    # First time after enable from which the model's vctrl stays within 1% of vmid
    loop = Loop(p)
    loop.set_controls(bias_en=True, precharge=True)
    settled = None
    while loop.time < limit:
        loop.advance(loop.time + step)
        inside = abs(loop.vctrl - p.vmid_v) <= 0.01 * p.vmid_v
        settled = settled if inside and settled is not None else (loop.time if inside else None)
    return settled


def test_precharge_settles_through_the_bypass():
    # Charge C1 and C2 together through the switch and the bypass, as the fit's solution has it
    p = DESIGN
    bypassed = precharge_settle(p)
    expected = model.fit._precharge_time(p.precharge_ohm, p.precharge_bypass_ohm, p.vmid_v, p.filter_r_ohm,
                                         p.filter_c1_f, p.filter_c2_f, 0.01)
    tau = (p.precharge_ohm + p.zero_resistance(True)) * (p.filter_c1_f + p.filter_c2_f)
    print(f"model: precharge within 1% after {bypassed * 1e9:.0f} ns, fit {expected * 1e9:.0f} ns, "
          f"one pole {4.605 * tau * 1e9:.0f} ns")
    assert bypassed == pytest.approx(expected, abs=5e-9)
    assert bypassed == pytest.approx(4.605 * tau, rel=0.05)

    # A bypass twice as resistive settles later, and none at all much later
    weaker = precharge_settle(p.replace(precharge_bypass_ohm=2 * p.precharge_bypass_ohm))
    through_r = precharge_settle(p.replace(precharge_bypass_ohm=1e12))
    print(f"model: {weaker * 1e9:.0f} ns with twice the bypass, {through_r * 1e9:.0f} ns without one")
    assert weaker > bypassed + 10e-9
    assert through_r > 2.5 * bypassed


@pytest.mark.parametrize("precharge", [False, True])
def test_zero_resistor_is_bypassed_only_during_the_precharge(precharge):
    # A step on C2 alone relaxes into C1 through the series resistance, with the bias off
    p = DESIGN
    loop = Loop(p)
    loop.preset(0.6)
    loop.set_controls(precharge=precharge)
    loop.vctrl_value += 0.01
    loop.advance(5e-9)
    resistance = parallel(p.filter_r_ohm, p.precharge_bypass_ohm) if precharge else p.filter_r_ohm
    tau = resistance * p.filter_c1_f * p.filter_c2_f / (p.filter_c1_f + p.filter_c2_f)
    share = p.filter_c2_f / (p.filter_c1_f + p.filter_c2_f)
    expected = 0.6 + 0.01 * (share + (1 - share) * math.exp(-5e-9 / tau))
    print(f"model: vctrl {loop.vctrl:.6f} V 5 ns after a 10 mV step, expected {expected:.6f} V")
    assert loop.vctrl == pytest.approx(expected, abs=1e-6)
    assert p.zero_resistance(precharge) == pytest.approx(resistance)


# Lock-window samplers

@pytest.mark.parametrize("skew, up_wide, dn_wide", [
    (0.6e-9, 1, 0), (0.3e-9, 0, 0), (-0.3e-9, 0, 0), (-0.6e-9, 0, 1)])
def test_window_samplers(skew, up_wide, dn_wide):
    # The reference edge moves early by skew, and the divider stays where it was
    p = DESIGN
    loop, last = locked_loop(p)
    loop.set_controls(pump_en=False)
    loop.advance(last - skew)
    loop.reference_edge()
    loop.advance(last + 2.5e-9)
    assert (loop.up_wide, loop.dn_wide) == (up_wide, dn_wide)


# Post-divider synchronisers

def test_select_loads_two_clocks_after_the_toggle():
    loop = Loop(DESIGN)
    loop.set_controls(bias_en=True)
    loop.advance(DESIGN.bias_settle_s + 10e-9)
    assert loop.loaded_select == 0 and not loop.output_active
    loop.set_controls(select=2, sel_req=True, out_en=True)

    # One 1.0 GHz period is not enough, and three are
    period = 4 / loop.frequency
    loop.advance(loop.time + 0.9 * period)
    assert loop.loaded_select == 0 and not loop.output_active
    loop.advance(loop.time + 2.2 * period)
    assert loop.loaded_select == 2 and loop.output_active

    # No clock, no load
    loop.set_controls(bias_en=False, select=1, sel_req=False)
    loop.advance(loop.time + 10e-9)
    assert loop.loaded_select == 2 and not loop.output_active


def test_tuning_shift_moves_the_frequency():
    loop = transfer.settled_loop(DESIGN, 27, 0.6)
    before = loop.frequency
    loop.shift_tuning(-40e6)
    assert loop.frequency == pytest.approx(before - 40e6)


# Missing and garbled parameters

def test_missing_parameter_fails():
    fields = {field.name: getattr(DESIGN, field.name) for field in dataclasses.fields(DESIGN)}
    del fields["filter_c1_f"]
    with pytest.raises(TypeError):
        Parameters(**fields)
    fields = {field.name: getattr(DESIGN, field.name) for field in dataclasses.fields(DESIGN)}
    del fields["precharge_bypass_ohm"]
    with pytest.raises(TypeError):
        Parameters(**fields)


@pytest.mark.parametrize("change", [
    {"filter_c1_f": "26.4p"},
    {"filter_r_ohm": float("nan")},
    {"filter_c2_f": -1.6e-12},
    {"reset_pulse_s": 0.0},
    {"precharge_bypass_ohm": 0.0},
    {"precharge_bypass_ohm": None},
    {"division": 16},
    {"pump_up_a": (1e-4, 1e-4)},
    {"pump_vctrl": (0.0, 0.9, 0.3, 1.2)},
    {"tuning_hz": DESIGN.tuning_hz[:10]},
    {"tuning_hz": tuple(row[::-1] for row in DESIGN.tuning_hz)},
    {"tuning_codes": tuple(range(1, 65))},
    {"bank_hz": DESIGN.bank_hz[:63]},
    {"bank_hz": DESIGN.bank_hz[::-1]},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(ParameterError):
        dataclasses.replace(DESIGN, **change)


def test_loop_refuses_bad_input():
    with pytest.raises(TypeError):
        Loop({"filter_r_ohm": 12e3})
    loop = Loop(DESIGN)
    with pytest.raises(TypeError):
        loop.set_controls(bogus=True)
    with pytest.raises(ValueError):
        loop.set_controls(band=64)
    loop.advance(1e-9)
    with pytest.raises(ValueError):
        loop.advance(0.5e-9)


def test_design_values_match_their_sources():
    f = np.array(DESIGN.tuning_hz)
    assert f.min() == pytest.approx(3.469e9, rel=1e-6)
    assert f.max() == pytest.approx(4.524e9, rel=1e-6)
    band = DESIGN.search_band()
    slopes = [DESIGN.kvco(band, v) for v in DESIGN.tuning_vctrl[:-1]]
    assert min(slopes) == pytest.approx(min(design.KVCO_HZ_PER_V), rel=0.1)
    assert max(slopes) == pytest.approx(max(design.KVCO_HZ_PER_V), rel=0.1)
    assert DESIGN.pump_current(0.6) == pytest.approx(107.7e-6)
    assert DESIGN.up_sample_delay_s - DESIGN.reset_pulse_s == pytest.approx(436e-12)
