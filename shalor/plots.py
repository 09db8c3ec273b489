"""Datasheet plots"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from shalor import measure, tuning

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/shalor/spec"
GDS = ROOT / "build/gds/vco_core.gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def pyplot():
    # Load matplotlib only for the charts, so that the layout plot runs without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def tuning_curves(table_path, output):
    """Frequency against vctrl for every code, from the tuning bench's table."""
    plt = pyplot()
    table = np.loadtxt(table_path, delimiter=",", skiprows=1)
    if table.ndim != 2 or table.shape[1] < 4:
        raise SystemExit(f"plots: {table_path} is not a tuning table")
    header = table_path.read_text().splitlines()[0].split(",")
    vctrl = np.array([float(name.split("_")[1]) for name in header[1:]])

    # Draw one line a code
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in table:
        code = int(row[0])
        axes.plot(vctrl, row[1:] / 1e9, color=plt.cm.viridis(code / 63), linewidth=0.8)
    axes.axhspan(3.90, 4.10, color="0.85", zorder=0, label="required 3.90 to 4.10 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, 64 codes, typical corner (extracted core)")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lock_transient(run_folder, output):
    """Phase error per reference cycle and vctrl against time, from the loop bench."""
    plt = pyplot()
    errors = np.loadtxt(run_folder / "phase_error.txt")
    data = measure.read_wrdata(run_folder / "closed.dat")
    start = errors[0, 0]

    # Draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    cycles = np.arange(len(errors))
    top.plot((errors[:, 0] - start) * 1e9, errors[:, 1] * 1e12, "o-", markersize=3,
             label="transistors")
    if errors.shape[1] > 2:
        top.plot((errors[:, 0] - start) * 1e9, errors[:, 2] * 1e12, "s--", markersize=2,
                 linewidth=0.8, label="model, fitted at the corner")
    top.axhline(50, color="r", linestyle="--", linewidth=0.8, label="limit, last 8 cycles")
    top.axhline(-50, color="r", linestyle="--", linewidth=0.8)
    top.axvspan((errors[-8, 0] - start) * 1e9, (errors[-1, 0] - start) * 1e9, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Lock after a 100 ps step, {cycles[-1]} cycles, typical (extracted core)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    # Average vctrl over 1 ns, since the varactor puts a ripple at twice the tank frequency on it
    grid = np.arange(start - 8e-9, data["time"][-1], 5e-12)
    vctrl = np.interp(grid, data["time"], data["v(vctrl)"])
    window = np.ones(200) / 200
    average = np.convolve(vctrl, window, mode="valid")
    bottom.plot((grid[:average.size] + 0.5e-9 - start) * 1e9, average, linewidth=0.8)
    bottom.set_xlabel("time after the step (ns)")
    bottom.set_ylabel("vctrl, 1 ns mean (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def phase_noise(csv_path, output):
    """Output phase noise by source through the loop, from the blocks bench's noise estimate."""
    plt = pyplot()
    table = np.genfromtxt(csv_path, delimiter=",", names=True)
    if table.dtype.names is None or "frequency_hz" not in table.dtype.names or table.size < 2:
        raise SystemExit(f"plots: {csv_path} is not a phase-noise table")
    sources = [name for name in table.dtype.names if name not in ("frequency_hz", "free_running_dbc")]
    frequency = table["frequency_hz"]

    # Draw each source, their sum and the free-running oscillator
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    total = np.zeros(frequency.size)
    for name in sources:
        axes.semilogx(frequency, table[name], linewidth=0.9, label=name.removesuffix("_dbc"))
        total += 10 ** (table[name] / 10)
    axes.semilogx(frequency, 10 * np.log10(total), color="k", linewidth=1.5, label="total")
    axes.semilogx(frequency, table["free_running_dbc"], color="k", linestyle="--", linewidth=0.8,
                  label="free-running oscillator")
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-200, float(np.min(10 * np.log10(total))) - 40), float(np.max(table["free_running_dbc"])) + 5)
    axes.set_title("Phase noise by source, slow corner (estimate, extracted core)")
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def layout_image(gds, output, height=600):
    """The drawn cell in the kit's layer colours, every layer shown and the whole cell in view."""
    from klayout import lay

    if not gds.is_file():
        raise SystemExit(f"plots: {gds} is missing, run make layout first")

    # Open the cell on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)

    # Take the kit's colours if the kit has them, and the viewer's own otherwise
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES), True)
    else:
        print(f"plots: {LAYER_PROPERTIES} not found, using default layer colours")

    # Show every layer, since the kit's file hides some
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = True
        view.set_layer_properties(layers, properties)
        layers.next()

    # Fit the cell with a small margin into an image of its own aspect ratio
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        raise SystemExit(f"plots: {gds} holds an empty cell")
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    width = round(height * box.width() / box.height())
    view.save_image_with_options(str(output), width, height, 0, 2, 0, box, False)
    print(f"plots: wrote {output}, {width} x {height} px")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", type=Path, default=RUNS / "tuning/typ" / tuning.TABLE_NAME)
    parser.add_argument("--loop", type=Path, default=RUNS / "loop/typ/loop")
    parser.add_argument("--noise", type=Path, default=RUNS / "blocks/slow/noise/phase_noise.csv")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--layout", action="store_true", help="draw only the layout, which needs no run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)

    # Draw the layout alone
    if arguments.layout:
        layout_image(arguments.gds, arguments.output / "layout.png")
        return 0

    # Draw every plot
    tuning_curves(arguments.tuning, arguments.output / "tuning_typ.png")
    lock_transient(arguments.loop, arguments.output / "lock_typ.png")
    phase_noise(arguments.noise, arguments.output / "phase_noise_slow.png")
    layout_image(arguments.gds, arguments.output / "layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
