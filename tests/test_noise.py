"""Noise estimate measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from shalor import measure, noise

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12


def kicked_sine(steps, kick_times, drift=0.0):
    """Rising crossings of a 4 GHz sine whose phase jumps by steps at kick_times."""
    print(f"noise test: sine with {len(steps)} kicks, drift {drift:g}")
    count = int((kick_times[-1] + 3e-9) / PERIOD)
    index = np.arange(count)
    ideal = index * PERIOD * (1 + drift * index / count)
    shifted = ideal.copy()
    for step, kick in zip(steps, kick_times):
        shifted[ideal > kick] -= step / (2 * math.pi) * PERIOD
    return shifted


def test_phase_shifts_recover_known_steps_and_signs():
    kicks = 2e-9 + (0.1 + np.arange(6) * (10 + 1 / 6)) * PERIOD
    steps = np.array([0.01, -0.02, 0.005, 0.0, -0.01, 0.03])
    rises = kicked_sine(steps, kicks)
    phases, found, period = noise.phase_shifts(rises, kicks, settle=0.3e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert found == pytest.approx(steps, abs=2e-5)

    # Check each kick's phase, a sixth of a cycle apart plus the steps before it
    expected = 2 * np.pi * (0.1 + np.arange(6) / 6) + np.concatenate([[0], np.cumsum(steps[:-1])])
    assert phases == pytest.approx(expected, abs=1e-5)


def test_phase_shifts_follow_a_slow_drift():
    kicks = 2e-9 + (0.1 + np.arange(4) * 10.25) * PERIOD
    steps = np.array([0.01, 0.01, -0.01, 0.02])
    rises = kicked_sine(steps, kicks, drift=1e-4)
    _, found, _ = noise.phase_shifts(rises, kicks, settle=0.3e-9)
    assert found == pytest.approx(steps, abs=1e-4)


def test_phase_shifts_refuse_bad_input():
    kicks = np.array([1e-9, 2e-9])
    rises = np.arange(20) * PERIOD
    with pytest.raises(measure.MeasurementError):
        noise.phase_shifts(rises[:5], kicks)
    with pytest.raises(measure.MeasurementError):
        noise.phase_shifts(rises, kicks[::-1])
    with pytest.raises(measure.MeasurementError):
        noise.phase_shifts(np.where(rises > 3e-9, np.nan, rises), kicks)
    with pytest.raises(measure.MeasurementError):
        noise.phase_shifts(rises, np.array([1e-9, 4.9e-9]), settle=1e-9)


def test_isf_fit_recovers_a_known_function():
    print("noise test: ISF fit on uneven phases")
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 30))
    values = 2.0 * np.sin(phases) - 0.5 * np.cos(2 * phases) + 0.1
    coefficients = noise.fit_isf(phases, values, harmonics=3)
    assert coefficients[:5] == pytest.approx([0.1, 0.0, 2.0, -0.5, 0.0], abs=1e-9)
    assert noise.evaluate_isf(coefficients, [np.pi / 2]) == pytest.approx([2.6], abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        noise.fit_isf(phases[:6], values[:6], harmonics=3)


def test_charge_swing_and_normalisation():
    print("noise test: tank charge swing")
    charge = noise.charge_swing(0.8, 4.0e9, 1.2e-9)
    assert charge == pytest.approx(1.0555e-12, rel=1e-3)
    assert noise.normalise_isf([1e11], charge) == pytest.approx([0.10555], rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        noise.charge_swing(-0.8, 4.0e9)
    with pytest.raises(measure.MeasurementError):
        noise.normalise_isf([1.0], 0.0)


def test_flat_phase_noise_gives_known_jitter():
    print("noise test: flat -100 dBc/Hz over the band")
    frequency = np.geomspace(1e4, 62.5e6, 30)
    psd = noise.phase_psd_from_dbc(np.full(frequency.size, -100.0))
    jitter = noise.integrate_jitter(frequency, psd)
    expected = math.sqrt(2e-10 * (62.5e6 - 1e4)) / (2 * math.pi * 4e9)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter * 1e12 == pytest.approx(4.448, abs=0.002)


def test_falling_phase_noise_gives_known_jitter():
    print("noise test: 1/f^2 phase noise")
    frequency = np.geomspace(1e4, 62.5e6, 12)
    psd = 1e2 / frequency ** 2
    variance = 1e2 * (1 / 1e4 - 1 / 62.5e6)
    expected = math.sqrt(variance) / (2 * math.pi * 4e9)
    assert noise.integrate_jitter(frequency, psd) == pytest.approx(expected, rel=1e-3)


def test_integrate_jitter_refuses_bad_spectra():
    frequency = np.geomspace(1e4, 62.5e6, 10)
    psd = np.full(10, 1e-12)
    with pytest.raises(measure.MeasurementError):
        noise.integrate_jitter(frequency[:-1], psd[:-1])
    with pytest.raises(measure.MeasurementError):
        noise.integrate_jitter(frequency[::-1], psd)
    with pytest.raises(measure.MeasurementError):
        noise.integrate_jitter(frequency, -psd)
    with pytest.raises(measure.MeasurementError):
        noise.integrate_jitter(frequency, psd[:5])


def test_dbc_conversions_are_single_sideband():
    print("noise test: dBc/Hz conversions")
    assert noise.phase_psd_from_dbc([-100.0]) == pytest.approx([2e-10])
    assert noise.dbc_from_phase_psd([2e-10]) == pytest.approx([-100.0])
    with pytest.raises(measure.MeasurementError):
        noise.dbc_from_phase_psd([0.0])


def test_leeson_known_value():
    print("noise test: Leeson at Q 11 and 1 mW")
    value = noise.leeson_dbc(1e6, 4e9, 11, 1e-3, 300)
    ratio = 4e9 / (2 * 11 * 1e6)
    expected = 10 * math.log10(2 * 1.380649e-23 * 300 / 1e-3 * ratio ** 2)
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-125.63, abs=0.01)
    assert noise.leeson_dbc(2e6, 4e9, 11, 1e-3, 300) == pytest.approx(value - 6.02, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        noise.leeson_dbc(1e6, 4e9, 0, 1e-3, 300)


def test_weighted_amplitudes_follow_correlation():
    print("noise test: correlation of the two tank currents")
    ones = np.ones(2)
    same = noise.weighted_amplitudes([2.0, 2.0], [3.0, -3.0], ones, ones, 0 * ones)
    assert same == pytest.approx([5.0, -1.0])
    opposite = noise.weighted_amplitudes([2.0, 2.0], [3.0, -3.0], ones, ones, 4 * ones)
    assert opposite == pytest.approx([-1.0, 5.0])
    alone = noise.weighted_amplitudes([2.0], [3.0], [4.0], [0.0], [4.0])
    assert alone == pytest.approx([4.0])
    other = noise.weighted_amplitudes([2.0], [-3.0], [0.0], [4.0], [4.0])
    assert other == pytest.approx([-6.0])
    with pytest.raises(measure.MeasurementError):
        noise.weighted_amplitudes([1.0], [1.0], [-1.0], [1.0], [1.0])
    with pytest.raises(measure.MeasurementError):
        noise.weighted_amplitudes([1.0, 1.0], [1.0], [1.0], [1.0], [1.0])


def test_sideband_power_of_a_cosine():
    print("noise test: folding of the weighted noise")
    phases = 2 * np.pi * np.arange(16) / 16
    amplitudes = 3.0 * np.cos(phases) + 1.0
    assert noise.sideband_power(amplitudes, phases, 0) == pytest.approx(1.0)
    assert noise.sideband_power(amplitudes, phases, 1) == pytest.approx(4.5)
    assert noise.sideband_power(amplitudes, phases, 2) == pytest.approx(0.0, abs=1e-20)
    total = sum(noise.sideband_power(amplitudes, phases, n) for n in range(8))
    assert total == pytest.approx(np.mean(amplitudes ** 2), rel=1e-9)


def test_edge_jitter_known_value():
    print("noise test: edge jitter from a noise current")
    sigma = noise.edge_jitter(1e-22, 20e-12, 10e-15, 1e10)
    assert sigma == pytest.approx(math.sqrt(1e-22 * 20e-12 / 2) / 10e-15 / 1e10)
    assert sigma == pytest.approx(3.162e-13, rel=1e-3)
    assert noise.edge_jitter(1e-22, 20e-12, 10e-15, 5e9) == pytest.approx(2 * sigma)
    assert noise.edge_jitter(1e-22, 80e-12, 10e-15, 1e10) == pytest.approx(2 * sigma)
    with pytest.raises(measure.MeasurementError):
        noise.edge_jitter(1e-22, 0.0, 10e-15, 1e10)
    with pytest.raises(measure.MeasurementError):
        noise.edge_jitter(1e-22, 20e-12, 10e-15, -1e10)


def test_node_capacitance_ignores_conductance():
    print("noise test: node capacitance from two admittance points")
    frequency = np.array([1e7, 1e8, 1e9])
    admittance = np.sqrt(1e-8 + (2 * np.pi * frequency * 20e-15) ** 2)
    assert noise.node_capacitance(frequency, admittance) == pytest.approx(20e-15, rel=1e-9)
    assert noise.node_capacitance(frequency, 2 * admittance) == pytest.approx(40e-15, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        noise.node_capacitance(frequency, admittance[::-1])
    with pytest.raises(measure.MeasurementError):
        noise.node_capacitance(frequency[:1], admittance[:1])


def test_detector_phase_psd_known_value():
    print("noise test: detector phase PSD of 100 fs edges")
    psd = noise.detector_phase_psd(np.array([1e6]), 100e-15, 0.0)
    expected = (2 * math.pi * 125e6) ** 2 * 2 * (100e-15) ** 2 / 125e6
    assert psd == pytest.approx([expected])


def test_raw_totals_and_groups():
    print("noise test: device totals from a noise rawfile")
    (name, vectors), = noise.read_raw(CASES / "noise_spectrum.raw")
    assert "Noise" in name
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["n.xpump.xmsource.nsg13_lv_pmos", "r.xbias.xrs.r1"]
    noise.check_totals(totals, vectors["onoise_spectrum"], "case")
    groups = noise.grouped_psd(totals, lambda instance: instance)
    assert groups["xpump"] == pytest.approx([16e-24, 64e-24])
    assert groups["xbias"] == pytest.approx([9e-24, 36e-24])


def test_raw_refuses_garbled_and_missing_files():
    with pytest.raises(measure.MeasurementError):
        noise.read_raw(CASES / "noise_garbled.raw")
    with pytest.raises(measure.MeasurementError):
        noise.read_raw(CASES / "noise_absent.raw")
    (_, vectors), = noise.read_raw(CASES / "noise_spectrum.raw")
    totals = noise.device_totals(vectors)
    with pytest.raises(measure.MeasurementError):
        noise.check_totals(totals, 2 * vectors["onoise_spectrum"], "case")


def test_edge_times_of_a_ramp():
    print("noise test: edge crossing, charging window and slew")
    time = np.linspace(0, 1e-9, 1001)
    wave = np.clip((time - 0.4e-9) / 0.1e-9, 0, 1) * 1.2
    crossing, window, slew = noise.edge_times(time, wave, "after", 0.2e-9)
    assert crossing == pytest.approx(0.45e-9, abs=1e-14)
    assert window == pytest.approx(0.04e-9, abs=1e-14)
    assert slew == pytest.approx(1.2e10, rel=1e-6)
    falling = 1.2 - wave
    crossing, _, slew = noise.edge_times(time, falling, "before", 0.9e-9)
    assert crossing == pytest.approx(0.45e-9, abs=1e-14)
    assert slew == pytest.approx(1.2e10, rel=1e-6)
    with pytest.raises(measure.MeasurementError):
        noise.edge_times(time, wave, "before", 0.3e-9)
    with pytest.raises(measure.MeasurementError):
        noise.edge_times(time, np.zeros(time.size), "after", 0.2e-9)


def test_header_temperature(tmp_path):
    print("noise test: corner temperature")
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp 125\n.param vdd=1.14\n")
    assert noise.header_temperature(header) == pytest.approx(398.15)
    header.write_text("* slow\n.param vdd=1.14\n")
    with pytest.raises(measure.MeasurementError):
        noise.header_temperature(header)


def test_largest_gap_wraps_the_cycle():
    print("noise test: phase coverage of the kicks")
    assert noise.largest_gap([0.5, 1.0, 6.0]) == pytest.approx(5.0)
    assert noise.largest_gap([0.1, 3.0, 6.2]) == pytest.approx(6.2 - 3.0)
    assert noise.largest_gap(2 * np.pi * np.arange(8) / 8 + 7 * np.pi) == pytest.approx(np.pi / 4)
    with pytest.raises(measure.MeasurementError):
        noise.largest_gap([])


def test_subcircuit_nodes_split_ports_and_internals():
    print("noise test: internal nodes of a subcircuit")
    text = """* two stages
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt chain in out vdd vss
xa middle in vdd vss sg13g2_inv_1 $ first
XB out middle vdd vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
R1 out tap 1k
.ends chain
"""
    ports, internal, gates = noise.subcircuit_nodes(text)["chain"]
    assert ports == ["in", "out", "vdd", "vss"]
    assert internal == ["middle", "tap"]
    assert gates == ["middle"]


def test_read_isf_separates_the_two_kinds_of_kick():
    print("noise test: ISF of p and of both nodes from a synthetic kicked tank")
    frequency = 4.0e9
    kicks, _ = noise.kick_times(1 / frequency)
    charge = noise.KICK_CHARGE_C
    time = np.arange(0, kicks[-1] + 3e-9, 1e-12)

    # Step the phase at each kick by the sensitivity of its kind at the phase it lands on
    def sensitivity_p(phase):
        return 5e11 * np.sin(phase)

    def sensitivity_both(phase):
        return 1e11 * np.cos(2 * phase) + 2e10

    offset = np.zeros(time.size)
    total = 0.0
    for number, kick in enumerate(kicks):
        phase = (2 * np.pi * frequency * kick + 0.3 * np.exp(-kick / 10e-9) + total) % (2 * np.pi)
        step = (sensitivity_p if number % 2 == 0 else sensitivity_both)(phase) * charge
        total += step
        offset[time > kick] += step

    # Let both copies settle alike, which the quiet copy takes out
    settling = 0.3 * np.exp(-time / 10e-9)
    vdiff = 0.4 * np.sin(2 * np.pi * frequency * time + settling + offset)
    quiet = 0.4 * np.sin(2 * np.pi * frequency * time + settling)
    data = {"time": time, "v(p)": 1.2 + vdiff / 2, "v(n)": 1.2 - vdiff / 2,
            "v(quiet_p)": 1.2 + quiet / 2, "v(quiet_n)": 1.2 - quiet / 2}

    isf = noise.read_isf(data, kicks)
    grid = np.linspace(0, 2 * np.pi, 9)
    assert isf.period == pytest.approx(1 / frequency, rel=1e-4)
    assert isf.amplitude == pytest.approx(0.4, rel=1e-3)
    assert isf.sensitivity_p(grid) == pytest.approx(sensitivity_p(grid), abs=1e10)
    assert isf.sensitivity_n(grid) == pytest.approx(sensitivity_both(grid) - sensitivity_p(grid), abs=1e10)
    assert isf.rms == pytest.approx(5e11 * isf.charge_max / math.sqrt(2), rel=0.03)


def test_read_isf_refuses_kicks_on_one_phase():
    print("noise test: kicks that leave most of the cycle unmeasured")
    frequency = 4.0e9
    kicks = noise.STARTUP_S + (0.3 + 8 * np.arange(noise.KICKS)) / frequency
    time = np.arange(0, kicks[-1] + 3e-9, 1e-12)
    vdiff = 0.4 * np.sin(2 * np.pi * frequency * time)
    data = {"time": time, "v(p)": 1.2 + vdiff / 2, "v(n)": 1.2 - vdiff / 2,
            "v(quiet_p)": 1.2 + vdiff / 2, "v(quiet_n)": 1.2 - vdiff / 2}
    with pytest.raises(measure.MeasurementError):
        noise.read_isf(data, kicks)

    # Refuse a quiet copy that does not start with the kicked one
    late = 0.4 * np.sin(2 * np.pi * frequency * time - 0.1)
    data.update({"v(quiet_p)": 1.2 + late / 2, "v(quiet_n)": 1.2 - late / 2})
    with pytest.raises(measure.MeasurementError):
        noise.read_isf(data, noise.kick_times(1 / frequency)[0])


def test_core_classes_of_the_schematic_core():
    print("noise test: device classes of the schematic core")
    core = noise.core_classes((Path(__file__).parents[1] / "spice" / "vco_core.sp").read_text())
    assert core.feed_node == "tune"
    chosen = {name: kind for name, kind in core.classes.items() if kind != "bank"}
    tail = {"xdiode", "xdiode_foot", "xtail_fixed", "xfilter", "xbypass_n", "xbypass_p", "xdummy_n", "xdummy_p"} \
        | {f"xtail{bit}" for bit in range(6)} \
        | {f"xenable{bit}" for bit in range(6)}
    assert chosen == {"xpair_p": "pair", "xpair_n": "pair", "xvaractor_p": "varactor", "xvaractor_n": "varactor",
                      "xfeed": "feed", "xfeed_cap": "feed", **{name: "tail" for name in tail}}
    assert core.classes["xswitch5"] == "bank"
    assert core.classes["xinvert0"] == "bank"
    assert core.classes["xinvert_bypass"] == "bank"
    assert core.classes["xtank"] == "bank"


def test_core_classes_of_a_drawn_core():
    print("noise test: device classes of numbered, drawn instances")
    core = noise.core_classes((CASES / "noise_core_drawn.sp").read_text())
    assert core.feed_node == "tune"
    assert core.classes == {
        "x3": "tail", "x7": "tail", "x8": "tail", "x9": "tail", "x10": "tail", "x11": "tail", "x14": "tail",
        "x15": "tail", "x16": "tail", "x17": "tail",
        "cw4": "tail",
        "x12": "pair", "x13": "pair",
        "x20": "varactor", "x21": "varactor", "x30": "feed", "x31": "feed", "cw2": "feed", "cw3": "feed",
        "x40": "bank", "x41": "bank", "x42": "bank", "x43": "bank", "x44": "bank", "x45": "bank",
        "cw1": "bank", "rfloat0": "bank"}


def test_core_classes_refuse_a_garbled_core():
    print("noise test: cores without a pair, with two feeds, garbled or absent")
    text = (CASES / "noise_core_drawn.sp").read_text()
    no_pair = "\n".join(line for line in text.splitlines() if not line.startswith(("X12", "X13")))
    with pytest.raises(noise.NoiseError):
        noise.core_classes(no_pair)
    with pytest.raises(noise.NoiseError):
        noise.core_classes(text.replace(".ends", "X32 other vctrl vss rppd l=2u w=4u b=0\n.ends"))
    with pytest.raises(noise.NoiseError):
        noise.core_classes(text.replace(".ends", "X50 p\n.ends"))
    with pytest.raises(noise.NoiseError):
        noise.core_classes(text.replace("vco_core", "other_core"))
    with pytest.raises(noise.NoiseError):
        noise.core_classes(text.replace(" vss bypass\n", " vss\n", 1))


def test_oscillator_class_of_device_paths():
    print("noise test: class of each tank deck device")
    core = noise.core_classes((CASES / "noise_core_drawn.sp").read_text())
    assert noise.oscillator_class("n.xcore.x12.nsg13_lv_nmos", core) == "pair"
    assert noise.oscillator_class("n.xcore.x9.nsg13_lv_nmos", core) == "tail"
    assert noise.oscillator_class("r.xcore.rfloat0", core) == "bank"
    assert noise.oscillator_class("n.xcoil.rp", core) == "coil"
    assert noise.oscillator_class("n.xbias.xm4.nsg13_lv_pmos", core) == "bias_gen"
    assert noise.oscillator_class("n.xprescaler.xm1.nsg13_lv_nmos", core) == "load"
    assert noise.oscillator_class("n.xdrive0.xn0.nsg13_lv_nmos", core) == "load"
    assert noise.oscillator_class("v.vhold_p", core) is None
    with pytest.raises(noise.NoiseError):
        noise.oscillator_class("n.xcore.x99.nsg13_lv_nmos", core)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_class("n.xcore", core)


def test_oscillator_parts_add_up_to_the_whole():
    print("noise test: tank, bias, load and feed parts")
    classes = {"pair": np.array([1.0, 2.0]), "varactor": np.array([0.5, 0.5]), "bank": np.array([0.25, 0.0]),
               "coil": np.array([0.25, 1.0]), "bias_gen": np.array([8.0, 3.0]), "tail": np.array([2.0, 1.0]),
               "load": np.array([0.1, 0.2]), "feed": np.array([0.4, 0.8])}
    parts = noise.oscillator_parts(classes)
    assert parts["tank"] == pytest.approx([2.0, 3.5])
    assert parts["bias"] == pytest.approx([10.0, 4.0])
    assert parts["load"] == pytest.approx([0.1, 0.2])
    assert parts["feed"] == pytest.approx([0.4, 0.8])
    assert sum(parts.values()) == pytest.approx(sum(classes.values()))
    without_load = noise.oscillator_parts({"pair": np.array([1.0]), "tail": np.array([3.0])})
    assert without_load["load"] == pytest.approx([0.0])
    with pytest.raises(noise.NoiseError):
        noise.oscillator_parts({"pair": np.array([1.0]), "pump": np.array([1.0])})
    with pytest.raises(noise.NoiseError):
        noise.oscillator_parts({})


def test_feed_resistor_through_a_pole_and_kvco():
    print("noise test: 195 ohm through a 300 MHz pole and 487 MHz/V")
    frequency = np.array([1e6, 300e6])
    level = 4 * noise.BOLTZMANN * 300 * 195
    volts = level / (1 + (frequency / 300e6) ** 2)
    psd = noise.fm_phase_psd(frequency, volts, 487e6)
    assert psd == pytest.approx(487e6 ** 2 * volts / frequency ** 2)
    assert noise.dbc_from_phase_psd(psd[:1])[0] == pytest.approx(-124.17, abs=0.01)
    assert psd[1] == pytest.approx(487e6 ** 2 * level / 2 / 300e6 ** 2, rel=1e-12)
    doubled = noise.fm_phase_psd(frequency, volts, 2 * 487e6)
    assert noise.dbc_from_phase_psd(doubled[:1])[0] == pytest.approx(-124.17 + 6.02, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        noise.fm_phase_psd(frequency, volts, -487e6)
    with pytest.raises(measure.MeasurementError):
        noise.fm_phase_psd(frequency, volts[:1], 487e6)
    with pytest.raises(measure.MeasurementError):
        noise.fm_phase_psd(frequency, -volts, 487e6)


def test_one_pole_fit_recovers_level_and_corner():
    print("noise test: one-pole fit of the varactor node's noise")
    frequency = np.geomspace(1e4, 1e9, 26)
    psd = 3.2e-18 / (1 + (frequency / 333e6) ** 2)
    level, corner = noise.one_pole(frequency, psd)
    assert level == pytest.approx(3.2e-18, rel=1e-6)
    assert corner == pytest.approx(333e6, rel=1e-6)
    second = psd / (1 + (frequency / 5e9) ** 2)
    assert noise.one_pole(frequency, second)[1] == pytest.approx(333e6, rel=0.03)
    with pytest.raises(measure.MeasurementError):
        noise.one_pole(frequency, psd[::-1])
    with pytest.raises(measure.MeasurementError):
        noise.one_pole(frequency, np.full(frequency.size, 3.2e-18))
    with pytest.raises(measure.MeasurementError):
        noise.one_pole(frequency, psd * (1 + 1e4 / frequency))
    with pytest.raises(measure.MeasurementError):
        noise.one_pole(frequency[:-1], psd)


def test_feed_voltage_averages_the_feed_devices(tmp_path):
    print("noise test: varactor node noise from the feed alone")
    core = noise.core_classes((Path(__file__).parents[1] / "spice" / "vco_core.sp").read_text())

    def classify(device):
        return noise.oscillator_class(device, core)

    for phase in range(2):
        (tmp_path / f"tank{phase:02d}_feed_offsets.raw").write_text((CASES / "noise_feed.raw").read_text())
    frequency, psd = noise.feed_voltage(tmp_path, classify, count=2)
    assert frequency == pytest.approx([1e4, 1e6, 1e8])
    assert psd == pytest.approx([3.24e-18, 3.24e-18, 1.44e-18])

    # Refuse a missing phase and a sweep without the feed
    with pytest.raises(measure.MeasurementError):
        noise.feed_voltage(tmp_path, classify, count=3)
    (tmp_path / "tank01_feed_offsets.raw").write_text((CASES / "noise_spectrum.raw").read_text())
    with pytest.raises(measure.MeasurementError):
        noise.feed_voltage(tmp_path, classify, count=2)


def test_device_shares_add_up_and_weigh_by_the_gain():
    print("noise test: pump device shares through the loop")
    frequency = np.geomspace(1e4, 62.5e6, 50)
    gain = 1 / (1 + (frequency / 1e6) ** 2)
    shares = noise.device_shares(frequency, {"xmsource": np.full(50, 3e-24), "xmsink": np.full(50, 1e-24)}, gain)
    assert shares == pytest.approx({"xmsource": 75.0, "xmsink": 25.0})

    # Give one device a rise that the gain flattens, so it takes the whole band while the other falls off
    flat = np.full(50, 1e-24)
    shares = noise.device_shares(frequency, {"falling": flat, "rising": flat / gain}, gain)
    falling = 1e6 * (math.atan(62.5) - math.atan(0.01))
    rising = 62.5e6 - 1e4
    assert shares["falling"] == pytest.approx(100 * falling / (falling + rising), rel=5e-3)
    assert sum(shares.values()) == pytest.approx(100.0)
    with pytest.raises(noise.NoiseError):
        noise.device_shares(frequency, {}, gain)
    with pytest.raises(measure.MeasurementError):
        noise.device_shares(frequency, {"xmsource": np.zeros(50)}, gain)


def test_pump_device_names_and_replica_path():
    print("noise test: pump device names and the replica's path")
    assert noise.pump_device("n.xpump.xmsource.nsg13_lv_pmos") == "xmsource"
    assert noise.pump_device("n.xpump.xen_inv.xn0.nsg13_lv_nmos") == "xen_inv"
    assert noise.pump_device("n.xon_buffer.xp0.nsg13_lv_pmos") == "xon_buffer"
    with pytest.raises(noise.NoiseError):
        noise.pump_device("n.xpump")
    shares = {"xmrep_source": 40.0, "xmrep_sink": 10.0, "xmra_n1": 5.0, "xrmiller": 1.0, "xmsource": 30.0,
              "xmsink": 14.0}
    assert noise.replica_share(shares) == pytest.approx(56.0)
    with pytest.raises(noise.NoiseError):
        noise.replica_share({"xmsource": 100.0})


def test_normalised_floor_known_value():
    print("noise test: normalised in-band floor")
    assert noise.normalised_floor(-109.0) == pytest.approx(-220.072, abs=0.001)
    assert noise.normalised_floor(-109.0, division=64) == pytest.approx(-226.093, abs=0.001)
    assert noise.normalised_floor(-100.0) - noise.normalised_floor(-109.0) == pytest.approx(9.0)
    with pytest.raises(measure.MeasurementError):
        noise.normalised_floor(float("nan"))
    with pytest.raises(measure.MeasurementError):
        noise.normalised_floor(-109.0, division=0)


def test_flat_offset_at_the_bottom_of_a_valley():
    print("noise test: flat offset of a flicker fall meeting a rise, at the geometric mean of their corners")
    frequency = np.geomspace(1e4, 62.5e6, 121)
    for flicker, rise, expected in ((1e5, 1e7, 1e6), (4e5, 1e7, 2e6)):
        psd = 1e-12 * (flicker / frequency + frequency / rise)
        assert noise.flat_offset(frequency, psd, 2e7) == pytest.approx(expected, rel=0.04)


def test_flat_offset_where_a_fall_slows_most():
    print("noise test: flat offset of a flicker fall into a second-order roll-off")
    frequency = np.geomspace(1e4, 62.5e6, 241)
    psd = (1 + 1e4 / frequency) / (1 + (frequency / 1e7) ** 2)
    slope = -(1e4 / frequency) / (1 + 1e4 / frequency) - 2 * (frequency / 1e7) ** 2 / (1 + (frequency / 1e7) ** 2)
    expected = frequency[np.argmin(np.abs(slope))]
    assert noise.flat_offset(frequency, psd, 2e7) == pytest.approx(expected, rel=0.03)
    assert noise.flat_offset(frequency, psd, 2e7) == pytest.approx((1e4 * 1e14 / 4) ** (1 / 3), rel=0.05)


@pytest.mark.parametrize("flatter_first", [True, False])
def test_flat_offset_takes_the_flatter_of_two_shelves(flatter_first):
    print(f"noise test: two shelves of slope -0.05 and -0.2, the flatter one {'first' if flatter_first else 'second'}")
    frequency = np.geomspace(1e4, 1e7, 61)
    slopes = np.full(60, -1.0)
    low, high = (-0.05, -0.2) if flatter_first else (-0.2, -0.05)
    slopes[15:20], slopes[40:45] = low, high
    psd = 10 ** np.concatenate(([0.0], np.cumsum(slopes * np.diff(np.log10(frequency)))))
    middles = np.sqrt(frequency[1:] * frequency[:-1])
    expected = middles[15:20] if flatter_first else middles[40:45]
    assert expected[0] * 0.999 <= noise.flat_offset(frequency, psd, 2e7) <= expected[-1] * 1.001


def test_flat_offset_stays_below_the_upper_offset():
    print("noise test: a flat stretch above the crossover is left out")
    frequency = np.geomspace(1e4, 62.5e6, 121)
    psd = 1e-12 * (1e5 / frequency + frequency / 1e7)
    assert noise.flat_offset(frequency, psd, 5e5) == pytest.approx(5e5, rel=0.08)
    assert noise.flat_offset(frequency, psd, 5e5) < 5e5


@pytest.mark.parametrize("frequency, psd, upper", [
    ([1e4, 1e5, 1e6], [1e-12, 1e-13], 1e7),
    ([1e4, 1e6, 1e5], [1e-12, 1e-13, 1e-14], 1e7),
    ([1e4, 1e5, 1e6], [1e-12, 0.0, 1e-14], 1e7),
    ([1e4, 1e5, 1e6], [1e-12, float("nan"), 1e-14], 1e7),
    ([1e4, 1e5, 1e6], [1e-12, 1e-13, 1e-14], 1e3),
    ([1e4, 1e5, 1e6], [1e-12, 1e-13, 1e-14], float("nan")),
    ([1e4, 1e5], [1e-12, 1e-13], 1e7),
])
def test_flat_offset_refuses_a_garbled_spectrum(frequency, psd, upper):
    print(f"noise test: flat offset of {psd} at {frequency} below {upper}")
    with pytest.raises(measure.MeasurementError):
        noise.flat_offset(frequency, psd, upper)


def block_cells():
    # Every block of the IP, as signoff's cells netlist holds them
    spice = Path(__file__).parents[1] / "spice"
    return "\n".join(path.read_text() for path in sorted(spice.glob("*.sp")) if path.name != "shalor_analog.sp")


def test_post_divider_nodes_leave_out_its_controls():
    print("noise test: the post-divider's held nodes hold its clocks and output, not its controls")
    name, top, internal = noise.post_divider_instance(block_cells())
    assert name == "xpostdiv"
    assert top == ["c4", "c2", "c1", "clk_out", "vdd", "0"]
    assert {"xpostdiv.c4b", "xpostdiv.on4", "xpostdiv.c1_logic"} <= set(internal)
    assert not set(noise.POSTDIV_CONTROLS) & set(top)
    names = noise.held_nodes([("xpostdiv", top, internal)])
    assert {"c4", "c2", "c1", "clk_out"} <= set(names) and "vdd" not in names
    with pytest.raises(noise.NoiseError):
        noise.post_divider_instance(block_cells().replace(".subckt postdiv ", ".subckt postdiv_other "))


def test_locked_cells_run_the_four_gigahertz_path_alone():
    print("noise test: the post-divider's sequencer held with on4 high and on2 and on1 low")
    lines = noise.locked_cells(block_cells()).splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt postdiv_sequencer "))
    assert lines[start + 1:start + 4] == ["Ron4 on4 vdd 1k", "Ron2 on2 vss 1k", "Ron1 on1 vss 1k"]
    with pytest.raises(noise.NoiseError):
        noise.locked_cells(block_cells().replace("postdiv_sequencer", "postdiv_control"))


@pytest.mark.parametrize("deck", ["divider", "edges"])
def test_divider_and_edge_decks_load_the_clocks_with_the_post_divider(tmp_path, deck):
    print(f"noise test: the {deck} deck holds the post-divider on c4, c2 and c1 as in lock")
    path = tmp_path / f"{deck}.sp"
    if deck == "divider":
        noise.write_divider_deck(path, "header.spice", "cells.spice", tmp_path / "divider.dat", 20, 0.58, 1.2,
                                 ["c2", "c1"], pdk_root=tmp_path)
    else:
        held = [{"c4": 0.0, "c2": 1.2, "c1": 0.6}]
        noise.write_edge_deck(path, "header.spice", "cells.spice", tmp_path, 0.58, ["c4", "c2", "c1"], held, ["c1"],
                              pdk_root=tmp_path)
    lines = path.read_text().splitlines()
    assert "Xpostdiv c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd 0 postdiv" in lines
    for name, high in noise.POSTDIV_CONTROLS.items():
        assert f"V{name} drive_{name} 0 {'{vdd}' if high else '0'}" in lines
        assert f"Xdrive_{name} {name} drive_{name} vdd 0 sg13g2_buf_1" in lines
    assert "Cpin clk_out 0 100f" in lines
    assert any(line.startswith("Xwire_c2 c2 0") for line in lines)
    assert any(line.startswith("Xwire_c1 c1 0") for line in lines)


def test_divider_deck_ties_every_node_to_ground(tmp_path):
    deck = tmp_path / "divider.sp"
    noise.write_divider_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "divider.dat",
                             20, 0.58, 1.14, ["c2", "div_clk"], pdk_root=tmp_path)
    options = [line for line in deck.read_text().splitlines() if line.startswith(".options")]
    assert ".options rshunt=1e+10" in options
    assert ".options method=trap" in options
