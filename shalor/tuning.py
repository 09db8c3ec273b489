"""Band choice for the loop bench"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import oscillator, spice

TARGET_HZ = 4.0e9
VCTRL_MID = 0.6
NINE_POINTS = tuple(round(0.35 + 0.0625 * index, 4) for index in range(9))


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


def sweep(header, netlist, folder, name, codes, vctrl_points):
    """Frequency of each code at each vctrl value, from one transient of the oscillator."""
    folder.mkdir(parents=True, exist_ok=True)
    points = oscillator.schedule(codes, vctrl_points)
    deck = folder / f"{name}.sp"
    wave = folder / f"{name}.dat"
    oscillator.write_deck(deck, header, netlist, wave, points=points)
    spice.run(deck, folder, outputs=[wave])
    return oscillator.read_points(wave, points)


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


def choose_band(header, netlist, folder):
    """Choose the search's band, then measure it and its neighbours at nine vctrl points."""
    folder = Path(folder)

    # Every code at vmid
    report("sweeping 64 codes at vmid")
    table = sweep(header, netlist, folder, "codes", list(range(oscillator.CODES)), (VCTRL_MID,))
    f_mid = np.array([table[(code, VCTRL_MID)] for code in range(oscillator.CODES)])
    code = search_choice(f_mid)
    report(f"search keeps code {code} at {f_mid[code] / 1e9:.4f} GHz")

    # Band and neighbours at nine points
    neighbours = [candidate for candidate in (code - 1, code, code + 1)
                  if 0 <= candidate < oscillator.CODES]
    table = sweep(header, netlist, folder, "band", neighbours, NINE_POINTS)
    curves = {candidate: np.array([table[(candidate, v)] for v in NINE_POINTS])
              for candidate in neighbours}
    estimate, slope = crossing(NINE_POINTS, curves[code])
    report(f"code {code} meets 4.0 GHz at {estimate:.4f} V, {slope / 1e6:.1f} MHz/V")

    figures = {
        "band_code": code,
        "band_mid_ghz": f_mid[code] / 1e9,
        "vctrl_estimate": estimate,
        "kvco_mhz_per_v": slope / 1e6,
    }
    return Band(code, estimate, slope, curves, figures, f_mid)
