"""Block bench"""

import sys

import numpy as np

from shalor import fit, lock_time, noise, pump, spice, tuning


def report(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pump_deck(header, netlist, folder, vdd):
    """Pump currents against vctrl and the detector's reset pulse."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pump.sp"
    sweep_file, pulse_file = folder / "sweep.dat", folder / "pulse.dat"
    pump.write_deck(deck, header, netlist, sweep_file, pulse_file)
    report("running the detector and pump deck")
    spice.run(deck, folder, outputs=[sweep_file, pulse_file])
    return pump.read_results(sweep_file, pulse_file, vdd)


def main(argv=None):
    arguments = spice.bench_arguments(__doc__, argv)
    header, netlist, folder, vdd = spice.signoff_inputs("blocks")

    # Choose the band as the loop bench does
    report("choosing the search's band")
    band = tuning.choose_band_quickly(header, netlist, folder / "tuning")
    for name, value in band.figures.items():
        figure(name, value)
    return measure_all(header, netlist, folder, vdd, band, arguments.workers)


def measure_all(header, netlist, folder, vdd, band, workers):
    """Every figure of the blocks bench at this corner, around the chosen band."""

    # Run the detector and pump deck, which the fit and the noise decks both take
    results = pump_deck(header, netlist, folder / "pump", vdd)

    # Run the fit beside the noise decks' three chains
    report("running the fit and the noise decks")
    tasks = [lambda: fit.measure(header, netlist, folder / "fit", vdd, band=band, pump_sweep=results),
             lambda: noise.simulate(header, netlist, folder / "noise", vdd, band.code, band.estimate,
                                    results.reset_pulse, workers=workers)]
    (parameters, fitted), measured = spice.run_all(tasks, workers=len(tasks))

    # Locked band
    code, vctrl = band.code, band.estimate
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

    # Model figures, with every code's frequency from the band choice
    # The band choice measured every eighth code and those between, and filled in the rest in
    # 1/f^2, which the model's start-up searches over.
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
