"""Block swaps in the development loop"""

import argparse
import sys
import tomllib
from pathlib import Path

from shalor import loop, tuning

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")

# Swap order: one group a stage, each kept locked before the next
STAGES = (
    ("behavioural", ()),
    ("filter", ("loop_filter",)),
    ("pump and bias", ("charge_pump", "bias_gen")),
    ("detector", ("pfd",)),
    ("dividers", ("cml_div2", "cml2cmos", "tspc_div2")),
    ("oscillator", ("vco_core", "coil")),
    ("post-divider", ("postdiv",)),
)


def corner_header(name):
    """Model and corner lines for a hand run, as the locked corners give them."""
    limits = tomllib.loads((ROOT / "signoff/shalor.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"swaps: no corner {name!r} in the locked limits")
    corner = corners[name]
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_{hbt}",
        f".lib {MODELS / 'cornerDIO.lib'} dio_{'tt' if process == 'tt' else process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n", corner["vdd"]


def stage_netlist(transistor_blocks):
    """Cells netlist: transistors for the swapped blocks, behavioural models for the rest."""
    parts = []
    for block in loop.BLOCKS:
        if block in transistor_blocks:
            parts.append(f".include {ROOT / 'spice' / (block + '.sp')}")
        else:
            parts.append(f".include {ROOT / 'benches/behavioural' / (block + '.sp')}")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", type=int, required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--cycles", type=int, default=loop.CYCLES)
    parser.add_argument("--code", type=int, default=32)
    parser.add_argument("--estimate", type=float, default=0.6)
    parser.add_argument("--slope", type=float, default=120e6)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    # Gather the blocks swapped so far
    transistor_blocks = set()
    for _, blocks in STAGES[1:arguments.stage + 1]:
        transistor_blocks.update(blocks)
    name = STAGES[arguments.stage][0]
    folder = Path(arguments.folder or ROOT / "build/swaps" / f"stage{arguments.stage}")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"swaps: stage {arguments.stage} ({name}), transistors: "
          f"{', '.join(sorted(transistor_blocks)) or 'none'}", flush=True)

    # Write header and netlist
    header, vdd = corner_header(arguments.corner)
    (folder / "header.sp").write_text(header)
    (folder / "cells.sp").write_text(stage_netlist(transistor_blocks))

    # Choose the band once the oscillator is on transistors
    code, estimate, slope = arguments.code, arguments.estimate, arguments.slope
    if "vco_core" in transistor_blocks:
        band = tuning.choose_band(folder / "header.sp", folder / "cells.sp", folder / "tuning")
        code, estimate, slope = band.code, band.estimate, band.slope
        for key, value in band.figures.items():
            print(f"{key} = {value:.6g}")

    # Run the loop
    figures = loop.run(folder / "header.sp", folder / "cells.sp", folder / "loop", vdd, code,
                       estimate, slope, cycles=arguments.cycles)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
