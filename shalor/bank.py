"""Bank bench"""

import sys

from shalor import drift, oscillator, spice, tuning


def report(text):
    print(f"bank: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Limit of the bench in signoff/shalor.toml
LIMIT_MINUTES = 25

# CPU-minutes of each chain of decks, which sets the order of the run's background decks
# The drift's chain counts more than its CPU, because each of its three steps waits for a slot
# again. With 6 minutes the bench at slow took 76% of its limit in a whole run.
BANK_CHAIN_MINUTES = 3
DRIFT_CHAIN_MINUTES = 8


def main():
    header, netlist, folder, _ = spice.signoff_inputs("bank")
    spice.set_deadline(LIMIT_MINUTES)
    return measure_all(header, netlist, folder)


def measure_all(header, netlist, folder):
    """Every figure of the bank bench at this corner."""

    # Choose the search's band as the loop bench does, without its nine-point curves
    # Its decks run at the normal priority, because the loop and blocks benches at this corner
    # wait on the same decks.
    report("choosing the search's band at vmid")
    code, measured = tuning.search_at_vmid(header, netlist, folder / "tuning")
    figure("band_code", code)
    figure("band_mid_ghz", measured[code] / 1e9)

    # Run the bank's loss and settle decks beside the drift runs, in the background
    report(f"running the bank decks and the temperature drift around code {code}")
    tasks = [spice.chained(BANK_CHAIN_MINUTES,
                           lambda: oscillator.bank_figures(header, netlist, folder / "bank")),
             spice.chained(DRIFT_CHAIN_MINUTES,
                           lambda: drift.drift_reach(header, netlist, folder / "drift", code))]
    with spice.background():
        bank, reach = spice.run_all(tasks, workers=2)
    for name, value in bank.items():
        figure(name, value)
    for name, value in reach.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
