"""Loop model fit"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import fit as model_fit, transfer
from shalor import MAX_STEP_S, NODE_SHUNT_OHM, measure as waveform, oscillator, pump, spice, tuning

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "shalor_analog.sp"
STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NEIGHBOURS = (-1, 0, 1)

# Filter admittance at a point below the zero, one near it and one above the ripple pole
# The top point stays well below the varactor feed's 300 MHz pole, so the oscillator's load on
# vctrl reads as capacitance there
FILTER_POINTS_HZ = (20e3, 500e3, 5e6)

# Ends of a band's vctrl range, where C2 is fitted again for the filter's worst case
C2_ENDS_V = {"low": 0.35, "high": 0.85}
END_AGREEMENT = 0.02

# Bias and precharge run, enabled after a short wait
ENABLE_S = 20e-9
SETTLE_STOP_S = 5e-6
SETTLE_STEP_S = 2e-9
EDGE_S = 50e-12

# Divider run: the tank starts from its kick, then the edges after START_S are timed
DIVIDER_STOP_S = 13e-9
DIVIDER_START_S = 4e-9
EDGE_LEVEL_V = 0.6

# Divider chain nodes inside the analog top, from the tank to div_clk, with the input edges
# that move each stage and its own edges that are timed. The buffer is six inversions and so
# follows its input's rise, and each TSPC stage toggles on its clock's rise.
CHAIN = (("tank", "xana.p", "xana.n", None, "both"),
         ("prescaler", "xana.d2p", "xana.d2n", "both", "both"),
         ("buffer", "xana.c2", None, "rise", "rise"),
         ("stage1", "xana.c1", None, "rise", "both"),
         ("stage2", "xana.q2", None, "rise", "both"),
         ("stage3", "xana.q3", None, "rise", "both"),
         ("stage4", "div_clk", None, "rise", "both"))

# Controls that the bench drives, the rest of the top's ports are left as named nodes
CONTROLS = ("ref_clk", "b0", "b1", "b2", "b3", "b4", "b5", "bias_en", "precharge", "pump_en",
            "out_en", "sel0", "sel1", "sel_req", "rst_n")


# Detector figures that the fit takes, in ps
DETECTOR_FIGURES = ("window_early_ps", "window_late_ps", "static_up_delay_ps", "static_dn_delay_ps",
                    "static_injection_ps", "static_pump_capacitance_ff")


class FitError(RuntimeError):
    """The fit could not measure a parameter."""


def report(text):
    print(f"fit: {text}", file=sys.stderr, flush=True)


def _clock():
    return time.monotonic()


def _kit(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))


def _preamble(title, header, netlist, extra=()):
    # Title, the corner's header and cells, then the kit's cells after them
    lines = [f"* {title}", "", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in extra]
    lines += [f".include {_kit() / STDCELL_SPICE}", ""]
    return lines


def _control_start():
    osdi = _kit() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return [".control"] + [f"pre_osdi {osdi / name}" for name in OSDI_FILES] + [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


# Tuning

def tuning_curves(header, netlist, folder, bank_hz=None, band=None):
    """Every code at 0.6 V, the search's band and its neighbours at nine vctrl points.

    With neither bank_hz nor band given, the band search's quick choice measures every eighth
    code and the codes between the two that bracket 4.0 GHz, and fills in the rest.
    """
    folder = Path(folder)
    if bank_hz is None and band is None:
        band = tuning.choose_band_quickly(header, netlist, folder)
    if bank_hz is None:
        bank_hz = band.bank_hz
    bank_hz = np.asarray(bank_hz, dtype=float)
    code = tuning.search_choice(bank_hz)

    # Reuse the caller's nine-point curves of the same band
    codes = [code + step for step in NEIGHBOURS if 0 <= code + step < 64]
    if band is not None and band.code == code and all(other in band.curves for other in codes):
        curves = {other: np.asarray(band.curves[other], dtype=float) for other in codes}
    else:
        report(f"sweeping codes {codes[0]} to {codes[-1]} at nine vctrl points")
        table = tuning.sweep(header, netlist, folder, "band", codes, tuning.NINE_POINTS)
        curves = {other: np.array([table[(other, v)] for v in tuning.NINE_POINTS]) for other in codes}
    vctrl, _ = tuning.crossing(tuning.NINE_POINTS, curves[code])
    report(f"band {code} meets 4.0 GHz at {vctrl:.4f} V")
    return code, vctrl, model_fit.tuning(tuning.VCTRL_MID, bank_hz, codes, tuning.NINE_POINTS, curves)


# Pump

def pump_results(header, netlist, folder, vdd):
    """The detector and pump deck's sweep and reset pulse."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, sweep_file, pulse_file = folder / "pump.sp", folder / "sweep.dat", folder / "pulse.dat"
    pump.write_deck(deck, header, netlist, sweep_file, pulse_file)
    report("running the detector and pump deck")
    spice.run(deck, folder, outputs=[sweep_file.name, pulse_file.name])
    return pump.read_results(sweep_file, pulse_file, vdd)


# Filter, bias and precharge

def write_filter_deck(deck, header, netlist, admittance_file, settle_file, vctrl, code, ends=()):
    """Filter admittance at vctrl, then bias and precharge settling from an enable at ENABLE_S.

    ends holds pairs of a vctrl value and a file, each an admittance sweep with the driven
    source moved to that value after the settling run.
    """
    lines = _preamble("Loop filter, bias and precharge", header, netlist)
    lines += ["Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]

    # Enable and precharge through kit buffers
    lines += [f"Venable enable_source 0 PWL(0 0 {ENABLE_S:.6g} 0 {ENABLE_S + EDGE_S:.6g} {{vdd}})",
              "Xenable_buffer enable enable_source vdd_bench 0 sg13g2_buf_1",
              "Vprecharge precharge_source 0 {vdd}",
              "Xprecharge_buffer precharge precharge_source vdd_bench 0 sg13g2_buf_1",
              "Vhold hold_source 0 0", "Xhold_buffer hold hold_source vdd_bench 0 sg13g2_buf_1", ""]

    # Bias, each output into a copy of the pump's reference diode, the pump's sensed
    lines += ["Xbias enable ibias_vco ibias_div ibias_cp vmid vdd 0 bias_gen",
              "Vsense ibias_cp cp_diode 0"]
    for node in ("cp_diode", "ibias_vco", "ibias_div"):
        lines.append(f"XM{node} {node} {node} 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21u ps=21u")
    lines += [""]

    # Filter precharged from 0 V, with the top's wire load
    lines += ["Xfilter vctrl precharge vmid vdd 0 loop_filter", "Xwire vctrl 0 cparasitic c=15f"]

    # Second filter held off and driven at vctrl for its admittance, loaded by the oscillator's
    # varactor feed at the band's code, because that capacitance sits on vctrl in the loop. The
    # tail is off, so the tank rests at vdd as at the middle of its swing.
    lines += ["Xmeasured driven hold vmid vdd 0 loop_filter", "Xwire_driven driven 0 cparasitic c=15f"]
    lines += oscillator.vctrl_load_lines("driven", code)
    lines += [f"Vdrive driven 0 DC {vctrl:.6f} AC 1", ""]
    # Use Gear integration, because the trapezoidal rule rings by 4% in the sensed bias current
    # from step to step
    lines += [".ic v(vctrl)=0 v(xfilter.zero)=0", ".options method=gear"]

    lines += _control_start()
    lines += ["ac dec 20 10k 200meg", "let frequency_hz = real(frequency)",
              "let admittance_real = real(-i(vdrive))", "let admittance_imag = imag(-i(vdrive))",
              f"wrdata {Path(admittance_file).resolve()} frequency_hz admittance_real admittance_imag"]
    lines += [f"tran {SETTLE_STEP_S:.6g} {SETTLE_STOP_S:.6g} 0 {SETTLE_STEP_S:.6g}",
              "let bias_current = i(vsense)", "let vctrl_volts = v(vctrl)", "let vmid_volts = v(vmid)",
              "let zero_volts = v(xfilter.zero)",
              f"wrdata {Path(settle_file).resolve()} bias_current vctrl_volts vmid_volts zero_volts"]

    # Sweep again at each end of the vctrl range
    for level, path in ends:
        lines += [f"alter vdrive dc = {level:.6f}", "ac dec 20 10k 200meg", "let frequency_hz = real(frequency)",
                  "let admittance_real = real(-i(vdrive))", "let admittance_imag = imag(-i(vdrive))",
                  f"wrdata {Path(path).resolve()} frequency_hz admittance_real admittance_imag"]
    lines += ["quit", ".endc", ".end", ""]
    Path(deck).write_text("\n".join(lines))


def filter_figures(header, netlist, folder, vctrl, code):
    """R, C1 and C2, the bias settling time, vmid and the precharge switch resistance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, admittance_file, settle_file = folder / "filter.sp", folder / "admittance.dat", folder / "settle.dat"
    ends = {name: (level, folder / f"admittance_{name}.dat") for name, level in C2_ENDS_V.items()}
    write_filter_deck(deck, header, netlist, admittance_file, settle_file, vctrl, code, ends.values())
    report("running the filter, bias and precharge deck")
    spice.run(deck, folder, outputs=[admittance_file.name, settle_file.name]
              + [path.name for _, path in ends.values()])
    figures = read_filter_figures(admittance_file, settle_file)
    for name, (_, path) in ends.items():
        figures[f"c2_{name}_f"] = end_c2(path, figures["filter_r_ohm"], figures["filter_c1_f"])
    return figures


def _filter_points(admittance_file):
    # Frequencies and admittances of one sweep at the three filter points
    admittance = waveform.read_wrdata(admittance_file)
    missing = [column for column in ("frequency_hz", "admittance_real", "admittance_imag")
               if column not in admittance]
    if missing:
        raise FitError(f"{admittance_file} lacks the columns {missing}")

    # Pick the three points
    frequency = admittance["frequency_hz"]
    rows = [int(np.argmin(np.abs(np.log(frequency / point)))) for point in FILTER_POINTS_HZ]
    for row, point in zip(rows, FILTER_POINTS_HZ):
        if abs(np.log(frequency[row] / point)) > 0.1:
            raise FitError(f"the admittance sweep has no point near {point:g} Hz")
    values = admittance["admittance_real"][rows] + 1j * admittance["admittance_imag"][rows]
    return frequency[rows], values


def read_filter_values(admittance_file):
    """R, C1 and C2 of one admittance sweep."""
    return model_fit.filter_values(*_filter_points(admittance_file))


def end_c2(admittance_file, r, c1):
    """C2 of a sweep at another vctrl, with R and C1 from the sweep at the locked vctrl.

    Only the oscillator's load moves with vctrl. At 0.35 V at the fast corner it adds about 0.08 uS
    of conductance, and a fit of R, C1 and C2 alone then missed a point by 3.2%. C2 is therefore
    the susceptance less the C1 branch's at the top point, and the middle point must agree.
    """
    frequency, values = _filter_points(admittance_file)
    omega = 2 * np.pi * frequency
    rest = values - 1j * omega * c1 / (1 + 1j * omega * r * c1)
    top, middle = rest[-1].imag / omega[-1], rest[1].imag / omega[1]
    if not top > 0 or abs(middle / top - 1) > END_AGREEMENT:
        raise FitError(f"C2 of {admittance_file} is {middle * 1e12:.3f} pF at the middle point and "
                       f"{top * 1e12:.3f} pF at the top")
    return float(top)


def read_filter_figures(admittance_file, settle_file):
    """Figures of the filter deck's admittance sweep at vctrl and its settling run."""
    r, c1, c2 = read_filter_values(admittance_file)
    settle = waveform.read_wrdata(settle_file)
    missing = [column for column in ("time", "bias_current", "vctrl_volts", "vmid_volts", "zero_volts")
               if column not in settle]
    if missing:
        raise FitError(f"{settle_file} lacks the columns {missing}")

    # Settling from the enable edge
    t = settle["time"]
    bias = model_fit.settle_time(t, settle["bias_current"], ENABLE_S)
    precharge = model_fit.settle_time(t, settle["vctrl_volts"], ENABLE_S)
    vmid = float(settle["vmid_volts"][-1])

    # Bypass across the zero resistor, then the switch and divider that give the settling time
    bypass = model_fit.bypass_resistance(t, settle["vctrl_volts"], settle["zero_volts"], ENABLE_S, r, c1)
    resistance = model_fit.precharge_resistance(precharge, vmid, r, c1, c2, bypass)
    return {"filter_r_ohm": r, "filter_c1_f": c1, "filter_c2_f": c2, "bias_settle_s": bias,
            "precharge_settle_s": precharge, "vmid_v": vmid, "precharge_ohm": resistance,
            "precharge_bypass_ohm": bypass}


# Divider delay

def top_ports(path=TOP):
    """Port names of the analog top, in order."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+shalor_analog\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise FitError(f"{path} holds no shalor_analog subcircuit")
    ports = match.group(1).replace("\n+", " ").split()
    missing = [name for name in CONTROLS + ("div_clk", "vctrl", "vdd", "vss") if name not in ports]
    if missing:
        raise FitError(f"the analog top lacks the ports {missing}")
    return ports


def write_divider_deck(deck, header, netlist, data_file, code, vctrl):
    """The whole analog top open-loop at a band and vctrl, probed along the divider chain."""
    ports = top_ports()
    nodes = ["0" if name == "vss" else name for name in ports]
    lines = _preamble("Divider delay", header, netlist, extra=[TOP])
    lines += ["Vsupply vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]
    lines += ["Xana " + " ".join(nodes[:12]), "+ " + " ".join(nodes[12:]) + " shalor_analog"]
    lines += ["Cpin clk_out 0 100f", ""]

    # Controls through kit buffers: band, bias on, pump off, output off, no reference
    levels = {f"b{bit}": (code >> bit) & 1 for bit in range(6)}
    levels.update(bias_en=1, precharge=0, pump_en=0, out_en=0, sel0=0, sel1=0, sel_req=0, ref_clk=0)
    for name, level in levels.items():
        lines += [f"V{name} {name}_source 0 {'{vdd}' if level else '0'}",
                  f"Xbuffer_{name} {name} {name}_source vdd_bench 0 sg13g2_buf_1"]
    lines += ["Vrst_n rst_n_source 0 PWL(0 0 1n 0 1.05n {vdd})",
              "Xbuffer_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1", ""]

    # Preset the filter and kick the tank, holding the buffered clocks low through the operating point
    lines += [f".ic v(vctrl)={vctrl:.6f} v(xana.p)={{vdd + 0.02}} v(xana.n)={{vdd - 0.02}}",
              ".ic v(xana.c4)=0 v(xana.c2)=0"]

    # Tie every node to ground through 10 Gohm
    # At ss and -40 C the dynamic nodes of the TSPC stages and of the post-divider's flip-flops sit
    # between off devices with almost no conductance, and the operating point fails without it.
    lines += [f".options method=trap rshunt={NODE_SHUNT_OHM:g}"]
    probes = []
    for _, first, second, _, _ in CHAIN:
        probes.append(f"v({first})" if second is None else f"v({first},{second})")
    lines += _control_start()
    lines += [f"tran {MAX_STEP_S:.3e} {DIVIDER_STOP_S:.6e} 0 {MAX_STEP_S:.3e}"]
    lines += [f"let {stage[0]} = {probe}" for stage, probe in zip(CHAIN, probes)]
    lines += [f"wrdata {Path(data_file).resolve()} {' '.join(stage[0] for stage in CHAIN)}"]
    lines += ["quit", ".endc", ".end", ""]
    Path(deck).write_text("\n".join(lines))


def _edges(t, wave, level, which):
    # Rising, falling or both crossings in time order
    rises = waveform.crossings(t, wave, level, "rise")
    if which == "rise":
        return rises
    return np.sort(np.concatenate([rises, waveform.crossings(t, wave, level, "fall")]))


def chain_delay(data, start=DIVIDER_START_S):
    """Delay of each divider stage and their sum, from the tank's crossings to div_clk's edges."""
    missing = [stage[0] for stage in CHAIN if stage[0] not in data]
    if missing or "time" not in data:
        raise FitError(f"the divider waveform lacks {missing or ['time']}")
    t = data["time"]
    delays = {}
    previous = None
    for name, _, second, trigger, timed in CHAIN:
        wave = data[name]
        level = 0.0 if second is not None else EDGE_LEVEL_V

        # Time this stage's edges after start from its input's latest moving edge
        if previous is not None:
            inputs = _edges(t, previous[0], previous[1], trigger)
            outputs = _edges(t, wave, level, timed)
            outputs = outputs[outputs >= start]
            if outputs.size < 2:
                raise FitError(f"{name} makes {outputs.size} edges after {start * 1e9:g} ns")
            delays[name] = model_fit.stage_delay(inputs, outputs)
        previous = (wave, level)
    return delays, sum(delays.values())


def divider_delay(header, netlist, folder, code, vctrl):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, data_file = folder / "divider.sp", folder / "divider.dat"
    write_divider_deck(deck, header, netlist, data_file, code, vctrl)
    report("running the divider chain on the analog top")
    spice.run(deck, folder, outputs=[data_file.name])
    return chain_delay(waveform.read_wrdata(data_file))


# Detector window and offsets

def detector_figures(header, netlist, folder, vdd, vctrl, code, kvco, results, spur_and_dead_zone=True):
    """Window edges and input-path and injection offsets from the detector bench's decks."""
    from shalor import detector

    def at_vctrl(values):
        return float(np.interp(vctrl, results.vctrl, values))

    report("running the detector decks")
    return detector.figures(header, netlist, Path(folder), vdd, vctrl, kvco, at_vctrl(results.current_up),
                            at_vctrl(results.current_dn), at_vctrl(results.current_net), code,
                            spur_and_dead_zone)


def check_detector(figures):
    """The detector figures that the fit takes, each a finite number."""
    missing = [name for name in DETECTOR_FIGURES if name not in figures]
    if missing:
        raise FitError(f"the detector figures lack {missing}")
    checked = dict(figures)
    for name in DETECTOR_FIGURES:
        try:
            checked[name] = float(figures[name])
        except (TypeError, ValueError):
            raise FitError(f"detector figure {name} is not a number: {figures[name]!r}") from None
        if not np.isfinite(checked[name]):
            raise FitError(f"detector figure {name} is not finite")
    return checked


# All together

def measure(header, netlist, folder, vdd, bank_hz=None, band=None, pump_sweep=None, detector=None,
            spur_and_dead_zone=True):
    """Parameters of the loop model at this corner, and the figures behind them.

    bank_hz (every code's frequency at 0.6 V), band (a tuning.Band of the search's band),
    pump_sweep (pump.PumpResults) and detector (the detector bench's figures) may come from the
    same bench run, which saves their decks. The model needs neither the dead-zone nor the spur
    deck, so a bench that reports neither may leave them out. Returns the Parameters and a dict of
    figures.
    """
    folder = Path(folder)
    started = _clock()
    figures = {}
    if detector is not None:
        check_detector(detector)

    # Bands near 4.0 GHz
    code, vctrl, table = tuning_curves(header, netlist, folder / "tuning", bank_hz, band)
    figures["fit_band_code"] = code
    figures["fit_locked_vctrl"] = vctrl

    # Pump currents, leakage and reset pulse
    results = pump_sweep if pump_sweep is not None else pump_results(header, netlist, folder / "pump", vdd)

    # Filter, divider delay and, unless given, the detector's window and offsets, side by side
    tasks = [lambda: filter_figures(header, netlist, folder / "filter", vctrl, code),
             lambda: divider_delay(header, netlist, folder / "divider", code, vctrl)]
    if detector is None:
        kvco = tuning.crossing(tuning.NINE_POINTS, table["tuning_hz"][table["tuning_codes"].index(code)])[1]
        tasks.append(lambda: detector_figures(header, netlist, folder / "detector", vdd, vctrl, code, kvco,
                                              results, spur_and_dead_zone))
    outcomes = spice.run_all(tasks, workers=len(tasks))
    settled, (stages, delay) = outcomes[0], outcomes[1]
    if detector is None:
        detector = outcomes[2]
        figures.update(detector)
    figures["fit_precharge_settle_ns"] = settled.pop("precharge_settle_s") * 1e9
    ends = {name: settled.pop(f"c2_{name}_f") for name in C2_ENDS_V}
    for name, value in stages.items():
        figures[f"fit_delay_{name}_ps"] = value * 1e12
    parameters = build(vdd, vctrl, table, results, settled, delay, detector)

    # Loop design point, with C2 as the loop sees it
    figures.update(loop_figures(parameters, detector["static_pump_capacitance_ff"], ends["low"], ends["high"]))

    # Report wall time, since its decks run beside each other and beside the bench's own
    figures["fit_wall_s"] = _clock() - started
    report(f"fit took {figures['fit_wall_s']:.0f} s")
    return parameters, figures


def build(vdd, vctrl, table, results, settled, delay, detector):
    """Parameters from the measured parts: tuning table, pump results, filter, delay and detector."""
    detector = check_detector(detector)
    curves = model_fit.pump_curves(results.vctrl, results.current_up, results.current_dn,
                                   results.current_net, results.leakage, vdd)
    up_delay, dn_delay = model_fit.sampler_delays(detector["window_early_ps"] * 1e-12,
                                                  detector["window_late_ps"] * 1e-12, results.reset_pulse)
    skew = (detector["static_dn_delay_ps"] - detector["static_up_delay_ps"]) * 1e-12

    # Turn the injection back into charge with the mean pump current that expressed it in ps
    pump_current = float(np.interp(vctrl, results.vctrl, (results.current_up + results.current_dn) / 2))
    injection = detector["static_injection_ps"] * 1e-12 * pump_current

    # Give the model C2 as the loop sees it, the pump's own output included
    settled = dict(settled, filter_c2_f=loop_c2(settled["filter_c2_f"], detector["static_pump_capacitance_ff"]))

    return model_fit.parameters(
        reference_hz=tuning.TARGET_HZ / model_fit.DIVISION, supply_v=vdd, divider_delay_s=delay,
        pump_vctrl=curves[0], pump_up_a=curves[1], pump_dn_a=curves[2], pump_leakage_a=curves[3],
        reset_pulse_s=results.reset_pulse, detector_skew_s=skew, reset_charge_c=injection,
        up_sample_delay_s=up_delay, dn_sample_delay_s=dn_delay, **table, **settled)


def loop_c2(filter_c2_f, pump_capacitance_ff):
    """C2 as the loop sees it, the filter deck's fit and the pump's output, in F.

    The filter deck's C2 holds the oscillator's varactor feed and the top's wire but not the pump,
    whose capacitance the detector's ramp deck measures at the locked vctrl.
    """
    c2 = _finite(filter_c2_f, "filter C2")
    pump_capacitance = _finite(pump_capacitance_ff, "pump capacitance") * 1e-15
    if c2 <= 0:
        raise FitError(f"the filter's C2 is not positive: {filter_c2_f!r}")
    if pump_capacitance < 0:
        raise FitError(f"the pump capacitance is negative: {pump_capacitance_ff!r} fF")
    return c2 + pump_capacitance


def loop_figures(parameters, pump_capacitance_ff, c2_low_f, c2_high_f):
    """Crossover, phase margin, peaking and C2 of the loop as it runs at the locked band.

    The parameters' C2 already holds the pump's output. C2 at the two ends of vctrl comes from the
    filter deck alone, so the pump's capacitance is added to those here.
    """
    values = {"loop_c2_pf": parameters.filter_c2_f}
    for name, c2 in (("low", c2_low_f), ("high", c2_high_f)):
        values[f"loop_c2_{name}_pf"] = loop_c2(c2, pump_capacitance_ff)
    point = transfer.design_point(parameters)
    report(f"loop crosses at {point.crossover_hz / 1e6:.2f} MHz with {point.phase_margin_deg:.1f} degrees")
    figures = {"loop_crossover_mhz": point.crossover_hz / 1e6, "loop_phase_margin_deg": point.phase_margin_deg,
               "loop_peaking_db": point.peaking_db}
    figures.update({name: value * 1e12 for name, value in values.items()})
    return figures


def _finite(value, name):
    # Check a finite number
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if isinstance(value, bool) or not np.isfinite(number):
        raise FitError(f"{name} is not a finite number: {value!r}")
    return number


def print_figures(parameters, figures):
    """Print the fitted parameters and the fit's own figures as name = number."""
    for name, value in parameters.figures():
        print(f"model_{name} = {value:.6g}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    header, netlist, folder, vdd = spice.signoff_inputs("fit")
    parameters, figures = measure(header, netlist, folder / "fit", vdd)
    print_figures(parameters, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
