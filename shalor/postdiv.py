"""Post-divider change figures"""

import os
import sys
from pathlib import Path

import numpy as np

from shalor.measure import (
    MeasurementError,
    average_power,
    crossings,
    frequency,
    post_script,
    pulse_widths,
    read_columns,
)

CLOCKS = {0: "v(c4)", 1: "v(c2)", 2: "v(c1)"}
GATES = {0: "v(xdut.gate4_n)", 1: "v(xdut.gate2)", 2: "v(xdut.gate1)"}

# Clock that each gate enable must be timed against
GATE_CLOCKS = {0: "v(xdut.c4_drive)", 1: "v(c2)", 2: "v(c1)"}

# The 4.0 GHz enable is active low and may change only while its clock is high
INVERTED_GATES = {0}
CONTROLS = ["v(clk_out)", "v(sel0)", "v(sel1)", "v(sel_req)", "v(out_en)", "v(vdd)", "i(vdd)"]
SETTLED_BITS = 0.5e-9
POWER_SPAN = 5e-9


def load(path):
    """Read the bench's waveforms and check that every column is there."""
    return read_columns(path, ["time"] + CONTROLS + list(CLOCKS.values()) + list(GATES.values())
                        + list(GATE_CLOCKS.values()))


def half_supply(record):
    """Logic threshold, half the block's supply."""
    level = float(np.median(record["v(vdd)"])) / 2.0
    if level <= 0:
        raise MeasurementError(f"supply reads {2 * level:g} V")
    return level


def clock_periods(record, level, start=None):
    """Period of each divider clock in s, keyed by select code, from start to the end of the record."""
    t = record["time"]
    start = t[0] if start is None else start
    return {code: 1.0 / frequency(t, record[name], level, start, t[-1]) for code, name in CLOCKS.items()}


def change_events(record, level):
    """Times of every sel_req toggle and out_en edge, in order."""
    t = record["time"]
    times = []
    for name in ("v(sel_req)", "v(out_en)"):
        for edge in ("rise", "fall"):
            times.extend(crossings(t, record[name], level, edge))
    if not times:
        raise MeasurementError("the record holds no select toggle and no out_en edge")
    return sorted(float(time) for time in times)


def state_at(record, time, level):
    """Select code and output enable at one instant."""
    t = record["time"]

    # Sample the controls
    bits = [np.interp(time, t, record[name]) >= level for name in ("v(sel0)", "v(sel1)", "v(out_en)")]
    code = int(bits[0]) + 2 * int(bits[1])
    if code == 3:
        raise MeasurementError(f"select code 3 at {time * 1e9:.3f} ns")
    return code, bool(bits[2])


def windows(record, events, level):
    """(start, stop, before, after) for each change, the states being (code, enabled)."""
    t = record["time"]
    bounds = events + [float(t[-1])]
    result = []
    for start, stop in zip(bounds, bounds[1:]):
        before = state_at(record, start - 0.05e-9, level)
        after = state_at(record, min(start + SETTLED_BITS, stop), level)
        result.append((start, stop, before, after))
    return result


def faster_period(before, after, periods):
    """Period of the faster clock shown on either side of a change, None when both are off."""
    shown = [periods[code] for code, enabled in (before, after) if enabled]
    return min(shown) if shown else None


def min_pulse_ratio(record, level, periods, spans):
    """Shortest output pulse over the faster clock period of its change, with that pulse."""
    t = record["time"]
    pulses = pulse_widths(t, record["v(clk_out)"], level)

    # Judge each pulse against the change in which it begins
    worst = None
    for start, stop, before, after in spans:
        period = faster_period(before, after, periods)
        if period is None:
            continue
        for begin, width, state in pulses:
            if start <= begin < stop:
                ratio = width / period
                if worst is None or ratio < worst[0]:
                    worst = (ratio, begin, width, state)
    if worst is None:
        raise MeasurementError("no complete output pulse during any change")
    return worst


def check_settled(record, level, periods, spans, tail):
    """Raise unless each change has reached the selected clock, or low when disabled.

    The output is read over the tail right after the next change, since a change takes several
    1.0 GHz cycles to act, or over the last tail of the record after the final change.
    """
    t = record["time"]
    rises = crossings(t, record["v(clk_out)"], level, "rise")
    for index, (start, stop, _, (code, enabled)) in enumerate(spans):
        begin, end = (stop, stop + tail) if index + 1 < len(spans) else (stop - tail, stop)
        inside = rises[(rises >= begin) & (rises < end)]
        where = f"change at {start * 1e9:.3f} ns"
        if not enabled:
            if inside.size:
                raise MeasurementError(f"{where}: output still toggles with out_en low")
            continue
        if inside.size < 2:
            raise MeasurementError(f"{where}: fewer than two output edges in {tail * 1e9:g} ns")
        spacing = float(np.median(np.diff(inside)))
        if abs(spacing / periods[code] - 1.0) > 0.05:
            raise MeasurementError(
                f"{where}: output period {spacing * 1e12:.1f} ps, selected clock {periods[code] * 1e12:.1f} ps"
            )


def gate_waves(record, code, level):
    """Enable and clock of one path, turned so the enable is active high and the clock blocks while low."""
    gate = record[GATES[code]]
    clock = record[GATE_CLOCKS[code]]
    if code in INVERTED_GATES:
        return 2.0 * level - gate, 2.0 * level - clock
    return gate, clock


def gate_edges(t, gate, level, start):
    """Times of every enable edge at or after start."""
    edges = np.sort(np.concatenate([crossings(t, gate, level, "rise"), crossings(t, gate, level, "fall")]))
    return edges[edges >= start]


def enable_margins(t, gate, clock, level, start=0.0):
    """Setup and hold of each gate enable edge against its clock, in s.

    Setup runs to the next rise of the clock and hold from its last fall. An edge that crosses half
    supply while the clock is high gets both margins negative, as the time since that rise.
    """
    rises = crossings(t, clock, level, "rise")
    falls = crossings(t, clock, level, "fall")
    margins = []
    for edge in gate_edges(t, gate, level, start):
        before_rise = rises[rises < edge]
        before_fall = falls[falls < edge]
        after_rise = rises[rises > edge]
        if not (before_rise.size and before_fall.size and after_rise.size):
            continue

        # Flag an edge inside a high phase
        if before_rise[-1] > before_fall[-1]:
            late = float(before_rise[-1] - edge)
            margins.append((late, late))
        else:
            margins.append((float(after_rise[0] - edge), float(edge - before_fall[-1])))
    if not margins:
        raise MeasurementError("the clock gate enable never moves between two clock edges")
    return margins


def setup_margin(t, gate, clock, level, start=0.0):
    """Least time from a gate enable edge to the next rise of its clock, in s."""
    return min(setup for setup, _ in enable_margins(t, gate, clock, level, start))


def hold_margin(t, gate, clock, level, start=0.0):
    """Least time from the last fall of the clock to a gate enable edge, in s."""
    return min(hold for _, hold in enable_margins(t, gate, clock, level, start))


def change_latency(record, level, periods, spans):
    """Longest time from a change to the first rise of the new gated clock, in 1.0 GHz cycles."""
    t = record["time"]
    worst = None
    for start, stop, (old_code, old_enabled), (code, enabled) in spans:
        if not enabled or (old_enabled and old_code == code):
            continue

        # Find the new enable and the clock edge it lets through
        gate, clock = gate_waves(record, code, level)
        opened = crossings(t, gate, level, "rise")
        opened = opened[(opened > start) & (opened < stop)]
        if not opened.size:
            raise MeasurementError(f"change at {start * 1e9:.3f} ns never opens the gate of code {code}")
        rises = crossings(t, clock, level, "rise")
        first = rises[rises > opened[0]]
        if not first.size:
            raise MeasurementError(f"no clock edge after the gate opens at {opened[0] * 1e9:.3f} ns")
        cycles = (first[0] - start) / periods[2]
        worst = cycles if worst is None else max(worst, cycles)
    if worst is None:
        raise MeasurementError("no change turns a path on")
    return worst


def power(record, level, periods, events):
    """Mean block power in W over the steady 4.0 GHz stretch before the first change."""
    t = record["time"]
    stop = events[0] - 0.5e-9
    start = stop - POWER_SPAN
    code, enabled = state_at(record, stop, level)
    if code != 0 or not enabled:
        raise MeasurementError("the output is not set to 4.0 GHz before the first change")
    measured = 1.0 / frequency(t, record["v(clk_out)"], level, start, stop)
    if abs(measured / periods[0] - 1.0) > 0.02:
        raise MeasurementError(f"output period {measured * 1e12:.1f} ps before the first change")
    return average_power(t, -record["i(vdd)"], record["v(vdd)"], start, stop)


def figures(record, tail=2.5e-9):
    """Every figure of the bench, as (name, value) pairs."""
    level = half_supply(record)
    periods = clock_periods(record, level)
    events = change_events(record, level)
    spans = windows(record, events, level)
    print(f"postdiv: {len(events)} changes, clock periods {[round(p * 1e12, 1) for p in periods.values()]} ps")

    # Check the function before any figure
    check_settled(record, level, periods, spans, tail)
    print("postdiv: every change ends at the selected clock")

    ratio, begin, width, state = min_pulse_ratio(record, level, periods, spans)
    print(f"postdiv: shortest pulse {width * 1e12:.1f} ps {state} at {begin * 1e9:.3f} ns")
    result = [("min_pulse_ratio", ratio)]

    # Time each gate enable against its own clock during the changes
    t = record["time"]
    for code in GATES:
        clock = CLOCKS[code][2:-1]
        gate, gate_clock = gate_waves(record, code, level)
        setup = setup_margin(t, gate, gate_clock, level, events[0])
        hold = hold_margin(t, gate, gate_clock, level, events[0])
        print(f"postdiv: gate of {clock} has setup {setup * 1e12:.1f} ps and hold {hold * 1e12:.1f} ps")
        result.append((f"gate_setup_{clock}_ps", setup * 1e12))
        result.append((f"gate_hold_{clock}_ps", hold * 1e12))
    result.append(("latency_cycles", change_latency(record, level, periods, spans)))
    result.append(("power_mw", power(record, level, periods, events) * 1e3))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Find the record
    if argv:
        path = Path(argv[0])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "postdiv.dat"
    return post_script("postdiv", path, lambda found: figures(load(found)))


if __name__ == "__main__":
    sys.exit(main())
