"""Registered outputs of the control logic"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("shalor_*.sv"))
TOP = "shalor_ctrl"

# Outputs that the analog blocks take without a clock of their own
ANALOG_OUTPUTS = ("band", "bias_en", "precharge", "pump_en", "out_en", "postdiv_sel", "sel_req")

# Cells of Yosys's generic library
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_([PN])[PN01]*_$")
GATES = {"$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
         "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_MUX4_", "$_MUX8_", "$_MUX16_",
         "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_"}
INVERTERS = {"$_NOT_": True, "$_BUF_": False}


class OutputError(RuntimeError):
    """A netlist that cannot be read."""


def report(text):
    print(f"outputs: {text}", file=sys.stderr, flush=True)


def read_module(path, top=TOP):
    """Cells and ports of the top module of a Yosys JSON netlist."""
    try:
        netlist = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise OutputError(f"the netlist {path} cannot be read: {error}") from None
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if not isinstance(module, dict) or "ports" not in module or "cells" not in module:
        raise OutputError(f"the netlist {path} has no module {top} with ports and cells")
    return module


def drivers(module):
    """Map of each driven bit to the cell that drives it, with the cell's type and connections."""
    driven = {}
    for name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if kind not in GATES and not FLOP.match(kind):
            raise OutputError(f"cell {name} is of type {kind}, neither a generic gate nor a flip-flop")
        output = "Q" if FLOP.match(kind) else "Y"
        bits = cell.get("connections", {}).get(output)
        if not bits:
            raise OutputError(f"cell {name} of type {kind} has no {output} connection")
        for bit in bits:
            if bit in driven:
                raise OutputError(f"bit {bit} has two drivers, {driven[bit][0]} and {name}")
            driven[bit] = (name, kind, cell["connections"])
    return driven


def bit_names(module):
    """A readable name for each bit, from the ports and the named nets."""
    names = {}
    for source in ("netnames", "ports"):
        for name, entry in module.get(source, {}).items():
            bits = entry.get("bits", [])
            for index, bit in enumerate(bits):
                if source == "ports" or (not entry.get("hide_name") and bit not in names):
                    names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    return names


def clock_domain(bit, driven, names, inverted=False):
    """Clock source and edge of a flip-flop's clock bit, through any inverters and buffers."""
    while bit in driven and driven[bit][1] in INVERTERS:
        _, kind, connections = driven[bit]
        inverted ^= INVERTERS[kind]
        bit = connections["A"][0]
    return names.get(bit, f"bit {bit}"), "fall" if inverted else "rise"


def sources(bit, module, driven, names):
    """Flip-flops and input ports that reach one output bit through gates alone.

    Returns a map of each flip-flop to its clock domain, and the input ports met.
    """
    inputs = {bit for entry in module["ports"].values() if entry.get("direction") == "input"
              for bit in entry.get("bits", [])}
    flops, ports = {}, set()
    pending, seen = [bit], set()
    while pending:
        bit = pending.pop()
        if bit in seen or bit in ("0", "1", "x", "z"):
            continue
        seen.add(bit)
        if bit in inputs:
            ports.add(names.get(bit, f"bit {bit}"))
            continue
        if bit not in driven:
            raise OutputError(f"bit {names.get(bit, bit)} has no driver")
        name, kind, connections = driven[bit]
        flop = FLOP.match(kind)
        if flop:
            clock = connections.get("C")
            if not clock:
                raise OutputError(f"flip-flop {name} has no clock")
            flops[names.get(bit, name)] = clock_domain(clock[0], driven, names,
                                                       inverted=flop.group(2) == "N")
            continue
        for pin, bits in connections.items():
            if pin != "Y":
                pending.extend(bits)
    return flops, ports


def check(module, outputs=ANALOG_OUTPUTS):
    """Outputs whose bits are not each taken from flip-flops of distinct clock edges.

    Returns a map of each failing bit to its reason. Flip-flops on different clocks may meet in a
    gate, because that is how a lost reference or a disable forces an output at once. Two on the
    same clock edge may not, because they switch together and the gate can glitch between them.
    """
    driven = drivers(module)
    names = bit_names(module)
    failing = {}
    for output in outputs:
        entry = module["ports"].get(output)
        if entry is None or entry.get("direction") != "output":
            raise OutputError(f"the netlist has no output {output}")
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            label = output if len(bits) == 1 else f"{output}[{index}]"
            flops, ports = sources(bit, module, driven, names)
            domains = {}
            for flop, domain in flops.items():
                domains.setdefault(domain, []).append(flop)
            shared = {domain: sorted(members) for domain, members in domains.items() if len(members) > 1}
            if ports:
                failing[label] = f"passes the inputs {', '.join(sorted(ports))} through gates"
            elif shared:
                (clock, edge), members = sorted(shared.items())[0]
                failing[label] = (f"{len(members)} flip-flops on the {edge} of {clock} meet in gates: "
                                  f"{', '.join(members)}")
            report(f"{label}: {len(flops)} flip-flops, {'fails' if label in failing else 'passes'}")
    return failing


def synthesise(json_path):
    """Synthesise the control logic to Yosys's generic gates and write it as JSON."""
    script = (f"read_slang {' '.join(map(str, RTL))} --top {TOP}; hierarchy -check -top {TOP}; "
              f"synth -top {TOP} -flatten; write_json {json_path}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise OutputError(f"yosys stopped: {run.stderr.strip() or run.stdout.strip()}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist, written here when --synthesise is given")
    parser.add_argument("--synthesise", action="store_true", help="synthesise the RTL first")
    arguments = parser.parse_args()
    if arguments.synthesise:
        report(f"synthesising {TOP} to {arguments.netlist}")
        synthesise(arguments.netlist)
    failing = check(read_module(arguments.netlist))
    for label, reason in failing.items():
        report(f"{label} {reason}")
    print(f"combinational_outputs = {len(failing)}")
    if failing:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except OutputError as error:
        print(f"outputs: {error}", file=sys.stderr)
        sys.exit(1)
