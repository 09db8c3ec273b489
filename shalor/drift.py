"""Band reach across temperature"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import measure, oscillator, spice, tuning

COLD_C = -40.0
HOT_C = 125.0
REACH_LOW = 0.35
REACH_HIGH = 0.85
VCTRL_POINTS = (REACH_LOW, oscillator.VCTRL_MID, REACH_HIGH)
SPAN = 3
WIDEN = 4
ATTEMPTS = 3
THERMOMETER_TOLERANCE_C = 0.01

TEMPERATURE_LINE = re.compile(r"^\s*\.temp\b.*$", flags=re.M | re.I)
OPTION_TEMPERATURE = re.compile(r"^\s*\.opt\w*\b.*\btemp\s*=", flags=re.M | re.I)


class DriftError(RuntimeError):
    """The drift run could not give its figure."""


def report(text):
    print(f"drift: {text}", file=sys.stderr, flush=True)


def header_at(text, temperature):
    """The header text with its temperature set to temperature."""
    if OPTION_TEMPERATURE.search(text):
        raise DriftError("the header sets the temperature through .options, which is not rewritten")
    line = f".temp {temperature:g}"
    if TEMPERATURE_LINE.search(text):
        return TEMPERATURE_LINE.sub(line, text)
    return text.rstrip("\n") + f"\n{line}\n"


@dataclass
class Run:
    """Frequencies of one transient at one temperature, keyed by (code, vctrl)."""

    temperature: float
    frequency: dict


def run_at(header, netlist, folder, temperature, codes):
    """One transient of codes at every vctrl point, with the deck's temperature read back."""
    folder.mkdir(parents=True, exist_ok=True)
    name = f"drift_{'m' if temperature < 0 else 'p'}{abs(temperature):g}_{codes[0]}_{codes[-1]}"
    local_header = folder / f"{name}_header.sp"
    local_header.write_text(header_at(Path(header).read_text(), temperature))

    # Simulate
    points = oscillator.schedule(list(codes), VCTRL_POINTS)
    deck, wave = folder / f"{name}.sp", folder / f"{name}.dat"
    oscillator.write_deck(deck, local_header, netlist, wave, points=points, thermometer=True)
    report(f"codes {codes[0]} to {codes[-1]} at {temperature:g} C")
    spice.run(deck, folder, outputs=[wave.name])

    # Check the temperature really moved
    data = measure.read_wrdata(wave)
    if "temperature" not in data:
        raise DriftError(f"{wave} lacks the temperature column")
    seen = float(np.mean(data["temperature"]))
    if abs(seen - temperature) > THERMOMETER_TOLERANCE_C:
        raise DriftError(f"the deck ran at {seen:g} C, not {temperature:g} C")
    return Run(temperature, oscillator.read_points(wave, points))


def choice(frequency, target=tuning.TARGET_HZ):
    """The search's code among the measured ones, or the direction to widen them ('lower', 'higher')."""
    codes = sorted({code for code, _ in frequency})
    f_mid = np.full(oscillator.CODES, np.nan)
    for code in codes:
        f_mid[code] = frequency[(code, oscillator.VCTRL_MID)]

    # Widen down when no measured code reaches the target
    if not np.any(f_mid[codes] >= target):
        return "lower" if codes[0] > 0 else None
    code = tuning.search_choice(np.nan_to_num(f_mid, nan=-np.inf), target)

    # Widen up when the highest measured code still reaches it
    if code == codes[-1] and code < oscillator.CODES - 1:
        return "higher"
    return code


def margin(frequency, code, target=tuning.TARGET_HZ):
    """Least distance in Hz from the target to either end of the band's reach, negative if it misses."""
    low = frequency[(code, REACH_LOW)]
    high = frequency[(code, REACH_HIGH)]
    if not low < frequency[(code, oscillator.VCTRL_MID)] < high:
        raise DriftError(f"code {code} does not rise with vctrl")
    return float(min(high - target, target - low))


def drift_reach(header, netlist, folder, code):
    """Figures of the band chosen at each end of the temperature range, reached at the other.

    code is the search's choice at the corner's own temperature, around which the codes are swept.
    """
    folder = Path(folder)
    low = max(code - SPAN, 0)
    high = min(code + SPAN, oscillator.CODES - 1)
    frequency = {}
    chosen = {}

    # Sweep the codes near the target at both ends, widening until the choice lies inside
    for temperature in (COLD_C, HOT_C):
        codes = list(range(low, high + 1))
        table = {}
        for _ in range(ATTEMPTS):
            table.update(run_at(header, netlist, folder, temperature, codes).frequency)
            found = choice(table)
            if found is None:
                raise DriftError(f"no band reaches {tuning.TARGET_HZ / 1e9:g} GHz at {temperature:g} C")
            if not isinstance(found, str):
                break
            measured = sorted({c for c, _ in table})
            if found == "lower":
                codes = list(range(max(measured[0] - WIDEN, 0), measured[0]))
            else:
                codes = list(range(measured[-1] + 1, min(measured[-1] + WIDEN, oscillator.CODES - 1) + 1))
            report(f"widening to codes {codes[0]} to {codes[-1]} at {temperature:g} C")
        else:
            raise DriftError(f"the search's band at {temperature:g} C was not found in {ATTEMPTS} runs")
        frequency[temperature] = table
        chosen[temperature] = found
        report(f"search keeps code {found} at {temperature:g} C")

    # Measure each choice at the other end where it was not swept
    for here, there in ((COLD_C, HOT_C), (HOT_C, COLD_C)):
        if (chosen[here], REACH_LOW) not in frequency[there]:
            frequency[there].update(run_at(header, netlist, folder, there, [chosen[here]]).frequency)

    # Reach each way
    cold_to_hot = margin(frequency[HOT_C], chosen[COLD_C])
    hot_to_cold = margin(frequency[COLD_C], chosen[HOT_C])
    shift = (frequency[HOT_C][(chosen[COLD_C], oscillator.VCTRL_MID)]
             - frequency[COLD_C][(chosen[COLD_C], oscillator.VCTRL_MID)])
    return {
        "drift_cold_code": chosen[COLD_C],
        "drift_hot_code": chosen[HOT_C],
        "drift_cold_to_hot_mhz": cold_to_hot / 1e6,
        "drift_hot_to_cold_mhz": hot_to_cold / 1e6,
        "drift_shift_mhz": shift / 1e6,
        "drift_reach_mhz": min(cold_to_hot, hot_to_cold) / 1e6,
    }
