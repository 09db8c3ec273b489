"""Bank bench tests"""

import tomllib
from pathlib import Path

import pytest

from shalor import bank, drift, oscillator, spice, tuning

ROOT = Path(__file__).resolve().parent.parent


# Bench


BANK = {"tank_bias_loss_code0_pct": 3.1, "tank_bias_loss_code63_pct": 0.02,
        "code_settle_31_to_32_ns": 24.0, "code_settle_32_to_31_ns": 27.0, "code_settle_ns": 27.0}
REACH = {"drift_cold_code": 20, "drift_hot_code": 22, "drift_cold_to_hot_mhz": 30.0,
         "drift_hot_to_cold_mhz": 28.1, "drift_shift_mhz": -55.0, "drift_reach_mhz": 28.1}


def plant(monkeypatch, bank_figures, drift_reach):
    # Stand in for the band choice and both kinds of deck
    monkeypatch.setattr(tuning, "search_at_vmid", lambda header, netlist, folder: (21, {21: 4.012e9}))
    monkeypatch.setattr(oscillator, "bank_figures", bank_figures)
    monkeypatch.setattr(drift, "drift_reach", drift_reach)


def test_bench_prints_the_band_bank_and_drift_figures(monkeypatch, capsys, tmp_path):
    print("printing every bank and drift figure around the chosen code")
    codes = []

    def drift_reach(header, netlist, folder, code):
        codes.append(code)
        return dict(REACH)

    plant(monkeypatch, lambda header, netlist, folder: dict(BANK), drift_reach)
    assert bank.measure_all("header.sp", "cells.spice", tmp_path, 2) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert codes == [21]
    assert printed["band_code"] == 21
    assert printed["band_mid_ghz"] == pytest.approx(4.012)
    assert {name: printed[name] for name in BANK} == BANK
    assert {name: printed[name] for name in REACH} == REACH


def test_bench_fails_on_a_bank_deck_failure_after_the_drift_ends(monkeypatch, tmp_path):
    print("failing the bench when the settle deck fails, with the drift runs let finish")
    finished = []

    def bank_figures(header, netlist, folder):
        raise spice.SimulationError("ngspice settle.sp failed: exit code 1")

    def drift_reach(header, netlist, folder, code):
        finished.append(code)
        return dict(REACH)

    plant(monkeypatch, bank_figures, drift_reach)
    with pytest.raises(spice.SimulationError, match="settle.sp"):
        bank.measure_all("header.sp", "cells.spice", tmp_path, 2)
    assert finished == [21]


def test_bench_fails_when_the_drift_finds_no_band(monkeypatch, capsys, tmp_path):
    print("failing the bench when the drift runs find no band")

    def drift_reach(header, netlist, folder, code):
        raise drift.DriftError("no band reaches 4 GHz at 125 C")

    plant(monkeypatch, lambda header, netlist, folder: dict(BANK), drift_reach)
    with pytest.raises(drift.DriftError):
        bank.measure_all("header.sp", "cells.spice", tmp_path, 2)
    assert "drift_reach_mhz" not in capsys.readouterr().out


# Configuration


def test_every_row_names_a_bench_of_the_configuration():
    print("checking that each row's figure comes from a bench of signoff/shalor.toml")
    configuration = tomllib.loads((ROOT / "signoff/shalor.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/shalor.limits.toml").read_text())
    benches = {entry["name"]: entry for entry in configuration["bench"]}
    rows = {row["name"]: row["figure"] for row in limits["spec"] + configuration["spec"]}
    assert {figure.split(".")[0] for figure in rows.values()} <= set(benches)
    assert rows["drift_reach"] == "bank.drift_reach_mhz"
    assert benches["bank"]["cell"] == benches["blocks"]["cell"]
    assert benches["bank"]["command"].startswith("python3 -m shalor.bank --workers ")
    assert benches["tuning"]["cell"] == benches["blocks"]["cell"]
    assert {row: figure for row, figure in rows.items() if figure.startswith("tuning.")} == {
        "tuning_low": "tuning.fmin_ghz", "tuning_high": "tuning.fmax_ghz",
        "band_overlap": "tuning.band_overlap", "amplitude_flatness": "tuning.amplitude_spread_pct"}


def test_every_command_bench_gives_its_workers():
    print("checking that each bench running decks names a fixed count of workers")
    for name in ("shalor", "vco_core"):
        configuration = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
        for entry in configuration["bench"]:
            if "command" not in entry or entry["name"] == "flow":
                continue
            words = entry["command"].split()
            assert words[-2] == "--workers", entry["name"]
            assert int(words[-1]) >= 1, entry["name"]
