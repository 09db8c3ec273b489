"""Block bench"""

import sys
from pathlib import Path

import numpy as np

from shalor import detector, drift, noise, oscillator, pump, spice, tuning


def report(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def oscillator_sweep(header, netlist, folder):
    """All 64 codes at three vctrl values, in one transient."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, wave = folder / "sweep.sp", folder / "sweep.dat"
    points = oscillator.write_deck(deck, header, netlist, wave)
    report("running the oscillator sweep")
    spice.run(deck, folder, outputs=[wave])
    return oscillator.read_sweep(wave, points)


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

    # Oscillator figures
    sweep = oscillator_sweep(header, netlist, folder / "oscillator")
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

    # Bank bias loss, code settling and temperature drift
    for name, value in oscillator.bank_figures(header, netlist, folder / "bank").items():
        figure(name, value)
    for name, value in drift.drift_reach(header, netlist, folder / "drift", code).items():
        figure(name, value)

    # Detector and pump figures
    pump_folder = folder / "pump"
    pump_folder.mkdir(parents=True, exist_ok=True)
    deck = pump_folder / "pump.sp"
    sweep_file, pulse_file = pump_folder / "sweep.dat", pump_folder / "pulse.dat"
    pump.write_deck(deck, header, netlist, sweep_file, pulse_file)
    report("running the detector and pump deck")
    spice.run(deck, pump_folder, outputs=[sweep_file, pulse_file])
    results = pump.read_results(sweep_file, pulse_file, vdd)
    figure("reset_pulse_ps", results.reset_pulse * 1e12)
    figure("pump_up_ua", float(np.interp(vctrl, results.vctrl, results.current_up)) * 1e6)
    figure("pump_dn_ua", float(np.interp(vctrl, results.vctrl, results.current_dn)) * 1e6)
    figure("mismatch_locked_pct", results.mismatch_at(vctrl))
    figure("mismatch_worst_pct", results.worst_mismatch_pct())
    figure("pump_leakage_na", results.worst_leakage() * 1e9)
    for name, current in results.bias_currents.items():
        figure(f"bias_{name}_ua", current * 1e6)
    figure("vmid_v", results.vmid)

    # Lock window, static offset and reference spur
    detector.report_figures(header, netlist, folder / "detector", vdd, vctrl, sweep, code, results, figure)

    # Jitter and phase-noise estimate
    noise.estimate(header, netlist, folder / "noise", vdd, code, vctrl, results.reset_pulse, figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
