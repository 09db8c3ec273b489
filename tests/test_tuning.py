"""Band choice tests"""

from pathlib import Path

import numpy as np
import pytest

from shalor import oscillator, tuning


def test_search_keeps_highest_code_at_or_above_target():
    # Frequency falls as the code rises
    f_mid = np.array([4.10, 4.05, 4.00, 3.95, 3.90]) * 1e9
    assert tuning.search_choice(f_mid) == 2


def test_search_choice_does_not_depend_on_order_of_slow_codes():
    f_mid = np.array([4.02, 3.99, 4.01, 3.90]) * 1e9
    assert tuning.search_choice(f_mid) == 2
    assert tuning.search_choice(f_mid[::-1]) == 3


def test_search_fails_when_no_band_reaches_target():
    with pytest.raises(ValueError):
        tuning.search_choice(np.array([3.9, 3.8]) * 1e9)


def test_crossing_on_a_straight_curve():
    # 120 MHz/V through 4.0 GHz at 0.55 V
    vctrl = np.array(tuning.NINE_POINTS)
    frequency = 4.0e9 + 120e6 * (vctrl - 0.55)
    estimate, slope = tuning.crossing(vctrl, frequency)
    assert estimate == pytest.approx(0.55, abs=1e-9)
    assert slope == pytest.approx(120e6, rel=1e-9)


def test_crossing_rejects_a_falling_curve():
    vctrl = np.array(tuning.NINE_POINTS)
    frequency = 4.0e9 - 120e6 * (vctrl - 0.55)
    with pytest.raises(ValueError):
        tuning.crossing(vctrl, frequency)


def test_crossing_rejects_a_band_that_misses_the_target():
    vctrl = np.array(tuning.NINE_POINTS)
    with pytest.raises(ValueError):
        tuning.crossing(vctrl, 4.2e9 + 120e6 * vctrl)


def test_bank_from_rebuilds_an_lc_bank_between_measured_codes():
    print("interpolating a bank whose capacitance rises in equal steps")
    codes = np.arange(64)
    exact = 1.0 / np.sqrt(1.0 / 4.6e9 ** 2 + codes * 1.0e-21)
    measured = {code: exact[code] for code in tuning.COARSE_CODES}
    assert tuning.bank_from(measured) == pytest.approx(exact, rel=1e-9)


def test_bank_from_refuses_a_missing_end_or_a_rising_bank():
    with pytest.raises(ValueError):
        tuning.bank_from({0: 4.6e9, 32: 4.0e9})
    with pytest.raises(ValueError):
        tuning.bank_from({0: 4.0e9, 32: 4.1e9, 63: 3.5e9})
    with pytest.raises(ValueError):
        tuning.bank_from({0: 4.6e9, 32: float("nan"), 63: 3.5e9})


def test_sweep_splits_the_codes_in_order_and_merges_every_part(monkeypatch, tmp_path):
    print("sweeping 9 codes in 3 parts: three decks of three codes each, one table back")
    decks = {}

    def write_deck(deck, header, netlist, wave, points):
        decks[Path(deck).name] = [point.code for point in points]

    monkeypatch.setattr(tuning.oscillator, "write_deck", write_deck)
    monkeypatch.setattr(tuning.spice, "run", lambda deck, folder, outputs=(): "")
    monkeypatch.setattr(tuning.oscillator, "read_points",
                        lambda wave, points: {(p.code, p.vctrl): 4e9 - 1e6 * p.code for p in points})
    codes = list(range(0, 64, 8)) + [63]
    table = tuning.sweep(None, None, tmp_path, "coarse", codes, (0.6,), parts=3)
    assert decks == {"coarse0.sp": [0, 8, 16], "coarse1.sp": [24, 32, 40], "coarse2.sp": [48, 56, 63]}
    assert table == {(code, 0.6): 4e9 - 1e6 * code for code in codes}


def test_sweep_of_one_code_runs_one_deck_under_its_own_name(monkeypatch, tmp_path):
    print("sweeping 1 code in 3 parts runs one deck named for the sweep")
    names = []
    monkeypatch.setattr(tuning.oscillator, "write_deck", lambda deck, *rest, **keywords: names.append(Path(deck).name))
    monkeypatch.setattr(tuning.spice, "run", lambda deck, folder, outputs=(): "")
    monkeypatch.setattr(tuning.oscillator, "read_points", lambda wave, points: {(p.code, p.vctrl): 4e9 for p in points})
    assert tuning.sweep(None, None, tmp_path, "band", [24], (0.35, 0.6), parts=3) == {(24, 0.35): 4e9, (24, 0.6): 4e9}
    assert names == ["band.sp"]


# Search at vmid


def lc_bank(top_hz=4.6e9, step=1.0e-21):
    # Capacitance rising in equal steps, so the frequency falls as 1/sqrt
    codes = np.arange(oscillator.CODES)
    return 1.0 / np.sqrt(1.0 / top_hz ** 2 + codes * step)


def fake_sweep(frequency, swept):
    # Answer each sweep from the table and record its codes
    def sweep(header, netlist, folder, name, codes, vctrl_points, parts=1):
        assert tuple(vctrl_points) == (tuning.VCTRL_MID,)
        swept.append((name, list(codes)))
        return {(code, tuning.VCTRL_MID): float(frequency[code]) for code in codes}

    return sweep


def test_search_keeps_the_known_band_from_the_codes_between(monkeypatch, tmp_path):
    print("choosing the band on a bank falling 15 MHz a code, code 33 at 4.005 GHz")
    frequency = 4.5e9 - 15e6 * np.arange(oscillator.CODES)
    swept = []
    monkeypatch.setattr(tuning, "sweep", fake_sweep(frequency, swept))
    code, measured = tuning.search_at_vmid(None, None, tmp_path)
    assert code == 33
    assert swept == [("coarse", list(tuning.COARSE_CODES)), ("between", list(range(33, 40)))]
    assert sorted(measured) == sorted(set(tuning.COARSE_CODES) | set(range(33, 40)))
    assert measured[33] == pytest.approx(4.005e9)


def test_search_keeps_a_coarse_code_and_the_last_code(monkeypatch, tmp_path):
    print("choosing a band that is itself a coarse code, and the last code")
    frequency = 4.6e9 - 15e6 * np.arange(oscillator.CODES)
    assert frequency[40] == tuning.TARGET_HZ
    swept = []
    monkeypatch.setattr(tuning, "sweep", fake_sweep(frequency, swept))
    assert tuning.search_at_vmid(None, None, tmp_path)[0] == 40
    assert swept[1] == ("between", list(range(41, 48)))

    swept = []
    monkeypatch.setattr(tuning, "sweep", fake_sweep(lc_bank(top_hz=5.5e9, step=1e-22), swept))
    assert tuning.search_at_vmid(None, None, tmp_path)[0] == 63
    assert [name for name, _ in swept] == ["coarse"]


def test_search_gives_the_full_sweep_choice_on_every_bank(monkeypatch, tmp_path):
    print("comparing the quick choice with the 64-code choice as the bank moves across 4.0 GHz")
    chosen = set()
    for top_hz in np.linspace(4.001e9, 4.7e9, 141):
        frequency = lc_bank(top_hz=top_hz, step=2.5e-22)
        monkeypatch.setattr(tuning, "sweep", fake_sweep(frequency, []))
        code = tuning.search_at_vmid(None, None, tmp_path)[0]
        assert code == tuning.search_choice(frequency)
        chosen.add(code)
    assert chosen == set(range(oscillator.CODES))


def test_search_fails_when_no_band_reaches(monkeypatch, tmp_path):
    monkeypatch.setattr(tuning, "sweep", fake_sweep(lc_bank(top_hz=3.95e9), []))
    with pytest.raises(ValueError, match="no band reaches"):
        tuning.search_at_vmid(None, None, tmp_path)


def test_quick_band_takes_the_search_and_adds_the_nine_points(monkeypatch, tmp_path):
    print("choosing the loop bench's band through the shared search, then its nine-point curves")
    frequency = 4.5e9 - 15e6 * np.arange(oscillator.CODES)
    monkeypatch.setattr(tuning, "sweep", fake_sweep(frequency, []))
    curves = []

    def nine_points(header, netlist, folder, code, parts=1):
        curves.append(code)
        return {code: None}, 0.57, 120e6

    monkeypatch.setattr(tuning, "nine_points", nine_points)
    band = tuning.choose_band_quickly(None, None, tmp_path)
    assert curves == [33]
    assert band.figures["band_code"] == 33
    assert band.figures["band_codes_measured"] == 16
    assert band.bank_hz == pytest.approx(frequency, rel=1e-3)


# Tuning bench

STEP_S = 5e-12


def falling_table():
    # Bands 15 MHz apart, each 40 MHz below and 55 MHz above its middle
    f_mid = 4.5e9 - np.arange(oscillator.CODES) * 15e6
    return np.column_stack([f_mid - 40e6, f_mid, f_mid + 55e6])


def write_points_wave(path, points, table, amplitude=0.8):
    # Hold each point's frequency from its change to the next, with continuous phase
    time = np.arange(0.0, oscillator.stop_time(points), STEP_S)
    f_now = np.empty_like(time)
    for point in points:
        f_now[time >= point.change] = table[point.code, oscillator.VCTRL_POINTS.index(point.vctrl)]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f_now[:-1] * STEP_S)))
    with open(path, "w") as handle:
        handle.write("time vdiff icore\n")
        np.savetxt(handle, np.column_stack([time, amplitude * np.sin(phase), np.full_like(time, 5e-3)]),
                   fmt="%.9e")


def stand_in_decks(monkeypatch, table):
    # Write each deck's wave from the table instead of running ngspice
    written, run = {}, []
    real = oscillator.write_deck

    def write_deck(deck, header, netlist, wave, points=None, **keywords):
        written[Path(deck).name] = (Path(wave), points)
        return real(deck, header, netlist, wave, points=points, **keywords)

    def simulate(deck, folder, outputs=()):
        run.append(Path(deck).name)
        wave, points = written[Path(deck).name]
        write_points_wave(wave, points, table)
        return ""

    monkeypatch.setattr(oscillator, "write_deck", write_deck)
    monkeypatch.setattr(tuning.spice, "run", simulate)
    return run


@pytest.mark.parametrize("count, firsts", [(1, [0]), (2, [0, 32]), (3, [0, 22, 43]),
                                           (4, [0, 16, 32, 48])])
def test_sweep_parts_split_every_code_in_order(count, firsts):
    parts = tuning.sweep_parts(count)
    assert [part[0] for part in parts] == firsts
    assert [code for part in parts for code in part] == list(range(oscillator.CODES))


def test_sweep_parts_refuse_no_part_and_stop_at_one_code_a_part():
    with pytest.raises(ValueError):
        tuning.sweep_parts(0)
    assert len(tuning.sweep_parts(100)) == oscillator.CODES


def test_bench_prints_the_known_figures_and_writes_the_table(monkeypatch, capsys, tmp_path):
    print("running the tuning bench on its three stand-in transients of a known bank, one worker")
    table = falling_table()
    run = stand_in_decks(monkeypatch, table)
    monkeypatch.setattr(tuning.spice, "signoff_inputs",
                        lambda bench: (Path("header.sp"), Path("cells.spice"), tmp_path, 1.2))
    monkeypatch.setattr(tuning.spice, "_workers", None)
    assert tuning.main(["--workers", "1"]) == 0
    assert sorted(run) == ["sweep0.sp", "sweep1.sp", "sweep2.sp"]

    # Check the figures against the bank
    printed = tuning.spice.figures(capsys.readouterr().out)
    assert printed["fmin_ghz"] == pytest.approx(table.min() / 1e9, rel=2e-4)
    assert printed["fmax_ghz"] == pytest.approx(table.max() / 1e9, rel=2e-4)
    assert printed["band_overlap"] == pytest.approx(95 / 15 - 1, rel=2e-2)
    assert printed["amplitude_spread_pct"] == pytest.approx(0.0, abs=0.1)
    assert printed["reach_below_code00"] == pytest.approx(40 / 15, rel=2e-2)
    assert printed["reach_above_code63"] == pytest.approx(55 / 15, rel=2e-2)
    assert len([name for name in printed if name.startswith("reach_") and "_code" in name]) == 2 * oscillator.CODES
    assert printed["sweep_search_code"] == 33

    # Check the table that the plot reads
    lines = (tmp_path / tuning.TABLE_NAME).read_text().splitlines()
    assert lines[0] == "code,f_0.35,f_0.6,f_0.85"
    rows = np.loadtxt(tmp_path / tuning.TABLE_NAME, delimiter=",", skiprows=1)
    assert rows.shape == (oscillator.CODES, 4)
    assert rows[:, 0] == pytest.approx(np.arange(oscillator.CODES))
    assert rows[:, 1:] == pytest.approx(table, rel=2e-4)


def test_bench_fails_on_a_part_that_writes_no_wave(monkeypatch, tmp_path):
    print("running the tuning bench with one part's wave missing")
    table = falling_table()
    stand_in_decks(monkeypatch, table)
    real = tuning.spice.run

    def lose_part(deck, folder, outputs=()):
        if Path(deck).name != "sweep1.sp":
            return real(deck, folder, outputs)
        return ""

    monkeypatch.setattr(tuning.spice, "run", lose_part)
    monkeypatch.setattr(tuning.spice, "signoff_inputs",
                        lambda bench: (Path("header.sp"), Path("cells.spice"), tmp_path, 1.2))
    monkeypatch.setattr(tuning.spice, "_workers", None)
    with pytest.raises(Exception, match="sweep1.dat"):
        tuning.main(["--workers", "2"])
    assert not (tmp_path / tuning.TABLE_NAME).exists()


@pytest.mark.parametrize("argv", [[], ["--workers", "0"], ["--workers", "x"]])
def test_bench_fails_without_a_good_worker_count(argv, monkeypatch):
    monkeypatch.setattr(tuning.spice, "_workers", None)
    with pytest.raises(SystemExit):
        tuning.main(argv)
