"""Temperature drift tests"""

import numpy as np
import pytest

from shalor import drift, oscillator, spice

STEP_HZ = 17e6
KVCO_HZ_PER_V = 300e6


def band_frequency(code, vctrl, temperature, slope_hz_per_c=-0.25e6, top_hz=4.5e9):
    # Bands fall 17 MHz a code and move with temperature
    return top_hz - STEP_HZ * code + KVCO_HZ_PER_V * (vctrl - 0.6) + slope_hz_per_c * (temperature - 27)


def table(codes, temperature, **model):
    # Every code at the three drift points
    return {(code, vctrl): band_frequency(code, vctrl, temperature, **model)
            for code in codes for vctrl in drift.VCTRL_POINTS}


# Header


def test_header_temperature_is_replaced():
    print("checking the header's temperature line")
    text = "* corner\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"
    changed = drift.header_at(text, -40)
    assert ".temp -40\n" in changed
    assert ".temp 27" not in changed
    assert ".param vdd=1.2" in changed


def test_header_without_temperature_gets_one():
    assert drift.header_at("* corner\n.param vdd=1.2\n", 125).endswith(".temp 125\n")


def test_header_with_an_options_temperature_raises():
    with pytest.raises(drift.DriftError):
        drift.header_at("* corner\n.options temp=27\n", 125)


# Choice and margin


def test_choice_is_the_highest_code_at_or_above_the_target():
    print("checking the search's choice among swept codes")
    frequency = table(range(26, 33), 27)
    expected = int(np.floor((4.5e9 - 4.0e9) / STEP_HZ))
    assert drift.choice(frequency) == expected


def test_choice_asks_to_widen_each_way():
    print("checking the widening directions")
    assert drift.choice(table(range(10, 14), 27)) == "higher"
    assert drift.choice(table(range(40, 44), 27)) == "lower"


def test_margin_of_a_known_band():
    print("checking the margin on each side of the band")
    frequency = {(5, 0.35): 3.96e9, (5, 0.6): 4.01e9, (5, 0.85): 4.07e9}
    assert drift.margin(frequency, 5) == pytest.approx(40e6)
    frequency = {(5, 0.35): 3.90e9, (5, 0.6): 3.97e9, (5, 0.85): 4.03e9}
    assert drift.margin(frequency, 5) == pytest.approx(30e6)


def test_margin_is_negative_when_the_band_misses():
    frequency = {(5, 0.35): 3.90e9, (5, 0.6): 3.94e9, (5, 0.85): 3.98e9}
    assert drift.margin(frequency, 5) == pytest.approx(-20e6)


def test_margin_of_a_band_of_the_wrong_sign_raises():
    frequency = {(5, 0.35): 4.07e9, (5, 0.6): 4.01e9, (5, 0.85): 3.96e9}
    with pytest.raises(drift.DriftError):
        drift.margin(frequency, 5)


# Whole figure on a known model


def fake_runs(monkeypatch, **model):
    # Replace the transient by the band model, and record what was run
    calls = []

    def run_at(header, netlist, folder, temperature, codes):
        calls.append((temperature, list(codes)))
        return drift.Run(temperature, table(codes, temperature, **model))

    monkeypatch.setattr(drift, "run_at", run_at)
    return calls


def expected_figure(slope_hz_per_c):
    # Work the model by hand
    figures = {}
    chosen = {}
    for temperature in (drift.COLD_C, drift.HOT_C):
        f_mid = [band_frequency(code, 0.6, temperature, slope_hz_per_c) for code in range(64)]
        chosen[temperature] = max(code for code in range(64) if f_mid[code] >= 4.0e9)
    for here, there in ((drift.COLD_C, drift.HOT_C), (drift.HOT_C, drift.COLD_C)):
        code = chosen[here]
        low = band_frequency(code, 0.35, there, slope_hz_per_c)
        high = band_frequency(code, 0.85, there, slope_hz_per_c)
        figures[here] = min(high - 4.0e9, 4.0e9 - low) / 1e6
    return chosen, figures


@pytest.mark.parametrize("slope", [-0.25e6, 0.25e6])
def test_drift_reach_of_a_known_model(monkeypatch, tmp_path, slope):
    print(f"checking the drift figure with bands moving {slope / 1e6:g} MHz/C")
    calls = fake_runs(monkeypatch, slope_hz_per_c=slope)
    figures = drift.drift_reach("header", "netlist", tmp_path, 29)
    chosen, margins = expected_figure(slope)
    assert figures["drift_cold_code"] == chosen[drift.COLD_C]
    assert figures["drift_hot_code"] == chosen[drift.HOT_C]
    assert figures["drift_cold_to_hot_mhz"] == pytest.approx(margins[drift.COLD_C])
    assert figures["drift_hot_to_cold_mhz"] == pytest.approx(margins[drift.HOT_C])
    assert figures["drift_reach_mhz"] == pytest.approx(min(margins.values()))
    assert figures["drift_shift_mhz"] == pytest.approx(slope * 165 / 1e6)
    assert {temperature for temperature, _ in calls} == {drift.COLD_C, drift.HOT_C}


def test_drift_reach_widens_when_the_choice_lies_outside(monkeypatch, tmp_path):
    print("checking a start far from the chosen band")
    calls = fake_runs(monkeypatch)
    figures = drift.drift_reach("header", "netlist", tmp_path, 20)
    chosen, margins = expected_figure(-0.25e6)
    assert figures["drift_cold_code"] == chosen[drift.COLD_C]
    assert figures["drift_reach_mhz"] == pytest.approx(min(margins.values()))
    assert len(calls) > 2


def test_drift_reach_fails_when_no_band_reaches(monkeypatch, tmp_path):
    fake_runs(monkeypatch, top_hz=3.9e9)
    with pytest.raises(drift.DriftError):
        drift.drift_reach("header", "netlist", tmp_path, 3)


# Thermometer


def write_drift_wave(path, points, temperature):
    # Each point at its model frequency, with the thermometer column
    step = 5e-12
    time = np.arange(0.0, oscillator.stop_time(points), step)
    f_now = np.empty_like(time)
    for point in points:
        f_now[time >= point.change] = band_frequency(point.code, point.vctrl, 27)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f_now[:-1] * step)))
    with open(path, "w") as handle:
        handle.write("time vdiff icore temperature\n")
        np.savetxt(handle, np.column_stack([time, 0.8 * np.sin(phase), np.full_like(time, 5e-3),
                                            np.full_like(time, temperature)]), fmt="%.9e")


@pytest.mark.parametrize("ran_at, accepted", [(-40.0, True), (27.0, False)])
def test_run_checks_the_deck_temperature(monkeypatch, tmp_path, ran_at, accepted):
    print(f"checking a deck that ran at {ran_at:g} C for -40 C")
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.temp 27\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")

    def run(deck, folder, outputs=()):
        points = oscillator.schedule([26, 27], drift.VCTRL_POINTS)
        write_drift_wave(folder / outputs[0], points, ran_at)
        return ""

    monkeypatch.setattr(spice, "run", run)
    if accepted:
        result = drift.run_at(header, netlist, tmp_path, -40.0, [26, 27])
        assert result.frequency[(27, 0.85)] == pytest.approx(band_frequency(27, 0.85, 27), rel=2e-4)
        assert ".temp -40" in (tmp_path / "drift_m40_26_27_header.sp").read_text()
    else:
        with pytest.raises(drift.DriftError):
            drift.run_at(header, netlist, tmp_path, -40.0, [26, 27])
