"""Loop near lock"""

import copy
import math
from dataclasses import dataclass

import numpy as np

from model.loop import Loop
from model.parameters import ParameterError


@dataclass(frozen=True)
class Operating:
    """The loop linearised at its locked band and vctrl."""

    band: int
    vctrl: float
    pump_a: float
    kvco_hz_per_v: float
    transition: np.ndarray
    area: np.ndarray


def operating_point(p, band=None, offset_hz=0.0):
    """Locked band and vctrl, pump current, gain and the filter's one-period matrices there."""
    band = p.search_band() if band is None else band
    vctrl = p.vctrl_for(band, p.target_hz + offset_hz)
    system = _filter_matrix(p)
    transition, area = _exponential(system, p.reference_period_s)
    return Operating(band, vctrl, p.pump_current(vctrl), p.kvco(band, vctrl), transition, area)


def _filter_matrix(p):
    # Node equations of C2 at vctrl and C1 behind R
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    return np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])


def _exponential(system, span):
    # Matrix exponential and its integral over span, by the eigenvectors
    rates, vectors = np.linalg.eig(system)
    rates = rates.real
    inverse = np.linalg.inv(vectors)
    grow = np.array([math.expm1(rate * span) / rate if rate != 0 else span for rate in rates])
    transition = (vectors * np.exp(rates * span)) @ inverse
    area = (vectors * grow) @ inverse
    return transition.real, area.real


def _frequency(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ParameterError("offset frequencies must be finite and positive")
    return f


def open_loop(p, f, point=None):
    """Loop gain G at offset frequency f in Hz, from the detector's sampled error back to itself."""
    f = _frequency(f)
    point = operating_point(p) if point is None else point
    z = np.exp(2j * np.pi * f * p.reference_period_s)

    # Charge at the reference edge, then the divider's time shift over the next period
    transition, area = point.transition, point.area
    determinant = (z - transition[0, 0]) * (z - transition[1, 1]) - transition[0, 1] * transition[1, 0]
    response = (area[0, 0] * (z - transition[1, 1]) + area[0, 1] * transition[1, 0]) / determinant
    gain = point.pump_a * point.kvco_hz_per_v / p.target_hz / p.filter_c2_f
    return gain * z * response / (z - 1)


def from_oscillator(p, f, point=None):
    """Output phase per unit of oscillator phase, 1/(1+G)."""
    return 1 / (1 + open_loop(p, f, point))


def from_divider(p, f, point=None):
    """Output phase in rad per rad at the detector input."""
    gain = open_loop(p, f, point)
    return p.division * gain / (1 + gain)


def _impedance(p, s):
    # Filter impedance seen by the pump
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    total = c1 + c2
    return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))


def from_pump_current(p, f, point=None):
    """Output phase in rad per A of noise current at the pump output."""
    f = _frequency(f)
    point = operating_point(p) if point is None else point
    s = 2j * np.pi * f
    forward = 2 * np.pi * point.kvco_hz_per_v * _impedance(p, s) / s
    return forward / (1 + open_loop(p, f, point))


def from_resistor(p, f, point=None):
    """Output phase in rad per V of noise in series with the filter resistor."""
    f = _frequency(f)
    point = operating_point(p) if point is None else point
    s = 2j * np.pi * f
    r, c1, c2 = p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f
    divider = (c1 / (c1 + c2)) / (1 + s * r * c1 * c2 / (c1 + c2))
    forward = 2 * np.pi * point.kvco_hz_per_v * divider / s
    return forward / (1 + open_loop(p, f, point))


def linear_step_response(p, step_s, cycles, offset_hz=0.0, band=None):
    """Phase error at each reference edge after a reference step, from the sampled linear loop.

    The error is the divider edge less the reference edge in s, positive when the divider lags.
    The first value is the step itself, and cycles more follow.
    """
    point = operating_point(p, band, offset_hz)
    state = np.zeros(2)
    error = float(step_s)
    errors = [error]
    drift = offset_hz * p.reference_period_s / p.target_hz
    for _ in range(int(cycles)):
        state = state + np.array([point.pump_a * error / p.filter_c2_f, 0.0])
        shift = point.kvco_hz_per_v * (point.area[0] @ state) / p.target_hz + drift
        state = point.transition @ state
        error -= shift
        errors.append(error)
    return np.array(errors)


def drive(loop, references, stop, controls=()):
    """Advance a loop to stop, with reference edges and control changes at given times.

    Returns the times of the rising divider edges made.
    """
    marks = [(float(t), 1, None) for t in references]
    marks += [(float(t), 0, change) for t, change in controls]
    marks.append((float(stop), 2, None))
    rises = []
    for when, kind, change in sorted(marks, key=lambda mark: (mark[0], mark[1])):
        if when > stop:
            break
        rises += [time for time, _, level in loop.advance(when) if level == 1]
        if kind == 0:
            loop.set_controls(**change)
        elif kind == 1:
            loop.reference_edge()
    return rises


def settled_loop(p, band, vctrl):
    """A loop with its bias settled, the oscillator running and the filter held at vctrl."""
    loop = Loop(p)
    loop.set_controls(band=band, bias_en=True)
    loop.advance(p.bias_settle_s)
    loop.preset(vctrl)
    return loop


def step_response(p, step_s, cycles, offset_hz=0.0, band=None):
    """Phase error at each reference edge after a reference step, from the event-driven loop.

    The loop starts settled at the vctrl where its band runs offset_hz above the target, with the
    pump off and the reference on the divider's grid. The pump is enabled half a period before the
    first edge of the step, and that edge leads its divider edge by step_s. The error is the
    divider edge less the reference edge in s, positive when the divider lags. The first value is
    the step itself, and cycles more follow.
    """
    cycles = int(cycles)
    period = p.reference_period_s
    band = p.search_band() if band is None else band
    loop = settled_loop(p, band, p.vctrl_for(band, p.target_hz + offset_hz))

    # Find the third rising divider edge on a copy
    probe = copy.deepcopy(loop)
    rises = []
    while len(rises) < 3:
        rises += [time for time, _, level in probe.advance(probe.next_event()) if level == 1]
    anchor = rises[2]

    # Run the reference on the grid through the step's first edge
    first = anchor - step_s
    earlier = math.floor((first - loop.time) / period)
    references = first + period * np.arange(-earlier, cycles + 1)
    stop = references[-1] + period / 2
    rises = np.array(drive(loop, references, stop, [(anchor - period / 2, {"pump_en": True})]))

    # Take the nearest divider edge to each reference edge of the step
    measured = references[earlier:]
    nearest = np.abs(rises[None, :] - measured[:, None]).argmin(axis=1)
    return rises[nearest] - measured


# Design point search, up to a little below half the reference
LOWEST_HZ = 1e3
NYQUIST_SHARE = 0.45
GRID_POINTS = 4000
BISECTIONS = 60


@dataclass(frozen=True)
class DesignPoint:
    """Crossover, phase margin and closed-loop peaking of the loop near lock."""

    crossover_hz: float
    phase_margin_deg: float
    peaking_db: float


def design_point(p, point=None):
    """Where the open loop's gain falls through one, its phase margin there, and the peaking.

    Peaking is the closed loop's largest gain above its gain at the lowest offset searched.
    """
    point = operating_point(p) if point is None else point
    top = NYQUIST_SHARE * p.reference_hz
    f = np.logspace(np.log10(LOWEST_HZ), np.log10(top), GRID_POINTS)
    magnitude = np.abs(open_loop(p, f, point))
    if not magnitude[0] > 1 > magnitude[-1]:
        raise ParameterError(f"the loop gain does not fall through one between {LOWEST_HZ:g} and {top:g} Hz")

    # Bisect the first fall through one on a log scale
    index = int(np.argmax(magnitude < 1))
    low, high = f[index - 1], f[index]
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if abs(open_loop(p, middle, point)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)

    # Phase margin, wrapped into -180 to 180 degrees
    phase = math.degrees(float(np.angle(open_loop(p, crossover, point))))
    margin = (180 + phase + 180) % 360 - 180

    # Closed-loop gain against its low-offset value
    gain = open_loop(p, f, point)
    closed = 20 * np.log10(np.abs(gain / (1 + gain)))
    return DesignPoint(crossover, margin, float(np.max(closed) - closed[0]))
