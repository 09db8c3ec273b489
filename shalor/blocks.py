"""Block bench"""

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

# Simulations of the first stage at once, one a deck
# The pump deck runs beside the three sweep parts. On three workers it waited for the first part
# to end, and the stage took 507 s where the longest part took 432 s (signoff sim at typical,
# extracted core). Four at once with the bank decks in the stage and the noise decks in three
# chains once made the whole run slower, because every bench's simulations share the eight cores.
# The fourth now runs only for the pump deck's time.
WORKERS = 4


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


def locked_vctrl(sweep):
    """The search's band and where its three-point curve meets 4.0 GHz."""
    mid = oscillator.VCTRL_POINTS.index(oscillator.VCTRL_MID)
    code = tuning.search_choice(sweep.frequency[:, mid])
    order = np.argsort(oscillator.VCTRL_POINTS)
    vctrl = np.array(oscillator.VCTRL_POINTS)[order]
    estimate, _ = tuning.crossing(vctrl, sweep.frequency[code, order])
    return code, estimate


def main():
    header, netlist, folder, vdd = spice.signoff_inputs("blocks")

    # Run every deck in the background, since none of them waits on a long serial chain as the
    # loop bench's closed run does
    with spice.background():
        return measure_all(header, netlist, folder, vdd)


def measure_all(header, netlist, folder, vdd):
    """Every figure of the blocks bench at this corner."""

    # Run the oscillator sweep and the pump deck side by side
    report("running the oscillator sweep and the pump deck")
    parts = oscillator_sweep(header, netlist, folder / "oscillator")
    tasks = [lambda deck=deck, wave=wave: spice.run(deck, deck.parent, outputs=[wave])
             for deck, wave, _ in parts]
    tasks += [lambda: pump_deck(header, netlist, folder / "pump", vdd)]
    results = spice.run_all(tasks, workers=WORKERS)[-1]

    # Oscillator figures
    sweep = oscillator.read_sweeps([(wave, points) for _, wave, points in parts])
    write_table(folder / "tuning_table.csv", sweep)
    for name, value in sweep.figures.items():
        figure(name, value)
    for code in range(oscillator.CODES):
        figure(f"reach_below_code{code:02d}", sweep.reach_below[code])
        figure(f"reach_above_code{code:02d}", sweep.reach_above[code])

    # Locked band
    code, vctrl = locked_vctrl(sweep)
    figure("locked_code", code)
    figure("locked_vctrl", vctrl)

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

    # Fit the model, with the detector's window, offset and spur decks, beside the noise decks
    report("fitting the model, and running the noise decks")
    mid = oscillator.VCTRL_POINTS.index(oscillator.VCTRL_MID)
    tasks = [lambda: fit.measure(header, netlist, folder / "fit", vdd,
                                 bank_hz=sweep.frequency[:, mid], pump_sweep=results),
             lambda: noise.simulate(header, netlist, folder / "noise", vdd, code, vctrl,
                                    results.reset_pulse, workers=1)]
    (parameters, fitted), measured = spice.run_all(tasks, workers=2)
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
