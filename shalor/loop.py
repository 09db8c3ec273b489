"""Closed-loop bench"""

import contextlib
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

# Supply power over one reference period of a run at the preset with the whole post-divider and
# 4.0 GHz out
POWER_WINDOW = (22e-9, 30e-9)
POWER_CORNER = "typ"

# Post-divider sequencer held as the logic holds it while the loop settles
# Until lock the logic keeps out_en low, so the sequencer's flip-flops hold every path off and none of
# them changes state. The preset and closed runs therefore take the sequencer as its three outputs
# held low through a gate's resistance, which takes about a third of the deck's devices out of every
# time point. Its clock buffers stay, and they drive their wires without the flip-flops' clock pins.
SEQUENCER = "postdiv_sequencer"
SEQUENCER_PORTS = ("c1_logic", "c1_logic_b", "sel0", "sel1", "sel_req", "out_en", "rst_n",
                   "on4", "on2", "on1", "vdd", "vss")
SEQUENCER_OUTPUTS = ("on4", "on2", "on1")

# First divider edge that the step is anchored to, late enough that a whole divider period
# still fits in the open-loop run
ANCHOR_AFTER = 21e-9

# Largest distance between the divider edge that an early closed run was placed on and the edge
# that the open-loop run at its preset then gave
ANCHOR_TOLERANCE_S = 1e-12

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


def hold_sequencer(cells, high=()):
    """Cells netlist text with the post-divider's sequencer replaced by its outputs held.

    Each output is held low, or high when named in high, through a gate's output resistance.
    """
    unknown = sorted(set(high) - set(SEQUENCER_OUTPUTS))
    if unknown:
        raise LoopError(f"{SEQUENCER} has no output {', '.join(unknown)}")
    lines = cells.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", SEQUENCER]]
    if len(starts) != 1:
        raise LoopError(f"the cells netlist defines {SEQUENCER} {len(starts)} times, once needed")
    start = starts[0]
    ports = tuple(lines[start].split()[2:])
    if ports != SEQUENCER_PORTS:
        raise LoopError(f"{SEQUENCER} has ports {' '.join(ports)}, expected {' '.join(SEQUENCER_PORTS)}")
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[:1] == [".ends"]]
    if not ends or lines[ends[0]].split()[1:] not in ([], [SEQUENCER]):
        raise LoopError(f"{SEQUENCER} has no .ends of its own")
    held = [f"R{name} {name} {'vdd' if name in high else 'vss'} {CONTROL_OHM}" for name in SEQUENCER_OUTPUTS]
    return "\n".join(lines[:start + 1] + held + lines[ends[0]:]) + "\n"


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
* Keep only the vectors written out, because the closed run would otherwise hold about 2 GB
save v(xana.p) v(xana.n) v(ref_clk) v(div_clk) v(vctrl) i(vsupply)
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
                     edges, None, OPEN_STOP, f"open{index}.dat")
    data, _, _ = run_deck(folder, f"open{index}", text)
    frequency = tank_frequency(data, *OPEN_WINDOW)
    report(f"open-loop run {index}: vctrl {preset:.5f} V gives {frequency / 1e9:.6f} GHz")
    return frequency, data


def power_run(header, netlist, folder, code, preset, vdd):
    """Supply power in mW at the preset, with the whole post-divider and 4.0 GHz out."""
    edges = np.arange(1, int(OPEN_STOP / REFERENCE_PERIOD) + 2) * REFERENCE_PERIOD
    text = loop_deck(header, netlist, "Shalor loop, power at the preset", code, preset, edges,
                     None, OPEN_STOP, "power.dat", output_on=True)
    data, _, _ = run_deck(folder, "power", text)
    power = measure.average_power(data["time"], -data["i(vsupply)"], vdd, *POWER_WINDOW) * 1e3
    report(f"power at the preset with 4.0 GHz out: {power:.2f} mW")
    return power


def first_points(header, netlist, folder, code, estimate, slope):
    """The estimate and a point a few MHz below it, run side by side."""
    voltages = [estimate, estimate - SECANT_SPREAD_HZ / slope]
    tasks = [lambda v=v, i=i: open_loop(header, netlist, folder, code, v, i)
             for i, v in enumerate(voltages)]
    return [(v, f, d) for v, (f, d) in zip(voltages, spice.run_all(tasks, workers=2))]


def within_tolerance(point):
    # Preset close enough to 4.0 GHz
    return abs(point[1] - TARGET_HZ) <= PRESET_TOLERANCE_HZ


def secant_voltage(points):
    """Next vctrl by secant through the last two points."""
    (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
    if f1 == f0:
        raise LoopError("secant stalled: two runs gave the same frequency")
    voltage = v1 - (f1 - TARGET_HZ) * (v1 - v0) / (f1 - f0)
    if not 0.2 <= voltage <= 1.0:
        raise LoopError(f"preset left the varactor's range: {voltage:.3f} V")
    return voltage


def find_preset(header, netlist, folder, code, estimate, slope, points=None):
    """Secant on vctrl until the open-loop tank is within tolerance of 4.0 GHz."""
    if points is None:
        points = first_points(header, netlist, folder, code, estimate, slope)
    best = min(points, key=lambda point: abs(point[1] - TARGET_HZ))
    if within_tolerance(best):
        return best

    # Step by secant through the last two points
    for index in range(len(points), SECANT_RUNS):
        voltage = secant_voltage(points)
        frequency, data = open_loop(header, netlist, folder, code, voltage, index)
        points.append((voltage, frequency, data))
        if within_tolerance(points[-1]):
            return voltage, frequency, data
    raise LoopError(f"no preset within {PRESET_TOLERANCE_HZ / 1e6:g} MHz after {SECANT_RUNS} runs")


def anchor_edge(data):
    """Number and time of the first divider edge after ANCHOR_AFTER, and the reference buffer's delay."""
    missing = [name for name in ("time", "v(ref_clk)", "v(div_clk)") if name not in data]
    if missing:
        raise LoopError(f"the open-loop waveform lacks {', '.join(missing)}")
    divider = measure.crossings(data["time"], data["v(div_clk)"], EDGE_LEVEL_V, "rise")
    reference = measure.crossings(data["time"], data["v(ref_clk)"], EDGE_LEVEL_V, "rise")
    later = np.flatnonzero(divider >= ANCHOR_AFTER)
    if later.size == 0 or reference.size == 0:
        raise LoopError("no divider or reference edge in the open-loop run to anchor the step")
    return int(later[0]), float(divider[later[0]]), float(reference[0] - REFERENCE_PERIOD)


def predicted_anchor(points, voltage):
    """Anchor edge at a new vctrl, interpolated between the last two open-loop runs, or None.

    None means the two runs anchor on different divider edges, so no line joins them.
    """
    (v0, _, data0), (v1, _, data1) = points[-2], points[-1]
    number0, edge0, delay = anchor_edge(data0)
    number1, edge1, _ = anchor_edge(data1)
    if number0 != number1 or v0 == v1:
        return None
    return number0, edge0 + (edge1 - edge0) * (voltage - v0) / (v1 - v0), delay


def anchor_holds(prediction, data):
    """Whether an open-loop run at the preset gives the predicted anchor edge, within tolerance."""
    number, edge, _ = prediction
    actual_number, actual_edge, _ = anchor_edge(data)
    return actual_number == number and abs(actual_edge - edge) <= ANCHOR_TOLERANCE_S


def closed_run(header, netlist, folder, code, preset, edge, buffer_delay, cycles):
    """The 40-cycle run with the step placed on a divider edge; returns data, first reference edge, CPU."""
    report(f"closed-loop run at {preset:.5f} V on the divider edge at {edge * 1e9:.4f} ns, "
           f"reference buffer delay {buffer_delay * 1e12:.1f} ps")

    # Place every reference edge on the ideal grid through the anchor
    anchor = edge - STEP_S
    stop = anchor + cycles * REFERENCE_PERIOD + 2e-9
    count = int(stop / REFERENCE_PERIOD) + 2
    first = anchor - int(anchor / REFERENCE_PERIOD) * REFERENCE_PERIOD
    edges = first + np.arange(count) * REFERENCE_PERIOD - buffer_delay
    enable = anchor - REFERENCE_PERIOD / 2
    text = loop_deck(header, netlist, "Shalor loop, closed-loop run", code, preset, edges,
                     enable, stop, "closed.dat", release=enable - HOLD_BEFORE_ENABLE_S)
    data, _, cpu = run_deck(folder, "closed", text)
    report(f"closed-loop run of {stop * 1e9:.1f} ns took {cpu:.0f} s of CPU")
    return data, anchor, cpu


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
    """A function run beside the main work, whose result or error is taken when joined.

    foremost gives its decks the bench's next free worker first, as for the closed run.
    """

    def __init__(self, function, *arguments, foremost=False, **keywords):
        super().__init__(daemon=True)
        self.function, self.arguments, self.keywords = function, arguments, keywords
        self.foremost = foremost
        self.result, self.error = None, None
        self.start()

    def run(self):
        try:
            with spice.foremost() if self.foremost else contextlib.nullcontext():
                self.result = self.function(*self.arguments, **self.keywords)
        except Exception as error:  # raised again by value()
            self.error = error

    def value(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.result


def run(header, netlist, folder, vdd, band, cycles=CYCLES, power=True):
    """Fit, preset, step and closed-loop run, with the model's step beside it; returns the figures.

    power runs the whole deck with 4.0 GHz out beside the closed run for the supply power.
    """
    figures = {}
    folder = Path(folder)
    code = band.code

    # Hold the post-divider's sequencer for the gated runs
    gated = folder / "cells_gated.spice"
    folder.mkdir(parents=True, exist_ok=True)
    gated.write_text(hold_sequencer(Path(netlist).read_text()))

    # Start the closed run at the first secant point beside the open-loop run that checks it
    # The anchor edge is interpolated between the first two runs. The early run is kept only if the
    # check lands within the preset tolerance and on the predicted edge, so it is the same run as
    # one started after the check, a whole open-loop run sooner.
    points = first_points(header, gated, folder, code, band.estimate, band.slope)

    # Fit the model beside the preset and closed runs, from block decks at this corner
    # It leaves out the dead-zone and spur decks, which the blocks bench reports, and its decks take
    # a worker only after the preset and closed runs, since the closed run waits for none of them.
    fitting = Background(fit.measure, header, netlist, folder / "fit", vdd,
                         bank_hz=band.bank_hz, band=band, spur_and_dead_zone=False)
    early = None
    if not within_tolerance(min(points, key=lambda point: abs(point[1] - TARGET_HZ))):
        voltage = secant_voltage(points)
        prediction = predicted_anchor(points, voltage)
        if prediction is not None:
            _, edge, delay = prediction
            early = (voltage, prediction,
                     Background(closed_run, header, gated, folder, code, voltage, edge, delay, cycles,
                                foremost=True))
        frequency, data = open_loop(header, gated, folder, code, voltage, len(points))
        points.append((voltage, frequency, data))

    # Preset by secant
    preset, frequency, data = find_preset(header, gated, folder, code, band.estimate, band.slope,
                                          points)
    figures["preset_vctrl"] = preset
    figures["preset_offset_mhz"] = (frequency - TARGET_HZ) / 1e6
    _, edge, buffer_delay = anchor_edge(data)

    # Measure the power beside the closed run
    if power:
        powering = Background(power_run, header, netlist, folder, code, preset, vdd)

    # Keep the early closed run, or run it again at the preset
    kept = early is not None and early[0] == preset and anchor_holds(early[1], data)
    if kept:
        data, anchor, cpu = early[2].value()
    else:
        if early is not None:
            # Let the early run finish before its files are written again
            report("the early closed run missed its preset or anchor, and runs again")
            early[2].join()
        data, anchor, cpu = closed_run(header, gated, folder, code, preset, edge, buffer_delay, cycles)
    figures["closed_cpu_minutes"] = cpu / 60
    figures["step_ps"] = (edge - anchor) * 1e12
    figures["early_closed_run"] = int(kept)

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
    step = edge - anchor
    modelled = model.step_response(parameters, step, cycles, offset_hz=offset, band=code)
    ideal = model.step_response(parameters.without_offsets(), step, cycles, offset_hz=offset,
                                band=code)
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, errors, modelled, ideal]),
               header="reference_edge_s transistor_s model_s model_without_offsets_s")
    figures["agreement_pct"] = agreement_pct(errors, modelled)
    figures["model_settled_mean_error_ps"] = settled_errors(modelled)[1] * 1e12
    signed = static_error(errors, ideal)
    figures["static_phase_error_ps"] = abs(signed) * 1e12
    figures["static_phase_error_signed_ps"] = signed * 1e12
    if power:
        figures["power_mw"] = powering.value()
    return figures


def main(argv=None):
    parser = spice.bench_parser(__doc__)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args(argv)
    spice.set_workers(arguments.workers)

    # Take the corner's header and cells from signoff
    header, netlist, folder, vdd = spice.signoff_inputs("loop")

    # Choose the band and tuning estimate from the oscillator alone
    band = tuning.choose_band_quickly(header, netlist, folder / "tuning")
    for key, value in band.figures.items():
        print(f"{key} = {value:.6g}", flush=True)

    # Run the whole deck and the model
    # Measure the power only at the typical corner, where the specification states it
    # The preset and closed runs take the next free worker first, since they are the bench's
    # critical path.
    power = os.environ.get("SIGNOFF_CORNER") == POWER_CORNER
    with spice.foremost():
        figures = run(header, netlist, folder / "loop", vdd, band, cycles=arguments.cycles,
                      power=power)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
