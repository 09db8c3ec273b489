"""Oscillator core bench"""

import sys

from shalor import measure, oscillator, spice

# Code and vctrl of the core's one row, the top of the tuning bench's sweep
CODE = 0
VCTRL = max(oscillator.VCTRL_POINTS)


def report(text):
    print(f"core: {text}", file=sys.stderr, flush=True)


def top_frequency(wave_path, points):
    """Frequency of the one point of the core's deck, in GHz."""
    (point,) = points
    frequency = oscillator.read_points(wave_path, points)[(point.code, point.vctrl)]
    if not frequency > 0:
        raise measure.MeasurementError(f"{wave_path} gives no frequency for code {point.code}")
    return frequency / 1e9


def main(argv=None):
    spice.bench_arguments(__doc__, argv)
    header, netlist, folder, _ = spice.signoff_inputs("core")

    # Run code 0 at the top of vctrl, with the sweep's schedule and measure
    # Hold the tail filter's bypass on as the sweep does, because a deck of one code otherwise keeps
    # the filter in, as in lock, which put code 0 at 0.85 V 5 MHz lower at typical.
    report(f"running code {CODE} at vctrl {VCTRL:g} V on the core with the coil, its loads and the bias")
    folder.mkdir(parents=True, exist_ok=True)
    deck, wave = folder / "top.sp", folder / "top.dat"
    points = oscillator.write_deck(deck, header, netlist, wave, bypass=True,
                                   points=oscillator.schedule([CODE], (VCTRL,)))
    spice.run(deck, folder, outputs=[wave.name])
    print(f"fmax_ghz = {top_frequency(wave, points):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
