"""Loop model fit tests"""

import dataclasses
import math

import numpy as np
import pytest

from model import DESIGN, ParameterError, fit, transfer
from model.loop import Segment
from model.parameters import CODES, parallel
from shalor import fit as bench_fit

R, C1, C2 = 12e3, 26.4e-12, 1.6e-12


def admittance(frequency, r=R, c1=C1, c2=C2):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


# Filter

def test_filter_values_from_three_points():
    points = np.array(bench_fit.FILTER_POINTS_HZ)
    r, c1, c2 = fit.filter_values(points, admittance(points))
    print(f"fit: R {r:.1f} ohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    assert r == pytest.approx(R, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_filter_with_a_quarter_c1_is_seen():
    points = np.array(bench_fit.FILTER_POINTS_HZ)
    _, c1, c2 = fit.filter_values(points, admittance(points, c1=C1 / 4))
    assert c1 == pytest.approx(C1 / 4, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


@pytest.mark.parametrize("frequency, values", [
    ((20e3, 500e3), admittance((20e3, 500e3))),
    ((20e3, 500e3, 100e6), admittance((20e3, 500e3))),
    ((100e6, 500e3, 20e3), admittance((100e6, 500e3, 20e3))),
    ((20e3, 500e3, 100e6), np.array([1e-3, 1e-3, 1e-3], dtype=complex)),
    ((20e3, 500e3, 100e6), np.array([np.nan, 1j, 1j])),
])
def test_filter_refuses_bad_input(frequency, values):
    with pytest.raises(ParameterError):
        fit.filter_values(frequency, values)


# Settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    start = 1e-6
    signal = np.where(t < start, 0.0, 0.6 * (1 - np.exp(-(t - start) / tau)))
    settled = fit.settle_time(t, signal, start)
    expected = tau * math.log(100 * (1 - math.exp(-9e-6 / tau)))
    assert settled == pytest.approx(expected, abs=2e-10)


def test_settle_time_refuses_an_unsettled_or_bad_record():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ParameterError):
        fit.settle_time(t, np.sin(2 * np.pi * 10e6 * t) + 1, 0.0)
    with pytest.raises(ParameterError):
        fit.settle_time(t, np.ones(10), 0.0)
    with pytest.raises(ParameterError):
        fit.settle_time(t, np.ones_like(t), 2e-6)


def precharge_record(resistance, bypass, start=0.0, stop=2e-6, step=2e-9):
    # vctrl and the zero node precharged from 0 V by the model's own filter solution
    segment = Segment(0.0, 0.0, 0.0, 0.0, 1 / resistance, 0.6, parallel(R, bypass), C1, C2)
    t = np.arange(0.0, stop + step / 2, step)
    span = np.clip(t - start, 0.0, None)
    vctrl, zero = np.array([segment.at(value)[:2] for value in span]).T
    return t, vctrl, zero


def test_precharge_resistance_round_trip():
    settle = fit._precharge_time(5e3, 300.0, 0.6, R, C1, C2, 0.01)
    print(f"fit: precharge through 5 kohm with a 300 ohm bypass settles in {settle * 1e9:.1f} ns")
    assert fit.precharge_resistance(settle, 0.6, R, C1, C2, 300.0) == pytest.approx(5e3, rel=1e-6)

    # Twice the time is more than twice the resistance, because C1 takes its share through the bypass
    assert fit.precharge_resistance(2 * settle, 0.6, R, C1, C2, 300.0) > 2 * 5e3
    for settle in (0.0, 10.0):
        with pytest.raises(ParameterError):
            fit.precharge_resistance(settle, 0.6, R, C1, C2, 300.0)


def test_precharge_time_takes_the_bypass():
    # Without the bypass C1 charges through R, so the precharge is much slower
    bypassed = fit._precharge_time(2e3, 300.0, 0.6, R, C1, C2, 0.01)
    through_r = fit._precharge_time(2e3, 1e12, 0.6, R, C1, C2, 0.01)
    print(f"fit: {bypassed * 1e9:.1f} ns with the bypass, {through_r * 1e9:.1f} ns through R alone")
    assert bypassed == pytest.approx(4.605 * (2e3 + 300 * R / (R + 300)) * (C1 + C2), rel=0.05)
    assert through_r > 3 * bypassed

    # Take a bypass of half its true resistance, and the switch takes the rest
    settle = fit._precharge_time(2e3, 600.0, 0.6, R, C1, C2, 0.01)
    assert fit.precharge_resistance(settle, 0.6, R, C1, C2, 300.0) > 1.05 * 2e3
    with pytest.raises(ParameterError):
        fit.precharge_resistance(settle, 0.6, R, C1, C2, None)


@pytest.mark.parametrize("bypass", [300.0, 600.0])
def test_bypass_resistance_from_a_record(bypass):
    t, vctrl, zero = precharge_record(2e3, bypass, start=20e-9)
    found = fit.bypass_resistance(t, vctrl, zero, 20e-9, R, C1)
    print(f"fit: bypass {found:.1f} ohm from a record made with {bypass:.0f} ohm")
    assert found == pytest.approx(bypass, rel=0.02)


def test_bypass_resistance_refuses_no_bypass_or_bad_input():
    t, vctrl, zero = precharge_record(2e3, 1e12, start=20e-9)
    with pytest.raises(ParameterError):
        fit.bypass_resistance(t, vctrl, zero, 20e-9, R, C1)
    t, vctrl, zero = precharge_record(2e3, 300.0, start=20e-9)
    for broken in ((t, vctrl, zero[:-1], 20e-9), (t, vctrl, np.where(t > 1e-6, np.nan, zero), 20e-9),
                   (t, vctrl, zero, 5e-6), (t, vctrl, vctrl, 20e-9), (t[::-1], vctrl, zero, 20e-9)):
        with pytest.raises(ParameterError):
            fit.bypass_resistance(*broken, R, C1)


# Pump and detector

def test_pump_curves_take_down_from_up_less_net():
    vctrl = np.array([0.3, 0.6, 0.9])
    up = np.array([110e-6, 107e-6, 100e-6])
    net = np.array([2e-6, 0.5e-6, -1e-6])
    points, up_out, dn_out, leak = fit.pump_curves(vctrl, up, up, net, np.zeros(3), 1.2)
    assert points == (0.0, 0.3, 0.6, 0.9, 1.2)
    assert dn_out[1:4] == pytest.approx(tuple(up - net))
    assert up_out[-1] == 0.0 and dn_out[0] == 0.0
    assert up_out[0] == up[0] and dn_out[-1] == dn_out[-2]


@pytest.mark.parametrize("change", [
    {"vctrl": [0.3, 0.6]}, {"vctrl": [0.6, 0.3, 0.9]}, {"vctrl": [0.0, 0.6, 0.9]},
    {"net": [200e-6, 0.0, 0.0]}, {"up": [1e-4, -1e-4, 1e-4]}, {"up": "107u"},
])
def test_pump_curves_refuse_bad_input(change):
    values = {"vctrl": [0.3, 0.6, 0.9], "up": [1e-4] * 3, "net": [0.0] * 3}
    values.update(change)
    with pytest.raises(ParameterError):
        fit.pump_curves(values["vctrl"], values["up"], [1e-4] * 3, values["net"], [0.0] * 3, 1.2)


def test_sampler_delays_from_the_window():
    up, dn = fit.sampler_delays(-400e-12, 500e-12, 554e-12)
    assert up == pytest.approx(1054e-12)
    assert dn == pytest.approx(954e-12)
    with pytest.raises(ParameterError):
        fit.sampler_delays(400e-12, 500e-12, 554e-12)


def test_stage_delay_takes_the_latest_input_edge():
    inputs = np.arange(10) * 125e-12
    outputs = inputs[1::2] + 40e-12
    assert fit.stage_delay(inputs, outputs) == pytest.approx(40e-12)
    with pytest.raises(ParameterError):
        fit.stage_delay(inputs + 1e-9, outputs)
    with pytest.raises(ParameterError):
        fit.stage_delay(inputs[::-1], outputs)


# Tuning table

def test_unlisted_bands_follow_from_the_bank_and_one_curve():
    # The design table is exactly additive in 1/f^2, so three listed codes rebuild it all
    table = fit.tuning(0.6, DESIGN.bank_hz, [26, 27, 28], DESIGN.tuning_vctrl,
                       {code: DESIGN.tuning_hz[code] for code in (26, 27, 28)})
    p = dataclasses.replace(DESIGN, **table)
    for code in (0, 13, 40, 63):
        assert p.tuning_curve(code) == pytest.approx(DESIGN.tuning_hz[code], rel=1e-9)
    with pytest.raises(ParameterError):
        fit.tuning(0.6, DESIGN.bank_hz[:32], [27], DESIGN.tuning_vctrl, {27: DESIGN.tuning_hz[27]})


# Bench side

def chain_waveforms(delay):
    """Tank and divider stages as ideal waves, each stage late on its input by its delay."""
    t = np.arange(0, 30e-9, 1e-12)
    data = {"time": t, "tank": np.sin(2 * np.pi * 4e9 * t)}
    period = 0.25e-9
    total = 0.0
    for name, divide in (("prescaler", 2), ("buffer", 2), ("stage1", 4), ("stage2", 8),
                         ("stage3", 16), ("stage4", 32)):
        total += delay[name]
        high = ((t - total) / (period * divide)) % 1.0 < 0.5
        data[name] = np.where(high, 0.3, -0.3) if name == "prescaler" else np.where(high, 1.2, 0.0)
    return data


def test_chain_delay_sums_the_stages():
    # The buffer and first stage are slower than half their input period, as at the slow corner
    delay = {"prescaler": 30e-12, "buffer": 280e-12, "stage1": 260e-12, "stage2": 75e-12,
             "stage3": 80e-12, "stage4": 90e-12}
    stages, summed = bench_fit.chain_delay(chain_waveforms(delay))
    print(f"fit: chain delay {summed * 1e12:.1f} ps")
    assert summed == pytest.approx(sum(delay.values()), abs=3e-12)
    for name in delay:
        assert stages[name] == pytest.approx(delay[name], abs=1.5e-12)

    # A stage that stops fails
    data = chain_waveforms(delay)
    data["stage3"] = np.zeros_like(data["time"])
    with pytest.raises(bench_fit.FitError):
        bench_fit.chain_delay(data)


def test_top_ports_read_and_refused(tmp_path):
    ports = bench_fit.top_ports()
    assert "div_clk" in ports and "pump_en" in ports
    garbled = tmp_path / "top.sp"
    garbled.write_text(".subckt shalor_analog ref_clk b0 vdd vss\n.ends\n")
    with pytest.raises(bench_fit.FitError):
        bench_fit.top_ports(garbled)
    garbled.write_text("* nothing here\n")
    with pytest.raises(bench_fit.FitError):
        bench_fit.top_ports(garbled)


def test_filter_figures_from_written_files(tmp_path):
    # Write an admittance sweep and a settling record with known answers
    frequency = np.logspace(4, np.log10(200e6), 93)
    values = admittance(frequency)
    (tmp_path / "admittance.dat").write_text(
        "frequency frequency_hz admittance_real admittance_imag\n"
        + "".join(f"{f} {f} {y.real} {y.imag}\n" for f, y in zip(frequency, values)))
    start = bench_fit.ENABLE_S
    t, vctrl, zero = precharge_record(1.8e3, 300.0, start=start, stop=5e-6)
    on = t >= start
    bias = np.where(on, 50e-6 * (1 - np.exp(-(t - start) / 20e-9)), 0.0)
    (tmp_path / "settle.dat").write_text(
        "time bias_current vctrl_volts vmid_volts zero_volts\n"
        + "".join(f"{a} {b} {c} 0.6 {d}\n" for a, b, c, d in zip(t, bias, vctrl, zero)))
    figures = bench_fit.read_filter_figures(tmp_path / "admittance.dat", tmp_path / "settle.dat")
    print(f"fit: bypass {figures['precharge_bypass_ohm']:.1f} ohm, switch and divider "
          f"{figures['precharge_ohm']:.1f} ohm")
    assert figures["filter_c1_f"] == pytest.approx(C1, rel=1e-4)
    assert figures["bias_settle_s"] == pytest.approx(20e-9 * math.log(100), abs=3e-9)
    assert figures["vmid_v"] == 0.6
    assert figures["precharge_bypass_ohm"] == pytest.approx(300.0, rel=0.02)
    assert figures["precharge_ohm"] == pytest.approx(1.8e3, rel=0.02)

    # A record without the zero node fails
    (tmp_path / "settle.dat").write_text(
        "time bias_current vctrl_volts vmid_volts\n"
        + "".join(f"{a} {b} {c} 0.6\n" for a, b, c in zip(t, bias, vctrl)))
    with pytest.raises(bench_fit.FitError):
        bench_fit.read_filter_figures(tmp_path / "admittance.dat", tmp_path / "settle.dat")

    # A missing column fails
    (tmp_path / "settle.dat").write_text("time bias_current\n0 0\n1 1\n")
    with pytest.raises(bench_fit.FitError):
        bench_fit.read_filter_figures(tmp_path / "admittance.dat", tmp_path / "settle.dat")


def test_detector_figures_checked():
    figures = {name: 1.0 for name in bench_fit.DETECTOR_FIGURES}
    assert bench_fit.check_detector(figures)["window_late_ps"] == 1.0
    for broken in ({"window_late_ps": "wide"}, {"static_injection_ps": float("nan")}):
        with pytest.raises(bench_fit.FitError):
            bench_fit.check_detector({**figures, **broken})
    del figures["static_dn_delay_ps"]
    with pytest.raises(bench_fit.FitError):
        bench_fit.check_detector(figures)


def test_bank_needs_every_code():
    assert len(DESIGN.bank_hz) == CODES


def test_divider_deck_runs_the_top_with_the_shared_step(tmp_path):
    deck = tmp_path / "divider.sp"
    bench_fit.write_divider_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                                 tmp_path / "divider.dat", 26, 0.55)
    text = deck.read_text()
    assert text.startswith("* Divider delay\n")
    assert f"tran {bench_fit.MAX_STEP_S:.3e}" in text and "method=trap" in text
    assert "v(vctrl)=0.550000" in text
    assert "Vb1 b1_source 0 {vdd}" in text and "Vb0 b0_source 0 0" in text
    assert "shalor_analog" in text and "set num_threads=1" in text


def test_divider_deck_ties_every_node_to_ground(tmp_path):
    deck = tmp_path / "divider.sp"
    bench_fit.write_divider_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                                 tmp_path / "divider.dat", 26, 0.55)
    options = [line for line in deck.read_text().splitlines() if line.startswith(".options")]
    assert options == [".options method=trap rshunt=1e+10"]


def test_filter_deck_drives_the_second_filter(tmp_path):
    deck = tmp_path / "filter.sp"
    bench_fit.write_filter_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                                tmp_path / "admittance.dat", tmp_path / "settle.dat", 0.6, 5)
    text = deck.read_text()
    assert "Vdrive driven 0 DC 0.600000 AC 1" in text
    assert "tank_p tank_n driven b0 b1 b2 b3 b4 b5 tail_off vdd 0 0 vco_core" in text
    assert "Vb0 b0 0 {vdd}" in text and "Vb1 b1 0 0" in text and "Vb2 b2 0 {vdd}" in text
    assert "Xfilter vctrl precharge vmid vdd 0 loop_filter" in text
    assert "ac dec 20 10k 200meg" in text


def test_filter_deck_sweeps_again_at_both_ends(tmp_path):
    deck = tmp_path / "filter.sp"
    ends = [(0.35, tmp_path / "admittance_low.dat"), (0.85, tmp_path / "admittance_high.dat")]
    bench_fit.write_filter_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                                tmp_path / "admittance.dat", tmp_path / "settle.dat", 0.6, 5, ends)
    lines = deck.read_text().splitlines()
    assert lines.count("ac dec 20 10k 200meg") == 3
    low, high = lines.index("alter vdrive dc = 0.350000"), lines.index("alter vdrive dc = 0.850000")
    assert any(line.startswith("tran ") for line in lines[:low]) and low < high
    assert lines[low + 5].startswith("wrdata ") and lines[low + 5].endswith(
        "admittance_low.dat frequency_hz admittance_real admittance_imag")


def admittance_file(path, frequency, values):
    path.write_text("frequency frequency_hz admittance_real admittance_imag\n"
                    + "".join(f"{f} {f} {y.real} {y.imag}\n" for f, y in zip(frequency, values)))
    return path


@pytest.mark.parametrize("c2", [4.4e-12, 3.5e-12])
def test_end_c2_with_a_shunt_conductance(tmp_path, c2):
    print(f"end C2: {c2 * 1e12:g} pF beside 0.1 uS, with R and C1 from the locked sweep")
    frequency = np.logspace(4, np.log10(200e6), 93)
    path = admittance_file(tmp_path / "low.dat", frequency, admittance(frequency, c2=c2) + 1e-7)
    assert bench_fit.end_c2(path, R, C1) == pytest.approx(c2, rel=1e-4)
    with pytest.raises(ParameterError):
        bench_fit.read_filter_values(path)


def test_end_c2_refuses_a_wrong_filter_or_a_garbled_sweep(tmp_path):
    print("end C2: half the C1, a missing column or a negative C2 fails")
    frequency = np.logspace(4, np.log10(200e6), 93)
    path = admittance_file(tmp_path / "low.dat", frequency, admittance(frequency, c2=4.4e-12))
    with pytest.raises(bench_fit.FitError):
        bench_fit.end_c2(path, R, C1 / 2)
    admittance_file(tmp_path / "negative.dat", frequency, admittance(frequency, c2=-1e-12))
    with pytest.raises(bench_fit.FitError):
        bench_fit.end_c2(tmp_path / "negative.dat", R, C1)
    (tmp_path / "cut.dat").write_text("frequency frequency_hz admittance_real\n1 1 1\n2 2 2\n")
    with pytest.raises(bench_fit.FitError):
        bench_fit.end_c2(tmp_path / "cut.dat", R, C1)


def loop_at_its_best_margin(ratio, pump_ff, resistance=12e3, c2_total=4.6e-12):
    """DESIGN with a filter whose C2, with the pump's capacitance, crosses at the zero's and pole's geometric mean."""
    c1 = (ratio - 1) * c2_total
    crossing = math.sqrt(ratio) / (resistance * c1)
    point = transfer.operating_point(DESIGN)
    pump_a = DESIGN.division * crossing ** 2 * (c1 + c2_total) / (math.sqrt(ratio) * point.kvco_hz_per_v)
    scale = pump_a / DESIGN.pump_current(point.vctrl)
    p = dataclasses.replace(DESIGN, filter_r_ohm=resistance, filter_c1_f=c1,
                            filter_c2_f=c2_total,
                            pump_up_a=tuple(scale * np.array(DESIGN.pump_up_a)),
                            pump_dn_a=tuple(scale * np.array(DESIGN.pump_dn_a)))
    return p, crossing / (2 * math.pi)


@pytest.mark.parametrize("ratio", [14, 7])
def test_loop_figures_at_a_known_margin(ratio):
    p, crossover = loop_at_its_best_margin(ratio, 250)
    margin = math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio))))
    figures = bench_fit.loop_figures(p, 250, 4.1e-12, 4.5e-12)
    print(f"loop figures: (C1+C2)/C2 = {ratio}: {figures['loop_crossover_mhz']:.3f} MHz, "
          f"{figures['loop_phase_margin_deg']:.2f} degrees, {figures['loop_peaking_db']:.2f} dB, "
          f"C2 {figures['loop_c2_pf']:.3f} pF")
    assert figures["loop_c2_pf"] == pytest.approx(4.6, rel=1e-9)
    assert figures["loop_c2_low_pf"] == pytest.approx(4.35, rel=1e-9)
    assert figures["loop_c2_high_pf"] == pytest.approx(4.75, rel=1e-9)
    assert figures["loop_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["loop_phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert 0.5 < figures["loop_peaking_db"] < 4


@pytest.mark.parametrize("pump_ff, low, high", [(None, 4e-12, 4e-12), ("wide", 4e-12, 4e-12),
                                                 (float("nan"), 4e-12, 4e-12), (-10, 4e-12, 4e-12),
                                                 (250, None, 4e-12), (250, 4e-12, float("inf")),
                                                 (250, 4e-12, -1e-12), (True, 4e-12, 4e-12)])
def test_loop_figures_refuse_a_garbled_input(pump_ff, low, high):
    print(f"loop figures: pump {pump_ff!r} fF, C2 ends {low!r} and {high!r} fail")
    p, _ = loop_at_its_best_margin(14, 250)
    with pytest.raises(bench_fit.FitError):
        bench_fit.loop_figures(p, pump_ff, low, high)


def test_loop_c2_adds_the_pump():
    print("loop C2: 2.8 pF of filter and 250 fF of pump give 3.05 pF")
    assert bench_fit.loop_c2(2.8e-12, 250) == pytest.approx(3.05e-12, rel=1e-12)
    assert bench_fit.loop_c2(2.8e-12, 0) == pytest.approx(2.8e-12, rel=1e-12)


@pytest.mark.parametrize("c2, pump_ff", [(None, 250), (-1e-12, 250), (0.0, 250), (2.8e-12, -10),
                                         (2.8e-12, float("nan")), (2.8e-12, "wide")])
def test_loop_c2_refuses_a_garbled_input(c2, pump_ff):
    print(f"loop C2: filter {c2!r} F and pump {pump_ff!r} fF fail")
    with pytest.raises(bench_fit.FitError):
        bench_fit.loop_c2(c2, pump_ff)


def test_detector_figures_need_the_pump_capacitance():
    figures = {name: 1.0 for name in bench_fit.DETECTOR_FIGURES}
    del figures["static_pump_capacitance_ff"]
    with pytest.raises(bench_fit.FitError):
        bench_fit.check_detector(figures)
