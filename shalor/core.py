"""Oscillator core bench"""

import sys

from shalor import blocks, oscillator, spice


def report(text):
    print(f"core: {text}", file=sys.stderr, flush=True)


def main():
    header, netlist, folder, _ = spice.signoff_inputs("core")

    # Sweep 64 codes at three vctrl values, three transients side by side
    report("running the 64-code sweep on the core with the coil, its loads and the bias")
    parts = blocks.oscillator_sweep(header, netlist, folder / "oscillator")
    spice.run_all([lambda deck=deck, wave=wave: spice.run(deck, deck.parent, outputs=[wave])
                   for deck, wave, _ in parts], workers=len(parts))

    # Print the coverage figures and the band's shape
    sweep = oscillator.read_sweeps([(wave, points) for _, wave, points in parts])
    blocks.write_table(folder / "tuning_table.csv", sweep)
    for name, value in sweep.figures.items():
        blocks.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
