"""Block bench tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from model.design import DESIGN
from shalor import blocks, oscillator, spice


def sweep_with(f_mid, kvco=300e6):
    # Straight tuning curves through each band's mid frequency
    vctrl = np.array(oscillator.VCTRL_POINTS)
    frequency = f_mid[:, None] + kvco * (vctrl[None, :] - oscillator.VCTRL_MID)
    return SimpleNamespace(frequency=frequency)


def test_bench_leaves_the_bank_and_drift_to_the_bank_bench(monkeypatch, capsys, tmp_path):
    print("running the blocks bench on stand-ins, with the bank and drift decks refused")
    f_mid = 4.5e9 - np.arange(oscillator.CODES) * 15e6
    sweep = sweep_with(f_mid)
    sweep.figures = {"fmin_ghz": 3.5, "fmax_ghz": 4.5}
    sweep.reach_below = sweep.reach_above = np.full(oscillator.CODES, 2.5)
    vctrl = np.linspace(0.2, 1.0, 9)
    results = SimpleNamespace(reset_pulse=474e-12, vctrl=vctrl, current_up=np.full(9, 109e-6),
                              current_dn=np.full(9, 108e-6), mismatch_at=lambda v: 0.9,
                              worst_mismatch_pct=lambda: 1.2, worst_leakage=lambda: 1e-9,
                              bias_currents={"vco": 50e-6}, vmid=0.6)
    decks = []

    def refused(*arguments, **keywords):
        raise AssertionError("the blocks bench ran a bank or drift deck")

    monkeypatch.setattr(blocks.spice, "run", lambda deck, folder, outputs=(): decks.append(deck.name))
    monkeypatch.setattr(blocks, "pump_deck", lambda *arguments: results)
    monkeypatch.setattr(blocks.oscillator, "read_sweeps", lambda parts: sweep)
    monkeypatch.setattr(blocks.oscillator, "bank_figures", refused)
    monkeypatch.setattr("shalor.drift.drift_reach", refused)
    monkeypatch.setattr(blocks.fit, "measure", lambda *arguments, **keywords: (DESIGN, {"loop_crossover_mhz": 2.03}))
    monkeypatch.setattr(blocks.fit, "print_figures", lambda parameters, fitted: blocks.figure("loop_crossover_mhz", 2.03))
    monkeypatch.setattr(blocks.noise, "simulate", lambda *arguments, **keywords: "measured")
    monkeypatch.setattr(blocks.noise, "shape", lambda measured, folder, figure, parameters: figure("jitter_rms_ps", 0.51))
    banks = []
    monkeypatch.setattr(blocks.lock_time, "lock_and_relock", lambda parameters, folder: banks.append(parameters.bank_hz) or {
        "lock_time_us": 18.5, "relock_time_us": 1.43, "first_count_us": 1.12,
        "first_count_vctrl_v": 0.6, "first_count_offset_mv": -0.05})
    band = SimpleNamespace(code=32, estimate=0.58)
    assert blocks.measure_all("header.sp", "cells.spice", tmp_path, 1.2, band) == 0

    # Check the decks run and the figures printed
    printed = spice.figures(capsys.readouterr().out)
    assert sorted(decks) == ["sweep0.sp", "sweep1.sp", "sweep2.sp"]
    assert printed["locked_code"] == 32
    assert printed["locked_vctrl"] == 0.58
    assert printed["sweep_search_code"] == 33

    # Check that the model takes every code from the whole sweep
    assert banks == [tuple(f_mid)]
    assert printed["lock_time_us"] == 18.5
    assert not [name for name in printed
                if name.startswith(("tank_bias_loss", "code_settle", "drift_"))]
