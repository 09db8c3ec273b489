"""Bank bench"""

import sys

from shalor import drift, oscillator, spice, tuning


def report(text):
    print(f"bank: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    arguments = spice.bench_arguments(__doc__, argv)
    header, netlist, folder, _ = spice.signoff_inputs("bank")
    return measure_all(header, netlist, folder, arguments.workers)


def measure_all(header, netlist, folder, workers):
    """Every figure of the bank bench at this corner."""

    # Choose the search's band as the loop bench does, without its nine-point curves
    report("choosing the search's band at vmid")
    code, measured = tuning.search_at_vmid(header, netlist, folder / "tuning")
    figure("band_code", code)
    figure("band_mid_ghz", measured[code] / 1e9)

    # Run the bank's loss and settle decks beside the drift runs
    report(f"running the bank decks and the temperature drift around code {code}")
    tasks = [lambda: oscillator.bank_figures(header, netlist, folder / "bank"),
             lambda: drift.drift_reach(header, netlist, folder / "drift", code)]
    bank, reach = spice.run_all(tasks, workers=workers)
    for name, value in bank.items():
        figure(name, value)
    for name, value in reach.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
