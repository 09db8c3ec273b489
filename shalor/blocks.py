"""Block bench"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from shalor import fit, lock_time, noise, oscillator, pump, spice, tuning


def report(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Codes of each of the sweep's transients, run side by side
SWEEP_PARTS = (range(0, 22), range(22, 43), range(43, 64))

# Limit of the bench in signoff/shalor.toml
LIMIT_MINUTES = 45

# CPU-minutes of each chain of decks, which sets the order of the run's background decks
FIT_CHAIN_MINUTES = 10
SWEEP_CHAIN_MINUTES = 7
NOISE_CHAIN_MINUTES = 6

# Simulations at once, one a deck
# The three sweep parts, the fit and the pump and noise chain run side by side after the band
# choice. The fit and the noise decks do not wait for the sweep, since they take the band that the
# loop bench takes, so the sweep parts are the bench's longest chains.
WORKERS = 5


def oscillator_sweep(header, netlist, folder):
    """All 64 codes at three vctrl values, in three transients run side by side."""
    folder.mkdir(parents=True, exist_ok=True)
    parts = []
    for index, codes in enumerate(SWEEP_PARTS):
        deck, wave = folder / f"sweep{index}.sp", folder / f"sweep{index}.dat"
        points = oscillator.write_deck(deck, header, netlist, wave,
                                       points=oscillator.schedule(codes))
        parts.append((deck, wave, points))
    return parts


def pump_deck(header, netlist, folder, vdd):
    """Pump currents against vctrl and the detector's reset pulse."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pump.sp"
    sweep_file, pulse_file = folder / "sweep.dat", folder / "pulse.dat"
    pump.write_deck(deck, header, netlist, sweep_file, pulse_file)
    report("running the detector and pump deck")
    spice.run(deck, folder, outputs=[sweep_file, pulse_file])
    return pump.read_results(sweep_file, pulse_file, vdd)


def write_table(path, sweep):
    # Keep the tuning table for the datasheet plot
    names = ",".join(f"f_{v:g}" for v in oscillator.VCTRL_POINTS)
    rows = np.column_stack([np.arange(oscillator.CODES), sweep.frequency])
    np.savetxt(path, rows, delimiter=",", header=f"code,{names}", comments="", fmt="%.6f")


def main():
    header, netlist, folder, vdd = spice.signoff_inputs("blocks")
    spice.set_deadline(LIMIT_MINUTES)

    # Choose the band as the loop bench does, at the normal priority, because the loop and bank
    # benches at this corner wait on the same decks
    report("choosing the search's band")
    band = tuning.choose_band_quickly(header, netlist, folder / "tuning")
    for name, value in band.figures.items():
        figure(name, value)

    # Run every other deck in the background, since none of them waits on a long serial chain as
    # the loop bench's closed run does
    with spice.background():
        return measure_all(header, netlist, folder, vdd, band)


def pump_and_noise(header, netlist, folder, vdd, band):
    """The detector and pump deck, then the noise decks' three chains side by side."""
    results = pump_deck(header, netlist, folder / "pump", vdd)

    # Queue the three chains at once, since the run's slots, not this bench, bound what runs
    measured = noise.simulate(header, netlist, folder / "noise", vdd, band.code, band.estimate,
                              results.reset_pulse, workers=3)
    return results, measured


def measure_all(header, netlist, folder, vdd, band):
    """Every figure of the blocks bench at this corner, around the chosen band."""

    # Run the sweep beside the fit, the pump deck and the noise decks
    # The fit's decks are the loop bench's at this corner, which runs them once for both.
    report("running the oscillator sweep, the fit, the pump deck and the noise decks")
    parts = oscillator_sweep(header, netlist, folder / "oscillator")
    tasks = [spice.chained(FIT_CHAIN_MINUTES, lambda: fit.measure(header, netlist, folder / "fit",
                                                                   vdd, band=band)),
             spice.chained(NOISE_CHAIN_MINUTES, lambda: pump_and_noise(header, netlist, folder,
                                                                        vdd, band))]
    tasks += [spice.chained(SWEEP_CHAIN_MINUTES,
                            lambda deck=deck, wave=wave: spice.run(deck, deck.parent, outputs=[wave]))
              for deck, wave, _ in parts]
    (parameters, fitted), (results, measured) = spice.run_all(tasks, workers=WORKERS)[:2]

    # Oscillator figures
    sweep = oscillator.read_sweeps([(wave, points) for _, wave, points in parts])
    write_table(folder / "tuning_table.csv", sweep)
    for name, value in sweep.figures.items():
        figure(name, value)
    for code in range(oscillator.CODES):
        figure(f"reach_below_code{code:02d}", sweep.reach_below[code])
        figure(f"reach_above_code{code:02d}", sweep.reach_above[code])

    # Locked band, and the code that the whole sweep gives at vmid
    mid = oscillator.VCTRL_POINTS.index(oscillator.VCTRL_MID)
    code, vctrl = band.code, band.estimate
    figure("locked_code", code)
    figure("locked_vctrl", vctrl)
    figure("sweep_search_code", tuning.search_choice(sweep.frequency[:, mid]))

    # Detector and pump figures
    figure("reset_pulse_ps", results.reset_pulse * 1e12)
    figure("pump_up_ua", float(np.interp(vctrl, results.vctrl, results.current_up)) * 1e6)
    figure("pump_dn_ua", float(np.interp(vctrl, results.vctrl, results.current_dn)) * 1e6)
    figure("mismatch_locked_pct", results.mismatch_at(vctrl))
    figure("mismatch_worst_pct", results.worst_mismatch_pct())
    figure("pump_leakage_na", results.worst_leakage() * 1e9)
    for name, current in results.bias_currents.items():
        figure(f"bias_{name}_ua", current * 1e6)
    figure("vmid_v", results.vmid)

    # Give the model every code's frequency from the whole sweep
    # The band choice measured only every eighth code and those between, and the model's start-up
    # searches over all 64.
    parameters = dataclasses.replace(parameters, bank_hz=tuple(sweep.frequency[:, mid]))
    fit.print_figures(parameters, fitted)

    # Lock and relock around the logic, and the noise through the loop, both on the fitted model
    report("running lock and relock around the logic, and shaping the noise by the fitted loop")
    timing = lock_time.lock_and_relock(parameters, folder / "logic")
    noise.shape(measured, folder / "noise", figure, parameters=parameters)
    figure("lock_time_us", timing["lock_time_us"])
    figure("relock_time_us", timing["relock_time_us"])
    for name in ("first_count_us", "first_count_vctrl_v", "first_count_offset_mv"):
        figure(name, timing[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
