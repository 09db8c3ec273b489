"""Oscillator core bench tests"""

from pathlib import Path

import numpy as np
import pytest

from shalor import core, oscillator, spice
from shalor.measure import MeasurementError

STEP_S = 5e-12


def write_wave(path, points, frequency_hz):
    # Hold one frequency through the whole run
    time = np.arange(0.0, oscillator.stop_time(points), STEP_S)
    with open(path, "w") as handle:
        handle.write("time vdiff icore\n")
        np.savetxt(handle, np.column_stack([time, 0.8 * np.sin(2 * np.pi * frequency_hz * time),
                                            np.full_like(time, 5e-3)]), fmt="%.9e")


def top_points():
    return oscillator.schedule([core.CODE], (core.VCTRL,))


def test_the_row_is_code_0_at_the_top_of_the_sweep():
    assert core.CODE == 0
    assert core.VCTRL == 0.85 == max(oscillator.VCTRL_POINTS)
    (point,) = top_points()
    assert (point.code, point.vctrl) == (0, 0.85)


@pytest.mark.parametrize("frequency_hz", [4.472e9, 2.236e9])
def test_top_frequency_of_a_known_tone(tmp_path, frequency_hz):
    print(f"measuring a {frequency_hz / 1e9:g} GHz tone")
    points = top_points()
    write_wave(tmp_path / "top.dat", points, frequency_hz)
    assert core.top_frequency(tmp_path / "top.dat", points) == pytest.approx(frequency_hz / 1e9, rel=2e-4)


def test_top_frequency_fails_on_a_missing_or_garbled_wave(tmp_path):
    points = top_points()
    with pytest.raises(MeasurementError):
        core.top_frequency(tmp_path / "absent.dat", points)
    (tmp_path / "garbled.dat").write_text("time vdiff icore\n0 0.1\nnot numbers\n")
    with pytest.raises(MeasurementError):
        core.top_frequency(tmp_path / "garbled.dat", points)


def test_bench_prints_fmax_from_one_deck(monkeypatch, capsys, tmp_path):
    print("running the core bench on a stand-in deck at 4.472 GHz")
    run = []

    def simulate(deck, folder, outputs=()):
        run.append(Path(deck).name)
        text = Path(deck).read_text()
        assert "wrdata" in text
        assert "Vbypass bypass_source 0 {vdd}" in text
        write_wave(Path(folder) / "top.dat", top_points(), 4.472e9)
        return ""

    monkeypatch.setattr(spice, "run", simulate)
    monkeypatch.setattr(spice, "signoff_inputs",
                        lambda bench: (Path("header.sp"), Path("cells.spice"), tmp_path, 1.2))
    monkeypatch.setattr(spice, "_workers", None)
    assert core.main(["--workers", "1"]) == 0
    assert run == ["top.sp"]
    assert spice.figures(capsys.readouterr().out, ["fmax_ghz"])["fmax_ghz"] == pytest.approx(4.472, rel=2e-4)


def test_bench_fails_without_a_worker_count(monkeypatch):
    monkeypatch.setattr(spice, "_workers", None)
    with pytest.raises(SystemExit):
        core.main([])
