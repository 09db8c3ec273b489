"""Waveform measurements"""

import sys
import warnings
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or a list of figures that cannot give the requested figure."""


def _vector(values, name, minimum=1):
    # Convert and check
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name):
    # Check a finite scalar
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _waveform(t, v):
    # Check matching time and value
    t = _vector(t, "time", minimum=2)
    v = _vector(v, "signal", minimum=2)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points but the signal has {v.size}")

    # Allow repeated time points, because wrdata prints eight decimals and two close steps
    # near a breakpoint can print the same time
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    if t[-1] <= t[0]:
        raise MeasurementError("time does not advance")
    return t, v


def _window(t, start, stop):
    # Check the window lies inside the record
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasurementError(f"window stop {stop:g} is not after start {start:g}")
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is outside the record {t[0]:g} to {t[-1]:g} s"
        )
    return start, stop


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header names, 'time' for a transient's scale.
    """
    path = Path(path)
    try:
        with path.open() as handle:
            names = handle.readline().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    # Check the header
    if not names:
        raise MeasurementError(f"{path} is empty or has no header")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} repeats a column name: {names}")

    # Read the rows, then look for the bad one only on failure
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        _find_bad_row(path, len(names))
        raise MeasurementError(f"{path} cannot be read as a table of numbers") from None
    if table.size and table.shape[1] != len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, the header has {len(names)}")
    rows = table.shape[0] if table.size else 0
    if rows < 2:
        raise MeasurementError(f"{path} has {rows} data rows, at least 2 needed")

    # Reject NaN
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def read_columns(path, columns):
    """Read a wrdata file and check that it holds every named column."""
    record = read_wrdata(path)
    missing = [name for name in dict.fromkeys(columns) if name not in record]
    if missing:
        raise MeasurementError(f"{path} lacks the columns {missing}")
    return record


def post_script(label, path, figures):
    """Run a bench's post script on one record: print its figures, or the error and exit code 1."""
    print(f"{label}: reading {path}")
    try:
        result = figures(path)
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.4g}")
    return 0


def _find_bad_row(path, columns):
    # Report the first row that is short, long or not numeric
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if number == 1 or not fields:
                continue
            if len(fields) != columns:
                raise MeasurementError(
                    f"{path} line {number} has {len(fields)} columns, the header has {columns}"
                )
            if not all(_is_number(field) for field in fields):
                raise MeasurementError(f"{path} line {number} is not numeric: {line.strip()}")


def _is_number(text):
    # Try one field
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level, edge 'rise' or 'fall'.

    A sample equal to level counts as high, so rises and falls alternate. Returns an empty array
    when there is no such crossing.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Find state changes
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate linearly
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start, stop):
    """Mean frequency in Hz from the rising crossings inside [start, stop]."""
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)

    # Take rises inside the window
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasurementError(
            f"{rises.size} rising crossings of {level:g} in {start:g} to {stop:g} s, at least 3 needed"
        )

    # Average the periods
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(1.0 / period)


def amplitude(t, v, start, stop):
    """Half the peak-to-peak of v inside [start, stop]."""
    t, v = _waveform(t, v)
    start, stop = _window(t, start, stop)

    # Take samples inside the window
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} samples in {start:g} to {stop:g} s, at least 2 needed")
    return float((inside.max() - inside.min()) / 2.0)


def pulse_widths(t, v, level, start=None, stop=None):
    """List of (begin, width, state) for each complete pulse, state 'high' or 'low'.

    A pulse is complete when both of its crossings lie inside the window.
    """
    t, v = _waveform(t, v)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    start, stop = _window(t, start, stop)

    # Merge edges in time order
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = sorted([(time, "high") for time in rises] + [(time, "low") for time in falls])
    edges = [(time, state) for time, state in edges if start <= time <= stop]

    # Pair adjacent edges
    pulses = []
    for (begin, state), (end, _) in zip(edges, edges[1:]):
        pulses.append((float(begin), float(end - begin), state))
    return pulses


def phase_errors(ref_edges, div_edges):
    """For each reference edge, the nearest divider edge minus it, in s.

    Positive when the divider lags. A divider edge exactly midway between two goes to the earlier one.
    """
    ref_edges = _vector(ref_edges, "reference edges")
    div_edges = _vector(div_edges, "divider edges")
    if np.any(np.diff(div_edges) <= 0):
        raise MeasurementError("divider edges are not in rising time order")

    # Find neighbours on both sides
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    lag_after = div_edges[after] - ref_edges
    lag_before = div_edges[before] - ref_edges

    # Keep the nearer one
    return np.where(np.abs(lag_before) <= np.abs(lag_after), lag_before, lag_after)


def average_power(t, current, vdd, start, stop):
    """Time-weighted mean of vdd times the supply current drawn, in W.

    current is positive into the circuit. ngspice reports a source's current as flowing into its
    positive node, so negate i(vdd) first. A mean that is not positive raises, because it means that
    sign was missed or the wrong source was read.
    """
    t, current = _waveform(t, current)
    start, stop = _window(t, start, stop)

    # Form the instantaneous power
    if np.ndim(vdd) == 0:
        power = _number(vdd, "vdd") * current
    else:
        _, supply = _waveform(t, vdd)
        power = supply * current

    # Integrate over the window, interpolating both ends, since ngspice steps are uneven
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    energy = np.sum((samples[1:] + samples[:-1]) / 2.0 * np.diff(grid))
    mean = energy / (stop - start)

    # Reject a missed sign
    if mean <= 0:
        raise MeasurementError(f"mean supply power {mean:g} W is not positive, check the current's sign")
    return float(mean)


def mean_step(f_mid):
    """Mean spacing of adjacent bands' mid frequencies, in Hz."""
    f_mid = _vector(f_mid, "mid frequencies", minimum=2)

    # Divide the span by the gaps
    step = (f_mid.max() - f_mid.min()) / (f_mid.size - 1)
    if step <= 0:
        raise MeasurementError("all mid frequencies are equal")
    return float(step)


def _bands(f_low, f_mid, f_high):
    # Check one band per code
    f_low = _vector(f_low, "low frequencies", minimum=2)
    f_mid = _vector(f_mid, "mid frequencies", minimum=2)
    f_high = _vector(f_high, "high frequencies", minimum=2)
    if not f_low.size == f_mid.size == f_high.size:
        raise MeasurementError(
            f"band arrays differ in length: {f_low.size}, {f_mid.size}, {f_high.size}"
        )

    # Reject bands whose frequency does not rise with vctrl
    wrong = np.flatnonzero(~((f_low < f_mid) & (f_mid < f_high)))
    if wrong.size:
        raise MeasurementError(f"codes {wrong.tolist()} do not have f_low < f_mid < f_high")
    return f_low, f_mid, f_high


def band_overlap(f_low, f_mid, f_high):
    """Least overlap of adjacent bands, in mean steps. Negative is a gap."""
    f_low, f_mid, f_high = _bands(f_low, f_mid, f_high)

    # Order bands by mid frequency
    order = np.argsort(f_mid, kind="stable")
    low, high = f_low[order], f_high[order]

    # Overlap each lower band's top with the next band's bottom
    overlap = high[:-1] - low[1:]
    return float(overlap.min() / mean_step(f_mid))


def band_reach(f_low, f_mid, f_high):
    """(below, above) per code, f_mid - f_low and f_high - f_mid in mean steps."""
    f_low, f_mid, f_high = _bands(f_low, f_mid, f_high)
    step = mean_step(f_mid)
    return (f_mid - f_low) / step, (f_high - f_mid) / step


def amplitude_spread_pct(amplitudes):
    """Largest absolute deviation from the mean, in percent of the mean."""
    amplitudes = _vector(amplitudes, "amplitudes", minimum=2)
    if np.any(amplitudes <= 0):
        raise MeasurementError("amplitudes must be positive")

    # Compare each with the mean
    mean = amplitudes.mean()
    return float(np.abs(amplitudes - mean).max() / mean * 100.0)
