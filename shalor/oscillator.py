"""Oscillator tuning sweep"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import MAX_STEP_S
from shalor import measure, spice

CODES = 64
BITS = 6
VCTRL_POINTS = (0.35, 0.6, 0.85)
VCTRL_MID = 0.6

# Schedule timing
STARTUP_S = 15e-9
CODE_SETTLE_S = 5e-9
VCTRL_SETTLE_S = 3.5e-9
MEASURE_S = 1.2e-9
BIT_EDGE_S = 50e-12
VCTRL_EDGE_S = 100e-12
TAIL_S = 0.1e-9

# Wait longer after a bit turns off, because its plates charge through the long bias resistors.
# The error left scales with the released weight, so the wait grows with its logarithm.
RELEASE_TAU_S = 9e-9

COIL_PATH = Path(__file__).resolve().parents[1] / "spice" / "coil.sp"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
WAVE_COLUMNS = ("vdiff", "icore")


@dataclass(frozen=True)
class Point:
    """One code and vctrl value: when it starts to change, and its measurement window."""

    code: int
    vctrl: float
    change: float
    start: float
    stop: float


def code_settle(old, new):
    """Wait after a change from code old to code new."""
    released = old & ~new
    if released == 0:
        return CODE_SETTLE_S
    return CODE_SETTLE_S + RELEASE_TAU_S * float(np.log(released))


def schedule(codes=range(CODES), vctrl_points=VCTRL_POINTS):
    """Points in time order. Each code runs its vctrl values up and the next code runs them down."""
    points = []
    time = 0.0
    previous = None
    for number, code in enumerate(codes):
        values = vctrl_points if number % 2 == 0 else tuple(reversed(vctrl_points))
        for index, vctrl in enumerate(values):
            if number == 0 and index == 0:
                settle = STARTUP_S
            elif index == 0:
                settle = code_settle(previous, code)
            else:
                settle = VCTRL_SETTLE_S
            start = time + settle
            stop = start + MEASURE_S
            points.append(Point(code, vctrl, time, start, stop))
            time = stop
        previous = code
    return points


def stop_time(points=None):
    """Transient stop time that covers every measurement window."""
    points = schedule() if points is None else points
    return points[-1].stop + TAIL_S


def _bit_sources(points):
    # Build one PWL per band bit from the code changes
    lines = []
    changes = [point for index, point in enumerate(points) if index == 0 or point.code != points[index - 1].code]
    for bit in range(BITS):
        level = "{vdd}" if (changes[0].code >> bit) & 1 else "0"
        pairs = [f"0 {level}"]
        for previous, point in zip(changes, changes[1:]):
            old = (previous.code >> bit) & 1
            new = (point.code >> bit) & 1
            if old == new:
                continue
            before = "{vdd}" if old else "0"
            after = "{vdd}" if new else "0"
            pairs.append(f"{point.change:.6g} {before}")
            pairs.append(f"{point.change + BIT_EDGE_S:.6g} {after}")
        body = "\n+ ".join(pairs)
        lines.append(f"Vcode{bit} drive{bit} 0 PWL(\n+ {body})")
        lines.append(f"Xdrive{bit} b{bit} drive{bit} vdd 0 sg13g2_buf_1")
    return lines


def _vctrl_source(points):
    # Step vctrl between points with short ramps
    pairs = [f"0 {points[0].vctrl}"]
    for previous, point in zip(points, points[1:]):
        if point.vctrl == previous.vctrl:
            continue
        pairs.append(f"{point.change:.6g} {previous.vctrl}")
        pairs.append(f"{point.change + VCTRL_EDGE_S:.6g} {point.vctrl}")
    body = "\n+ ".join(pairs)
    return [f"Vctrl vctrl 0 PWL(\n+ {body})"]


def write_deck(deck_path, header_path, netlist_path, wave_path, coil_path=COIL_PATH,
               loads="blocks", bias="block", pdk_root=None, points=None, thermometer=False,
               bypass=None):
    """Write the one-transient sweep deck over all codes and vctrl points.

    loads is 'blocks' for one cml_div2 and one cml2cmos on the tank, or 'estimate' for 30 fF on each
    side for each of them. bias is 'block' for bias_gen or 'source' for a 50 uA bench source.
    thermometer adds a column 'temperature' with the temperature that the simulator ran at. bypass
    holds the tail filter's bypass on (True) or off (False), and by default it is on while the code
    steps and off at one code.
    """
    if loads not in ("blocks", "estimate"):
        raise ValueError(f"loads must be 'blocks' or 'estimate', got {loads!r}")
    if bias not in ("block", "source"):
        raise ValueError(f"bias must be 'block' or 'source', got {bias!r}")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    points = schedule() if points is None else points

    lines = ["* Oscillator tuning sweep", ""]
    lines += [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {Path(coil_path).resolve()}"]

    # Add the kit's cells after the netlist, whose copies then take precedence
    lines += [f".include {pdk_root / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}", ""]

    # Supplies, core on its own source to read its current
    lines += ["Vdd vdd 0 {vdd}", "Vcore vdd_core 0 {vdd}", ""]

    # Oscillator
    lines += ["Xcoil p n vdd_core coil"]
    lines += ["Xcore p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd_core 0 bypass vco_core"]

    # Bypass the tail filter while the code steps, as the search does, and keep it in at one code as in lock
    if bypass is None:
        bypass = len({point.code for point in points}) > 1
    lines += [f"Vbypass bypass_source 0 {'{vdd}' if bypass else '0'}",
              "Xbypass_buffer bypass bypass_source vdd 0 sg13g2_buf_1", ""]

    # Bias, with the pump's share sunk in a diode
    if bias == "block":
        lines += ["Venable enable 0 {vdd}"]
        lines += ["Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen"]
        lines += ["Xpump_diode ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"]
    else:
        lines += ["Ibias_vco vdd ibias_vco 50u", "Ibias_div vdd ibias_div 50u"]
    lines += [""]

    # Tank loads
    if loads == "blocks":
        lines += ["Xbuffer4 p n c4 vdd 0 cml2cmos", "Xwire_c4 c4 0 cparasitic c=20f"]
        lines += ["Xprescaler p n d2p d2n ibias_div vdd 0 cml_div2"]
        lines += ["Xbuffer2 d2p d2n c2 vdd 0 cml2cmos", "Xwire_c2 c2 0 cparasitic c=15f"]
    else:
        lines += ["Xload_p4 p 0 cparasitic c=30f", "Xload_n4 n 0 cparasitic c=30f"]
        lines += ["Xload_p2 p 0 cparasitic c=30f", "Xload_n2 n 0 cparasitic c=30f"]
    lines += ["Xwire_p p 0 cparasitic c=5f", "Xwire_n n 0 cparasitic c=5f", ""]

    # Band bits through kit buffers, vctrl from a source
    lines += _bit_sources(points)
    lines += _vctrl_source(points)
    lines += [""]

    # Start the tank with a short differential kick
    lines += ["Ikick p n PULSE(0 200u 0.2n 20p 20p 100p)", ""]

    # Read back the simulator's temperature on a node of its own
    columns = list(WAVE_COLUMNS)
    if thermometer:
        lines += ["Bthermometer thermometer 0 V=temper", "Rthermometer thermometer 0 1meg", ""]
        columns.append("temperature")

    lines += [".options method=trap klu", ".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1"]

    # Keep only the vectors written out, which takes the run from hundreds of MB to tens
    lines += ["save v(p) v(n) i(vcore)" + (" v(thermometer)" if thermometer else "")]
    lines += [f"tran {MAX_STEP_S:.6g} {stop_time(points):.6g} 0 {MAX_STEP_S:.6g}"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += ["let vdiff = v(p) - v(n)", "let icore = -i(vcore)"]
    if thermometer:
        lines += ["let temperature = v(thermometer)"]
    lines += [f"wrdata {Path(wave_path).resolve()} {' '.join(columns)}"]
    lines += ["quit", ".endc", ".end", ""]

    Path(deck_path).write_text("\n".join(lines))
    return points


@dataclass
class Sweep:
    """Measured frequency, amplitude and core current per code (rows) and vctrl point (columns)."""

    frequency: np.ndarray
    amplitude: np.ndarray
    current: np.ndarray
    figures: dict
    reach_below: np.ndarray
    reach_above: np.ndarray


def read_points(wave_path, points):
    """Frequency at each scheduled point, keyed by (code, vctrl)."""
    data = measure.read_wrdata(wave_path)
    if "time" not in data or "vdiff" not in data:
        raise measure.MeasurementError(f"{wave_path} lacks the time or vdiff column")
    return {(point.code, point.vctrl): measure.frequency(data["time"], data["vdiff"], 0.0,
                                                        point.start, point.stop)
            for point in points}


def read_sweep(wave_path, points=None):
    """Read the sweep's waveform and return per-point results and the bench figures."""
    return read_sweeps([(wave_path, schedule() if points is None else points)])


def read_sweeps(parts):
    """Per-point results and the bench figures from sweeps split over several waveforms.

    parts holds a (waveform, points) pair for each transient, and together they must cover every
    code at every vctrl point.
    """
    shape = (CODES, len(VCTRL_POINTS))
    frequency = np.full(shape, np.nan)
    amplitude = np.full(shape, np.nan)
    supply = np.full(shape, np.nan)
    for wave_path, points in parts:
        data = measure.read_wrdata(wave_path)
        missing = [name for name in ("time",) + WAVE_COLUMNS if name not in data]
        if missing:
            raise measure.MeasurementError(f"{wave_path} lacks the columns {missing}")
        time, vdiff, current = data["time"], data["vdiff"], data["icore"]

        # Measure every point in its window
        for point in points:
            column = VCTRL_POINTS.index(point.vctrl)
            frequency[point.code, column] = measure.frequency(time, vdiff, 0.0, point.start, point.stop)
            amplitude[point.code, column] = measure.amplitude(time, vdiff, point.start, point.stop)

            # Take the mean current as the power at a unit supply
            supply[point.code, column] = measure.average_power(time, current, 1.0, point.start,
                                                               point.stop)
    if np.isnan(frequency).any():
        raise measure.MeasurementError("the schedule leaves some code and vctrl points unmeasured")

    # Derive the bench figures
    low = VCTRL_POINTS.index(min(VCTRL_POINTS))
    mid = VCTRL_POINTS.index(VCTRL_MID)
    high = VCTRL_POINTS.index(max(VCTRL_POINTS))
    f_low, f_mid, f_high = frequency[:, low], frequency[:, mid], frequency[:, high]
    below, above = measure.band_reach(f_low, f_mid, f_high)
    figures = {
        "fmin_ghz": float(frequency.min() / 1e9),
        "fmax_ghz": float(frequency.max() / 1e9),
        "band_overlap": measure.band_overlap(f_low, f_mid, f_high),
        "amplitude_spread_pct": measure.amplitude_spread_pct(amplitude[:, mid]),
        "reach_below_min": float(below.min()),
        "reach_above_min": float(above.min()),
        "mean_step_mhz": float(measure.mean_step(f_mid) / 1e6),
        "amplitude_mean_v": float(amplitude[:, mid].mean()),
        "core_current_ma": float(supply[:, mid].mean() * 1e3),
    }
    return Sweep(frequency, amplitude, supply, figures, below, above)


# Bias network loss, from the tank's impedance with the pair off
LOSS_CODES = (0, 63)
LOSS_START_HZ = 3.0e9
LOSS_STOP_HZ = 5.6e9
LOSS_POINTS = 1301
REFERENCE_OHM = "1g"


def unbiased_core(netlist_text):
    """A copy of vco_core, renamed vco_core_unbiased, whose plate bias resistors are 1 Gohm.

    The plates keep their DC level through the large resistors, so the copy differs from the core
    only by the bias network's loss.
    """
    match = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends\b[^\n]*", netlist_text,
                      flags=re.M | re.S | re.I)
    if not match:
        raise measure.MeasurementError("the netlist holds no vco_core subcircuit")
    text = re.sub(r"\n\+", " ", match.group(0))

    # Swap every rppd that feeds a bank plate
    lines = []
    swapped = 0
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) > 4 and fields[0][0] in "xX" and fields[4].lower() == "rppd"
                and any(node.lower().startswith("plate_") for node in fields[1:3])):
            lines.append(f"R{fields[0][1:]} {fields[1]} {fields[2]} {REFERENCE_OHM}")
            swapped += 1
        else:
            lines.append(line)
    if swapped == 0:
        raise measure.MeasurementError("vco_core has no rppd bias resistor on a bank plate")
    lines[0] = re.sub(r"vco_core\b", "vco_core_unbiased", lines[0], count=1, flags=re.I)
    lines[-1] = ".ends vco_core_unbiased"
    return "\n".join(lines) + "\n", swapped


def write_loss_deck(deck_path, header_path, netlist_path, wave_path, coil_path=COIL_PATH,
                    pdk_root=None, codes=LOSS_CODES):
    """AC deck of coil and core with the pair off, each code as built and without its bias network."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi_dir = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    reference, _ = unbiased_core(Path(netlist_path).read_text())

    lines = ["* Oscillator bias network loss", ""]
    lines += [f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {Path(coil_path).resolve()}"]
    lines += [f".include {pdk_root / 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}", ""]
    lines += [reference]

    # Supplies, vctrl at vmid and both bit levels through kit buffers
    lines += ["Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {VCTRL_MID}"]
    lines += ["Vlow low_source 0 0", "Xlow low low_source vdd 0 sg13g2_buf_1"]
    lines += ["Vhigh high_source 0 {vdd}", "Xhigh high high_source vdd 0 sg13g2_buf_1", ""]

    # Tanks with the tail mirror unfed, each fed 1 A of AC current into p
    columns = []
    for code in codes:
        bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(BITS))
        for kind, cell in (("built", "vco_core"), ("unbiased", "vco_core_unbiased")):
            name = f"{kind}{code}"
            lines += [f"Xcoil_{name} p_{name} n_{name} vdd coil"]
            lines += [f"Xcore_{name} p_{name} n_{name} vctrl {bits} 0 vdd 0 low {cell}"]
            lines += [f"Itest_{name} n_{name} p_{name} DC 0 AC 1"]
            columns.append(name)
    lines += [""]

    lines += [".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1"]
    lines += [f"ac lin {LOSS_POINTS} {LOSS_START_HZ:.6g} {LOSS_STOP_HZ:.6g}"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    vectors = []
    for name in columns:
        lines += [f"let re_{name} = real(v(p_{name}) - v(n_{name}))"]
        lines += [f"let im_{name} = imag(v(p_{name}) - v(n_{name}))"]
        vectors += [f"re_{name}", f"im_{name}"]
    lines += [f"wrdata {Path(wave_path).resolve()} {' '.join(vectors)}"]
    lines += ["quit", ".endc", ".end", ""]
    Path(deck_path).write_text("\n".join(lines))
    return columns


def admittance(real, imaginary):
    """Complex admittance from the voltage that a 1 A AC current leaves across the tank."""
    real = measure._vector(real, "real part", minimum=3)
    imaginary = measure._vector(imaginary, "imaginary part", minimum=3)
    if real.size != imaginary.size:
        raise measure.MeasurementError("real and imaginary parts differ in length")
    voltage = real + 1j * imaginary
    if np.any(voltage == 0):
        raise measure.MeasurementError("the tank voltage is zero at some frequency")
    return 1.0 / voltage


def resonance(frequency_hz, admittance_values):
    """Frequency where the susceptance turns from inductive to capacitive, and the conductance there."""
    frequency_hz = measure._vector(frequency_hz, "frequency", minimum=3)
    values = np.asarray(admittance_values, dtype=complex)
    if values.shape != frequency_hz.shape:
        raise measure.MeasurementError("frequency and admittance differ in length")
    if np.any(np.diff(frequency_hz) <= 0):
        raise measure.MeasurementError("frequency does not rise")

    # Find the one rising zero of the susceptance
    susceptance = values.imag
    index = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if index.size != 1:
        raise measure.MeasurementError(f"the susceptance crosses zero upward {index.size} times, "
                                       "once expected")
    i = int(index[0])
    fraction = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    f0 = frequency_hz[i] + fraction * (frequency_hz[i + 1] - frequency_hz[i])
    return float(f0), conductance_at(frequency_hz, values, f0)


def conductance_at(frequency_hz, admittance_values, f0):
    """Conductance interpolated at f0, which must lie inside the sweep."""
    frequency_hz = measure._vector(frequency_hz, "frequency", minimum=2)
    values = np.asarray(admittance_values, dtype=complex)
    if not frequency_hz[0] <= f0 <= frequency_hz[-1]:
        raise measure.MeasurementError(f"{f0:g} Hz lies outside the sweep")
    conductance = float(np.interp(f0, frequency_hz, values.real))
    if conductance <= 0:
        raise measure.MeasurementError(f"conductance {conductance:g} S is not positive")
    return conductance


def read_loss(wave_path, codes=LOSS_CODES):
    """Per code, the bias network's loss in percent of the tank's own parallel conductance.

    Both conductances are taken at the built tank's resonance, because the coil's loss moves with
    frequency and the bias resistors' own capacitance moves the resonance.
    """
    data = measure.read_wrdata(wave_path)
    if "frequency" not in data:
        raise measure.MeasurementError(f"{wave_path} lacks the frequency column")
    frequency_hz = data["frequency"]
    losses = {}
    for code in codes:
        names = [f"{part}_{kind}{code}" for kind in ("built", "unbiased") for part in ("re", "im")]
        missing = [name for name in names if name not in data]
        if missing:
            raise measure.MeasurementError(f"{wave_path} lacks the columns {missing}")
        built = admittance(data[names[0]], data[names[1]])
        unbiased = admittance(data[names[2]], data[names[3]])
        f0, total = resonance(frequency_hz, built)
        own = conductance_at(frequency_hz, unbiased, f0)
        losses[code] = (total - own) / own * 100.0
    return losses


# Settling of a code change, the search's largest release each way
SETTLE_CODES = (31, 32, 31)
SETTLE_HOLD_S = 80e-9
SETTLE_WINDOW_S = 1e-9
SETTLE_FINAL_S = 10e-9
SETTLE_TOLERANCE_HZ = 1e6


def settle_schedule(codes=SETTLE_CODES, hold=SETTLE_HOLD_S):
    """Points of the code-change deck, each code held for hold after the first."""
    points = [Point(codes[0], VCTRL_MID, 0.0, STARTUP_S - MEASURE_S, STARTUP_S)]
    time = STARTUP_S
    for code in codes[1:]:
        points.append(Point(code, VCTRL_MID, time, time + hold - SETTLE_FINAL_S, time + hold))
        time += hold
    return points


def settling_time(t, v, change, stop, tolerance_hz=SETTLE_TOLERANCE_HZ, window=SETTLE_WINDOW_S,
                  final=SETTLE_FINAL_S):
    """Time from change until the frequency stays within tolerance of its value over the last final.

    The frequency is taken in back-to-back windows from change to stop, and the figure is the end of
    the last window outside the tolerance, or zero when none is.
    """
    t, v = measure._waveform(t, v)
    if stop - change < final + 2 * window:
        raise measure.MeasurementError("the record after the change is too short to settle")
    settled = measure.frequency(t, v, 0.0, stop - final, stop)

    # Step through the windows
    last_outside = None
    edges = np.arange(change, stop - window / 2, window)
    for begin in edges:
        end = min(begin + window, stop)
        value = measure.frequency(t, v, 0.0, begin, end)
        if abs(value - settled) > tolerance_hz:
            last_outside = end

    # Refuse a final stretch that still moves, since it would hide a slow tail. Compare its two
    # halves, because single 1 ns readings scatter by a few tenths of a MHz at the shared time step.
    first = measure.frequency(t, v, 0.0, stop - final, stop - final / 2)
    second = measure.frequency(t, v, 0.0, stop - final / 2, stop)
    drift = 2 * abs(second - first)
    if last_outside is not None and last_outside > stop - final or drift > tolerance_hz / 4:
        raise measure.MeasurementError(f"the frequency has not settled within {tolerance_hz:g} Hz "
                                       f"by {stop:g} s")
    return 0.0 if last_outside is None else float(last_outside - change)


def read_settle(wave_path, points):
    """Settling time of each code change in the deck, keyed by (old code, new code)."""
    data = measure.read_wrdata(wave_path)
    if "time" not in data or "vdiff" not in data:
        raise measure.MeasurementError(f"{wave_path} lacks the time or vdiff column")
    return {(previous.code, point.code): settling_time(data["time"], data["vdiff"], point.change,
                                                       point.stop)
            for previous, point in zip(points, points[1:])}


def line_amplitude(t, v, frequency_hz, start, stop):
    """Peak amplitude of the line at frequency_hz in v over [start, stop].

    The record is resampled evenly, and an offset, a slope, a cosine and a sine are fitted by least
    squares, so a slow drift of v does not leak into the line. Take a window of many cycles, because
    a neighbouring line leaks in by about the inverse of the cycle count.
    """
    t, v = measure._waveform(t, v)
    start, stop = measure._window(t, start, stop)
    frequency_hz = measure._number(frequency_hz, "frequency")
    if frequency_hz <= 0:
        raise measure.MeasurementError("the line frequency must be positive")
    cycles = (stop - start) * frequency_hz
    if cycles < 4:
        raise measure.MeasurementError(f"the window holds {cycles:.2f} cycles, at least 4 needed")

    # Resample at 32 points a cycle
    grid = np.linspace(start, stop, int(np.ceil(cycles * 32)) + 1)
    values = np.interp(grid, t, v)

    # Fit the line with an offset and a slope
    phase = 2 * np.pi * frequency_hz * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def vctrl_load_lines(node, code):
    """Deck lines that load node with the oscillator's vctrl input at a band's code.

    The core's tail is off and the coil's centre tap is at vdd, so the tank rests at vdd as at the
    middle of its swing and the load is the varactor feed's capacitance at that code.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise measure.MeasurementError(f"the band code must be an integer from 0 to {CODES - 1}, got {code!r}")
    lines = ["Xcoil_load tank_p tank_n vdd coil",
             f"Xoscillator_load tank_p tank_n {node} b0 b1 b2 b3 b4 b5 tail_off vdd 0 0 vco_core",
             "Vtail_off tail_off 0 0"]
    lines += [f"Vb{bit} b{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(BITS)]
    return lines


def bank_figures(header, netlist, folder):
    """Bias network loss at both ends of the bank and the settling of the largest code changes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Loss from the AC deck
    deck, wave = folder / "loss.sp", folder / "loss.dat"
    write_loss_deck(deck, header, netlist, wave)
    print("oscillator: running the bias network loss deck", file=sys.stderr, flush=True)
    spice.run(deck, folder, outputs=[wave.name])
    figures = {f"tank_bias_loss_code{code}_pct": value for code, value in read_loss(wave).items()}

    # Settling from one transient
    points = settle_schedule()
    deck, wave = folder / "settle.sp", folder / "settle.dat"
    write_deck(deck, header, netlist, wave, points=points)
    print("oscillator: running the code change deck", file=sys.stderr, flush=True)
    spice.run(deck, folder, outputs=[wave.name])
    times = read_settle(wave, points)
    for (old, new), value in times.items():
        figures[f"code_settle_{old}_to_{new}_ns"] = value * 1e9
    figures["code_settle_ns"] = max(times.values()) * 1e9
    return figures


def main():
    """Oscillator figures alone, for the hand runs at the specification's crossings."""
    from shalor import drift, tuning

    header, netlist, folder, _ = spice.signoff_inputs("oscillator")
    folder = Path(folder)

    # Sweep
    points = schedule()
    deck, wave = folder / "sweep.sp", folder / "sweep.dat"
    write_deck(deck, header, netlist, wave, points=points)
    print("oscillator: running the sweep", file=sys.stderr, flush=True)
    spice.run(deck, folder, outputs=[wave.name])
    sweep = read_sweep(wave, points)
    for name, value in sweep.figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Bank and drift
    code = tuning.search_choice(sweep.frequency[:, VCTRL_POINTS.index(VCTRL_MID)])
    print(f"search_code = {code}", flush=True)
    for name, value in bank_figures(header, netlist, folder / "bank").items():
        print(f"{name} = {value:.6g}", flush=True)
    for name, value in drift.drift_reach(header, netlist, folder / "drift", code).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
