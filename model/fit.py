"""Loop parameters from block measurements"""

import math

import numpy as np

from model.loop import Segment
from model.parameters import CODES, DIVISION, ParameterError, Parameters, parallel

# Settled within this fraction of the final value
SETTLE_FRACTION = 0.01


def _vector(values, name, minimum=2):
    # Check a finite one-dimensional vector
    if isinstance(values, (str, bytes)):
        raise ParameterError(f"{name} is text, not numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ParameterError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


def _number(value, name, positive=False):
    # Check a finite number
    if isinstance(value, bool):
        raise ParameterError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ParameterError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return number


def filter_values(frequency_hz, admittance):
    """R, C1 and C2 from the filter's admittance at a low, a middle and a high frequency.

    The admittance is j w C2 + j w C1 / (1 + j w R C1). The high point gives C2 once the C1
    branch is taken off, the middle point gives R and C1 once C2 is taken off, and the two are
    repeated until they agree. The low point must then match as a check.
    """
    frequency = _vector(frequency_hz, "filter frequencies", minimum=3)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise ParameterError("filter admittance must be finite and match its frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ParameterError("filter frequencies must be positive and rising")
    omega = 2 * np.pi * frequency
    low, middle, high = 0, frequency.size // 2, frequency.size - 1

    # Alternate between the two points
    c2 = admittance[high].imag / omega[high]
    for _ in range(50):
        rest = admittance[middle] - 1j * omega[middle] * c2
        if rest == 0:
            raise ParameterError("filter admittance leaves nothing for R and C1")
        branch = 1 / rest
        if branch.imag >= 0:
            raise ParameterError("filter admittance does not fit R in series with C1")
        r = branch.real
        c1 = -1 / (omega[middle] * branch.imag)
        if r <= 0 or c1 <= 0:
            raise ParameterError("filter admittance does not fit R in series with C1")
        c2 = (admittance[high] - 1j * omega[high] * c1 / (1 + 1j * omega[high] * r * c1)).imag / omega[high]
        if c2 <= 0:
            raise ParameterError("filter admittance leaves no ripple capacitor")

    # Check every point against the fit
    model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    error = np.abs(model - admittance) / np.abs(admittance)
    if np.max(error) > 0.02:
        raise ParameterError(f"filter fit misses a measured point by {np.max(error) * 100:.1f}%")
    return float(r), float(c1), float(c2)


def settle_time(time, signal, start, fraction=SETTLE_FRACTION):
    """Time after start from which signal stays within fraction of its last value."""
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    start = _number(start, "start")
    if time.size != signal.size:
        raise ParameterError("time and signal differ in length")
    if not time[0] <= start < time[-1]:
        raise ParameterError(f"start {start:g} s lies outside the record")
    final = signal[-1]
    if final == 0:
        raise ParameterError("the signal ends at zero, so it has no scale to settle to")
    outside = np.flatnonzero((np.abs(signal - final) > fraction * abs(final)) & (time >= start))
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time.size - 2:
        raise ParameterError("the signal has not settled by the end of the record")
    return float(time[outside[-1] + 1] - start)


def bypass_resistance(time, vctrl, zero, start, r, c1):
    """Resistance of the switch across the zero resistor from a precharge record of both nodes.

    C1's current is C1 times the slope of the zero node, and it flows through the zero resistor
    and its bypass together. The least-squares conductance of that pair over the record, less the
    resistor's own, is the bypass.
    """
    time = _vector(time, "time")
    vctrl = _vector(vctrl, "vctrl")
    zero = _vector(zero, "zero node")
    start = _number(start, "start")
    r = _number(r, "zero resistor", positive=True)
    c1 = _number(c1, "C1", positive=True)
    if not time.size == vctrl.size == zero.size:
        raise ParameterError("time, vctrl and the zero node differ in length")
    if np.any(np.diff(time) <= 0):
        raise ParameterError("time must rise")
    if not time[0] <= start < time[-1]:
        raise ParameterError(f"start {start:g} s lies outside the record")

    # Fit C1's current against the drop across the resistor
    after = time >= start
    current = c1 * np.gradient(zero, time)[after]
    drop = (vctrl - zero)[after]
    spread = float(np.sum(drop * drop))
    if spread == 0:
        raise ParameterError("the zero resistor carries no drop during the precharge")
    conductance = float(np.sum(current * drop)) / spread - 1.0 / r

    # A bypass no stronger than the resistor itself is not read as one
    if conductance <= 1.0 / r:
        raise ParameterError(f"the precharge shows no bypass of the zero resistor "
                             f"({1 / (conductance + 1 / r):.4g} ohm against {r:.4g} ohm)")
    return 1.0 / conductance


def _precharge_time(resistance, bypass, vmid, r, c1, c2, fraction):
    # Time for vctrl to come within fraction of vmid from 0 V through the switch, with C1 reached
    # through the zero resistor and its bypass
    segment = Segment(0.0, 0.0, 0.0, 0.0, 1 / resistance, vmid, parallel(r, bypass), c1, c2)
    exit = segment.leaves(-math.inf, vmid * (1 - fraction), 1e3)
    return math.inf if exit is None else exit[0]


def precharge_resistance(settle_s, vmid, r, c1, c2, bypass, fraction=SETTLE_FRACTION):
    """Switch resistance that gives the measured precharge settling time from 0 V."""
    settle_s = _number(settle_s, "precharge settling time", positive=True)
    vmid = _number(vmid, "vmid", positive=True)
    bypass = _number(bypass, "precharge bypass", positive=True)

    # Bisect on a log scale
    low, high = 1e-3, 1e9
    if _precharge_time(high, bypass, vmid, r, c1, c2, fraction) <= settle_s:
        raise ParameterError(f"precharge takes {settle_s:g} s, more than any switch would")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if _precharge_time(middle, bypass, vmid, r, c1, c2, fraction) > settle_s:
            high = middle
        else:
            low = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def stage_delay(input_edges, output_edges):
    """Mean time from each output edge's latest input edge to it, in s."""
    inputs = _vector(input_edges, "input edges", minimum=1)
    outputs = _vector(output_edges, "output edges", minimum=1)
    if np.any(np.diff(inputs) <= 0):
        raise ParameterError("input edges must rise in time")
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise ParameterError("an output edge comes before any input edge")
    return float(np.mean(outputs - inputs[index]))


def pump_curves(vctrl, current_up, current_dn, current_net, leakage, supply):
    """Pump curves over the rails from a sweep between them.

    The down current is the up current less the net current with both switches on, because that
    net current in each reset pulse sets the static offset. Beyond the sweep each current holds
    its end value, except that up falls to zero at the supply and down at ground, which neither
    side can pass.
    """
    vctrl = _vector(vctrl, "pump vctrl")
    curves = [_vector(values, name) for values, name in (
        (current_up, "up current"), (current_dn, "down current"), (current_net, "net current"),
        (leakage, "leakage"))]
    supply = _number(supply, "supply", positive=True)
    if any(curve.size != vctrl.size for curve in curves):
        raise ParameterError("pump currents and vctrl differ in length")
    if np.any(np.diff(vctrl) <= 0) or vctrl[0] <= 0 or vctrl[-1] >= supply:
        raise ParameterError("pump vctrl must rise strictly inside the rails")
    up, dn_alone, net, leak = curves
    if np.any(up <= 0) or np.any(dn_alone <= 0):
        raise ParameterError("pump currents must be positive")
    dn = up - net
    if np.any(dn <= 0):
        raise ParameterError("net current with both switches on exceeds the up current")

    # Extend to the rails
    points = np.concatenate([[0.0], vctrl, [supply]])
    up = np.concatenate([[up[0]], up, [0.0]])
    dn = np.concatenate([[0.0], dn, [dn[-1]]])
    leak = np.concatenate([[leak[0]], leak, [leak[-1]]])
    return tuple(points), tuple(up), tuple(dn), tuple(leak)


def sampler_delays(window_early_s, window_late_s, reset_pulse_s):
    """Delays of the up and down samplers' clocks from the window's two edges and the reset pulse.

    UP outlasts its delayed clock once the divider lags by more than the delay less the reset
    pulse, and DN likewise once it leads.
    """
    early = _number(window_early_s, "window early edge")
    late = _number(window_late_s, "window late edge")
    pulse = _number(reset_pulse_s, "reset pulse", positive=True)
    if not early < 0 < late:
        raise ParameterError(f"window {early * 1e12:.0f} to {late * 1e12:.0f} ps does not hold zero")
    return late + pulse, -early + pulse


def tuning(bank_vctrl, bank_hz, codes, vctrl, curves):
    """Tuning table entries from every code at one vctrl and a few codes at several vctrl points."""
    bank = _vector(bank_hz, "bank frequencies", minimum=CODES)
    if bank.size != CODES:
        raise ParameterError(f"bank frequencies need {CODES} codes, got {bank.size}")
    vctrl = _vector(vctrl, "tuning vctrl")
    rows = [tuple(_vector(curves[code], f"curve of code {code}")) for code in codes]
    return {"bank_vctrl": _number(bank_vctrl, "bank vctrl", positive=True), "bank_hz": tuple(bank),
            "tuning_codes": tuple(codes), "tuning_vctrl": tuple(vctrl),
            "tuning_hz": tuple(rows)}


def parameters(**figures):
    """Parameters from measured figures, each checked by Parameters itself."""
    figures.setdefault("division", DIVISION)
    return Parameters(**figures)
