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


# One count of the search's 256-cycle window, in oscillator frequency. The window's count can
# reach 256 at up to one count below 4.0 GHz, so the search may keep the next code down too.
SEARCH_CYCLES = 256
COUNT_HZ = tuning.TARGET_HZ / SEARCH_CYCLES

# Wait for the divider's mid-rail output in the vmid deck
VMID_SETTLE_S = 2e-6


@dataclass
class Run:
    """Frequencies of one transient at one temperature, keyed by (code, vctrl)."""

    temperature: float
    frequency: dict


def temperature_name(temperature):
    return f"{'m' if temperature < 0 else 'p'}{abs(temperature):g}"


def local_header(header, folder, name, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}_header.sp"
    path.write_text(header_at(Path(header).read_text(), temperature))
    return path


def vmid_at(header, netlist, folder, temperature):
    """The bias generator's vmid in V at one temperature, the level the search counts at."""
    folder = Path(folder)
    name = f"vmid_{temperature_name(temperature)}"
    header_path = local_header(header, folder, name, temperature)
    lines = ["* Bias generator's vmid", "",
             f".include {header_path.resolve()}", f".include {Path(netlist).resolve()}", "",
             "Vdd vdd 0 {vdd}", "Venable enable 0 {vdd}",
             "Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen",
             "Xpump_diode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
             "Xvco_diode ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
             "Xdiv_diode ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
             "", ".control", "op", f"echo vmid_v = $&v(vmid)", "quit", ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    text = spice.run(deck, folder)
    lines = [line for line in text.splitlines() if line.strip().startswith("vmid_v =")]
    if len(lines) != 1:
        raise DriftError(f"{deck} printed no single vmid_v line")
    try:
        values = [float(lines[0].split("=", 1)[1])]
    except ValueError:
        raise DriftError(f"{deck} printed an unreadable line: {lines[0].strip()}")
    if not 0.3 < values[0] < 0.9:
        raise DriftError(f"vmid of {values[0]:g} V at {temperature:g} C lies outside the tuning range")
    report(f"vmid {values[0]:.4f} V at {temperature:g} C")
    return values[0]


def run_at(header, netlist, folder, temperature, codes, vmid):
    """One transient of codes at vctrl 0.35 V, vmid and 0.85 V, with the deck's temperature read back.

    A deck of several codes closes the tail filter's bypass as the search does, and a deck of one
    code leaves it open as in lock.
    """
    folder = Path(folder)
    name = f"drift_{temperature_name(temperature)}_{codes[0]}_{codes[-1]}"
    header_path = local_header(header, folder, name, temperature)

    # Simulate
    points = oscillator.schedule(list(codes), (REACH_LOW, vmid, REACH_HIGH))
    deck, wave = folder / f"{name}.sp", folder / f"{name}.dat"
    oscillator.write_deck(deck, header_path, netlist, wave, points=points, thermometer=True)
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


def choice(frequency, vmid, target=tuning.TARGET_HZ):
    """The search's code at vmid among the measured ones, or the direction to widen them ('lower', 'higher')."""
    codes = sorted({code for code, vctrl in frequency if vctrl == vmid})
    if not codes:
        raise DriftError(f"no code was measured at vmid {vmid:g} V")
    f_mid = np.full(oscillator.CODES, np.nan)
    for code in codes:
        f_mid[code] = frequency[(code, vmid)]

    # Widen down when no measured code reaches the target
    if not np.any(f_mid[codes] >= target):
        return "lower" if codes[0] > 0 else None
    code = tuning.search_choice(np.nan_to_num(f_mid, nan=-np.inf), target)

    # Widen up when the highest measured code still reaches it, or its next code down is not measured
    if code == codes[-1] and code < oscillator.CODES - 1:
        return "higher"
    return code


def candidates(frequency, code, vmid, target=tuning.TARGET_HZ, count_hz=COUNT_HZ):
    """The search's code, and the next code down when it lies within one count below the target."""
    found = [code]
    below = frequency.get((code + 1, vmid))
    if below is not None and below >= target - count_hz:
        found.append(code + 1)
    return found


def margin(frequency, code, vmid, target=tuning.TARGET_HZ):
    """Least distance in Hz from the target to either end of the band's reach, negative if it misses."""
    low = frequency[(code, REACH_LOW)]
    high = frequency[(code, REACH_HIGH)]
    if not low < frequency[(code, vmid)] < high:
        raise DriftError(f"code {code} does not rise with vctrl")
    return float(min(high - target, target - low))


def drift_reach(header, netlist, folder, code):
    """Figures of the bands that the search may keep at each end of the temperature range, reached at the other.

    code is the search's choice at the corner's own temperature, around which the codes are swept.
    """
    folder = Path(folder)
    low = max(code - SPAN, 0)
    high = min(code + SPAN, oscillator.CODES - 1)
    vmid = {}
    frequency = {}
    chosen = {}
    kept = {}

    # Sweep the codes near the target at each end, widening until the choice lies inside
    def search_at(temperature):
        here_vmid = vmid_at(header, netlist, folder, temperature)
        codes = list(range(low, high + 1))
        table = {}
        for _ in range(ATTEMPTS):
            table.update(run_at(header, netlist, folder, temperature, codes, here_vmid).frequency)
            found = choice(table, here_vmid)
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
        return here_vmid, table, found

    # Run both ends side by side
    ends = spice.run_all([lambda temperature=temperature: search_at(temperature)
                          for temperature in (COLD_C, HOT_C)], workers=2)
    for temperature, (here_vmid, table, found) in zip((COLD_C, HOT_C), ends):
        vmid[temperature] = here_vmid
        frequency[temperature] = table
        chosen[temperature] = found
        kept[temperature] = candidates(table, found, here_vmid)
        report(f"search keeps code {found} at {temperature:g} C, and may keep codes {kept[temperature]}")

    # Measure each code that may be kept at the other end, one code a deck with the bypass open
    tasks = [lambda here=here, there=there, kept_code=kept_code:
             (here, kept_code, run_at(header, netlist, folder / "lock", there, [kept_code], vmid[there]))
             for here, there in ((COLD_C, HOT_C), (HOT_C, COLD_C)) for kept_code in kept[here]]
    reached = {COLD_C: {}, HOT_C: {}}
    for here, kept_code, run in spice.run_all(tasks, workers=2):
        there = run.temperature
        reached[here][kept_code] = margin(run.frequency, kept_code, vmid[there])
        if here == COLD_C and kept_code == chosen[COLD_C]:
            shift = run.frequency[(kept_code, REACH_LOW)] - frequency[COLD_C][(kept_code, REACH_LOW)]

    # Least reach each way
    cold_to_hot = min(reached[COLD_C].values())
    hot_to_cold = min(reached[HOT_C].values())
    return {
        "drift_cold_vmid_v": vmid[COLD_C],
        "drift_hot_vmid_v": vmid[HOT_C],
        "drift_cold_code": chosen[COLD_C],
        "drift_hot_code": chosen[HOT_C],
        "drift_cold_codes_kept": len(kept[COLD_C]),
        "drift_hot_codes_kept": len(kept[HOT_C]),
        "drift_cold_to_hot_mhz": cold_to_hot / 1e6,
        "drift_hot_to_cold_mhz": hot_to_cold / 1e6,
        "drift_shift_mhz": shift / 1e6,
        "drift_reach_mhz": min(cold_to_hot, hot_to_cold) / 1e6,
    }
