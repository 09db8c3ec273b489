"""Temperature drift tests"""

import numpy as np
import pytest

from shalor import drift, oscillator, spice

STEP_HZ = 17e6
KVCO_HZ_PER_V = 300e6


def band_frequency(code, vctrl, temperature, slope_hz_per_c=-0.25e6, top_hz=4.5e9):
    # Bands fall 17 MHz a code and move with temperature
    return top_hz - STEP_HZ * code + KVCO_HZ_PER_V * (vctrl - 0.6) + slope_hz_per_c * (temperature - 27)


VMID = {drift.COLD_C: 0.6, drift.HOT_C: 0.6}


def table(codes, temperature, vmid=0.6, **model):
    # Every code at the three drift points
    return {(code, vctrl): band_frequency(code, vctrl, temperature, **model)
            for code in codes for vctrl in (drift.REACH_LOW, vmid, drift.REACH_HIGH)}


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
    assert drift.choice(frequency, 0.6) == expected


def test_choice_asks_to_widen_each_way():
    print("checking the widening directions")
    assert drift.choice(table(range(10, 14), 27), 0.6) == "higher"
    assert drift.choice(table(range(40, 44), 27), 0.6) == "lower"


def test_choice_without_the_vmid_point_raises():
    with pytest.raises(drift.DriftError):
        drift.choice(table(range(26, 33), 27, vmid=0.6), 0.564)


@pytest.mark.parametrize("vmid, expected", [(0.564, 28), (0.628, 29)])
def test_vmid_moves_the_choice_by_a_code(vmid, expected):
    print(f"checking the choice at vmid {vmid:g} V")
    # Code 29 lies 5 MHz below 4.0 GHz at 0.6 V and 3.4 MHz above it at 0.628 V
    frequency = table(range(25, 33), 27, vmid=vmid, top_hz=4.0e9 + 29 * STEP_HZ - 5e6)
    assert drift.choice(frequency, vmid) == expected


def test_next_code_down_within_one_count_is_kept_too():
    print("checking the codes the search may keep")
    frequency = {(20, 0.6): 4.004e9, (21, 0.6): 4.0e9 - 0.9 * drift.COUNT_HZ}
    assert drift.candidates(frequency, 20, 0.6) == [20, 21]
    frequency[(21, 0.6)] = 4.0e9 - 1.1 * drift.COUNT_HZ
    assert drift.candidates(frequency, 20, 0.6) == [20]
    assert drift.COUNT_HZ == pytest.approx(15.625e6)


def test_margin_of_a_known_band():
    print("checking the margin on each side of the band")
    frequency = {(5, 0.35): 3.96e9, (5, 0.6): 4.01e9, (5, 0.85): 4.07e9}
    assert drift.margin(frequency, 5, 0.6) == pytest.approx(40e6)
    frequency = {(5, 0.35): 3.90e9, (5, 0.6): 3.97e9, (5, 0.85): 4.03e9}
    assert drift.margin(frequency, 5, 0.6) == pytest.approx(30e6)


def test_margin_is_negative_when_the_band_misses():
    frequency = {(5, 0.35): 3.90e9, (5, 0.6): 3.94e9, (5, 0.85): 3.98e9}
    assert drift.margin(frequency, 5, 0.6) == pytest.approx(-20e6)


def test_margin_of_a_band_of_the_wrong_sign_raises():
    frequency = {(5, 0.35): 4.07e9, (5, 0.6): 4.01e9, (5, 0.85): 3.96e9}
    with pytest.raises(drift.DriftError):
        drift.margin(frequency, 5, 0.6)


# Whole figure on a known model


def fake_runs(monkeypatch, vmid=None, **model):
    # Replace the transients and the vmid deck by the band model, and record what was run
    calls = []
    vmid = VMID if vmid is None else vmid

    def run_at(header, netlist, folder, temperature, codes, at):
        assert at == vmid[temperature]
        calls.append((temperature, list(codes)))
        return drift.Run(temperature, table(codes, temperature, at, **model))

    monkeypatch.setattr(drift, "run_at", run_at)
    monkeypatch.setattr(drift, "vmid_at", lambda header, netlist, folder, temperature: vmid[temperature])
    return calls


def expected_figure(slope_hz_per_c, vmid=None, top_hz=4.5e9):
    # Work the model by hand, with the next code down kept when it lies within one count
    vmid = VMID if vmid is None else vmid
    figures = {}
    chosen = {}
    kept = {}
    for temperature in (drift.COLD_C, drift.HOT_C):
        f_mid = [band_frequency(code, vmid[temperature], temperature, slope_hz_per_c, top_hz) for code in range(64)]
        chosen[temperature] = max(code for code in range(64) if f_mid[code] >= 4.0e9)
        kept[temperature] = [chosen[temperature]]
        if f_mid[chosen[temperature] + 1] >= 4.0e9 - 4.0e9 / 256:
            kept[temperature].append(chosen[temperature] + 1)
    for here, there in ((drift.COLD_C, drift.HOT_C), (drift.HOT_C, drift.COLD_C)):
        reach = []
        for code in kept[here]:
            low = band_frequency(code, 0.35, there, slope_hz_per_c, top_hz)
            high = band_frequency(code, 0.85, there, slope_hz_per_c, top_hz)
            reach.append(min(high - 4.0e9, 4.0e9 - low) / 1e6)
        figures[here] = min(reach)
    return chosen, figures, kept


@pytest.mark.parametrize("slope", [-0.25e6, 0.25e6])
def test_drift_reach_of_a_known_model(monkeypatch, tmp_path, slope):
    print(f"checking the drift figure with bands moving {slope / 1e6:g} MHz/C")
    calls = fake_runs(monkeypatch, slope_hz_per_c=slope)
    figures = drift.drift_reach("header", "netlist", tmp_path, 29)
    chosen, margins, _ = expected_figure(slope)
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
    chosen, margins, _ = expected_figure(-0.25e6)
    assert figures["drift_cold_code"] == chosen[drift.COLD_C]
    assert figures["drift_reach_mhz"] == pytest.approx(min(margins.values()))
    assert len(calls) > 2


@pytest.mark.parametrize("vmid", [{drift.COLD_C: 0.564, drift.HOT_C: 0.628},
                                  {drift.COLD_C: 0.628, drift.HOT_C: 0.564}])
def test_drift_reach_counts_at_each_end_s_own_vmid(monkeypatch, tmp_path, vmid):
    print(f"checking the drift figure at vmid {vmid[drift.COLD_C]:g} V cold and {vmid[drift.HOT_C]:g} V hot")
    fake_runs(monkeypatch, vmid=vmid, top_hz=4.0e9 + 29 * STEP_HZ - 7e6)
    figures = drift.drift_reach("header", "netlist", tmp_path, 29)
    chosen, margins, kept = expected_figure(-0.25e6, vmid, top_hz=4.0e9 + 29 * STEP_HZ - 7e6)
    assert figures["drift_cold_code"] == chosen[drift.COLD_C]
    assert figures["drift_hot_code"] == chosen[drift.HOT_C]
    assert figures["drift_cold_vmid_v"] == vmid[drift.COLD_C]
    assert figures["drift_cold_codes_kept"] == len(kept[drift.COLD_C])
    assert figures["drift_reach_mhz"] == pytest.approx(min(margins.values()))


@pytest.mark.parametrize("step_hz", [12e6, 20e6])
def test_drift_reach_of_bands_that_keep_two_codes(monkeypatch, tmp_path, step_hz):
    print(f"checking the drift figure with bands {step_hz / 1e6:g} MHz apart")
    # At these steps the next code down lies within one count at both ends
    monkeypatch.setattr(__import__(__name__), "STEP_HZ", step_hz)
    fake_runs(monkeypatch)
    figures = drift.drift_reach("header", "netlist", tmp_path, int(0.5e9 / step_hz))
    chosen, margins, kept = expected_figure(-0.25e6)
    assert figures["drift_cold_codes_kept"] == len(kept[drift.COLD_C]) == 2
    assert figures["drift_cold_to_hot_mhz"] == pytest.approx(margins[drift.COLD_C])
    assert figures["drift_hot_to_cold_mhz"] == pytest.approx(margins[drift.HOT_C])


@pytest.mark.parametrize("reach_mhz", [(12.0, 30.0), (30.0, 12.0)])
def test_drift_reach_takes_the_least_of_the_codes_kept(monkeypatch, tmp_path, reach_mhz):
    print(f"checking the least margin of two kept codes reaching {reach_mhz} MHz")
    fake_runs(monkeypatch)
    sweep = drift.run_at
    cold = drift.choice(table(range(20, 40), drift.COLD_C), 0.6)

    # Give the cold end's two codes these margins at the hot end, in one-code decks
    def run_at(header, netlist, folder, temperature, codes, vmid):
        if len(codes) > 1 or temperature != drift.HOT_C or codes[0] not in (cold, cold + 1):
            return sweep(header, netlist, folder, temperature, codes, vmid)
        reach = reach_mhz[codes[0] - cold] * 1e6
        return drift.Run(temperature, {(codes[0], drift.REACH_LOW): 4.0e9 - reach,
                                       (codes[0], vmid): 4.0e9 + 1e6,
                                       (codes[0], drift.REACH_HIGH): 4.0e9 + reach + 50e6})

    monkeypatch.setattr(drift, "run_at", run_at)
    monkeypatch.setattr(drift, "candidates", lambda frequency, code, vmid: [code, code + 1])
    figures = drift.drift_reach("header", "netlist", tmp_path, 29)
    assert figures["drift_cold_to_hot_mhz"] == pytest.approx(12.0)
    assert figures["drift_reach_mhz"] <= 12.0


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
        points = oscillator.schedule([26, 27], (drift.REACH_LOW, 0.6, drift.REACH_HIGH))
        write_drift_wave(folder / outputs[0], points, ran_at)
        return ""

    monkeypatch.setattr(spice, "run", run)
    if accepted:
        result = drift.run_at(header, netlist, tmp_path, -40.0, [26, 27], 0.6)
        assert result.frequency[(27, 0.85)] == pytest.approx(band_frequency(27, 0.85, 27), rel=2e-4)
        assert ".temp -40" in (tmp_path / "drift_m40_26_27_header.sp").read_text()
    else:
        with pytest.raises(drift.DriftError):
            drift.run_at(header, netlist, tmp_path, -40.0, [26, 27], 0.6)


# vmid deck


@pytest.mark.parametrize("printed, expected", [("vmid_v = 0.5647\n", 0.5647),
                                               ("noise\n", None), ("vmid_v = nan-ish\n", None),
                                               ("vmid_v = 0.05\n", None)])
def test_vmid_is_read_from_the_deck(monkeypatch, tmp_path, printed, expected):
    print(f"checking the vmid deck's line {printed.strip()!r}")
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.temp 27\n")
    monkeypatch.setattr(spice, "run", lambda deck, folder, outputs=(): "Circuit: vmid\n" + printed)
    if expected is None:
        with pytest.raises(drift.DriftError):
            drift.vmid_at(header, tmp_path / "cells.sp", tmp_path, 125.0)
    else:
        assert drift.vmid_at(header, tmp_path / "cells.sp", tmp_path, 125.0) == pytest.approx(expected)
        assert ".temp 125" in (tmp_path / "vmid_p125_header.sp").read_text()
