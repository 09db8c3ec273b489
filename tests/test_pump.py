"""Detector and pump figures on synthetic records"""

import numpy as np
import pytest

from shalor import pump
from shalor.measure import MeasurementError

VDD = 1.2
STEP = 1e-12
EDGE = 20e-12
UP_PULSE = 500e-12
DN_PULSE = 450e-12


def write(data, path):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    return path


def sweep(current_up=200e-6, current_dn=196e-6, net=None, leakage=1e-9):
    """A DC sweep record with constant or per-point currents, in the deck's signs."""
    vctrl = np.arange(pump.VCTRL_START, pump.VCTRL_STOP + pump.VCTRL_STEP / 2, pump.VCTRL_STEP)
    ones = np.ones_like(vctrl)
    up = current_up * ones
    dn = current_dn * ones
    return {
        "sweep_vctrl": vctrl,
        "current_up": up,
        "current_dn": -dn,
        "current_both": (up - dn) if net is None else net * ones,
        "current_leak": leakage * ones,
        "bias_vco": 50e-6 * ones,
        "bias_div": 51e-6 * ones,
        "bias_cp": 52e-6 * ones,
        "vmid": 0.6 * ones,
    }


def pulse_record(up_pulse=UP_PULSE, dn_pulse=DN_PULSE, pulses=pump.CLOCK_PULSES):
    """Detector outputs: upb low and dn high for the given widths after each clock rise."""
    time = np.arange(0.0, pump.stop_time(), STEP)
    rises = pump.CLOCK_FIRST_S + pump.CLOCK_PERIOD_S * np.arange(pulses)

    def wave(width, invert):
        level = np.zeros_like(time)
        for rise in rises:
            begin = rise + 300e-12
            level = np.maximum(level, np.interp(time, [begin - EDGE / 2, begin + EDGE / 2,
                                                      begin + width - EDGE / 2, begin + width + EDGE / 2],
                                                [0, 1, 1, 0], left=0, right=0))
        return VDD * (1 - level) if invert else VDD * level

    clock = np.zeros_like(time)
    return {"time": time, "ref": clock, "div": clock, "upb": wave(up_pulse, True), "dn": wave(dn_pulse, False)}


def results(tmp_path, sweep_data=None, pulse_data=None):
    sweep_path = write(sweep() if sweep_data is None else sweep_data, tmp_path / "sweep.txt")
    pulse_path = write(pulse_record() if pulse_data is None else pulse_data, tmp_path / "pulse.txt")
    return pump.read_results(sweep_path, pulse_path, VDD)


def test_known_currents_and_mismatch(tmp_path):
    print("checking 200 uA up, 196 uA down and a 4 uA net current")
    result = results(tmp_path)
    assert result.current_up == pytest.approx(200e-6)
    assert result.current_dn == pytest.approx(196e-6)
    assert result.mismatch_at(0.6) == pytest.approx(100 * 4 / 198, rel=1e-6)
    assert result.bias_currents == pytest.approx({"vco": 50e-6, "div": 51e-6, "cp": 52e-6})
    assert result.vmid == pytest.approx(0.6)


def test_mismatch_sign_follows_net_current(tmp_path):
    print("checking that more down than up gives a negative mismatch")
    result = results(tmp_path, sweep(current_up=196e-6, current_dn=200e-6))
    assert result.mismatch_at(0.6) == pytest.approx(-100 * 4 / 198, rel=1e-6)


def test_pump_that_sinks_on_up_is_rejected(tmp_path):
    print("checking that a record with the up current's sign flipped raises")
    with pytest.raises(MeasurementError):
        results(tmp_path, sweep(current_up=-200e-6))


def test_reset_pulses_from_switch_edges(tmp_path):
    print("checking 500 ps of upb low and 450 ps of dn high")
    result = results(tmp_path)
    assert result.reset_pulse_up == pytest.approx(UP_PULSE, abs=2e-12)
    assert result.reset_pulse_dn == pytest.approx(DN_PULSE, abs=2e-12)
    assert result.reset_pulse == pytest.approx((UP_PULSE + DN_PULSE) / 2, abs=2e-12)


def test_worst_mismatch_in_either_order(tmp_path):
    print("checking that the larger mismatch inside 0.4 to 0.8 V wins from either end")
    for low_end, high_end in ((1.2e-6, -2.0e-6), (-2.0e-6, 1.2e-6)):
        data = sweep()
        vctrl = data["sweep_vctrl"]
        data["current_both"] = np.interp(vctrl, [0.3, 0.4, 0.6, 0.8, 0.9], [9e-6, low_end, 0.0, high_end, 9e-6])
        result = results(tmp_path, data)
        assert result.worst_mismatch_pct() == pytest.approx(100 * 2.0e-6 / 198e-6, rel=1e-6)


def test_worst_leakage_in_either_order(tmp_path):
    print("checking that the largest leakage wins whatever its sign and place")
    for first, last in ((3e-9, -5e-9), (-5e-9, 3e-9)):
        data = sweep()
        data["current_leak"] = np.linspace(first, last, data["sweep_vctrl"].size)
        assert results(tmp_path, data).worst_leakage() == pytest.approx(5e-9)


def test_mismatch_outside_sweep_raises(tmp_path):
    print("checking that a vctrl outside the sweep raises")
    with pytest.raises(MeasurementError):
        results(tmp_path).mismatch_at(1.0)


def test_short_sweep_raises(tmp_path):
    print("checking that a sweep stopping at 0.7 V raises")
    data = {name: values[:17] for name, values in sweep().items()}
    with pytest.raises(MeasurementError):
        results(tmp_path, data)


def test_missing_column_raises(tmp_path):
    print("checking that a sweep without the both-on current raises")
    data = sweep()
    del data["current_both"]
    with pytest.raises(MeasurementError):
        results(tmp_path, data)


def test_too_few_pulses_raise(tmp_path):
    print("checking that two detector pulses are not enough")
    with pytest.raises(MeasurementError):
        results(tmp_path, pulse_data=pulse_record(pulses=2))


def test_garbled_file_raises(tmp_path):
    print("checking that a garbled sweep file raises")
    sweep_path = tmp_path / "sweep.txt"
    sweep_path.write_text(" ".join(pump.SWEEP_COLUMNS) + "\n0.3 1e-4 oops\n")
    pulse_path = write(pulse_record(), tmp_path / "pulse.txt")
    with pytest.raises(MeasurementError):
        pump.read_results(sweep_path, pulse_path, VDD)


def test_missing_file_raises(tmp_path):
    print("checking that a missing pulse file raises")
    sweep_path = write(sweep(), tmp_path / "sweep.txt")
    with pytest.raises(MeasurementError):
        pump.read_results(sweep_path, tmp_path / "absent.txt", VDD)


def test_every_pump_takes_its_own_pump_output(tmp_path):
    print("checking that each pump of the deck is fed from a bias generator's pump output of its own")
    deck = tmp_path / "pump.sp"
    pump.write_deck(deck, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "sweep.txt",
                    tmp_path / "pulse.txt", pdk_root=tmp_path)
    instances = [line.split() for line in deck.read_text().splitlines() if line.startswith("X")]

    # Take the pump output of every bias generator
    pump_outputs = [words[4] for words in instances if words[-1] == "bias_gen"]
    sensed = {words[1]: words[2] for words in (line.split() for line in deck.read_text().splitlines())
              if words and words[0].startswith("Vsense_")}
    pump_outputs = [sensed.get(node, node) for node in pump_outputs]

    # Match each pump's reference input against them
    references = [words[7] for words in instances if words[-1] == "charge_pump"]
    assert len(references) == 5
    assert sorted(references) == sorted(pump_outputs)
