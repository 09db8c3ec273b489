"""Block bench tests"""

import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from model.design import DESIGN
from shalor import blocks, spice


def stand_ins(monkeypatch):
    # Stand in for every deck and model run, and refuse the sweep, bank and drift decks
    vctrl = np.linspace(0.2, 1.0, 9)
    results = SimpleNamespace(reset_pulse=474e-12, vctrl=vctrl, current_up=np.full(9, 109e-6),
                              current_dn=np.full(9, 108e-6), mismatch_at=lambda v: 0.9,
                              worst_mismatch_pct=lambda: 1.2, worst_leakage=lambda: 1e-9,
                              bias_currents={"vco": 50e-6}, vmid=0.6)
    taken = {"decks": [], "banks": [], "pump_sweeps": [], "noise_workers": []}

    def refused(*arguments, **keywords):
        raise AssertionError("the blocks bench ran a sweep, bank or drift deck")

    def measure(header, netlist, folder, vdd, band=None, pump_sweep=None, **keywords):
        # Fit the model on the band choice's bank, as fit.measure does
        taken["pump_sweeps"].append(pump_sweep)
        return dataclasses.replace(DESIGN, bank_hz=tuple(band.bank_hz)), {"loop_crossover_mhz": 2.03}

    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, outputs=(): taken["decks"].append(deck.name))
    monkeypatch.setattr(blocks, "pump_deck", lambda *arguments: results)
    monkeypatch.setattr("shalor.oscillator.read_sweeps", refused)
    monkeypatch.setattr("shalor.oscillator.bank_figures", refused)
    monkeypatch.setattr("shalor.drift.drift_reach", refused)
    monkeypatch.setattr(blocks.fit, "measure", measure)
    monkeypatch.setattr(blocks.fit, "print_figures", lambda parameters, fitted: blocks.figure("loop_crossover_mhz", 2.03))
    monkeypatch.setattr(blocks.noise, "simulate", lambda *arguments, workers: taken["noise_workers"].append(workers) or "measured")
    monkeypatch.setattr(blocks.noise, "shape", lambda measured, folder, figure, parameters: figure("jitter_rms_ps", 0.51))
    monkeypatch.setattr(blocks.lock_time, "lock_and_relock", lambda parameters, folder: taken["banks"].append(parameters.bank_hz) or {
        "lock_time_us": 18.5, "relock_time_us": 1.43, "first_count_us": 1.12,
        "first_count_vctrl_v": 0.6, "first_count_offset_mv": -0.05})
    return results, taken


def test_bench_runs_the_model_on_the_band_choice_alone(monkeypatch, capsys, tmp_path):
    print("running the blocks bench on stand-ins, with the sweep, bank and drift decks refused")
    results, taken = stand_ins(monkeypatch)
    bank_hz = 4.5e9 - np.arange(64) * 15e6
    band = SimpleNamespace(code=32, estimate=0.58, bank_hz=bank_hz)
    assert blocks.measure_all("header.sp", "cells.spice", tmp_path, 1.2, band, workers=2) == 0

    # Check that no deck ran outside the stand-ins and that the fit took the bench's pump deck
    printed = spice.figures(capsys.readouterr().out)
    assert taken["decks"] == []
    assert taken["pump_sweeps"] == [results]
    assert taken["noise_workers"] == [2]
    assert printed["locked_code"] == 32
    assert printed["locked_vctrl"] == 0.58

    # Check that the model takes every code from the band choice
    assert taken["banks"] == [tuple(bank_hz)]
    assert printed["lock_time_us"] == 18.5
    assert not [name for name in printed
                if name.startswith(("fmin", "fmax", "band_overlap", "amplitude_spread", "reach_",
                                    "sweep_", "tank_bias_loss", "code_settle", "drift_"))]


@pytest.mark.parametrize("argv", [[], ["--workers", "0"], ["--workers", "many"]])
def test_bench_fails_without_a_good_worker_count(argv, monkeypatch):
    print(f"starting the blocks bench with {argv}")
    monkeypatch.setattr(spice, "_workers", None)
    with pytest.raises(SystemExit):
        blocks.main(argv)
