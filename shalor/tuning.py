"""Oscillator tuning and band choice"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import oscillator, spice

TARGET_HZ = 4.0e9
VCTRL_MID = 0.6
NINE_POINTS = tuple(round(0.35 + 0.0625 * index, 4) for index in range(9))

# Transients side by side in the quick band choice, which stands before the loop bench's first run
# and the bank bench's decks
QUICK_PARTS = 3

# Tuning table of the tuning bench, which the datasheet's plot reads
TABLE_NAME = "tuning_table.csv"


@dataclass
class Band:
    """The band that the search would keep, and where its curve crosses the target."""

    code: int
    estimate: float
    slope: float
    curves: dict
    figures: dict
    bank_hz: np.ndarray


def report(text):
    print(f"tuning: {text}", file=sys.stderr, flush=True)


def sweep(header, netlist, folder, name, codes, vctrl_points, parts=1):
    """Frequency of each code at each vctrl value, from one transient of the oscillator a part.

    The codes are split in order into parts, each run from its own start-up side by side, as the
    tuning bench splits its 64-code sweep.
    """
    folder.mkdir(parents=True, exist_ok=True)
    codes = [int(code) for code in codes]
    count = min(parts, len(codes))
    if count < 1:
        raise ValueError("a sweep needs at least one code and one part")
    groups = [[int(code) for code in group] for group in np.array_split(codes, count)]

    # Run each part as its own transient
    def run_part(label, group):
        points = oscillator.schedule(group, vctrl_points)
        deck = folder / f"{label}.sp"
        wave = folder / f"{label}.dat"
        oscillator.write_deck(deck, header, netlist, wave, points=points)
        spice.run(deck, folder, outputs=[wave])
        return oscillator.read_points(wave, points)

    labels = [name] if count == 1 else [f"{name}{index}" for index in range(count)]
    tables = spice.run_all([lambda label=label, group=group: run_part(label, group)
                            for label, group in zip(labels, groups)], workers=count)
    table = {}
    for part in tables:
        table.update(part)
    return table


def search_choice(f_mid, target=TARGET_HZ):
    """Highest code still at or above the target at vmid, as the binary search keeps bits."""
    codes = np.flatnonzero(np.asarray(f_mid) >= target)
    if codes.size == 0:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz at vmid")
    return int(codes.max())


def crossing(vctrl, frequency, target=TARGET_HZ):
    """Interpolated vctrl where a rising tuning curve meets the target, and its slope there."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("tuning curve does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"band spans {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz, "
                         f"not {target / 1e9:g} GHz")
    index = int(np.searchsorted(frequency, target)) - 1
    index = min(max(index, 0), len(vctrl) - 2)
    slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
    return float(vctrl[index] + (target - frequency[index]) / slope), float(slope)


def nine_points(header, netlist, folder, code, parts=1):
    """The band and its neighbours at nine vctrl points, and where the band meets the target."""
    neighbours = [candidate for candidate in (code - 1, code, code + 1)
                  if 0 <= candidate < oscillator.CODES]
    table = sweep(header, netlist, folder, "band", neighbours, NINE_POINTS, parts=parts)
    curves = {candidate: np.array([table[(candidate, v)] for v in NINE_POINTS])
              for candidate in neighbours}
    estimate, slope = crossing(NINE_POINTS, curves[code])
    report(f"code {code} meets 4.0 GHz at {estimate:.4f} V, {slope / 1e6:.1f} MHz/V")
    return curves, estimate, slope


def choose_band(header, netlist, folder):
    """Choose the search's band, then measure it and its neighbours at nine vctrl points."""
    folder = Path(folder)

    # Every code at vmid
    report("sweeping 64 codes at vmid")
    table = sweep(header, netlist, folder, "codes", list(range(oscillator.CODES)), (VCTRL_MID,))
    f_mid = np.array([table[(code, VCTRL_MID)] for code in range(oscillator.CODES)])
    code = search_choice(f_mid)
    report(f"search keeps code {code} at {f_mid[code] / 1e9:.4f} GHz")
    curves, estimate, slope = nine_points(header, netlist, folder, code)

    figures = {
        "band_code": code,
        "band_mid_ghz": f_mid[code] / 1e9,
        "vctrl_estimate": estimate,
        "kvco_mhz_per_v": slope / 1e6,
    }
    return Band(code, estimate, slope, curves, figures, f_mid)


# Coarse codes of the quick band choice, every eighth and the last
COARSE_CODES = tuple(range(0, 64, 8)) + (63,)


def bank_from(measured, codes=64):
    """Every code's frequency, interpolated in 1/f^2 between measured codes.

    The bank adds capacitance in equal steps, so 1/f^2 is close to linear in the code between
    the measured ones.
    """
    known = sorted(measured)
    if not known or known[0] != 0 or known[-1] != codes - 1:
        raise ValueError(f"need the first and last codes measured, got {known}")
    frequency = np.array([measured[code] for code in known], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("a measured frequency is not a positive number")
    if np.any(np.diff(frequency) >= 0):
        raise ValueError("the bank's frequency does not fall as the code rises")
    inverse = np.interp(np.arange(codes), known, 1.0 / frequency ** 2)
    return 1.0 / np.sqrt(inverse)


def search_at_vmid(header, netlist, folder):
    """The search's code and the frequencies measured at vmid, from every eighth code and the codes between.

    The coarse codes bracket the target, and the codes between the last one that still reaches it
    and the next are swept too, so the code is the one that the 64-code sweep at vmid gives.
    """
    folder = Path(folder)

    # Bracket the target with the coarse codes at vmid
    report(f"sweeping codes {', '.join(map(str, COARSE_CODES))} at vmid")
    table = sweep(header, netlist, folder, "coarse", list(COARSE_CODES), (VCTRL_MID,), parts=QUICK_PARTS)
    measured = {code: table[(code, VCTRL_MID)] for code in COARSE_CODES}
    fast = [code for code in COARSE_CODES if measured[code] >= TARGET_HZ]
    if not fast:
        raise ValueError(f"no band reaches {TARGET_HZ / 1e9:g} GHz at vmid")

    # Fill in the codes between the bracket
    low = max(fast)
    above = [code for code in COARSE_CODES if code > low]
    between = list(range(low + 1, above[0])) if above else []
    if between:
        report(f"sweeping codes {between[0]} to {between[-1]} at vmid")
        table = sweep(header, netlist, folder, "between", between, (VCTRL_MID,), parts=QUICK_PARTS)
        measured.update({code: table[(code, VCTRL_MID)] for code in between})
    code = search_choice([measured.get(index, 0.0) for index in range(oscillator.CODES)])
    report(f"search keeps code {code} at {measured[code] / 1e9:.4f} GHz")
    return code, measured


def choose_band_quickly(header, netlist, folder):
    """The search's band from every eighth code and then the codes between, as choose_band gives."""
    folder = Path(folder)
    code, measured = search_at_vmid(header, netlist, folder)
    bank_hz = bank_from(measured)
    curves, estimate, slope = nine_points(header, netlist, folder, code, parts=QUICK_PARTS)

    figures = {
        "band_code": code,
        "band_mid_ghz": measured[code] / 1e9,
        "vctrl_estimate": estimate,
        "kvco_mhz_per_v": slope / 1e6,
        "band_codes_measured": len(measured),
    }
    return Band(code, estimate, slope, curves, figures, bank_hz)


# Tuning bench

# Transients of the 64-code sweep
# The first code of each transient starts from the tank's start-up rather than a code step, and
# moves by up to 0.8% in amplitude, so the split stays at codes 22 and 43, where every earlier
# figure came from, whatever the bench's workers.
SWEEP_PARTS = 3


def sweep_parts(count, codes=oscillator.CODES):
    """The codes of each of the sweep's transients, in order."""
    if count < 1:
        raise ValueError("a sweep needs at least one part")
    return [range(int(group[0]), int(group[-1]) + 1)
            for group in np.array_split(np.arange(codes), min(count, codes))]


def every_code(header, netlist, folder, count=SWEEP_PARTS):
    """All 64 codes at three vctrl values, in count transients, as many at once as the bench's workers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write one deck a part
    parts = []
    for index, codes in enumerate(sweep_parts(count)):
        deck, wave = folder / f"sweep{index}.sp", folder / f"sweep{index}.dat"
        points = oscillator.write_deck(deck, header, netlist, wave,
                                       points=oscillator.schedule(codes))
        parts.append((deck, wave, points))

    # Run the parts and read them as one sweep
    spice.run_all([lambda deck=deck, wave=wave: spice.run(deck, deck.parent, outputs=[wave])
                   for deck, wave, _ in parts], workers=len(parts))
    return oscillator.read_sweeps([(wave, points) for _, wave, points in parts])


def write_table(path, sweep):
    """Keep every code's frequency at each vctrl point for the datasheet's plot."""
    names = ",".join(f"f_{v:g}" for v in oscillator.VCTRL_POINTS)
    rows = np.column_stack([np.arange(oscillator.CODES), sweep.frequency])
    np.savetxt(path, rows, delimiter=",", header=f"code,{names}", comments="", fmt="%.6f")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    arguments = spice.bench_arguments(__doc__, argv)
    header, netlist, folder, _ = spice.signoff_inputs("tuning")

    # Sweep every code
    report(f"sweeping 64 codes at vctrl {', '.join(f'{v:g}' for v in oscillator.VCTRL_POINTS)} V "
           f"in {SWEEP_PARTS} transients on {arguments.workers} workers")
    sweep = every_code(header, netlist, folder / "oscillator")
    write_table(folder / TABLE_NAME, sweep)

    # Print the coverage figures and each band's reach
    for name, value in sweep.figures.items():
        figure(name, value)
    for code in range(oscillator.CODES):
        figure(f"reach_below_code{code:02d}", sweep.reach_below[code])
        figure(f"reach_above_code{code:02d}", sweep.reach_above[code])

    # Print the code that the search keeps at vmid
    mid = oscillator.VCTRL_POINTS.index(oscillator.VCTRL_MID)
    figure("sweep_search_code", search_choice(sweep.frequency[:, mid]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
