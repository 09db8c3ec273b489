"""Oscillator tuning sweep"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shalor import MAX_STEP_S
from shalor import measure

CODES = 64
BITS = 6
VCTRL_POINTS = (0.35, 0.6, 0.85)
VCTRL_MID = 0.6

# Schedule timing
STARTUP_S = 15e-9
CODE_SETTLE_S = 5e-9
VCTRL_SETTLE_S = 0.8e-9
MEASURE_S = 1.2e-9
BIT_EDGE_S = 50e-12
VCTRL_EDGE_S = 100e-12
TAIL_S = 0.1e-9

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


def schedule(codes=range(CODES), vctrl_points=VCTRL_POINTS):
    """Points in time order. Each code runs its vctrl values up and the next code runs them down."""
    points = []
    time = 0.0
    for number, code in enumerate(codes):
        values = vctrl_points if number % 2 == 0 else tuple(reversed(vctrl_points))
        for index, vctrl in enumerate(values):
            if number == 0 and index == 0:
                settle = STARTUP_S
            elif index == 0:
                settle = CODE_SETTLE_S
            else:
                settle = VCTRL_SETTLE_S
            start = time + settle
            stop = start + MEASURE_S
            points.append(Point(code, vctrl, time, start, stop))
            time = stop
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
               loads="blocks", bias="block", pdk_root=None, points=None):
    """Write the one-transient sweep deck over all codes and vctrl points.

    loads is 'blocks' for one cml_div2 and one cml2cmos on the tank, or 'estimate' for 30 fF on each
    side for each of them. bias is 'block' for bias_gen or 'source' for a 50 uA bench source.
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
    lines += ["Xcore p n vctrl b0 b1 b2 b3 b4 b5 ibias_vco vdd_core 0 vco_core", ""]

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

        # Stand in for the divider's own buffer by its input capacitance, to save CPU time
        lines += ["Xload_d2p d2p 0 cparasitic c=10f", "Xload_d2n d2n 0 cparasitic c=10f"]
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

    lines += [".options method=trap", ".control"]
    lines += [f"pre_osdi {osdi_dir / name}" for name in OSDI_FILES]
    lines += ["set num_threads=1"]
    lines += [f"tran {MAX_STEP_S:.6g} {stop_time(points):.6g} 0 {MAX_STEP_S:.6g}"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += ["let vdiff = v(p) - v(n)", "let icore = -i(vcore)"]
    lines += [f"wrdata {Path(wave_path).resolve()} {' '.join(WAVE_COLUMNS)}"]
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
    points = schedule() if points is None else points
    data = measure.read_wrdata(wave_path)
    missing = [name for name in ("time",) + WAVE_COLUMNS if name not in data]
    if missing:
        raise measure.MeasurementError(f"{wave_path} lacks the columns {missing}")
    time, vdiff, current = data["time"], data["vdiff"], data["icore"]

    # Measure every point in its window
    shape = (CODES, len(VCTRL_POINTS))
    frequency = np.full(shape, np.nan)
    amplitude = np.full(shape, np.nan)
    supply = np.full(shape, np.nan)
    for point in points:
        column = VCTRL_POINTS.index(point.vctrl)
        frequency[point.code, column] = measure.frequency(time, vdiff, 0.0, point.start, point.stop)
        amplitude[point.code, column] = measure.amplitude(time, vdiff, point.start, point.stop)

        # Take the mean current as the power at a unit supply
        supply[point.code, column] = measure.average_power(time, current, 1.0, point.start, point.stop)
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
