"""Closed-loop bench"""

import argparse
import os
import sys
import threading
from pathlib import Path

import numpy as np

import model
from shalor import MAX_STEP_S, fit, measure, oscillator, spice, tuning

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("coil", "vco_core", "cml_div2", "cml2cmos", "tspc_div2", "pfd", "charge_pump",
          "loop_filter", "bias_gen", "postdiv")

REFERENCE_PERIOD = 8e-9
TARGET_HZ = 4.0e9
DIVISION = 32
STEP_S = 100e-12
CYCLES = 40
SETTLED_CYCLES = 8
PRESET_TOLERANCE_HZ = 0.25e6
SECANT_RUNS = 6
SECANT_SPREAD_HZ = 5e6

# Open-loop run: the tank settles from its kick with vctrl held, then the frequency window follows.
# The window brackets the anchor edge, because the tank's amplitude still settles for about 40 ns.
OPEN_STOP = 30e-9
OPEN_WINDOW = (20e-9, 30e-9)

# Supply power over one reference period of the preset run, with 4.0 GHz out
POWER_WINDOW = (22e-9, 30e-9)

# First divider edge that the step is anchored to, late enough that a whole divider period
# still fits in the open-loop run
ANCHOR_AFTER = 21e-9

# Hold vctrl at the preset through a bench conductance while the tank starts, as the precharge
# switch holds it during calibration. Without the hold, the varactor's charge at start-up lifts
# vctrl by about 16 mV at typical, which then bleeds into C1 through the whole closed run and
# looks to the loop like a frequency drift of several MHz.
HOLD_SIEMENS = 0.1
HOLD_RAMP_S = 0.5e-9
HOLD_BEFORE_ENABLE_S = 0.5e-9

# Time edges at a fixed 0.6 V, within 0.03 V of mid-supply at every corner, on both pins alike
EDGE_LEVEL_V = 0.6
EDGE_S = 50e-12
PIN_LOAD = "100f"


class LoopError(RuntimeError):
    """The loop bench could not produce its figures."""


def report(text):
    # Report progress on stderr, so stdout carries only figures
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Output resistance of the logic gate that drives each control
CONTROL_OHM = "1k"


def buffered(name, node, level):
    # Drive a control through a gate's output resistance
    return (f"V{name} {name}_source 0 {level}\n"
            f"R{name} {node} {name}_source {CONTROL_OHM}\n")


def vctrl_hold(preset, release=None):
    """Bench conductance that holds vctrl at the preset, ramped off before release if given."""
    if release is None:
        return f"Bhold vctrl 0 I={HOLD_SIEMENS:g}*(v(vctrl)-{preset:.6f})\n"
    ramp = f"max(0,min(1,({release:.6e}-time)/{HOLD_RAMP_S:.3e}))"
    return f"Bhold vctrl 0 I={HOLD_SIEMENS:g}*(v(vctrl)-{preset:.6f})*{ramp}\n"


def control_sources(code, pump_enable_time, stop, output_on):
    """Controls from the logic, each through a gate's output resistance."""
    lines = ["* Band code"]
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(buffered(f"b{bit}", f"b{bit}", level))

    # Hold the filter free and select 4.0 GHz, with the output gated until lock as the logic does
    lines.append("* Sequencer outputs")
    lines.append(buffered("bias_en", "bias_en", "{vdd}"))
    lines.append(buffered("precharge", "precharge", "0"))
    lines.append(buffered("out_en", "out_en", "{vdd}" if output_on else "0"))
    lines.append(buffered("sel0", "sel0", "0"))
    lines.append(buffered("sel1", "sel1", "0"))
    lines.append(buffered("sel_req", "sel_req", "0"))
    lines.append(buffered("rst_n", "rst_n", "PWL(0 0 1n 0 1.05n {vdd})"))

    # Enable the pump between two detector pulses
    if pump_enable_time is None:
        lines.append(buffered("pump_en", "pump_en", "0"))
    else:
        start = pump_enable_time
        lines.append(buffered("pump_en", "pump_en",
                              f"PWL(0 0 {start:.6e} 0 {start + EDGE_S:.6e} {{vdd}})"))
    return "\n".join(lines)


def reference_source(edges, stop):
    """Reference clock as a PWL through a kit buffer, rising at each given time."""
    points = ["0 0"]
    for edge in edges:
        if edge - EDGE_S <= 0 or edge + REFERENCE_PERIOD / 2 > stop + REFERENCE_PERIOD:
            continue
        fall = edge + REFERENCE_PERIOD / 2
        points.append(f"{edge - EDGE_S / 2:.6e} 0 {edge + EDGE_S / 2:.6e} {{vdd}}")
        points.append(f"{fall - EDGE_S / 2:.6e} {{vdd}} {fall + EDGE_S / 2:.6e} 0")
    text = "\n+ ".join(points)
    return (f"Vref ref_source 0 PWL({text})\n"
            "Xbuffer_ref ref_clk ref_source vdd_bench 0 sg13g2_buf_4\n")


def loop_deck(header, netlist, title, code, preset, reference_edges, pump_enable_time, stop,
              data_file, output_on=False, release=None):
    """Whole loop deck: the analog top with every block, its controls and probes."""
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT / 'spice/shalor_analog.sp'}
.include {kit_cells}

* Supplies, the bench's apart from the IP's
Vsupply vdd 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

Xana ref_clk b0 b1 b2 b3 b4 b5 bias_en precharge pump_en out_en sel0 sel1 sel_req rst_n
+ div_clk up_wide dn_wide clk_out vctrl vdd 0 shalor_analog
Cpin clk_out 0 {PIN_LOAD}

{reference_source(reference_edges, stop)}
{control_sources(code, pump_enable_time, stop, output_on)}

* Preset the filter and kick the tank
.ic v(vctrl)={preset:.6f} v(xana.p)={{vdd + 0.02}} v(xana.n)={{vdd - 0.02}}
{vctrl_hold(preset, release)}
* Hold the buffered clocks low through the operating point. The self-biased buffers sit at
* mid-rail there, which leaves the TSPC stages without a stable state to converge to.
.ic v(xana.c4)=0 v(xana.c2)=0

* Factor with KLU, which took 10% less CPU than the default solver on this deck and gave the
* same tank edges to within 0.1 fs over 4 ns. Tie every node to ground through 1 Tohm, because
* KLU alone lost the closed run's operating point at fast with vctrl held at its preset.
.options method=trap klu rshunt=1e12

.control
set num_threads=1
set numdgt=12
tran {MAX_STEP_S:.3e} {stop:.6e} 0 {MAX_STEP_S:.3e}
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(xana.p) v(xana.n) v(ref_clk) v(div_clk) v(vctrl) i(vsupply)
.endc
.end
"""


def tank_frequency(data, start, stop):
    # Differential zero crossings of the tank
    difference = data["v(xana.p)"] - data["v(xana.n)"]
    return measure.frequency(data["time"], difference, 0.0, start, stop)


def run_deck(folder, name, text):
    # Write, run and read one deck
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    output = spice.run(deck, folder)
    cpu = spice.last_cpu()
    data = measure.read_wrdata(folder / f"{name}.dat")
    return data, output, cpu


def open_loop(header, netlist, folder, code, preset, index):
    """Short run of the whole deck with the pump tri-stated; returns frequency and divider edges."""
    edges = np.arange(1, int(OPEN_STOP / REFERENCE_PERIOD) + 2) * REFERENCE_PERIOD
    text = loop_deck(header, netlist, f"Shalor loop, open-loop run {index}", code, preset,
                     edges, None, OPEN_STOP, f"open{index}.dat", output_on=True)
    data, _, _ = run_deck(folder, f"open{index}", text)
    frequency = tank_frequency(data, *OPEN_WINDOW)
    report(f"open-loop run {index}: vctrl {preset:.5f} V gives {frequency / 1e9:.6f} GHz")
    return frequency, data


def find_preset(header, netlist, folder, code, estimate, slope):
    """Secant on vctrl until the open-loop tank is within tolerance of 4.0 GHz."""

    # Run the estimate and a point a few MHz below it side by side
    voltages = [estimate, estimate - SECANT_SPREAD_HZ / slope]
    tasks = [lambda v=v, i=i: open_loop(header, netlist, folder, code, v, i)
             for i, v in enumerate(voltages)]
    points = [(v, f, d) for v, (f, d) in zip(voltages, spice.run_all(tasks, workers=2))]
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    if abs(best[1] - TARGET_HZ) <= PRESET_TOLERANCE_HZ:
        return best

    # Step by secant through the last two points
    for index in range(len(points), SECANT_RUNS):
        (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
        if f1 == f0:
            raise LoopError("secant stalled: two runs gave the same frequency")
        voltage = v1 - (f1 - TARGET_HZ) * (v1 - v0) / (f1 - f0)
        if not 0.2 <= voltage <= 1.0:
            raise LoopError(f"preset left the varactor's range: {voltage:.3f} V")
        frequency, data = open_loop(header, netlist, folder, code, voltage, index)
        points.append((voltage, frequency, data))
        if abs(frequency - TARGET_HZ) <= PRESET_TOLERANCE_HZ:
            return voltage, frequency, data
    raise LoopError(f"no preset within {PRESET_TOLERANCE_HZ / 1e6:g} MHz after {SECANT_RUNS} runs")


def phase_error_trace(data, first_edge, cycles):
    """Divider minus reference edge time at the detector's pins, one a reference cycle."""
    missing = [name for name in ("time", "v(ref_clk)", "v(div_clk)") if name not in data]
    if missing:
        raise LoopError(f"the loop waveform lacks {', '.join(missing)}")
    t = data["time"]
    reference = measure.crossings(t, data["v(ref_clk)"], EDGE_LEVEL_V, "rise")
    divider = measure.crossings(t, data["v(div_clk)"], EDGE_LEVEL_V, "rise")
    reference = reference[reference >= first_edge - REFERENCE_PERIOD / 4][:cycles + 1]
    if reference.size < cycles + 1:
        raise LoopError(f"{reference.size} reference edges after the step, {cycles + 1} needed")

    # Count one divider edge a reference period, so a wrong division ratio cannot pass
    half = REFERENCE_PERIOD / 2
    inside = divider[(divider >= reference[0] - half) & (divider < reference[-1] + half)]
    if inside.size != reference.size:
        raise LoopError(f"{inside.size} divider edges against {reference.size} reference edges")
    return reference, measure.phase_errors(reference, divider)


def settled_errors(errors, count=SETTLED_CYCLES):
    """Largest phase error magnitude and mean phase error over the last cycles, in s."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count or not np.all(np.isfinite(errors)):
        raise LoopError(f"need {count} finite phase errors, got {errors.size}")
    last = errors[-count:]
    return float(np.max(np.abs(last))), float(np.mean(last))


def agreement_pct(transistor, modelled, step=STEP_S):
    """Largest difference of two phase-error traces, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if transistor.shape != modelled.shape or transistor.ndim != 1 or transistor.size == 0:
        raise LoopError(f"traces of {transistor.shape} and {modelled.shape} cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(modelled))):
        raise LoopError("a phase-error trace holds a value that is not finite")
    return float(np.max(np.abs(transistor - modelled)) / step * 100)


def static_error(transistor, ideal, count=SETTLED_CYCLES):
    """Mean of the last cycles of the transistor trace less that of the offset-free model, in s."""
    _, transistor_mean = settled_errors(transistor, count)
    _, ideal_mean = settled_errors(ideal, count)
    return transistor_mean - ideal_mean


class Background(threading.Thread):
    """A function run beside the main work, whose result or error is taken when joined."""

    def __init__(self, function, *arguments, **keywords):
        super().__init__(daemon=True)
        self.function, self.arguments, self.keywords = function, arguments, keywords
        self.result, self.error = None, None
        self.start()

    def run(self):
        try:
            self.result = self.function(*self.arguments, **self.keywords)
        except Exception as error:  # raised again by value()
            self.error = error

    def value(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.result


def run(header, netlist, folder, vdd, band, cycles=CYCLES):
    """Fit, preset, step and closed-loop run, with the model's step beside it; returns the figures."""
    figures = {}
    folder = Path(folder)
    code = band.code

    # Fit the model beside the preset runs, from block decks at this corner
    fitting = Background(fit.measure, header, netlist, folder / "fit", vdd,
                         bank_hz=band.bank_hz, band=band)

    # Preset by secant
    preset, frequency, data = find_preset(header, netlist, folder, code, band.estimate, band.slope)
    figures["preset_vctrl"] = preset
    figures["preset_offset_mhz"] = (frequency - TARGET_HZ) / 1e6

    # Power at the preset, with 4.0 GHz out and every block running
    supply = -data["i(vsupply)"]
    figures["power_mw"] = measure.average_power(data["time"], supply, vdd, *POWER_WINDOW) * 1e3

    # Anchor the step to a settled divider edge
    t = data["time"]
    divider = measure.crossings(t, data["v(div_clk)"], EDGE_LEVEL_V, "rise")
    reference = measure.crossings(t, data["v(ref_clk)"], EDGE_LEVEL_V, "rise")
    anchors = divider[divider >= ANCHOR_AFTER]
    if anchors.size == 0 or reference.size == 0:
        raise LoopError("no divider or reference edge in the open-loop run to anchor the step")
    nominal = np.arange(1, int(OPEN_STOP / REFERENCE_PERIOD) + 2) * REFERENCE_PERIOD
    buffer_delay = reference[0] - nominal[0]
    anchor = anchors[0] - STEP_S
    report(f"anchor divider edge {anchors[0] * 1e9:.4f} ns, reference buffer delay "
           f"{buffer_delay * 1e12:.1f} ps")

    # Place every reference edge on the ideal grid through the anchor
    stop = anchor + cycles * REFERENCE_PERIOD + 2e-9
    count = int(stop / REFERENCE_PERIOD) + 2
    first = anchor - int(anchor / REFERENCE_PERIOD) * REFERENCE_PERIOD
    edges = first + np.arange(count) * REFERENCE_PERIOD - buffer_delay
    enable = anchor - REFERENCE_PERIOD / 2
    text = loop_deck(header, netlist, "Shalor loop, closed-loop run", code, preset, edges,
                     enable, stop, "closed.dat", release=enable - HOLD_BEFORE_ENABLE_S)
    data, _, cpu = run_deck(folder, "closed", text)
    report(f"closed-loop run of {stop * 1e9:.1f} ns took {cpu:.0f} s of CPU")
    figures["closed_cpu_minutes"] = cpu / 60

    # Line on vctrl at twice the tank frequency, over the last two reference periods
    end = data["time"][-1]
    window = (end - 2 * REFERENCE_PERIOD, end)
    line = 2 * tank_frequency(data, *window)
    figures["vctrl_ripple_mv"] = oscillator.line_amplitude(data["time"], data["v(vctrl)"], line,
                                                           *window) * 1e3

    # Phase error after the step
    reference, errors = phase_error_trace(data, anchor, cycles)
    figures["initial_error_ps"] = errors[0] * 1e12
    worst, mean = settled_errors(errors)
    figures["lock_error_ps"] = worst * 1e12
    figures["settled_mean_error_ps"] = mean * 1e12

    # Model the same step from the same offset, with and without its offsets
    parameters, fit_figures = fitting.value()
    figures.update(fit_figures)
    offset = frequency - TARGET_HZ
    modelled = model.step_response(parameters, STEP_S, cycles, offset_hz=offset, band=code)
    ideal = model.step_response(parameters.without_offsets(), STEP_S, cycles, offset_hz=offset,
                                band=code)
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, errors, modelled, ideal]),
               header="reference_edge_s transistor_s model_s model_without_offsets_s")
    figures["agreement_pct"] = agreement_pct(errors, modelled)
    figures["model_settled_mean_error_ps"] = settled_errors(modelled)[1] * 1e12
    signed = static_error(errors, ideal)
    figures["static_phase_error_ps"] = abs(signed) * 1e12
    figures["static_phase_error_signed_ps"] = signed * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()

    # Take the corner's header and cells from signoff
    header, netlist, folder, vdd = spice.signoff_inputs("loop")

    # Choose the band and tuning estimate from the oscillator alone
    band = tuning.choose_band_quickly(header, netlist, folder / "tuning")
    for key, value in band.figures.items():
        print(f"{key} = {value:.6g}", flush=True)

    # Run the whole deck and the model
    figures = run(header, netlist, folder / "loop", vdd, band, cycles=arguments.cycles)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
