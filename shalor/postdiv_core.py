"""Post-divider figures on the oscillator core"""

import os
import sys
from pathlib import Path

import numpy as np

from shalor import postdiv
from shalor.measure import MeasurementError, crossings, post_script, read_columns

COLUMNS = ["v(clk_out)", "v(sel0)", "v(sel1)", "v(sel_req)", "v(out_en)", "v(vdd)", "v(c4)", "v(c2)",
           "v(c1)", "v(p)", "v(n)"]


def load(path):
    """Read the bench's waveforms and check that every column is there."""
    return read_columns(path, ["time"] + COLUMNS)


def duty(t, v, level, start, stop):
    """Mean high time over the mean period of a clock inside [start, stop], from whole cycles."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising crossings of {level:g} after {start:g} s, at least 3 needed")

    # Pair each rise with the next fall inside the same period
    highs = []
    for rise, next_rise in zip(rises, rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falls between the rises at {rise:g} and {next_rise:g} s")
        highs.append(inside[0] - rise)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(np.mean(highs) / period)


def tank_swing(record, start, stop):
    """Half the peak-to-peak differential tank voltage inside [start, stop]."""
    t = record["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples of the tank between {start:g} and {stop:g} s")
    differential = record["v(p)"][inside] - record["v(n)"][inside]
    return float(np.max(differential) - np.min(differential)) / 2.0


# Chain that the bench must show before any figure
# The core runs at the searched band and the vctrl for 4.0 GHz, within a band step or two, and the
# divider halves each clock exactly.
TARGET_PERIOD = 250e-12
TARGET_TOLERANCE = 0.03
DIVIDER_TOLERANCE = 0.01


def check_chain(periods):
    """Fail unless c4 is near 4.0 GHz and c2 and c1 are its halves."""
    fast = periods[0]
    if abs(fast / TARGET_PERIOD - 1) > TARGET_TOLERANCE:
        raise MeasurementError(f"c4 period {fast * 1e12:.1f} ps is not within {TARGET_TOLERANCE:.0%} of "
                               f"{TARGET_PERIOD * 1e12:.0f} ps")
    for code, ratio in ((1, 2), (2, 4)):
        if abs(periods[code] / (ratio * fast) - 1) > DIVIDER_TOLERANCE:
            raise MeasurementError(f"{postdiv.CLOCKS[code]} period {periods[code] * 1e12:.1f} ps is not "
                                   f"{ratio} times c4's {fast * 1e12:.1f} ps")


def figures(record, tail=2.5e-9):
    """Every figure of the bench, as (name, value) pairs."""
    level = postdiv.half_supply(record)
    events = postdiv.change_events(record, level)

    # Take the periods from the clocks once the output is enabled, since the core's differ from 4.0 GHz
    periods = postdiv.clock_periods(record, level, events[0])
    spans = postdiv.windows(record, events, level)
    print(f"postdiv_core: {len(events)} changes, clock periods {[round(p * 1e12, 1) for p in periods.values()]} ps")
    check_chain(periods)

    # Show the post-divider's input before the function check
    t = record["time"]
    c4_duty = duty(t, record["v(c4)"], level, events[0], t[-1])
    swing = tank_swing(record, events[0], t[-1])
    print(f"postdiv_core: tank {swing:.3f} V peak differential, c4 duty {c4_duty * 100:.1f}%")

    # Check the function before any figure
    postdiv.check_settled(record, level, periods, spans, tail)
    print("postdiv_core: every change ends at the selected clock")

    ratio, begin, width, state = postdiv.min_pulse_ratio(record, level, periods, spans)
    print(f"postdiv_core: shortest pulse {width * 1e12:.1f} ps {state} at {begin * 1e9:.3f} ns")
    return [("min_pulse_ratio", ratio), ("c4_duty_pct", c4_duty * 100), ("tank_swing_v", swing)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # Find the record
    if argv:
        path = Path(argv[0])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "postdiv_core.dat"
    return post_script("postdiv_core", path, lambda found: figures(load(found)))


if __name__ == "__main__":
    sys.exit(main())
