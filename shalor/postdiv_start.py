"""Post-divider start-up figures"""

import os
import sys
from pathlib import Path

import numpy as np

from shalor.measure import MeasurementError, crossings, post_script, pulse_widths, read_columns

COLUMNS = ["time", "v(clk_out)", "v(out_en)", "v(vdd)"]

# A full pulse crosses half supply both ways and reaches nine tenths of it
FULL_PULSE = 0.9

# The supply counts as up within its 5% tolerance of the final value
SUPPLY_UP = 0.95


def load(path):
    """Read the bench's waveforms and check that every column is there."""
    return read_columns(path, COLUMNS)


def supply(record):
    """The block's supply in V, its median over the record."""
    level = float(np.median(record["v(vdd)"]))
    if level <= 0:
        raise MeasurementError(f"supply reads {level:g} V")
    return level


def supply_up_time(record, level):
    """First time the supply reaches its tolerance of the final value, in s."""
    t = record["time"]
    up = np.flatnonzero(record["v(vdd)"] >= SUPPLY_UP * level)
    if not up.size:
        raise MeasurementError(f"the supply never reaches {SUPPLY_UP * level:.3f} V")
    return float(t[up[0]])


def enable_time(record, level):
    """Time of the one rise of out_en, in s."""
    rises = crossings(record["time"], record["v(out_en)"], level / 2.0, "rise")
    if rises.size != 1:
        raise MeasurementError(f"out_en rises {rises.size} times, the bench raises it once")
    return float(rises[0])


def quiet_ratio(record, level, powered, enabled):
    """Highest clk_out over the supply from supply-up until out_en rises, with its time."""
    t = record["time"]
    before = (t >= powered) & (t < enabled)
    if np.count_nonzero(before) < 2:
        raise MeasurementError("the record holds no samples between supply-up and the rise of out_en")
    index = int(np.argmax(record["v(clk_out)"][before]))
    return float(record["v(clk_out)"][before][index]) / level, float(t[before][index])


def full_pulses(record, level, enabled):
    """Count of high pulses after out_en rises that reach nine tenths of the supply."""
    t = record["time"]
    v = record["v(clk_out)"]
    count = 0
    for begin, width, state in pulse_widths(t, v, level / 2.0, enabled, t[-1]):
        if state != "high":
            continue
        inside = (t >= begin) & (t <= begin + width)
        if np.any(v[inside] >= FULL_PULSE * level):
            count += 1
    return count


def figures(record, name="postdiv_start"):
    """Every figure of the bench, as (name, value) pairs."""
    level = supply(record)
    powered = supply_up_time(record, level)
    enabled = enable_time(record, level)
    print(f"{name}: supply {level:.3f} V from {powered * 1e9:.3f} ns, out_en rises at {enabled * 1e9:.3f} ns")

    # Judge the pin from supply-up until out_en
    ratio, at = quiet_ratio(record, level, powered, enabled)
    print(f"{name}: clk_out peaks at {ratio * level:.3f} V at {at * 1e9:.3f} ns before out_en")

    # Count what reaches the pin after it
    count = full_pulses(record, level, enabled)
    print(f"{name}: {count} full pulses in the {(record['time'][-1] - enabled) * 1e9:.1f} ns after out_en")
    return [("quiet_ratio", ratio), ("enabled_pulses", count)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Find the record
    name = argv[0] if argv else "postdiv_start"
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{name}.dat"
    return post_script(name, path, lambda found: figures(load(found), name))


if __name__ == "__main__":
    sys.exit(main())
