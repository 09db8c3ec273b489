"""Mid-rail switch figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from shalor import measure, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "switches.sp"
CELLS = ROOT / "spice"
CELL_FILES = ("vco_core.sp", "loop_filter.sp")
STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")

# Crossings as process, passives, temperature and supply
CROSSINGS = {
    "typ": ("tt", "typ", 27, 1.2),
    "slow": ("ss", "wcs", 125, 1.14),
    "fast": ("ff", "bcs", -40, 1.26),
    "slow_cold": ("ss", "wcs", -40, 1.14),
}

# Switches of the deck, each a column of current through it
SWITCHES = ("precharge", "bypass", "tail")
COLUMNS = ("pass_v",) + tuple(f"{name}_a" for name in SWITCHES) + ("open_a",)
STEP_V = 1e-3

# Voltages that the switches pass in the circuit, vmid and the diode's over the crossings
PASS_SPAN_V = (0.55, 0.62)
LIMIT_OHM = 1e3

# vctrl's range in lock, where the open filter's leakage is read
LEAK_POINTS_V = (0.35, 0.85)


def report(text):
    print(f"switches: {text}", file=sys.stderr, flush=True)


def header_lines(crossing, pdk_root=None):
    """The kit's model libraries, temperature and supply of a crossing, as signoff writes them."""
    if crossing not in CROSSINGS:
        raise ValueError(f"unknown crossing {crossing!r}, choose from {', '.join(CROSSINGS)}")
    process, passives, temperature, supply = CROSSINGS[crossing]
    models = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {models / 'cornerRES.lib'} res_{passives}",
            f".lib {models / 'cornerCAP.lib'} cap_{passives}",
            f".lib {models / 'cornerHBT.lib'} hbt_{passives}",
            f".lib {models / 'cornerDIO.lib'} dio_{process}",
            f".temp {temperature}", f".param vdd={supply}"]


def write_deck(path, crossing, pdk_root=None, cells=CELLS):
    """The switch deck at a crossing, with the schematic cells and the kit's cells after them."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"* Mid-rail switches at the crossing {crossing}", ""]
    lines += header_lines(crossing, pdk_root)
    lines += [f".include {Path(cells).resolve() / name}" for name in CELL_FILES]
    lines += [f".include {pdk_root / STDCELL_SPICE}", ""]
    body = DECK.read_text().splitlines()
    lines += body[1:]
    Path(path).write_text("\n".join(lines) + "\n")


def read_run(path):
    """Columns of one run of the deck, with the passed voltage rising."""
    data = measure.read_wrdata(path)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise measure.MeasurementError(f"{path} lacks the columns {missing}")
    if np.any(np.diff(data["pass_v"]) <= 0):
        raise measure.MeasurementError(f"{path} does not sweep the passed voltage upwards")
    return {name: data[name] for name in COLUMNS}


def on_resistance(closed, opened, name, span=PASS_SPAN_V, step=STEP_V):
    """Largest on-resistance of a switch over the span, and the passed voltage where it lies.

    The switch's conductance is the closed run's current less the open run's over the step, which
    removes the resistor or leakage beside it.
    """
    if name not in SWITCHES:
        raise measure.MeasurementError(f"unknown switch {name!r}")
    passed = measure._vector(closed["pass_v"], "closed passed voltage", minimum=2)
    other = measure._vector(opened["pass_v"], "open passed voltage", minimum=2)
    if other.size != passed.size or not np.allclose(passed, other, rtol=0, atol=1e-6):
        raise measure.MeasurementError("the closed and open runs sweep different voltages")
    column = f"{name}_a"
    closed_a = measure._vector(closed[column], f"closed {column}")
    opened_a = measure._vector(opened[column], f"open {column}")
    if not closed_a.size == opened_a.size == passed.size:
        raise measure.MeasurementError(f"{column} has {closed_a.size} and {opened_a.size} points "
                                       f"for {passed.size} voltages")
    current = closed_a - opened_a

    # Keep the passed voltages inside the span
    inside = (passed >= span[0] - 1e-9) & (passed <= span[1] + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"the sweep has fewer than two points from {span[0]} to {span[1]} V")
    conductance = current[inside] / step
    if np.any(conductance <= 0):
        raise measure.MeasurementError(f"the {name} switch conducts no more closed than open")

    # Take the worst
    resistance = 1.0 / conductance
    worst = int(np.argmax(resistance))
    return float(resistance[worst]), float(passed[inside][worst])


def open_leakage(opened, level):
    """Current that vctrl drives into the open filter at a level, from the open run."""
    passed = measure._vector(opened["pass_v"], "open passed voltage", minimum=2)
    level = measure._number(level, "level")
    if not passed[0] <= level <= passed[-1]:
        raise measure.MeasurementError(f"{level} V lies outside the sweep {passed[0]} to {passed[-1]} V")
    return float(np.interp(level, passed, measure._vector(opened["open_a"], "open current")))


def figures(closed, opened):
    """Each switch's worst on-resistance and where it lies, and the open filter's leakage."""
    values = {}
    for name in SWITCHES:
        resistance, where = on_resistance(closed, opened, name)
        values[f"{name}_ohm"] = resistance
        values[f"{name}_at_v"] = where
    for label, level in zip(("low", "high"), LEAK_POINTS_V):
        values[f"open_leak_{label}_pa"] = open_leakage(opened, level) * 1e12
    return values


def run(crossing, folder, cells=CELLS):
    """Run the deck at a crossing in folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "switches.sp"
    write_deck(deck, crossing, cells=cells)
    report(f"running the switch deck at {crossing}")
    text = spice.run(deck, folder, outputs=["switches_on.dat", "switches_off.dat"])
    values = figures(read_run(folder / "switches_on.dat"), read_run(folder / "switches_off.dat"))
    values["vctrl_load_pf"] = spice.figures(text, ["vctrl_load_f"])["vctrl_load_f"] * 1e12
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="On-resistance of the mid-rail switches at the crossings")
    parser.add_argument("--out", required=True, help="folder for the decks and their results")
    parser.add_argument("--cells", default=CELLS, help="folder of the vco_core.sp and loop_filter.sp to run")
    parser.add_argument("crossings", nargs="*", default=list(CROSSINGS), help="crossings to run")
    options = parser.parse_args(arguments)

    # Run each crossing and judge the switches against the limit
    failed = []
    for crossing in options.crossings:
        values = run(crossing, Path(options.out) / crossing, options.cells)
        for name, value in values.items():
            print(f"{crossing}_{name} = {value:.6g}", flush=True)
        failed += [f"{crossing} {name}" for name in SWITCHES if values[f"{name}_ohm"] > LIMIT_OHM]
    if failed:
        report(f"over {LIMIT_OHM:g} ohm: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
