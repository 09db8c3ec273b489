"""Jitter and phase-noise estimate"""

import math
import os
import re
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import MAX_STEP_S, NODE_SHUNT_OHM, measure, spice

# Frequency plan and integration band
REFERENCE_HZ = 125e6
OUTPUT_HZ = 4.0e9
BAND_HZ = (1e4, 62.5e6)
OFFSET_HZ = 1e6
BOLTZMANN = 1.380649e-23

# Coil inductance, differential, and Q at 27 C, from the coil's pi model
COIL_HENRY = 1.2e-9
COIL_Q = 11.0

# Kicks into the tank
KICKS = 24
KICK_CHARGE_C = 20e-15
KICK_WIDTH_S = 10e-12
KICK_SPACING_PERIODS = 8
KICK_SETTLE_S = 1.0e-9
STARTUP_S = 8e-9
DIVIDER_RUN_S = 24e-9
ISF_HARMONICS = 3
ISF_LARGEST_GAP = 2 * math.pi / 5
GOLDEN = (math.sqrt(5) - 1) / 2

# Frozen phases of the tank and the sidebands that fold to baseband
PHASES = 12
SIDEBANDS = 3
WHITE_HZ = 1e9
NOISE_POINTS_PER_DECADE = 5
EDGE_POINTS_PER_DECADE = 1

SOURCES = ("oscillator", "pump", "resistor", "pfd", "divider", "bias", "feed")

# Device classes of the free-running oscillator and the parts they make up
OSCILLATOR_PARTS = {
    "tank": ("pair", "varactor", "bank", "coil"),
    "bias": ("bias_gen", "tail"),
    "load": ("load",),
    "feed": ("feed",),
}
CORE_CLASSES = ("pair", "varactor", "bank", "tail", "feed")
RESISTOR_MODELS = ("r", "rppd", "rsil", "rhigh")

# Pump devices on the replica's path into the sink
REPLICA_PATH = ("xmrep_", "xmra_", "xrmiller", "xcmiller")

# Fixed in-band offset, and the normalisation of the in-band floor
INBAND_HZ = 100e3
DIVISION = 32

# Plan's aim for the normalised floor, held to the floor where the pump's noise is flat
FLOOR_AIM_DBC_HZ = -220.0
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COIL_PATH = Path(__file__).resolve().parents[1] / "spice" / "coil.sp"
TOP_PATH = Path(__file__).resolve().parents[1] / "spice" / "shalor_analog.sp"

# Instances of the analog top that make the divider's and the detector's edges
EDGE_LEAVE_OUT = {"xbias", "xcoil", "xvco", "xbuffer4", "xpostdiv", "xpump", "xfilter"}
DETECTOR = "xpfd"
FREE_NODES = {"0", "vdd", "ibias_div", "enable", "pump_out", "vmid", "precharge"}
SWITCHING_FRACTION = 0.25

# Post-divider as the logic holds it in lock: out of reset, enabled and on 4.0 GHz, with its
# sequencer's outputs held so that the 4.0 GHz path runs and the slower paths stay off
POSTDIV = "xpostdiv"
POSTDIV_CONTROLS = {"sel0": False, "sel1": False, "sel_req": False, "out_en": True, "rst_n": True}
POSTDIV_ON = ("on4",)
PIN_LOAD = "100f"

# Let the divider output's own edge count although its window threshold differs a little from the record's
TRIGGER_TOLERANCE_S = 20e-12
OUTPUT_PINS = {"y", "x", "q", "q_n", "vdd", "vss"}


class NoiseError(RuntimeError):
    """An estimate that cannot be made from its inputs."""


def report(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# Conversions

def dbc_from_phase_psd(phase_psd):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase PSD in rad^2/Hz."""
    phase_psd = measure._vector(np.atleast_1d(phase_psd), "phase PSD")
    if np.any(phase_psd <= 0):
        raise measure.MeasurementError("phase PSD must be positive")
    return 10 * np.log10(phase_psd / 2)


def phase_psd_from_dbc(dbc):
    """One-sided phase PSD in rad^2/Hz from L(f) in dBc/Hz."""
    dbc = measure._vector(np.atleast_1d(dbc), "L(f)")
    return 2 * 10 ** (dbc / 10)


def integrate_jitter(frequency, phase_psd, carrier_hz=OUTPUT_HZ, band=BAND_HZ):
    """RMS jitter in s of a one-sided phase PSD over band, log-log interpolated."""
    frequency = measure._vector(frequency, "frequency", minimum=2)
    phase_psd = measure._vector(phase_psd, "phase PSD", minimum=2)
    if frequency.size != phase_psd.size:
        raise measure.MeasurementError(f"{frequency.size} frequencies but {phase_psd.size} PSD values")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequencies must rise")
    if np.any(phase_psd < 0):
        raise measure.MeasurementError("phase PSD must not be negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise measure.MeasurementError(
            f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz"
        )

    # Resample on a fine log grid, interpolating the logarithm where the PSD is positive
    grid = np.geomspace(low, high, 2000)
    floor = np.finfo(float).tiny
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_psd, floor))))
    variance = np.trapezoid(psd, grid)
    return float(math.sqrt(variance) / (2 * math.pi * carrier_hz))


def leeson_dbc(offset_hz, carrier_hz, quality, power_w, temperature_k, excess=1.0):
    """Leeson's L(f) in dBc/Hz inside the flat tank skirt, without a flicker corner."""
    values = [offset_hz, carrier_hz, quality, power_w, temperature_k, excess]
    for value in values:
        measure._number(value, "Leeson input")
        if value <= 0:
            raise measure.MeasurementError("Leeson inputs must be positive")
    ratio = carrier_hz / (2 * quality * offset_hz)
    return float(10 * math.log10(2 * excess * BOLTZMANN * temperature_k / power_w * ratio ** 2))


# Impulse sensitivity

def phase_shifts(rises, kick_times, settle=KICK_SETTLE_S, placement=None):
    """Phase of each kick against the rising crossings and the phase step it leaves.

    The crossing times before, between and after the kicks are fitted together as a line with a
    slow quadratic drift plus one step at each kick. Crossings within settle of a kick are left out,
    because the tank amplitude is still recovering there. A kick that makes the crossings earlier
    advances the phase, which comes out positive. placement, when given, holds the crossings of the
    waveform as it was, against which each kick's phase is taken, while rises has had a drift removed.
    """
    rises = measure._vector(rises, "crossing times", minimum=8)
    kicks = measure._vector(kick_times, "kick times")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(kicks) <= 0):
        raise measure.MeasurementError("crossing and kick times must rise")
    if kicks[0] <= rises[0] or kicks[-1] >= rises[-1]:
        raise measure.MeasurementError("every kick must lie between crossings")

    # Number the crossings and drop those still settling
    index = np.arange(rises.size, dtype=float)
    keep = np.ones(rises.size, dtype=bool)
    for kick in kicks:
        keep &= ~((rises > kick) & (rises < kick + settle))
    period = float(np.median(np.diff(rises)))
    for kick in kicks:
        after = (rises > kick + settle) & keep
        before = (rises < kick) & keep
        if not after.any() or not before.any():
            raise measure.MeasurementError(f"kick at {kick:g} s has no settled crossing after it")

    # Fit line, drift and steps together
    scale = index[-1]
    columns = [np.ones_like(index), index / scale, (index / scale) ** 2]
    columns += [(rises > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(matrix, rises[keep], rcond=None)
    steps = solution[3:]

    # Place each kick against the crossing before it and the period before that
    placed = rises if placement is None else measure._vector(placement, "placement crossings", minimum=8)
    phases = []
    for kick in kicks:
        before = placed[placed < kick]
        if before.size < 2:
            raise measure.MeasurementError(f"kick at {kick:g} s has too few crossings before it")
        phases.append(2 * np.pi * ((kick - before[-1]) / (before[-1] - before[-2]) % 1.0))
    return np.array(phases), -2 * np.pi * steps / period, period


def largest_gap(phases):
    """Widest stretch of the cycle in rad that no phase falls in."""
    ordered = np.sort(measure._vector(phases, "phases") % (2 * np.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))))


def fit_isf(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [a0, a1, b1, a2, b2, ...] of a periodic function sampled at phases."""
    phases = measure._vector(phases, "phases")
    values = measure._vector(values, "values")
    if phases.size != values.size:
        raise measure.MeasurementError(f"{phases.size} phases but {values.size} values")
    if phases.size < 2 * harmonics + 1:
        raise measure.MeasurementError(
            f"{phases.size} samples cannot fit {harmonics} harmonics, {2 * harmonics + 1} needed"
        )
    matrix = _fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def evaluate_isf(coefficients, phases):
    """Periodic function of fit_isf's coefficients at phases."""
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ np.asarray(coefficients)


def _fourier_matrix(phases, harmonics):
    # Build cosine and sine columns
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def charge_swing(amplitude_v, frequency_hz, inductance_h=COIL_HENRY):
    """Maximum charge swing of a differential tank, its capacitance times its peak voltage."""
    for value, name in ((amplitude_v, "amplitude"), (frequency_hz, "frequency"), (inductance_h, "inductance")):
        if measure._number(value, name) <= 0:
            raise measure.MeasurementError(f"{name} must be positive")
    capacitance = 1 / ((2 * math.pi * frequency_hz) ** 2 * inductance_h)
    return capacitance * amplitude_v


def normalise_isf(sensitivity, charge_max):
    """Dimensionless ISF from a phase sensitivity in rad/C and the tank's maximum charge swing."""
    sensitivity = measure._vector(np.atleast_1d(sensitivity), "sensitivity")
    if measure._number(charge_max, "charge swing") <= 0:
        raise measure.MeasurementError("charge swing must be positive")
    return sensitivity * charge_max


# Cyclostationary weighting

def weighted_amplitudes(sensitivity_p, sensitivity_n, psd_p, psd_n, psd_difference):
    """Signed noise amplitude in rad/s/sqrt(Hz) of one device at each frozen phase.

    psd_p and psd_n are the device's short-circuit noise current PSDs into the two tank nodes and
    psd_difference that of their difference, which gives their correlation. The device's current into
    the node that carries more of it is taken to keep one direction over the cycle, so the sign
    follows that node's ISF.
    """
    arrays = [measure._vector(np.atleast_1d(value), name) for value, name in (
        (sensitivity_p, "p sensitivity"), (sensitivity_n, "n sensitivity"), (psd_p, "p PSD"),
        (psd_n, "n PSD"), (psd_difference, "difference PSD"))]
    if len({array.size for array in arrays}) != 1:
        raise measure.MeasurementError("sensitivities and PSDs must have one value a phase")
    g_p, g_n, s_p, s_n, s_d = arrays
    if np.any(s_p < 0) or np.any(s_n < 0) or np.any(s_d < 0):
        raise measure.MeasurementError("noise PSDs must not be negative")

    # Correlate the two node currents
    sigma_p, sigma_n = np.sqrt(s_p), np.sqrt(s_n)
    product = sigma_p * sigma_n
    with np.errstate(invalid="ignore", divide="ignore"):
        rho = np.where(product > 0, (s_p + s_n - s_d) / (2 * product), 0.0)
    rho = np.clip(rho, -1.0, 1.0)

    # Take the sign from the node that carries more of the device's current
    return np.where(sigma_p >= sigma_n, g_p * sigma_p + g_n * rho * sigma_n, g_n * sigma_n + g_p * rho * sigma_p)


def sideband_power(amplitudes, phases, harmonic):
    """Power of one harmonic of the weighted noise as it folds to baseband, both sidebands for n > 0."""
    amplitudes = measure._vector(amplitudes, "amplitudes")
    phases = measure._vector(phases, "phases")
    if amplitudes.size != phases.size:
        raise measure.MeasurementError("one amplitude a phase is needed")
    coefficient = np.mean(amplitudes * np.exp(-1j * harmonic * phases))
    return float(abs(coefficient) ** 2 * (1 if harmonic == 0 else 2))


def edge_jitter(current_psd, window_s, capacitance_f, slew_v_per_s):
    """RMS time error of one edge from the white noise current on its node.

    The noise current is integrated on the node capacitance over the window in which the edge
    charges it, and the voltage error it leaves is divided by the slew at the crossing.
    """
    for value, name in ((current_psd, "current PSD"), (window_s, "window"), (capacitance_f, "capacitance"),
                        (slew_v_per_s, "slew")):
        measure._number(value, name)
    if current_psd < 0 or window_s <= 0 or capacitance_f <= 0 or slew_v_per_s <= 0:
        raise measure.MeasurementError("edge jitter needs a non-negative PSD and a positive window, "
                                       "capacitance and slew")
    return math.sqrt(current_psd * window_s / 2) / capacitance_f / slew_v_per_s


def detector_phase_psd(frequency, jitter_s, flicker_time_psd, reference_hz=REFERENCE_HZ):
    """One-sided phase PSD in rad^2/Hz at the detector input from edge time noise.

    Each reference cycle samples an independent white time error of rms jitter_s, so its PSD is
    2 jitter^2 / f_ref, and slow noise adds its own time PSD.
    """
    frequency = measure._vector(frequency, "frequency")
    flicker_time_psd = measure._vector(np.atleast_1d(flicker_time_psd), "flicker time PSD")
    measure._number(jitter_s, "jitter")
    time_psd = 2 * jitter_s ** 2 / reference_hz + flicker_time_psd
    return (2 * math.pi * reference_hz) ** 2 * time_psd


# ngspice files

def read_raw(path):
    """Read an ASCII rawfile with one or more plots, as a list of (plot name, {vector: array})."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].startswith("Title:"):
            position += 1
            continue
        header = {}
        position += 1
        while position < len(lines) and lines[position] != "Variables:":
            key, _, value = lines[position].partition(":")
            header[key.strip()] = value.strip()
            position += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise measure.MeasurementError(f"{path}: a plot header lacks its counts") from error
        complex_values = "complex" in header.get("Flags", "")

        # Take each variable line's name, which may hold spaces
        names = []
        for line in lines[position + 1:position + 1 + count]:
            fields = line.split("\t")
            fields = [field for field in fields if field != ""]
            if len(fields) < 3:
                raise measure.MeasurementError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
        position += 1 + count
        if position >= len(lines) or lines[position] != "Values:":
            raise measure.MeasurementError(f"{path}: no Values line after the variables")
        position += 1

        # Read the values, each point an index and then one value a variable
        first = position
        while position < len(lines) and not lines[position].startswith("Title:"):
            position += 1
        tokens = " ".join(lines[first:position]).split()
        needed = points * (count + 1)
        if len(tokens) != needed:
            raise measure.MeasurementError(f"{path}: {len(tokens)} value fields, {needed} expected")
        try:
            if complex_values:
                pairs = [text.split(",") for text in tokens]
                values = np.array([complex(float(pair[0]), float(pair[-1])) for pair in pairs])
            else:
                values = np.array(tokens, dtype=float)
        except (ValueError, TypeError) as error:
            raise measure.MeasurementError(f"{path}: a value is not a number") from error
        values = values.reshape(points, count + 1)[:, 1:]
        plots.append((header.get("Plotname", ""), {name: values[:, i] for i, name in enumerate(names)}))
    if not plots:
        raise measure.MeasurementError(f"{path} holds no plot")
    return plots


def device_totals(vectors):
    """Each device's total output noise density from a noise plot, keyed by device path.

    ngspice writes a total for each device and then its parts under the total's name with a
    suffix, so a vector whose name is another's plus a suffix is a part and is left out.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or not names:
        raise measure.MeasurementError("noise plot lacks onoise_spectrum or device vectors")
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character in "_ " and index > len("onoise_")]
        if any(name[:index] in known for index in cuts):
            continue
        totals[name[len("onoise_"):]] = np.real(vectors[name])
    return totals


def top_instance(device):
    """Top-level instance that a device path from device_totals belongs to."""
    parts = device.split(".")
    return parts[1] if len(parts) > 1 else parts[0][1:]


def grouped_psd(totals, group_of):
    """Sum of device noise powers for each group, from output densities in units/sqrt(Hz).

    group_of maps a top-level instance name to its group, or to None for a device left out.
    """
    result = {}
    for device, density in totals.items():
        group = group_of(top_instance(device))
        if group is None:
            continue
        result[group] = result.get(group, 0.0) + np.asarray(density) ** 2
    return result


# Device classes

@dataclass(frozen=True)
class Core:
    """Class of each element of the oscillator core, and the varactor node behind the feed resistor."""

    classes: dict
    feed_node: str


def _subcircuit_body(text, name):
    # Take the ports and element lines of one subcircuit, continuation lines joined
    joined = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if ports is not None:
                raise NoiseError(f"the netlist defines {name} twice")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            body.append(fields)
    if ports is None:
        raise NoiseError(f"the netlist defines no {name}")
    return ports, body


def _element(fields):
    # Split an element line into name, nodes and model
    name, kind = fields[0].lower(), fields[0][0].lower()
    words = [field.lower() for field in fields[1:] if "=" not in field]
    if kind == "x" and len(words) >= 2:
        return name, words[:-1], words[-1]
    if kind in "rcl" and len(words) >= 2:
        return name, words[:2], kind
    if kind == "m" and len(words) >= 5:
        return name, words[:4], words[4]
    raise NoiseError(f"cannot read the element line {' '.join(fields)!r}")


def core_classes(netlist_text, name="vco_core"):
    """Class of every element of the oscillator core, found from its connections alone.

    The ports are taken by position (p n vctrl b0..b5 ibias vdd vss bypass), so the drawn core's
    numbered instances sort as the schematic's named ones do. A MOS with its gate on a tank node
    and a channel end on one is the pair, and with neither channel end on one the varactor. The
    resistor from ibias is the tail filter, and a MOS whose channel joins its two ends is its
    bypass, or a dummy of the bypass where both channel ends lie on the far end. A MOS whose gate is ibias or the filter's far end, or whose channel meets the pair's
    source or a mirror leg, is the tail, and so is a capacitor on the filter's far end. The
    resistor on vctrl and the capacitors on it or on the node behind it make the feed. The rest,
    capacitors, switches, clamps, resistors and inverters, is the bank.
    """
    ports, body = _subcircuit_body(netlist_text, name)
    if len(ports) < 13:
        raise NoiseError(f"{name} has {len(ports)} ports, 13 expected")
    tank, vctrl, ibias = set(ports[:2]), ports[2], ports[9]
    ground = {ports[11], "0"}
    elements = [_element(fields) for fields in body]

    def is_mos(model):
        return model.startswith("sg13_") and "mos" in model

    # Find the tail filter from ibias and the gate node behind it
    classes = {}
    gates = {ibias}
    for element, nodes, model in elements:
        if model in RESISTOR_MODELS and ibias in nodes[:2]:
            classes[element] = "tail"
            gates |= set(nodes[:2]) - {ibias} - ground

    # Sort the MOS by gate and channel
    tail_nodes = set()
    for element, nodes, model in elements:
        if not is_mos(model):
            continue
        drain, gate, source = nodes[:3]
        if gate in tank and ({drain, source} & tank):
            classes[element] = "pair"
            tail_nodes |= {drain, source} - tank
        elif gate in tank:
            classes[element] = "varactor"
        elif gate in gates or {drain, source} <= gates:
            classes[element] = "tail"
    if not tail_nodes:
        raise NoiseError(f"{name} has no cross-coupled pair")
    legs = set(tail_nodes)
    for element, nodes, model in elements:
        if classes.get(element) == "tail" and is_mos(model):
            legs |= {nodes[0], nodes[2]} - ground - gates
    for element, nodes, model in elements:
        if element not in classes and not is_mos(model) and model not in RESISTOR_MODELS \
                and set(nodes[:2]) & (gates - {ibias}) and set(nodes[:2]) <= gates | ground:
            classes[element] = "tail"
    for element, nodes, model in elements:
        if is_mos(model) and element not in classes and {nodes[0], nodes[2]} & legs:
            classes[element] = "tail"

    # Find the feed resistor from vctrl and the node behind it, with the capacitors on either node
    behind = set()
    for element, nodes, model in elements:
        if model in RESISTOR_MODELS and vctrl in nodes:
            classes[element] = "feed"
            behind |= set(nodes) - {vctrl} - ground
    if len(behind) != 1:
        raise NoiseError(f"{name} has no single feed resistor from {vctrl}, it reaches {sorted(behind)}")
    feed_node = behind.pop()
    for element, nodes, model in elements:
        if element not in classes and model not in RESISTOR_MODELS and not is_mos(model) \
                and ({feed_node, vctrl} & set(nodes)) and set(nodes) <= {feed_node, vctrl} | ground:
            classes[element] = "feed"

    # Take the rest as the bank
    for element, _, _ in elements:
        classes.setdefault(element, "bank")
    missing = [kind for kind in CORE_CLASSES if kind not in classes.values()]
    if missing:
        raise NoiseError(f"{name} has no {', '.join(missing)}")
    return Core(classes, feed_node)


def oscillator_class(device, core):
    """Class of a device of the tank deck from its noise vector's path, or None for a sense source.

    The coil and the bias generator are top-level instances. A core device takes its element's
    class. Everything else on the deck, the output buffer, the prescaler, the wires and the band
    bits' drivers, loads the tank.
    """
    top = top_instance(device)
    if top.startswith(("vhold", "hsense", "vnoise")):
        return None
    if top == "xcoil":
        return "coil"
    if top == "xbias":
        return "bias_gen"
    if top != "xcore":
        return "load"
    parts = device.split(".")
    if len(parts) < 3 or parts[2] not in core.classes:
        raise NoiseError(f"noise vector {device} names no element of the core")
    return core.classes[parts[2]]


def oscillator_parts(spectra):
    """Sum of the class spectra in each part of OSCILLATOR_PARTS, failing on a class outside them."""
    known = {kind for kinds in OSCILLATOR_PARTS.values() for kind in kinds}
    unknown = set(spectra) - known
    if unknown:
        raise NoiseError(f"no oscillator part holds {sorted(unknown)}")
    if not spectra:
        raise NoiseError("no oscillator spectrum to split")
    size = np.asarray(next(iter(spectra.values()))).shape
    return {part: sum((np.asarray(spectra[kind]) for kind in kinds if kind in spectra), np.zeros(size))
            for part, kinds in OSCILLATOR_PARTS.items()}


# Decks

def _preamble(title, header_path, netlist_path, pdk_root, bias=True):
    # Include the kit's cells after the netlist, so the netlist's own definitions come first
    lines = [f"* {title}", ""]
    lines += [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {COIL_PATH}", f".include {pdk_root / STDCELL_SPICE}", ""]
    lines += ["Vdd vdd 0 {vdd}"]
    if bias:
        lines += _bias()
    return lines + [""]


def _bias():
    # Bias generator, enabled
    return ["Venable enable 0 {vdd}", "Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen"]


def _control(pdk_root):
    # Load the kit's compact models
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [".options method=trap", ".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1", "set filetype=ascii"]
    return lines


def _band_bits(code, vdd):
    # Drive the band bits through kit buffers, as the logic does
    lines = []
    for bit in range(6):
        level = f"{vdd:.6g}" if (code >> bit) & 1 else "0"
        lines += [f"Vcode{bit} drive{bit} 0 {level}", f"Xdrive{bit} b{bit} drive{bit} vdd 0 sg13g2_buf_1"]
    return lines


def top_instances(keep=None, leave_out=()):
    """Instance lines of the analog top, wired to this deck's nodes.

    The reference is named ref and the pump drives its own pump_out, so that the oscillator's vctrl
    stays on its source. keep, when given, lists the only instances taken.
    """
    joined = re.sub(r"\n\+", " ", TOP_PATH.read_text())
    rename = {"vss": "0", "ref_clk": "ref", "vctrl": "pump_out", "pump_en": "enable"}
    lines = []
    for line in joined.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = fields[0].lower()
        if (keep is not None and name not in keep) or name in leave_out:
            continue
        lines.append(" ".join(rename.get(field, field) for field in fields))
    if keep is not None and len(lines) != len(keep):
        raise NoiseError(f"the analog top lacks some of {sorted(keep)}")
    return lines


def _tank(vctrl):
    # Oscillator on its own vctrl source
    lines = ["Vcore vdd_core 0 {vdd}", "Xcoil p n vdd_core coil"]
    # Leave the tail filter in, as in lock
    lines += ["Xcore p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd_core 0 0 vco_core"]
    lines += [f"Vctrl vctrl 0 {vctrl:.6f}"]
    return lines


def _post_divider():
    # Post-divider with its controls through kit buffers, into the converter's clock pin
    lines = top_instances(keep={POSTDIV})
    for name, high in POSTDIV_CONTROLS.items():
        lines += [f"V{name} drive_{name} 0 {'{vdd}' if high else '0'}",
                  f"Xdrive_{name} {name} drive_{name} vdd 0 sg13g2_buf_1"]
    lines += [f"Cpin clk_out 0 {PIN_LOAD}"]
    return lines


def locked_cells(netlist_text):
    """Cells netlist text with the post-divider's sequencer held as in lock on 4.0 GHz."""
    from shalor import loop
    try:
        return loop.hold_sequencer(netlist_text, high=POSTDIV_ON)
    except loop.LoopError as error:
        raise NoiseError(str(error)) from None


def post_divider_instance(netlist_text):
    """The post-divider's top nodes and gate-driving internal nodes, without its held controls."""
    subcircuits = subcircuit_nodes(netlist_text)
    fields = top_instances(keep={POSTDIV})[0].split()
    model = fields[-1].lower()
    if model not in subcircuits:
        raise NoiseError(f"the netlist defines no {model} for {POSTDIV}")
    top = [node.lower() for node in fields[1:-1] if node.lower() not in POSTDIV_CONTROLS]
    return POSTDIV, top, [f"{POSTDIV}.{node}" for node in subcircuits[model][2]]


def _rest_of_loop(leave_out):
    # Take loads, divider, detector, pump and filter from the analog top, the post-divider apart
    lines = top_instances(leave_out={"xbias", "xcoil", "xvco", "xpostdiv"} | set(leave_out))
    lines += ["Vprecharge precharge 0 0"]
    return lines


def kick_times(period_s, kicks=KICKS):
    """Kick instants, eight periods apart plus a fraction of a period.

    The fractions follow the golden ratio, so the kicks still spread over the cycle when the tank
    runs a little off the period assumed here.
    """
    fractions = (np.arange(kicks) * GOLDEN) % 1.0
    first = STARTUP_S + 2 * period_s
    spacing = KICK_SPACING_PERIODS * period_s
    return first + period_s * (KICK_SPACING_PERIODS * np.arange(kicks) + fractions), spacing


def subcircuit_nodes(text):
    """Ports, internal nodes and gate-driving internal nodes of every subcircuit in a netlist, lower case.

    A node drives a gate when it meets a kit MOS gate or an input pin of a cell. The internal nodes of
    a stack, which meet only sources and drains, drive none.
    """
    joined = re.sub(r"\n\+", " ", text)
    bodies = {}
    name = None
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            bodies[name] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xrc":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if keyword[0] == "x":
                bodies[name][1].append((nodes[:-1], nodes[-1]))
            else:
                bodies[name][1].append((nodes[:2], ""))

    # Sort each body's nodes
    found = {}
    for name, (ports, elements) in bodies.items():
        internal, gates = [], []
        for nodes, model in elements:
            for node in nodes:
                if node not in ports and node not in internal and node not in ("0", "vss", "vdd"):
                    internal.append(node)
            if model.startswith("sg13_") and "mos" in model:
                driven = [nodes[1]]
            elif model in bodies:
                driven = [node for node, pin in zip(nodes, bodies[model][0]) if pin not in OUTPUT_PINS]
            else:
                driven = []
            gates += [node for node in driven if node not in gates]
        found[name] = (ports, internal, [node for node in internal if node in gates])
    return found


def edge_instances(netlist_text):
    """Divider and detector instances of the analog top, each with its top nodes and internal nodes."""
    subcircuits = subcircuit_nodes(netlist_text)
    result = []
    for line in top_instances(leave_out=EDGE_LEAVE_OUT):
        fields = line.split()
        name, model = fields[0].lower(), fields[-1].lower()
        if name.startswith("xwire"):
            continue
        if model not in subcircuits:
            raise NoiseError(f"the netlist defines no {model} for {name}")
        internal = [f"{name}.{node}" for node in subcircuits[model][2]]
        result.append((name, [node.lower() for node in fields[1:-1]], internal))
    if not any(name == DETECTOR for name, _, _ in result):
        raise NoiseError("the analog top has no detector instance")
    return result


def held_nodes(instances):
    """Every node that the edge deck holds, the tank nodes and the reference first."""
    nodes = ["p", "n", "ref"]
    for _, top, internal in instances:
        for node in top + internal:
            if node not in nodes and node not in FREE_NODES:
                nodes.append(node)
    return nodes


def _tank_loads():
    # Load the tank with the output buffer and the prescaler, whose outputs see the divider's input capacitance
    lines = top_instances(keep={"xbuffer4", "xprescaler", "xwire_p", "xwire_n", "xwire_c4"})
    lines += ["Xload_d2p d2p 0 cparasitic c=10f", "Xload_d2n d2n 0 cparasitic c=10f"]
    return lines


def _tank_start(p="p", n="n"):
    # Start the tank with one differential pulse of about its full charge swing, which saves most of the
    # start-up time. An initial condition on the tank nodes would instead put a large current in the coil.
    return [f"Istart_{p} {p} {n} PULSE(0 4m 0.1n 20p 20p 200p)"]


def _transient(pdk_root, stop, wave_path, columns):
    # Run at the shared maximum step and write the chosen columns
    lines = _control(pdk_root)
    lines += [f"save {' '.join(columns)}"]
    lines += [f"tran {MAX_STEP_S:.6g} {stop:.6e} 0 {MAX_STEP_S:.6g}"]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    lines += [f"wrdata {Path(wave_path).resolve()} {' '.join(columns)}"]
    lines += ["quit", ".endc", ".end", ""]
    return lines


def write_isf_deck(deck_path, header_path, netlist_path, wave_path, code, vctrl, vdd, pdk_root=None):
    """One transient of two copies of the locked oscillator with its loads, one of them kicked KICKS times.

    The quiet copy takes the same time steps, so its slow settling and any step error cancel when its
    crossings are subtracted. The divider beyond the prescaler and the detector are left out, because
    their edges would leave phase steps of their own between the kicks.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    times, spacing = kick_times(1 / OUTPUT_HZ)
    stop = times[-1] + 1.5 * spacing
    lines = _preamble("Oscillator impulse sensitivity", header_path, netlist_path, pdk_root, bias=False)

    # Oscillator copy with its own bias, loads and band bits
    lines += [".subckt locked_tank p n vdd"]
    lines += _bias() + _tank(vctrl) + _tank_loads() + _band_bits(code, vdd)
    lines += [".ends locked_tank", ""]
    lines += ["Xkicked p n vdd locked_tank", "Xquiet quiet_p quiet_n vdd locked_tank"]
    lines += _tank_start() + _tank_start("quiet_p", "quiet_n") + [""]

    # Kick p alone and then both nodes, in turn, with short triangles of equal charge on each node
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    for node, chosen in (("p", times), ("n", times[1::2])):
        pairs = ["0 0"]
        for kick in chosen:
            pairs += [f"{kick:.6e} 0", f"{kick + KICK_WIDTH_S / 2:.6e} {peak:.6g}", f"{kick + KICK_WIDTH_S:.6e} 0"]
        lines += [f"Ikick_{node} 0 {node} PWL(\n+ " + "\n+ ".join(pairs) + ")"]
    lines += [""]
    lines += _transient(pdk_root, stop, wave_path, ["v(p)", "v(n)", "v(quiet_p)", "v(quiet_n)"])
    Path(deck_path).write_text("\n".join(lines))
    return times


def write_divider_deck(deck_path, header_path, netlist_path, wave_path, code, vctrl, vdd, saved, pdk_root=None):
    """One transient of the locked oscillator driving the divider, detector and pump, for their edges.

    The post-divider loads c4, c2 and c1 as in lock, so netlist_path must hold its sequencer as
    locked_cells does.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = _preamble("Divider and detector edges", header_path, netlist_path, pdk_root)
    lines += _tank(vctrl) + _rest_of_loop(()) + _post_divider() + _band_bits(code, vdd) + [""]

    # Reference through a kit buffer, as in the detector bench
    lines += [f"Vclock clock 0 pulse(0 {vdd:.6g} 2n 30p 30p 3.97n 8n)"]
    lines += ["Xref_buffer ref clock vdd 0 sg13g2_buf_4", ""]
    lines += _tank_start()

    # Hold the buffered clocks low through the operating point, or the TSPC stages have no stable state
    lines += [f".ic v(c4)=0 v(c2)=0 v(pump_out)={vctrl:.6f}", ""]

    # Tie every node to ground through 10 Gohm
    # At ss and -40 C the TSPC stages' dynamic nodes sit between off devices with almost no
    # conductance, and the operating point fails without it.
    lines += [f".options rshunt={NODE_SHUNT_OHM:g}", ""]
    lines += _transient(pdk_root, DIVIDER_RUN_S, wave_path, [f"v({node})" for node in saved])
    Path(deck_path).write_text("\n".join(lines))


def _noise_sweeps(output, raw_stem, index, harmonics=True, points=NOISE_POINTS_PER_DECADE, source="vnoise_in",
                  per_device=True):
    # Sweep the offsets, then the carrier's first harmonics, each written to its own rawfile
    sweeps = [("offsets", f"dec {points} {BAND_HZ[0]:.6g} {WHITE_HZ:.6g}")]
    if harmonics:
        sweeps += [("harmonics", f"lin {SIDEBANDS} {OUTPUT_HZ:.6g} {SIDEBANDS * OUTPUT_HZ:.6g}")]
    summary = " 1" if per_device else ""
    lines = []
    for name, sweep in sweeps:
        lines += [f"noise v({output}) {source} {sweep}{summary}"]
        lines += ["setplot noise" + str(index), f"write {raw_stem}_{name}.raw", "setplot const"]
        index += 2
    return lines, index


def write_tank_deck(deck_path, header_path, netlist_path, raw_folder, code, vctrl, vdd, phase_voltages,
                    feed_node, pdk_root=None):
    """Noise of every tank device into the two tank nodes, held at each frozen phase in turn.

    phase_voltages holds (v_p, v_n) for each phase. Each phase writes three pairs of rawfiles, for
    the current into p, into n and their difference, and one of the voltage on the core's
    feed_node, the varactor node behind the feed resistor.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    raw_folder = Path(raw_folder).resolve()
    lines = _preamble("Tank noise at frozen phases", header_path, netlist_path, pdk_root)
    lines += _tank(vctrl) + _band_bits(code, vdd) + _tank_loads() + [""]

    # Hold the tank nodes and sense their currents without adding noise
    first_p, first_n = phase_voltages[0]
    lines += [f"Vhold_p p 0 {first_p:.6f}", f"Vhold_n n 0 {first_n:.6f}"]
    lines += ["Hsense_p sense_p 0 Vhold_p 1", "Hsense_n sense_n 0 Vhold_n 1"]
    lines += ["Hsense_d1 sense_d middle Vhold_p 1", "Hsense_d2 middle 0 Vhold_n -1"]
    lines += ["Vnoise_in noise_in 0 0 ac 1", ""]

    lines += _control(pdk_root)
    index = 1
    for phase, (v_p, v_n) in enumerate(phase_voltages):
        lines += [f"alter vhold_p dc = {v_p:.6f}", f"alter vhold_n dc = {v_n:.6f}"]
        for output in ("sense_p", "sense_n", "sense_d"):
            more, index = _noise_sweeps(output, raw_folder / f"tank{phase:02d}_{output}", index)
            lines += more
        more, index = _noise_sweeps(f"xcore.{feed_node}", raw_folder / f"tank{phase:02d}_feed", index,
                                    harmonics=False)
        lines += more
    lines += ["quit", ".endc", ".end", ""]
    Path(deck_path).write_text("\n".join(lines))


def write_edge_deck(deck_path, header_path, netlist_path, raw_folder, vctrl, names, held, edges,
                    pdk_root=None):
    """Noise current into each edge node with the divider and detector frozen at that edge's instant.

    names lists the held nodes, held gives their voltages at each edge, and edges names each edge's
    node. Each edge writes a noise rawfile. The post-divider loads c2 and c1 as in the divider deck,
    with its nodes and c4 among the held ones.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    raw_folder = Path(raw_folder).resolve()
    lines = _preamble("Edge noise of the divider and detector", header_path, netlist_path, pdk_root)
    lines += _rest_of_loop({"xbuffer4", "xwire_c4"}) + _post_divider()
    lines += [f"Vhold_out pump_out 0 {vctrl:.6f}", ""]

    # Hold every node at its value in the first edge
    for number, name in enumerate(names):
        lines += [f"Vhold{number} {name} 0 {held[0][name]:.6f} ac 0"]
        lines += [f"Hsense{number} sense{number} 0 Vhold{number} 1"]
    lines += [""]

    lines += _control(pdk_root)
    index = 1
    for edge, (node, values) in enumerate(zip(edges, held)):
        lines += [f"alter vhold{number} dc = {values[name]:.6f}" for number, name in enumerate(names)]

        # Take the edge node's noise current, with its own holding source as the input so that the
        # gain of the sweep is the node's admittance
        number = names.index(node)
        more, index = _noise_sweeps(f"sense{number}", raw_folder / f"edge{edge:02d}", index, harmonics=False,
                                    points=EDGE_POINTS_PER_DECADE, source=f"vhold{number}", per_device=False)
        lines += more
    lines += ["quit", ".endc", ".end", ""]
    Path(deck_path).write_text("\n".join(lines))


def write_pump_deck(deck_path, header_path, netlist_path, raw_folder, vctrl, pdk_root=None):
    """Output noise of the pump with both switches on at the locked vctrl, and the filter's admittance."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    raw_folder = Path(raw_folder).resolve()
    lines = _preamble("Pump and filter noise", header_path, netlist_path, pdk_root)

    # Sink the other bias outputs
    lines += ["Xsink_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u"]
    lines += ["Xsink_div ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u", ""]

    # Both switches on, as during the reset pulse in lock
    lines += ["Xon_buffer on vdd vdd 0 sg13g2_buf_4", "Xoff_buffer off vdd vdd 0 sg13g2_inv_4"]
    lines += ["Xpump on off on off enable out ibias_cp vdd 0 charge_pump"]
    lines += [f"Vhold out 0 {vctrl:.6f}", "Hsense sense 0 Vhold 1", ""]

    # Filter alone, driven at vctrl with the precharge off
    lines += ["Xfilter filter precharge vmid vdd 0 loop_filter", "Vprecharge precharge 0 0"]
    lines += [f"Vfilter filter 0 {vctrl:.6f} ac 1", "Vnoise_in noise_in 0 0 ac 1", ""]

    lines += _control(pdk_root)
    lines += [f"noise v(sense) vnoise_in dec {2 * NOISE_POINTS_PER_DECADE} {BAND_HZ[0]:.6g} {10 * BAND_HZ[1]:.6g} 1"]
    lines += ["setplot noise1", f"write {raw_folder / 'pump_offsets.raw'}", "setplot const"]
    lines += ["ac lin 1 100e6 100e6", f"write {raw_folder / 'filter_ac.raw'}"]
    lines += ["quit", ".endc", ".end", ""]
    Path(deck_path).write_text("\n".join(lines))


# Analysis of the runs

@dataclass
class Isf:
    """Measured phase sensitivity of the locked tank to charge into its p node, and into both nodes at once."""

    phases: np.ndarray
    shifts: np.ndarray
    coefficients_p: np.ndarray
    coefficients_both: np.ndarray
    period: float
    amplitude: float
    charge_max: float

    def sensitivity_p(self, phases):
        """Phase step per coulomb into p at the given phases, in rad/C."""
        return evaluate_isf(self.coefficients_p, phases)

    def sensitivity_n(self, phases):
        """Phase step per coulomb into n, the common-mode step less the p step."""
        return evaluate_isf(self.coefficients_both, phases) - self.sensitivity_p(phases)

    @property
    def rms(self):
        """RMS of the normalised ISF of the p node over a cycle."""
        grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        return float(np.sqrt(np.mean(normalise_isf(self.sensitivity_p(grid), self.charge_max) ** 2)))


def read_isf(data, kicks):
    """ISF from the kicked transient's columns, the even kicks into p and the odd ones into both nodes.

    The kicked copy's crossings are compared with the quiet copy's, which took the same time steps.
    """
    time, vdiff = data["time"], data["v(p)"] - data["v(n)"]
    rises = measure.crossings(time, vdiff, 0.0, "rise")
    quiet = measure.crossings(time, data["v(quiet_p)"] - data["v(quiet_n)"], 0.0, "rise")

    # Take out the quiet copy's drift, crossing by crossing
    count = min(rises.size, quiet.size)
    if count < 8 or abs(rises[0] - quiet[0]) > 1e-13:
        raise measure.MeasurementError("the kicked and quiet copies do not start alike")
    index = np.arange(count)
    line = np.polyval(np.polyfit(index, quiet[:count], 1), index)
    corrected = rises[:count] - (quiet[:count] - line)
    inside = corrected > kicks[0] - 6 / OUTPUT_HZ
    phases, shifts, period = phase_shifts(corrected[inside], kicks, placement=rises[:count][inside])

    # Fit each kind of kick on its own
    coefficients = []
    for start in (0, 1):
        gap = largest_gap(phases[start::2])
        if gap > ISF_LARGEST_GAP:
            raise measure.MeasurementError(f"the kicks leave a gap of {gap:.2f} rad in the cycle")
        coefficients.append(fit_isf(phases[start::2], shifts[start::2] / KICK_CHARGE_C))

    # Tank amplitude and charge swing from the steady cycles before the first kick
    amplitude = measure.amplitude(time, vdiff, kicks[0] - 6 * period, kicks[0] - period)
    charge_max = charge_swing(amplitude, 1 / period)
    return Isf(phases, shifts, coefficients[0], coefficients[1], period, amplitude, charge_max)


def frozen_phases(data, kicks, period, count=PHASES):
    """Tank node voltages at count phases of the steady cycle before the first kick, against the rise of v(p) - v(n)."""
    time, vdiff = data["time"], data["v(p)"] - data["v(n)"]
    rises = measure.crossings(time, vdiff, 0.0, "rise")
    rises = rises[rises < kicks[0] - period]
    if rises.size == 0:
        raise measure.MeasurementError("no rising crossing before the first kick")
    start = rises[-1]
    phases = 2 * np.pi * np.arange(count) / count
    instants = start + period * np.arange(count) / count
    voltages = [(float(np.interp(t, time, data["v(p)"])), float(np.interp(t, time, data["v(n)"])))
                for t in instants]
    return phases, voltages


def _sweep_plot(path):
    # Read one noise spectrum and split it by device
    plots = read_raw(path)
    name, vectors = plots[0]
    if "Noise Spectral Density" not in name or "frequency" not in vectors:
        raise measure.MeasurementError(f"{path} is not a noise spectrum")
    totals = device_totals(vectors)
    check_totals(totals, vectors["onoise_spectrum"], path)
    return np.real(vectors["frequency"]), totals


def check_totals(totals, spectrum, path):
    """Fail when the device totals do not add up to the output spectrum."""
    power = sum(np.asarray(value) ** 2 for value in totals.values())
    expected = np.real(np.asarray(spectrum)) ** 2
    if not np.allclose(power, expected, rtol=0.02, atol=1e-60):
        worst = float(np.max(np.abs(power - expected) / np.maximum(expected, 1e-300)))
        raise measure.MeasurementError(f"{path}: device noise adds up to the total within {worst:.1%}, not 2%")


def tank_spectra(raw_folder, isf, phases, classify, count=PHASES):
    """Free-running phase PSD in rad^2/Hz of each device class, on the offset grid.

    classify maps a device's noise vector path to its class, or to None for a device left out.
    """
    g_p = isf.sensitivity_p(phases)
    g_n = isf.sensitivity_n(phases)

    # Read every phase and output
    offsets = None
    amplitudes = {}
    for which in ("offsets", "harmonics"):
        per_device = {}
        for phase in range(count):
            psd = {}
            for output in ("sense_p", "sense_n", "sense_d"):
                frequency, totals = _sweep_plot(Path(raw_folder) / f"tank{phase:02d}_{output}_{which}.raw")
                psd[output] = totals
            if which == "offsets":
                offsets = frequency
            for device in psd["sense_p"]:
                if classify(device) is None:
                    continue
                per_device.setdefault(device, []).append(
                    weighted_amplitudes(np.full(frequency.size, g_p[phase]), np.full(frequency.size, g_n[phase]),
                                        psd["sense_p"][device] ** 2, psd["sense_n"][device] ** 2,
                                        psd["sense_d"][device] ** 2))
        amplitudes[which] = {device: np.array(rows) for device, rows in per_device.items()}

    # Fold each device's weighted noise to baseband and sum by class
    weighted = {}
    for device, rows in amplitudes["offsets"].items():
        kind = classify(device)
        power = np.array([sideband_power(rows[:, point], phases, 0) for point in range(offsets.size)])
        high = amplitudes["harmonics"][device]
        power += sum(sideband_power(high[:, n - 1], phases, n) for n in range(1, SIDEBANDS + 1))
        weighted[kind] = weighted.get(kind, 0.0) + power
    return offsets, {kind: power / (2 * np.pi * offsets) ** 2 for kind, power in weighted.items()}


def feed_voltage(raw_folder, classify, count=PHASES):
    """Voltage PSD in V^2/Hz on the varactor node from the feed's devices, averaged over the frozen phases."""
    frequency, total = None, 0.0
    for phase in range(count):
        found, totals = _sweep_plot(Path(raw_folder) / f"tank{phase:02d}_feed_offsets.raw")
        if frequency is not None and (found.shape != frequency.shape or not np.allclose(found, frequency)):
            raise measure.MeasurementError("the varactor node's sweeps differ in frequency")
        frequency = found
        feed = [np.asarray(density) ** 2 for device, density in totals.items() if classify(device) == "feed"]
        if not feed:
            raise measure.MeasurementError(f"phase {phase} of the varactor node's noise holds no feed device")
        total = total + sum(feed)
    psd = total / count
    if np.any(psd <= 0):
        raise measure.MeasurementError("the feed's noise on the varactor node is not positive")
    return frequency, psd


def one_pole(frequency, psd):
    """Level in units^2/Hz and corner in Hz of a first-order low-pass fitted to a PSD.

    1/PSD is a straight line in f^2 for one pole, so the fit is linear. Points more than a decade
    past the corner are left out, where a second pole would bend the line.
    """
    frequency = measure._vector(frequency, "frequency", minimum=3)
    psd = measure._vector(psd, "PSD", minimum=3)
    if frequency.size != psd.size or np.any(psd <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("a one-pole fit needs rising frequencies and a positive PSD of one size")
    keep = np.ones(frequency.size, dtype=bool)
    for _ in range(3):
        slope, level = np.polyfit(frequency[keep] ** 2, 1 / psd[keep], 1, w=psd[keep])
        if slope <= 0 or level <= 0:
            raise measure.MeasurementError("the PSD does not fall like a first-order low-pass")
        corner = math.sqrt(level / slope)
        keep = frequency <= 10 * corner
        if keep.sum() < 3:
            raise measure.MeasurementError("fewer than three points below ten times the corner")
    fitted = 1 / (level * (1 + (frequency[keep] / corner) ** 2))
    if np.max(np.abs(fitted / psd[keep] - 1)) > 0.2:
        raise measure.MeasurementError("the PSD departs from a first-order low-pass by more than 20%")
    return 1 / level, corner


def fm_phase_psd(frequency, volts_psd, kvco_hz_per_v):
    """Free-running phase PSD in rad^2/Hz of a voltage PSD on the tuning node, Kvco^2 S_v / f^2."""
    frequency = measure._vector(np.atleast_1d(frequency), "frequency")
    volts_psd = measure._vector(np.atleast_1d(volts_psd), "voltage PSD")
    measure._number(kvco_hz_per_v, "Kvco")
    if frequency.size != volts_psd.size or np.any(frequency <= 0) or np.any(volts_psd < 0) or kvco_hz_per_v <= 0:
        raise measure.MeasurementError("FM noise needs positive offsets and gain and a non-negative PSD of one size")
    return kvco_hz_per_v ** 2 * volts_psd / frequency ** 2


def edge_times(time, wave, edge_kind, trigger):
    """Crossing time at mid-swing of an edge node, its charging window from 10% of the swing and its slew.

    edge_kind 'before' takes the last crossing at or before trigger, 'after' the first after it.
    """
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low <= 0:
        raise measure.MeasurementError("edge node does not switch")
    middle = (low + high) / 2
    found = []
    for direction in ("rise", "fall"):
        for crossing in measure.crossings(time, wave, middle, direction):
            found.append((crossing, direction))
    found.sort()
    if edge_kind == "before":
        chosen = [item for item in found if item[0] <= trigger * (1 + 1e-12)]
        if not chosen:
            raise measure.MeasurementError("no edge before the trigger")
        crossing, direction = chosen[-1]
    else:
        chosen = [item for item in found if item[0] > trigger]
        if not chosen:
            raise measure.MeasurementError("no edge after the trigger")
        crossing, direction = chosen[0]

    # Find where this edge left 10% of its swing
    start_level = low + 0.1 * (high - low) if direction == "rise" else high - 0.1 * (high - low)
    starts = measure.crossings(time, wave, start_level, direction)
    starts = starts[starts <= crossing]
    if starts.size == 0:
        raise measure.MeasurementError("edge has no start inside the record")

    # Take the slope of the samples around the crossing
    after = int(np.searchsorted(time, crossing))
    after = min(max(after, 1), time.size - 1)
    slew = abs(wave[after] - wave[after - 1]) / (time[after] - time[after - 1])
    return crossing, crossing - starts[-1], float(slew)


@dataclass(frozen=True)
class Edge:
    """One switching node's edge: the path it is on, its crossing instant and its charging window."""

    node: str
    kind: str
    instant: float
    window: float
    slew: float


def find_edges(data, instances, vdd):
    """Edges of the last full reference and divider cycle that lie on the divider's or the detector's path.

    Every divider node that switches counts with its last edge before the divider's output rises.
    A detector node counts when its first edge after a reference or divider rise comes no later than
    the pump switch edges that this rise makes, which leaves out the lock-window delay line.
    """
    time = data["time"]
    margin = 2e-9
    rises = {}
    for name in ("ref", "div_clk"):
        wave = data[f"v({name})"]
        found = measure.crossings(time, wave, float(wave.max() + wave.min()) / 2, "rise")
        found = found[(found < time[-1] - margin) & (found > time[-1] / 2)]
        if found.size == 0:
            raise measure.MeasurementError(f"{name} does not rise in the second half of the divider run")
        rises[name] = found[-1]

    # Look only at the last reference period, so each node shows its steady swing
    inside = time > rises["div_clk"] - 1 / REFERENCE_HZ

    def switching(node):
        wave = data[f"v({node})"][inside]
        return float(wave.max() - wave.min()) > SWITCHING_FRACTION * vdd

    edges = []
    for name, top, internal in instances:
        if name == DETECTOR:
            continue
        for node in _outputs(top, internal):
            if node in FREE_NODES or any(edge.node == node for edge in edges) or not switching(node):
                continue
            timing = edge_times(time[inside], data[f"v({node})"][inside], "before",
                                rises["div_clk"] + TRIGGER_TOLERANCE_S)
            edges.append(Edge(node, "divider", *timing))

    # Detector nodes between each input rise and the pump switch edges it makes
    _, top, internal = next(item for item in instances if item[0] == DETECTOR)
    candidates = [node for node in _outputs(top, internal) if node not in FREE_NODES and switching(node)]
    for trigger, outputs in ((rises["ref"], ("up", "upb")), (rises["div_clk"], ("dn", "dnb"))):
        timed = {}
        for node in candidates:
            try:
                timed[node] = edge_times(time[inside], data[f"v({node})"][inside], "after", trigger)
            except measure.MeasurementError:
                if node in outputs:
                    raise

                # Skip a node that does not switch again before the record ends, since it is off the path
                continue
        last = max(timed[node][0] for node in outputs)
        for node, timing in timed.items():
            if timing[0] <= last * (1 + 1e-12) and not any(edge.node == node for edge in edges):
                edges.append(Edge(node, "pfd", *timing))
    return edges


def _outputs(top, internal):
    # Take the top and internal nodes, leaving out the tank and the reference
    return [node for node in top if node not in ("p", "n", "ref")] + internal


def held_values(data, names, edges):
    """Value of every held node at each edge's crossing instant."""
    return [{name: float(np.interp(edge.instant, data["time"], data[f"v({name})"])) for name in names}
            for edge in edges]


def node_capacitance(frequency, admittance):
    """Capacitance in F of a node from its admittance magnitude at the two highest frequencies.

    The conductance of a node in mid-switch is not small against its susceptance, so both points are
    used and the conductance drops out.
    """
    frequency = measure._vector(frequency, "frequency", minimum=2)
    admittance = measure._vector(admittance, "admittance", minimum=2)
    (f_low, f_high), (y_low, y_high) = frequency[-2:], admittance[-2:]
    if f_high <= f_low:
        raise measure.MeasurementError("frequencies must rise")
    square = (y_high ** 2 - y_low ** 2) / ((2 * math.pi * f_high) ** 2 - (2 * math.pi * f_low) ** 2)
    if square <= 0:
        raise measure.MeasurementError("the node's admittance does not grow with frequency")
    return math.sqrt(square)


def edge_spectra(raw_folder, edges):
    """Detector-input time PSD in s^2/Hz of the divider and the detector, on the offset grid.

    The bias generator's share of an edge's noise, through the prescaler's tail, counts with that edge.
    """
    offsets = None
    time_psd = {}
    jitter = {}
    for number, edge in enumerate(edges):
        path = Path(raw_folder) / f"edge{number:02d}_offsets.raw"
        name, vectors = read_raw(path)[0]
        if "Noise Spectral Density" not in name or not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= set(vectors):
            raise measure.MeasurementError(f"{path} is not a noise spectrum with its input noise")
        frequency = np.real(vectors["frequency"])
        psd = np.real(vectors["onoise_spectrum"]) ** 2
        admittance = np.real(vectors["onoise_spectrum"]) / np.real(vectors["inoise_spectrum"])
        capacitance = node_capacitance(frequency, admittance)
        offsets = frequency

        # White part from the top of the sweep, slow part from the excess below it
        white = float(psd[-1])
        sigma = edge_jitter(white, edge.window, capacitance, edge.slew)
        slow = (edge.window / (capacitance * edge.slew)) ** 2 * np.maximum(psd - white, 0.0)
        time_psd[edge.kind] = time_psd.get(edge.kind, 0.0) + 2 * sigma ** 2 / REFERENCE_HZ + slow
        jitter[edge.kind] = jitter.get(edge.kind, 0.0) + sigma ** 2
    return offsets, time_psd, {kind: math.sqrt(value) for kind, value in jitter.items()}


def _pump_group(instance):
    # Group pump devices, leaving out the filter and the diodes that sink the other bias outputs
    if instance.startswith(("vhold", "hsense", "vnoise", "xfilter", "xsink")):
        return None
    return "bias" if instance == "xbias" else "pump"


def pump_device(device):
    """Pump device of a noise vector path, the instance inside the pump or a driver of the deck."""
    parts = device.split(".")
    if top_instance(device) == "xpump":
        if len(parts) < 3:
            raise NoiseError(f"noise vector {device} names no device of the pump")
        return parts[2]
    return top_instance(device)


def pump_spectra(raw_folder, duty):
    """Pump output current PSD in A^2/Hz, scaled by the fraction of each cycle it conducts, and the filter's R.

    The pump group is also given device by device, keyed by pump_device.
    """
    if not 0 < duty < 1:
        raise measure.MeasurementError(f"pump duty {duty:g} is not between 0 and 1")
    frequency, totals = _sweep_plot(Path(raw_folder) / "pump_offsets.raw")
    grouped = grouped_psd(totals, _pump_group)
    devices = {}
    for device, density in totals.items():
        if _pump_group(top_instance(device)) == "pump":
            name = pump_device(device)
            devices[name] = devices.get(name, 0.0) + duty * np.asarray(density) ** 2

    # Filter resistor from the admittance where C1 is a short
    _, ac = read_raw(Path(raw_folder) / "filter_ac.raw")[0]
    if "i(vfilter)" not in ac:
        raise measure.MeasurementError("filter AC run lacks i(vfilter)")
    conductance = float(np.real(-ac["i(vfilter)"][0]))
    if conductance <= 0:
        raise measure.MeasurementError(f"filter conductance {conductance:g} S is not positive")
    return frequency, {group: psd * duty for group, psd in grouped.items()}, 1 / conductance, devices


def device_shares(frequency, spectra, gain):
    """Percentage of the integrated output phase noise that each spectrum gives through one gain.

    spectra maps a name to its input PSD on frequency and gain is the squared transfer to the
    output, so the shares add up to 100.
    """
    if not spectra:
        raise NoiseError("no spectra to share")
    if not any(np.any(np.asarray(psd) * gain > 0) for psd in spectra.values()):
        raise measure.MeasurementError("the spectra give no output noise")
    variances = {name: integrate_jitter(frequency, np.asarray(psd) * gain) ** 2 for name, psd in spectra.items()}
    total = sum(variances.values())
    return {name: 100 * variance / total for name, variance in variances.items()}


def replica_share(shares):
    """Share of the devices on the replica's path into the sink, failing when none is found."""
    chosen = [name for name in shares if name.startswith(REPLICA_PATH)]
    if not chosen:
        raise NoiseError("the pump has no device of the replica's path")
    return sum(shares[name] for name in chosen)


def normalised_floor(inband_dbc, division=DIVISION, reference_hz=REFERENCE_HZ):
    """Normalised in-band floor in dBc/Hz, L(f) in band less 20 log10(N) and 10 log10(f_ref)."""
    measure._number(inband_dbc, "in-band L(f)")
    if division <= 0 or reference_hz <= 0:
        raise measure.MeasurementError("division and reference must be positive")
    return inband_dbc - 20 * math.log10(division) - 10 * math.log10(reference_hz)


def flat_offset(frequency, psd, upper_hz):
    """Offset below upper_hz where a spectrum is flattest, its log-log slope nearest zero.

    The slope is taken between neighbouring points and placed at their geometric mean.
    """
    frequency = measure._vector(frequency, "frequency", minimum=3)
    psd = measure._vector(psd, "PSD", minimum=3)
    measure._number(upper_hz, "upper offset")
    if frequency.size != psd.size or np.any(psd <= 0) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("a flat offset needs rising positive offsets and a positive PSD of one size")
    middles = np.sqrt(frequency[1:] * frequency[:-1])
    slopes = np.diff(np.log10(psd)) / np.diff(np.log10(frequency))
    below = middles < upper_hz
    if not np.any(below):
        raise measure.MeasurementError(f"no offset of the spectrum lies below {upper_hz:g} Hz")
    chosen = int(np.argmin(np.where(below, np.abs(slopes), np.inf)))
    return float(middles[chosen])


def header_temperature(header_path):
    """Simulation temperature in kelvin from the corner header's .temp line."""
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header_path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise measure.MeasurementError(f"{header_path} has no .temp line")
    return measure._number(match.group(1), ".temp") + 273.15


def _transfer():
    # Take the loop's transfer functions from the model package at the repository root
    import model.transfer
    return model.transfer


def _default_parameters():
    # Fall back on the model's design values
    import model
    return model.DESIGN


def loop_gains(frequency, parameters):
    """Squared transfer of each kind of source to the output phase, on the frequency grid."""
    transfer = _transfer()

    def gain(function):
        return np.array([abs(complex(function(parameters, float(f)))) ** 2 for f in frequency])

    return {"oscillator": gain(transfer.from_oscillator), "pump": gain(transfer.from_pump_current),
            "resistor": gain(transfer.from_resistor), "divider": gain(transfer.from_divider)}


def output_spectra(gains, oscillator, pump, resistor_volts_psd, detector_time):
    """Output phase PSD in rad^2/Hz of each source through the loop, on the gains' grid.

    oscillator holds the free-running PSDs of the oscillator's own devices, of its bias path and
    of its varactor feed.
    """
    detector = (2 * np.pi * REFERENCE_HZ) ** 2
    return {
        "oscillator": oscillator["oscillator"] * gains["oscillator"],
        "pump": pump["pump"] * gains["pump"],
        "resistor": resistor_volts_psd * gains["resistor"],
        "pfd": detector * detector_time["pfd"] * gains["divider"],
        "divider": detector * detector_time["divider"] * gains["divider"],
        "bias": oscillator["bias"] * gains["oscillator"] + pump.get("bias", 0.0) * gains["pump"],
        "feed": oscillator["feed"] * gains["oscillator"],
    }


def log_interpolate(frequency, values, grid):
    """Log-log interpolation of a positive spectrum onto grid."""
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor))))


def write_spectra(path, frequency, free_running, spectra):
    """CSV of L(f) in dBc/Hz by source at the output, and of the free-running oscillator."""
    names = ["free_running"] + list(SOURCES)
    columns = [frequency, dbc_from_phase_psd(free_running)]
    columns += [dbc_from_phase_psd(np.maximum(spectra[name], 1e-300)) for name in SOURCES]
    header = "frequency_hz," + ",".join(f"{name}_dbc" for name in names)
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=header, comments="", fmt="%.6g")


class _Clock:
    """CPU of the noise decks' ngspice runs and of the threads that read them, beside the bench's other tasks."""

    def __init__(self):
        self.python = 0.0
        self.simulated = 0.0
        self.lock = threading.Lock()

    def run(self, deck, folder, outputs=()):
        text = spice.run(deck, folder, outputs=outputs)
        with self.lock:
            self.simulated += spice.last_cpu()
        return text

    def timed(self, function):
        # Count the thread's own CPU in function, since each chain runs in a thread of its own
        def counted():
            began = time.thread_time()
            try:
                return function()
            finally:
                with self.lock:
                    self.python += time.thread_time() - began
        return counted

    def seconds(self):
        return self.python + self.simulated


@dataclass
class Measured:
    """The noise decks' results at the locked band and vctrl, before the loop shapes them."""

    isf: object
    offsets: np.ndarray
    classes: dict
    feed_offsets: np.ndarray
    feed_volts: np.ndarray
    edge_offsets: np.ndarray
    detector_time: dict
    edge_jitters: dict
    pump_offsets: np.ndarray
    pump_psd: dict
    resistance: float
    pump_devices: dict
    duty: float
    temperature: float
    clock: _Clock


def simulate(header, netlist, folder, vdd, code, vctrl, reset_pulse_s, workers=3):
    """Run the oscillator, edge and pump noise decks as three chains, workers at a time, and read them.

    None of the decks needs the fitted model, so a bench may run them beside the fit.
    """
    clock = _Clock()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw_folder = folder / "raw"
    raw_folder.mkdir(exist_ok=True)
    netlist_text = Path(netlist).read_text()

    def oscillator_chain():
        # Kicked transient
        deck, wave = folder / "isf.sp", folder / "isf.dat"
        kicks = write_isf_deck(deck, header, netlist, wave, code, vctrl, vdd)
        report(f"running the kicked oscillator, {KICKS} kicks of {KICK_CHARGE_C * 1e15:g} fC into p and into both nodes")
        clock.run(deck, folder, outputs=[wave.name])
        data = measure.read_wrdata(wave)
        isf = read_isf(data, kicks)
        report(f"ISF rms {isf.rms:.3f}, tank {isf.amplitude:.3f} V at {1e-9 / isf.period:.4f} GHz")

        # Tank noise at frozen phases, with the varactor node's
        core = core_classes(netlist_text)

        def classify(device):
            return oscillator_class(device, core)

        phases, voltages = frozen_phases(data, kicks, isf.period)
        deck = folder / "tank.sp"
        write_tank_deck(deck, header, netlist, raw_folder, code, vctrl, vdd, voltages, core.feed_node)
        report(f"running tank noise at {PHASES} frozen phases, and the varactor node's noise")
        clock.run(deck, folder)
        offsets, classes = tank_spectra(raw_folder, isf, phases, classify)
        feed_offsets, feed_volts = feed_voltage(raw_folder, classify)
        return isf, offsets, classes, feed_offsets, feed_volts

    def edge_chain():
        # Divider and detector edges frozen at their crossings, with the post-divider held as in lock
        instances = edge_instances(netlist_text)
        names = held_nodes(instances + [post_divider_instance(netlist_text)])
        cells = folder / "cells_locked.spice"
        cells.write_text(locked_cells(netlist_text))
        deck, wave = folder / "divider.sp", folder / "divider.dat"
        write_divider_deck(deck, header, cells, wave, code, vctrl, vdd, names)
        report("running the divider and detector from the locked oscillator")
        clock.run(deck, folder, outputs=[wave.name])
        data = measure.read_wrdata(wave)
        edges = find_edges(data, instances, vdd)
        deck = folder / "edges.sp"
        write_edge_deck(deck, header, cells, raw_folder, vctrl, names, held_values(data, names, edges),
                        [edge.node for edge in edges])
        counts = {kind: sum(edge.kind == kind for edge in edges) for kind in ("divider", "pfd")}
        report(f"running edge noise at {counts['divider']} divider and {counts['pfd']} detector edges")
        clock.run(deck, folder)
        return edge_spectra(raw_folder, edges)

    def pump_chain():
        # Pump and filter
        deck = folder / "pump.sp"
        write_pump_deck(deck, header, netlist, raw_folder, vctrl)
        report("running pump and filter noise")
        clock.run(deck, folder)
        return pump_spectra(raw_folder, duty)

    duty = reset_pulse_s * REFERENCE_HZ
    chains = [clock.timed(chain) for chain in (oscillator_chain, edge_chain, pump_chain)]
    oscillator, edge, pumped = spice.run_all(chains, workers=workers)
    return Measured(*oscillator, *edge, *pumped, duty=duty, temperature=header_temperature(header),
                    clock=clock)


def estimate(header, netlist, folder, vdd, code, vctrl, reset_pulse_s, figure, parameters=None):
    """Estimate jitter and phase noise at the locked band and vctrl, print the figures and return them.

    The reference is taken as noiseless, and every device noise comes from .noise, because ngspice's
    devices are silent in a transient.
    """
    measured = simulate(header, netlist, folder, vdd, code, vctrl, reset_pulse_s)
    return shape(measured, folder, figure, parameters)


def shape(measured, folder, figure, parameters=None):
    """Shape the measured sources by the loop, then print the figures and return them."""
    folder = Path(folder)
    if parameters is None:
        parameters = _default_parameters()
        report("loop transfer functions take the model's design values")
    isf, offsets, classes = measured.isf, measured.offsets, dict(measured.classes)
    feed_offsets, feed_volts = measured.feed_offsets, measured.feed_volts
    edge_offsets, detector_time, edge_jitters = measured.edge_offsets, measured.detector_time, measured.edge_jitters
    pump_offsets, pump_psd = measured.pump_offsets, measured.pump_psd
    resistance, pump_devices = measured.resistance, measured.pump_devices
    duty, temperature, clock = measured.duty, measured.temperature, measured.clock

    # Add the feed's FM through the loop's gain, with vctrl held, to the feed's own class
    kvco = _transfer().operating_point(parameters).kvco_hz_per_v
    feed_level, feed_corner = one_pole(feed_offsets, feed_volts)
    fm = fm_phase_psd(offsets, log_interpolate(feed_offsets, feed_volts, offsets), kvco)
    classes["feed"] = classes.get("feed", 0.0) + fm
    parts = oscillator_parts(classes)
    free_running = sum(parts.values())

    # Shape every source by the loop, on the grid and at the in-band offset
    def through_loop(points):
        oscillator = {"oscillator": log_interpolate(offsets, parts["tank"] + parts["load"], points),
                      "bias": log_interpolate(offsets, parts["bias"], points),
                      "feed": log_interpolate(offsets, parts["feed"], points)}
        pump = {group: log_interpolate(pump_offsets, psd, points) for group, psd in pump_psd.items()}
        detector = {group: log_interpolate(edge_offsets, psd, points) for group, psd in detector_time.items()}
        resistor = np.full(points.size, 4 * BOLTZMANN * temperature * resistance)
        gains = loop_gains(points, parameters)
        return output_spectra(gains, oscillator, pump, resistor, detector), gains

    grid = np.geomspace(BAND_HZ[0], BAND_HZ[1], 121)
    spectra, gains = through_loop(grid)
    write_spectra(folder / "phase_noise.csv", grid, log_interpolate(offsets, free_running, grid), spectra)
    inband, _ = through_loop(np.array([INBAND_HZ]))
    inband_dbc = float(dbc_from_phase_psd(sum(inband.values()))[0])

    # Find where the pump's shaped noise is flat, below the crossover
    crossover = _transfer().design_point(parameters).crossover_hz
    flat_hz = flat_offset(grid, spectra["pump"], crossover)
    flat, _ = through_loop(np.array([flat_hz]))
    flat_dbc = float(dbc_from_phase_psd(sum(flat.values()))[0])

    # Integrate
    variances = {name: integrate_jitter(grid, spectra[name]) ** 2 for name in SOURCES}
    total = math.sqrt(sum(variances.values()))

    # Split the free-running noise at the offset by part and by class
    point = np.array([OFFSET_HZ])
    class_at_offset = {kind: log_interpolate(offsets, psd, point) for kind, psd in classes.items()}
    part_at_offset = oscillator_parts(class_at_offset)
    at_offset = float(sum(part_at_offset.values())[0])
    pump_shares = device_shares(grid, {name: log_interpolate(pump_offsets, psd, grid)
                                       for name, psd in pump_devices.items()}, gains["pump"])

    # Compare with Leeson at the coil's Q of 27 C, taking the tank power from the swing and the coil's parallel loss
    power = isf.amplitude ** 2 / (2 * COIL_Q * 2 * math.pi / isf.period * COIL_HENRY)
    results = {
        "jitter_rms_ps": total * 1e12,
        "pn_1mhz_dbc": float(dbc_from_phase_psd(at_offset)[0]),
    }
    for name in SOURCES:
        results[f"jitter_share_{name}_pct"] = 100 * variances[name] / total ** 2
    for part, psd in part_at_offset.items():
        results[f"osc_{part}_1mhz_dbc"] = float(dbc_from_phase_psd(psd)[0])
    for kind in (kind for kinds in OSCILLATOR_PARTS.values() for kind in kinds):
        results[f"osc_share_{kind}_pct"] = 100 * float(class_at_offset.get(kind, [0.0])[0]) / at_offset
    results.update({
        "feed_resistor_ohm": feed_level / (4 * BOLTZMANN * temperature),
        "feed_pole_mhz": feed_corner / 1e6,
        "feed_kvco_mhz_per_v": kvco / 1e6,
        "pll_inband_100khz_dbc": inband_dbc,
        "pll_floor_100khz_dbc_hz": normalised_floor(inband_dbc),
        "pll_flat_offset_khz": flat_hz / 1e3,
        "pll_inband_flat_dbc": flat_dbc,
        "pll_floor_flat_aim_dbc_hz": normalised_floor(flat_dbc),
    })
    for name, share in pump_shares.items():
        results[f"pump_share_{name.removeprefix('x')}_pct"] = share
    results["pump_share_replica_path_pct"] = replica_share(pump_shares)
    results.update({
        "isf_rms": isf.rms,
        "tank_amplitude_v": isf.amplitude,
        "pn_leeson_1mhz_dbc": leeson_dbc(OFFSET_HZ, 1 / isf.period, COIL_Q, power, temperature),
        "edge_jitter_divider_fs": edge_jitters["divider"] * 1e15,
        "edge_jitter_pfd_fs": edge_jitters["pfd"] * 1e15,
        "pump_duty_pct": 100 * duty,
        "filter_resistor_kohm": resistance / 1e3,
        "noise_cpu_s": clock.seconds(),
    })
    report("figures below are estimates from .noise and the kicked ISF, with the reference noiseless")
    report("the feed's FM takes vctrl as held, so it is an upper bound where the filter's impedance is not small")
    report(f"the normalised floor where the pump's noise is flat, {flat_hz / 1e3:.0f} kHz, is the one held to the "
           f"plan's aim of {FLOOR_AIM_DBC_HZ:g} dBc/Hz, and the floor at {INBAND_HZ / 1e3:g} kHz adds the flicker")
    for name, value in results.items():
        figure(name, value)
    return results
