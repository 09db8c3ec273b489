"""Detector window, static offset and reference spur"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import measure, oscillator, pump, spice

REFERENCE_PERIOD = 8e-9
REFERENCE_HZ = 1 / REFERENCE_PERIOD
CLOCK_PERIOD = REFERENCE_PERIOD / 2
FIRST_EDGE = 4e-9
EDGE_S = 50e-12
EDGE_LEVEL_V = 0.6

# Let the step grow to 20 ps between edges, since the oscillator load's tank does not run with its
# tail off, and without that load the charge per cycle moved by under 2 ps of phase against a 5 ps step
MAX_STEP_S = 20e-12

# Wire loads, as the analog top places them
SWITCH_LOAD = pump.SWITCH_LOAD
FLAG_LOAD = pump.FLAG_LOAD
DIVIDER_LOAD = "10f"
VCTRL_LOAD = "15f"

# Window sweep, coarse then fine around each turn-on
COARSE_SKEWS = np.arange(100, 1401, 100) * 1e-12
FINE_STEP = 20e-12
WINDOW_WARM_CYCLES = 2

# Static offset run, a few skews about zero
STATIC_WARM_CYCLES = 3
STATIC_SKEWS = np.array([0, 25, -25, 50, -50, 0]) * 1e-12
SLOPE_TOLERANCE = 0.2

# Dead-zone run, small skews either side of the null skew
# The skews alternate in sign so that vctrl stays at the locked value. The near span lies midway
# between the 5 and 10 ps points, because the pins see each skew within a fraction of a picosecond.
DEADZONE_WARM_CYCLES = 3
DEADZONE_SKEWS = np.array([2, -2, 5, -5, 10, -10, 20, -20]) * 1e-12
DEADZONE_NEAR_S = 7.5e-12

# Quiet part of each cycle, between one pulse's end and the next cycle's first edge
QUIET_MARGIN = 0.5e-9
QUIET_LEAST = 1e-9
QUIET_STEP = 0.1e-9
MOVING_VCTRL = 1e5
MAX_PUMP_CAPACITANCE = 5e-12

# Pump capacitance run, the switches held open and vctrl driven in ramps about the locked vctrl
# The pump's capacitance is measured on a deck of its own, because behind a large filter resistor or
# a large capacitance on vctrl the node hardly relaxes between pulses, and the pump's own settling
# then outweighs its capacitance in the window sweep. The slopes of 1 to 3 V/us either way are
# those that vctrl takes between pulses in the window sweep of the design.
RAMP_SLOPES = np.array([1, -1, 3, -3, -2, 2, 0]) * 1e6
RAMP_START = 10e-9
RAMP_SPAN = 10e-9
RAMP_MARGIN = 1e-9

# Spur run at the null skew
SPUR_WARM_CYCLES = 3
SPUR_CYCLES = 4
NULL_TOLERANCE_S = 2e-12
SPUR_RUNS = 2
RESAMPLE_STEP = 1e-12

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COLUMNS = ("ref", "div", "upb", "dn", "up_wide", "dn_wide", "vctrl", "charge")


def report(text):
    print(f"detector: {text}", file=sys.stderr, flush=True)


def _positive(value, name):
    # Check a positive finite number
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise measure.MeasurementError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number) or number <= 0:
        raise measure.MeasurementError(f"{name} must be positive and finite, got {value!r}")
    return number


def harmonic_amplitude(t, v, frequency, start, stop):
    """Amplitude of the component of v at frequency over [start, stop], in the unit of v.

    A straight line is fitted along with the sine and cosine, so a slow drift of v does not leak into
    the component. The record is resampled on a uniform grid first, because ngspice's steps cluster
    at edges.
    """
    t, v = measure._waveform(t, v)
    frequency = _positive(frequency, "frequency")
    start, stop = measure._window(t, start, stop)
    if (stop - start) * frequency < 1 - 1e-6:
        raise measure.MeasurementError(
            f"window {start:g} to {stop:g} s holds less than one period at {frequency:g} Hz"
        )

    # Resample uniformly
    count = max(int(round((stop - start) / RESAMPLE_STEP)), 64)
    grid = np.linspace(start, stop, count, endpoint=False)
    samples = np.interp(grid, t, v)

    # Fit offset, drift, cosine and sine
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def sideband_dbc(kvco_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    """Reference sideband in dBc for a vctrl ripple of amplitude_v at reference_hz.

    Narrow-band FM: the peak frequency deviation is Kvco times A, and each sideband is half the
    modulation index.
    """
    kvco = _positive(kvco_hz_per_v, "Kvco")
    amplitude = _positive(amplitude_v, "ripple amplitude")
    reference = _positive(reference_hz, "reference frequency")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))


def kvco_at(vctrl_points, frequencies, vctrl):
    """Slope in Hz/V at vctrl of a parabola through one band's three sweep points."""
    points = measure._vector(vctrl_points, "vctrl points", minimum=3)
    frequencies = measure._vector(frequencies, "band frequencies", minimum=3)
    if points.size != 3 or frequencies.size != 3:
        raise measure.MeasurementError("a band needs exactly three vctrl points and frequencies")
    vctrl = measure._number(vctrl, "vctrl")
    order = np.argsort(points)
    points, frequencies = points[order], frequencies[order]
    if np.any(np.diff(points) <= 0):
        raise measure.MeasurementError("the band's vctrl points repeat")
    if not points[0] <= vctrl <= points[-1]:
        raise measure.MeasurementError(
            f"vctrl {vctrl:g} V is outside the band's points {points[0]:g} to {points[-1]:g} V"
        )

    # Differentiate the parabola
    curve = np.polyfit(points, frequencies, 2)
    slope = float(np.polyval(np.polyder(curve), vctrl))
    if slope <= 0:
        raise measure.MeasurementError(f"the band's slope at {vctrl:g} V is {slope:g} Hz/V, not positive")
    return slope


def turn_on_skew(skews, flags, side):
    """Skew midway between the last one with the flag low and the first with it high.

    side 'late' looks from zero towards positive skews, 'early' towards negative ones. The flag must
    be low at every skew nearer zero than the turn-on and high at every one beyond it.
    """
    skews = measure._vector(skews, "skews", minimum=2)
    flags = measure._vector(flags, "flags", minimum=2)
    if skews.size != flags.size:
        raise measure.MeasurementError(f"{skews.size} skews but {flags.size} flags")
    if side not in ("early", "late"):
        raise measure.MeasurementError(f"side must be 'early' or 'late', got {side!r}")
    if np.any((flags != 0) & (flags != 1)):
        raise measure.MeasurementError("flags must be 0 or 1")

    # Order outwards from zero on the chosen side
    sign = 1 if side == "late" else -1
    inside = sign * skews > 0
    distance = sign * skews[inside]
    order = np.argsort(distance)
    distance, states = distance[order], flags[inside][order]
    if states.size < 2 or states[0] != 0 or states[-1] != 1:
        raise measure.MeasurementError(f"the {side} flag does not go from low to high over the skews")

    # Require one clean step
    first = int(np.argmax(states == 1))
    if np.any(states[first:] != 1):
        raise measure.MeasurementError(f"the {side} flag drops again beyond its turn-on")
    return float(sign * (distance[first - 1] + distance[first]) / 2)


def charge_fit(skews, charges):
    """Straight line through net charge against pin skew: charge at zero skew and slope in A."""
    skews = measure._vector(skews, "skews", minimum=2)
    charges = measure._vector(charges, "charges", minimum=2)
    if skews.size != charges.size:
        raise measure.MeasurementError(f"{skews.size} skews but {charges.size} charges")
    if np.ptp(skews) <= 0:
        raise measure.MeasurementError("the skews do not differ")
    slope, intercept = np.polyfit(skews, charges, 1)
    return float(intercept), float(slope)


@dataclass
class Cycle:
    """One reference cycle of a detector run. Times in s, charge in C, positive into vctrl."""

    reference: float
    divider: float
    up_close: float
    up_open: float
    dn_close: float
    dn_open: float
    charge: float
    up_wide: int
    dn_wide: int
    leakage: float = 0.0
    capacitance: float = 0.0

    @property
    def skew(self):
        return self.divider - self.reference


def reference_edges(skews, offset=0.0, warm=0):
    """Nominal divider edges and the reference source's edges for one run.

    The first skew is repeated for the warm cycles. offset is the divider's lag at the pins when the
    sources are aligned, so the pins see the skews given.
    """
    skews = np.concatenate([np.full(warm, skews[0]), np.asarray(skews, dtype=float)])
    nominal = FIRST_EDGE + REFERENCE_PERIOD * np.arange(skews.size)
    return nominal, nominal - (skews - offset)


def _deck_opening(title, header_path, netlist_path, pdk_root):
    # Includes, supplies and the bias that every detector deck shares
    lines = [f"* {title}", ""]
    lines += [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {pdk_root / STDCELL_SPICE}", ""]

    # Supplies, the bench's apart from the IP's
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", "Venable enable_source 0 {vdd}"]
    lines += ["Xenable_buffer enable enable_source vdd_bench 0 sg13g2_buf_1", ""]

    # Bias, the unused outputs into diode loads
    lines += ["Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen"]
    lines += ["Xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u"]
    lines += ["Xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u", ""]
    return lines


def _reference_lines(ref_edges):
    # Reference through a kit buffer
    points = ["0 0"]
    for edge in ref_edges:
        fall = edge + REFERENCE_PERIOD / 2
        points.append(f"{edge - EDGE_S / 2:.9e} 0 {edge + EDGE_S / 2:.9e} {{vdd}}")
        points.append(f"{fall - EDGE_S / 2:.9e} {{vdd}} {fall + EDGE_S / 2:.9e} 0")
    return ["Vref ref_source 0 PWL(" + "\n+ ".join(points) + ")",
            "Xref_buffer ref ref_source vdd_bench 0 sg13g2_buf_4", ""]


def _detector_lines():
    # Detector and pump with the top's wire loads
    lines = ["Xpfd ref div up upb dn dnb up_wide dn_wide vdd 0 pfd"]
    lines += [f"Xwire_{name} {name} 0 cparasitic c={SWITCH_LOAD}" for name in ("up", "upb", "dn", "dnb")]
    lines += [f"Xwire_{name} {name} 0 cparasitic c={FLAG_LOAD}" for name in ("up_wide", "dn_wide")]
    lines += ["Xpump up upb dn dnb enable pump_out ibias_cp vdd 0 charge_pump", ""]
    return lines


def _transient_lines(pdk_root, stop, data_path, names):
    # Transient with the probe's charge and the named voltages
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [".options method=trap reltol=1e-4", ".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    lines += ["save " + " ".join([f"v({name})" for name in names] + ["i(vprobe)"])]
    lines += [f"tran {MAX_STEP_S:.6g} {stop:.9e} 0 {MAX_STEP_S:.6g}"]
    lines += [f"let {name} = v({name})" for name in names]
    lines += ["let charge = integ(i(vprobe))"]
    lines += [f"wrdata {Path(data_path).resolve()} {' '.join(names + ('charge',))}"]
    lines += ["quit", ".endc", ".end", ""]
    return lines


def write_deck(deck_path, header_path, netlist_path, data_path, ref_edges, stop, vctrl, code,
               pdk_root=None):
    """Detector, pump and filter from the locked vctrl, with the reference edges given.

    vctrl carries the oscillator's vctrl input at the band's code, as in the loop.
    """
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    load = oscillator.vctrl_load_lines("vctrl", code)
    lines = _deck_opening("Detector, pump and filter in lock", header_path, netlist_path, pdk_root)
    lines += ["Vprecharge precharge_source 0 0"]
    lines += ["Xprecharge_buffer precharge precharge_source vdd_bench 0 sg13g2_buf_1", ""]
    lines += _reference_lines(ref_edges)

    # Divider from the last TSPC stage, clocked at 250 MHz
    edge = f"{EDGE_S:.6g}"
    lines += [f"Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE_S / 2:.9e} {edge} {edge} "
              f"{CLOCK_PERIOD / 2 - EDGE_S:.9e} {CLOCK_PERIOD:.9e})"]
    lines += ["Xclock_buffer clock clock_source vdd_bench 0 sg13g2_buf_4"]
    lines += ["Xstage4 clock div div_b vdd 0 tspc_div2"]
    lines += [f"Xwire_div div 0 cparasitic c={DIVIDER_LOAD}", ""]
    lines += _detector_lines()

    # Filter behind a current probe
    lines += ["Vprobe pump_out vctrl 0"]
    lines += ["Xfilter vctrl precharge vmid vdd 0 loop_filter"]
    lines += [f"Xwire_vctrl vctrl 0 cparasitic c={VCTRL_LOAD}", ""]

    # Oscillator's varactor feed on vctrl, its tail off
    lines += load + [""]

    # Start in lock and with the divider's first rise on the first clock edge
    lines += [f".ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f} v(xstage4.s3)={{vdd}} v(clock)=0", ""]
    lines += _transient_lines(pdk_root, stop, data_path, tuple(name for name in COLUMNS if name != "charge"))
    Path(deck_path).write_text("\n".join(lines))


def _crossing_near(t, wave, level, edge, after, before):
    # First crossing of the given kind inside (after, before)
    times = measure.crossings(t, wave, level, edge)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise measure.MeasurementError(
            f"no {edge} crossing of {level:g} V between {after * 1e9:.3f} and {before * 1e9:.3f} ns"
        )
    return float(times[0])


def quiet_windows(cycles, stop):
    """Spans between each cycle's last switch opening and the next cycle's first pin edge, less a margin."""
    windows = []
    for cycle, following in zip(cycles, cycles[1:] + [None]):
        begin = max(cycle.up_open, cycle.dn_open) + QUIET_MARGIN
        end = (stop if following is None else min(following.reference, following.divider)) - QUIET_MARGIN
        if end - begin >= QUIET_LEAST:
            windows.append((begin, end))
    if not windows:
        raise measure.MeasurementError("no cycle leaves a quiet span between its pulse and the next edge")
    return windows


def _quiet_samples(t, charge, vctrl, windows):
    # Probe current and slope of vctrl over each quiet span
    t, charge = measure._waveform(t, charge)
    _, vctrl = measure._waveform(t, vctrl)
    currents, slopes = [], []
    for begin, end in windows:
        if end > t[-1]:
            raise measure.MeasurementError(f"the record ends before the quiet span at {begin * 1e9:.1f} ns")
        grid = np.arange(begin, end, QUIET_STEP)
        currents.append(np.diff(np.interp(grid, t, charge)) / QUIET_STEP)
        slopes.append(np.diff(np.interp(grid, t, vctrl)) / QUIET_STEP)
    return np.concatenate(currents), np.concatenate(slopes)


def pump_capacitance(t, charge, vctrl, windows):
    """Capacitance on the pump's side of the probe, in F.

    With the switches open the probe carries the leakage less the current that charges the pump's own
    output capacitance as vctrl moves. The capacitance is the slope of a straight-line fit over the
    spans given, so the record must move vctrl there.
    """
    currents, slopes = _quiet_samples(t, charge, vctrl, windows)
    if np.max(np.abs(slopes)) < MOVING_VCTRL:
        raise measure.MeasurementError("vctrl hardly moves between pulses, so the pump's capacitance cannot be fitted")

    # Fit the current against the slope of vctrl
    basis = np.column_stack([-slopes, np.ones_like(slopes)])
    (capacitance, _), *_ = np.linalg.lstsq(basis, currents, rcond=None)
    if not 0 <= capacitance <= MAX_PUMP_CAPACITANCE:
        raise measure.MeasurementError(
            f"the pump's side of the probe fits {capacitance * 1e15:.0f} fF, outside 0 to "
            f"{MAX_PUMP_CAPACITANCE * 1e15:.0f} fF"
        )
    return float(capacitance)


def pump_leakage(t, charge, vctrl, windows, capacitance):
    """Mean current that the pump gives vctrl between pulses, in A, with the capacitance's share removed."""
    currents, slopes = _quiet_samples(t, charge, vctrl, windows)
    return float(np.mean(currents + capacitance * slopes))


def ramp_points(vctrl, slopes=RAMP_SLOPES, start=RAMP_START, span=RAMP_SPAN):
    """Corner times and levels of vctrl's ramps from a flat start, and each ramp's span."""
    vctrl = measure._number(vctrl, "vctrl")
    times, levels, spans = [0.0, start], [vctrl, vctrl], []
    for slope in slopes:
        spans.append((times[-1], times[-1] + span))
        times.append(times[-1] + span)
        levels.append(levels[-1] + slope * span)
    return np.array(times), np.array(levels), spans


def write_capacitance_deck(deck_path, header_path, netlist_path, data_path, vctrl, pdk_root=None):
    """Pump behind a probe with its switches open as between pulses, into a vctrl driven in ramps."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = _deck_opening("Pump capacitance at the probe", header_path, netlist_path, pdk_root)

    # Clear the detector with one edge on each input before the ramps
    # The detector's flip-flops start in whatever state the operating point gives them. One pulse
    # on both inputs together sets and resets them, so the switch drivers then rest at their levels
    # between pulses. A kit buffer gives the divider's single edge, since no count is needed here.
    lines += _reference_lines([FIRST_EDGE / 2])
    lines += [f"Vdiv div_source 0 PWL(0 0 {FIRST_EDGE / 2 - EDGE_S / 2:.9e} 0 "
              f"{FIRST_EDGE / 2 + EDGE_S / 2:.9e} {{vdd}})"]
    lines += ["Xdiv_buffer div div_source vdd_bench 0 sg13g2_buf_4"]
    lines += [f"Xwire_div div 0 cparasitic c={DIVIDER_LOAD}", ""]
    lines += _detector_lines()

    # Ramps on vctrl behind a current probe
    times, levels, _ = ramp_points(vctrl)
    points = " ".join(f"{time:.9e} {level:.6f}" for time, level in zip(times, levels))
    lines += ["Vprobe pump_out vctrl 0", f"Vctrl vctrl 0 PWL({points})", ""]
    lines += _transient_lines(pdk_root, times[-1], data_path, ("vctrl", "up", "upb", "dn", "dnb"))
    Path(deck_path).write_text("\n".join(lines))


def ramp_capacitance(data, vctrl):
    """Capacitance on the pump's side of the probe from the ramp record, in F."""
    missing = [name for name in ("time", "vctrl", "charge") if name not in data]
    if missing:
        raise measure.MeasurementError(f"the capacitance record lacks {', '.join(missing)}")
    _, _, spans = ramp_points(vctrl)
    windows = [(begin + RAMP_MARGIN, end - RAMP_MARGIN) for begin, end in spans]
    return pump_capacitance(data["time"], data["charge"], data["vctrl"], windows)


def switches_open(data, vdd, start=RAMP_START):
    """Fail unless every switch gate rests at its level between pulses from start on."""
    vdd = _positive(vdd, "vdd")
    missing = [name for name in ("time", "up", "upb", "dn", "dnb") if name not in data]
    if missing:
        raise measure.MeasurementError(f"the capacitance record lacks {', '.join(missing)}")
    after = data["time"] >= start
    if not np.any(after):
        raise measure.MeasurementError(f"the capacitance record ends before {start * 1e9:g} ns")
    for name, resting_high in (("up", False), ("upb", True), ("dn", False), ("dnb", True)):
        wave = data[name][after]
        wrong = wave < vdd / 2 if resting_high else wave > vdd / 2
        if np.any(wrong):
            raise measure.MeasurementError(f"switch gate {name} leaves its resting level during the ramps")


def capacitance_run(folder, header, netlist, vctrl, vdd):
    """Write, run and read the ramp deck; returns the pump's capacitance and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, data_path = folder / "capacitance.sp", folder / "capacitance.dat"
    write_capacitance_deck(deck, header, netlist, data_path, vctrl)
    spice.run(deck, folder, outputs=[data_path.name])
    cpu = spice.last_cpu()
    data = measure.read_wrdata(data_path)
    switches_open(data, vdd)
    return ramp_capacitance(data, vctrl), cpu


def read_cycles(data, nominal, vdd, capacitance=0.0):
    """Edges, switch times, net charge and flags of each cycle centred on a nominal edge.

    capacitance is the pump's side of the probe, and each cycle's charge is corrected by what it
    gives back.
    """
    missing = [name for name in ("time",) + COLUMNS if name not in data]
    if missing:
        raise measure.MeasurementError(f"the detector record lacks {', '.join(missing)}")
    vdd = _positive(vdd, "vdd")
    capacitance = measure._number(capacitance, "pump capacitance")
    t = data["time"]
    half = REFERENCE_PERIOD / 2
    stop = nominal[-1] + half
    if stop > t[-1]:
        raise measure.MeasurementError(f"the record ends before the cycle at {nominal[-1] * 1e9:.1f} ns")

    # Pin edges and switch times
    cycles = []
    for centre in nominal:
        begin, end = centre - half, centre + half
        reference = _crossing_near(t, data["ref"], EDGE_LEVEL_V, "rise", begin, end)
        divider = _crossing_near(t, data["div"], EDGE_LEVEL_V, "rise", begin, end)
        up_close = _crossing_near(t, data["upb"], vdd / 2, "fall", reference - half / 2, end)
        up_open = _crossing_near(t, data["upb"], vdd / 2, "rise", up_close, end)
        dn_close = _crossing_near(t, data["dn"], vdd / 2, "rise", divider - half / 2, end)
        dn_open = _crossing_near(t, data["dn"], vdd / 2, "fall", dn_close, end)
        cycles.append(Cycle(reference, divider, up_close, up_open, dn_close, dn_open, 0.0, 0, 0))

    # Leakage between pulses
    leakage = pump_leakage(t, data["charge"], data["vctrl"], quiet_windows(cycles, stop), capacitance)

    # Net charge with what the pump's capacitance gave back, and flags just before the next edge
    for centre, cycle, following in zip(nominal, cycles, cycles[1:] + [None]):
        begin, end = centre - half, centre + half
        cycle.charge = float(np.interp(end, t, data["charge"]) - np.interp(begin, t, data["charge"]))
        cycle.charge += capacitance * float(np.interp(end, t, data["vctrl"]) - np.interp(begin, t, data["vctrl"]))
        read = stop if following is None else min(following.reference, following.divider)
        cycle.up_wide = int(np.interp(read - EDGE_S, t, data["up_wide"]) > vdd / 2)
        cycle.dn_wide = int(np.interp(read - EDGE_S, t, data["dn_wide"]) > vdd / 2)
        cycle.leakage, cycle.capacitance = leakage, capacitance
    return cycles


def run(folder, name, header, netlist, nominal, ref_edges, vctrl, vdd, code, capacitance=0.0):
    """Write, run and read one detector deck; returns its cycles, record and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, data_path = folder / f"{name}.sp", folder / f"{name}.dat"
    stop = nominal[-1] + REFERENCE_PERIOD
    write_deck(deck, header, netlist, data_path, ref_edges, stop, vctrl, code)
    spice.run(deck, folder, outputs=[data_path.name])
    cpu = spice.last_cpu()
    data = measure.read_wrdata(data_path)
    return read_cycles(data, nominal, vdd, capacitance), data, cpu


@dataclass
class Window:
    early: float
    late: float
    offset: float
    cpu: float


def _alternate(late, early):
    # Alternate late and early skews, so vctrl stays near its start
    return np.column_stack([late, early]).ravel()


def _window_run(folder, stage, header, netlist, vctrl, vdd, code, skews, offset):
    # One sweep; returns each flag's turn-on, the source-to-pin offset and the CPU
    nominal, edges = reference_edges(skews, offset=offset, warm=WINDOW_WARM_CYCLES)
    cycles, _, cpu = run(folder, f"window_{stage}", header, netlist, nominal, edges, vctrl, vdd, code)
    cycles = cycles[WINDOW_WARM_CYCLES:]
    measured = np.array([cycle.skew for cycle in cycles])

    # Locate each flag's turn-on
    found = {}
    for side, flag in (("late", "up_wide"), ("early", "dn_wide")):
        states = np.array([getattr(cycle, flag) for cycle in cycles])
        sign = 1 if side == "late" else -1
        mine = sign * measured > 0
        if np.any(states[~mine]):
            raise measure.MeasurementError(f"{flag} is high at a skew on the other side")
        found[side] = turn_on_skew(measured[mine], states[mine], side)
    report(f"{stage} window {found['early'] * 1e12:.0f} to {found['late'] * 1e12:.0f} ps")
    return found, offset + float(np.mean(measured - skews)), cpu


def window(folder, header, netlist, vctrl, vdd, code):
    """Skews at which dn_wide (early) and up_wide (late) turn on, coarse sweep then fine."""
    found, offset, cpu = _window_run(folder, "coarse", header, netlist, vctrl, vdd, code,
                                     _alternate(COARSE_SKEWS, -COARSE_SKEWS), 0.0)

    # Refine around each coarse turn-on
    # Each flag is sampled after a cycle that left it low, as in lock, because a sampler whose flag
    # was already high turned on up to 100 ps nearer zero at slow and -40 C. The fine points span a
    # whole coarse step either way, because a turn-on within a few picoseconds of a coarse point can
    # read either side of it in a second run.
    step = COARSE_SKEWS[1] - COARSE_SKEWS[0]
    fine = np.arange(-step, step + FINE_STEP / 2, FINE_STEP)
    skews = _alternate(found["late"] + fine, found["early"] + fine)
    found, offset, seconds = _window_run(folder, "fine", header, netlist, vctrl, vdd, code, skews, offset)
    return Window(found["early"], found["late"], offset, cpu + seconds)


@dataclass
class StaticOffset:
    """Net charge a cycle at zero input skew and its parts, in C, positive into vctrl."""

    total: float
    mismatch: float
    skew: float
    injection: float
    pump_current: float
    null_skew: float
    slope: float
    pulse: float
    up_delay: float
    dn_delay: float
    leakage: float
    capacitance: float
    offset: float
    cpu: float

    def as_ps(self, charge):
        return charge / self.pump_current * 1e12


def split_offset(cycles, nominal_skews, current_up, current_dn, current_net):
    """Net charge at zero pin skew from measured cycles, split into mismatch, input-path skew and injection.

    Mismatch is the up less the down current at vctrl over the switch pulse, and skew is the pump
    current over the difference of the two paths from the pins to the switch closing. Injection is
    what remains.
    """
    pump_current = (_positive(current_up, "up current") + _positive(current_dn, "down current")) / 2
    current_net = measure._number(current_net, "net current")
    nominal_skews = measure._vector(nominal_skews, "nominal skews", minimum=2)
    if len(cycles) != nominal_skews.size:
        raise measure.MeasurementError(f"{len(cycles)} cycles but {nominal_skews.size} skews")

    # Fit charge against the measured pin skew
    measured = np.array([cycle.skew for cycle in cycles])
    charges = np.array([cycle.charge for cycle in cycles])
    total, slope = charge_fit(measured, charges)
    if abs(slope / pump_current - 1) > SLOPE_TOLERANCE:
        raise measure.MeasurementError(
            f"net charge moves {slope * 1e6:.1f} uA with skew, the pump gives {pump_current * 1e6:.1f} uA"
        )

    # Input paths, pins to switch closing
    up_delay = float(np.mean([cycle.up_close - cycle.reference for cycle in cycles]))
    dn_delay = float(np.mean([cycle.dn_close - cycle.divider for cycle in cycles]))
    pulse = float(np.mean([(cycle.up_open - cycle.up_close + cycle.dn_open - cycle.dn_close) / 2
                           for cycle in cycles]))

    # Split the total
    mismatch = current_net * pulse
    skew = pump_current * (dn_delay - up_delay)
    injection = total - mismatch - skew
    offset = float(np.mean(measured - nominal_skews))
    leakage = float(np.mean([cycle.leakage for cycle in cycles])) * REFERENCE_PERIOD
    capacitance = float(np.mean([cycle.capacitance for cycle in cycles]))
    return StaticOffset(total, mismatch, skew, injection, pump_current, -total / slope, slope, pulse,
                        up_delay, dn_delay, leakage, capacitance, offset, 0.0)


def static_offset(folder, header, netlist, vctrl, vdd, code, current_up, current_dn, current_net, offset,
                  capacitance):
    """Run the detector at a few pin skews about zero and split its net charge at zero skew."""
    nominal, edges = reference_edges(STATIC_SKEWS, offset=offset, warm=STATIC_WARM_CYCLES)
    cycles, _, cpu = run(folder, "static", header, netlist, nominal, edges, vctrl, vdd, code, capacitance)
    static = split_offset(cycles[STATIC_WARM_CYCLES:], STATIC_SKEWS, current_up, current_dn, current_net)
    static.offset += offset
    static.cpu = cpu
    return static


@dataclass
class DeadZone:
    """Gain of the net charge a cycle against skew about the null skew, in A."""

    near_late: float
    near_early: float
    far: float
    centre: float
    skews: np.ndarray
    charges: np.ndarray
    cpu: float

    @property
    def near(self):
        return min(self.near_late, self.near_early)

    @property
    def ratio(self):
        return self.near / self.far


def deadzone_gains(skews, charges, near=DEADZONE_NEAR_S):
    """Near gain on each side of zero skew and the gain across the outermost points, in A.

    skews are measured from the centre of the sweep. Each side's near gain is the slope of a
    straight line through that side's points within near and the innermost point on the other
    side, so a flat step of charge about zero reads as a small gain. Returns late, early and far.
    """
    skews = measure._vector(skews, "dead-zone skews", minimum=4)
    charges = measure._vector(charges, "dead-zone charges", minimum=4)
    if skews.size != charges.size:
        raise measure.MeasurementError(f"{skews.size} skews but {charges.size} charges")
    near = _positive(near, "near span")
    late, early = skews > 0, skews < 0
    if np.any(~late & ~early):
        raise measure.MeasurementError("a dead-zone skew sits exactly on the centre")

    # Near points of each side
    near_late = late & (skews <= near)
    near_early = early & (skews >= -near)
    if near_late.sum() < 2 or near_early.sum() < 2:
        raise measure.MeasurementError(
            f"each side needs two skews within {near * 1e12:g} ps, got {near_late.sum()} late "
            f"and {near_early.sum()} early"
        )
    if skews.max() <= near or skews.min() >= -near:
        raise measure.MeasurementError(f"the skews do not reach beyond {near * 1e12:g} ps on both sides")

    # Slope through each side's near points and the innermost point across the centre
    inner_late = int(np.flatnonzero(late)[np.argmin(skews[late])])
    inner_early = int(np.flatnonzero(early)[np.argmax(skews[early])])
    gains = []
    for mine, across in ((near_late, inner_early), (near_early, inner_late)):
        chosen = np.append(np.flatnonzero(mine), across)
        gains.append(float(np.polyfit(skews[chosen], charges[chosen], 1)[0]))

    # Chord across the outermost points
    outer_late, outer_early = int(np.argmax(skews)), int(np.argmin(skews))
    far = (charges[outer_late] - charges[outer_early]) / (skews[outer_late] - skews[outer_early])
    if far <= 0:
        raise measure.MeasurementError(
            f"net charge falls by {-far * 1e6:.1f} uA as the divider lags, so the inputs are swapped"
        )
    return gains[0], gains[1], float(far)


def dead_zone(folder, header, netlist, vctrl, vdd, code, static, skews=DEADZONE_SKEWS):
    """Run the detector at small skews about the static run's null skew and fit the gains."""
    centre = static.null_skew
    nominal, edges = reference_edges(centre + np.asarray(skews), offset=static.offset,
                                     warm=DEADZONE_WARM_CYCLES)
    cycles, _, cpu = run(folder, "deadzone", header, netlist, nominal, edges, vctrl, vdd, code,
                         static.capacitance)
    cycles = cycles[DEADZONE_WARM_CYCLES:]

    # Skews from the centre, as the pins saw them
    measured = np.array([cycle.skew for cycle in cycles]) - centre
    charges = np.array([cycle.charge for cycle in cycles])
    for skew, charge in sorted(zip(measured, charges)):
        report(f"dead zone at {skew * 1e12:+.1f} ps gives {charge / static.pump_current * 1e12:+.2f} ps")
    late, early, far = deadzone_gains(measured, charges)
    return DeadZone(late, early, far, centre, measured, charges, cpu)


@dataclass
class Spur:
    amplitude: float
    kvco: float
    dbc: float
    residual_charge: float
    skew: float
    cpu: float


def reference_spur(folder, header, netlist, vctrl, vdd, code, static, kvco):
    """vctrl ripple at the null skew and the sideband it gives."""
    kvco = _positive(kvco, "Kvco")
    skew, cpu = static.null_skew, 0.0

    # Step the skew by the measured slope until the net charge is nulled
    for attempt in range(SPUR_RUNS):
        skews = np.full(SPUR_CYCLES, skew)
        nominal, edges = reference_edges(skews, offset=static.offset, warm=SPUR_WARM_CYCLES)
        cycles, data, seconds = run(folder, f"spur{attempt}", header, netlist, nominal, edges, vctrl, vdd,
                                    code, static.capacitance)
        cpu += seconds
        cycles = cycles[SPUR_WARM_CYCLES:]
        residual = float(np.mean([cycle.charge for cycle in cycles]))
        report(f"spur run {attempt} at {skew * 1e12:.1f} ps leaves "
               f"{residual / static.pump_current * 1e12:.2f} ps a cycle")
        if abs(residual / static.pump_current) <= NULL_TOLERANCE_S:
            break
        skew -= residual / static.slope
    else:
        raise measure.MeasurementError(
            f"the net charge is still {residual * 1e15:.2f} fC a cycle after {SPUR_RUNS} spur runs"
        )

    # Ripple over whole reference cycles
    start = nominal[SPUR_WARM_CYCLES] - REFERENCE_PERIOD / 2
    stop = start + SPUR_CYCLES * REFERENCE_PERIOD
    amplitude = harmonic_amplitude(data["time"], data["vctrl"], REFERENCE_HZ, start, stop)
    return Spur(amplitude, kvco, sideband_dbc(kvco, amplitude), residual, skew, cpu)


def figures(header, netlist, folder, vdd, vctrl, kvco, current_up, current_dn, current_net, code,
            spur_and_dead_zone=True):
    """Every detector figure at the locked vctrl and the band's code, as name and value.

    The loop bench takes only what its model needs and leaves out the dead-zone and spur decks.
    """
    folder = Path(folder)
    result = {}

    # Pump capacitance at the probe beside the lock window, which runs without it
    report("driving vctrl in ramps for the pump's capacitance, beside the lock window's skew sweep")
    (capacitance, seconds), found = spice.run_all(
        [lambda: capacitance_run(folder, header, netlist, vctrl, vdd),
         lambda: window(folder, header, netlist, vctrl, vdd, code)], workers=2)
    result["capacitance_cpu_s"] = seconds
    result["window_early_ps"] = found.early * 1e12
    result["window_late_ps"] = found.late * 1e12
    result["window_cpu_s"] = found.cpu

    # Static offset at zero skew
    report("running the static offset at zero skew")
    static = static_offset(folder, header, netlist, vctrl, vdd, code, current_up, current_dn, current_net,
                           found.offset, capacitance)
    result["static_mismatch_ps"] = static.as_ps(static.mismatch)
    result["static_injection_ps"] = static.as_ps(static.injection)
    result["static_skew_ps"] = static.as_ps(static.skew)
    result["static_total_ps"] = static.as_ps(static.total)
    result["static_null_skew_ps"] = static.null_skew * 1e12
    result["static_up_delay_ps"] = static.up_delay * 1e12
    result["static_dn_delay_ps"] = static.dn_delay * 1e12
    result["static_pulse_ps"] = static.pulse * 1e12
    result["static_leakage_ps"] = static.as_ps(static.leakage)
    result["static_pump_capacitance_ff"] = static.capacitance * 1e15
    result["static_cpu_s"] = static.cpu
    if not spur_and_dead_zone:
        return result

    # Dead zone about the null skew beside the reference spur at it
    report(f"running the dead-zone and spur decks about {static.null_skew * 1e12:.1f} ps")
    zone, spur = spice.run_all(
        [lambda: dead_zone(folder, header, netlist, vctrl, vdd, code, static),
         lambda: reference_spur(folder, header, netlist, vctrl, vdd, code, static, kvco)], workers=2)
    result["pfd_deadzone_gain_ratio"] = zone.ratio
    result["pfd_deadzone_near_late_ua"] = zone.near_late * 1e6
    result["pfd_deadzone_near_early_ua"] = zone.near_early * 1e6
    result["pfd_deadzone_far_ua"] = zone.far * 1e6
    result["pfd_deadzone_cpu_s"] = zone.cpu
    result["ref_spur_dbc"] = spur.dbc
    result["ripple_uv"] = spur.amplitude * 1e6
    result["spur_kvco_mhz_per_v"] = spur.kvco / 1e6
    result["spur_skew_ps"] = spur.skew * 1e12
    result["spur_residual_ps"] = static.as_ps(spur.residual_charge)
    result["spur_cpu_s"] = spur.cpu
    return result


def report_figures(header, netlist, folder, vdd, vctrl, sweep, code, pump_results, figure):
    """Print the detector figures at the locked band and vctrl of the blocks bench."""
    kvco = kvco_at(oscillator.VCTRL_POINTS, sweep.frequency[code], vctrl)

    # Pump currents at the locked vctrl
    pump_results.mismatch_at(vctrl)

    def at_vctrl(values):
        return float(np.interp(vctrl, pump_results.vctrl, values))

    found = figures(header, netlist, folder, vdd, vctrl, kvco, at_vctrl(pump_results.current_up),
                    at_vctrl(pump_results.current_dn), at_vctrl(pump_results.current_net), code)
    for name, value in found.items():
        figure(name, value)
