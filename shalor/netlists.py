"""Netlist build check"""

import re
import sys
import tempfile
from pathlib import Path

from shalor import spice

ROOT = Path(__file__).resolve().parent.parent

# Port order of every block, as the analog top wires them
PORTS = {
    "coil": "p n ct",
    "vco_core": "p n vctrl b0 b1 b2 b3 b4 b5 ibias vdd vss bypass",
    "cml_div2": "ip in op on ibias vdd vss",
    "cml2cmos": "ip in out vdd vss",
    "tspc_div2": "clk q qb vdd vss",
    "pfd": "ref div up upb dn dnb up_wide dn_wide vdd vss",
    "charge_pump": "up upb dn dnb en out ibias vdd vss",
    "loop_filter": "vctrl precharge vmid vdd vss",
    "bias_gen": "en ibias_vco ibias_div ibias_cp vmid vdd vss",
    "postdiv": "c4 c2 c1 sel0 sel1 sel_req out_en rst_n clk_out vdd vss",
}
TOP_PORTS = ("ref_clk b0 b1 b2 b3 b4 b5 bias_en precharge pump_en out_en sel0 sel1 sel_req "
             "rst_n div_clk up_wide dn_wide clk_out vctrl vdd vss")


class NetlistError(RuntimeError):
    """A block file that does not build."""


def subcircuits(text):
    """Names and ports of each .subckt, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            found[fields[1].lower()] = " ".join(ports).lower()
    return found


def check_file(path, name, ports, own):
    # Check title, ports and the m= rule
    text = path.read_text()
    if not text.startswith("*"):
        raise NetlistError(f"{path} does not open with a title line")
    found = subcircuits(text)
    if name not in found:
        raise NetlistError(f"{path} defines no subcircuit {name}")
    if found[name] != ports:
        raise NetlistError(f"{path}: {name} has ports '{found[name]}', expected '{ports}'")
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = [field for field in fields[1:] if "=" not in field][-1].lower()
        if model in own and any(field.lower().startswith("m=") for field in fields):
            raise NetlistError(f"{path}: m= on an instance of {model}")


def main():
    # Gather every subcircuit the project defines
    own = set()
    for path in sorted((ROOT / "spice").glob("*.sp")):
        own.update(subcircuits(path.read_text()))

    # Check every block file
    for name, ports in PORTS.items():
        path = ROOT / "spice" / f"{name}.sp"
        print(f"netlists: {path.relative_to(ROOT)}", flush=True)
        check_file(path, name, ports, own)
    print("netlists: spice/shalor_analog.sp", flush=True)
    check_file(ROOT / "spice/shalor_analog.sp", "shalor_analog", TOP_PORTS, own)

    # Parse the whole analog top in ngspice, with a two-step transient from zero so no operating point is needed
    includes = "\n".join(f".include {ROOT / 'spice' / (name + '.sp')}" for name in PORTS)
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    deck = f"""* Shalor netlist parse
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{includes}
.include {ROOT / 'spice/shalor_analog.sp'}
.param vdd=1.2
Vsupply vdd 0 1.2
Xana {' '.join('0' for _ in TOP_PORTS.split()[:-2])} vdd 0 shalor_analog
.control
tran 1p 2p uic
echo parsed
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "parse.sp"
        path.write_text(deck)
        output = spice.run(path, folder)
    if "parsed" not in output:
        raise NetlistError("ngspice did not reach the end of the parse deck")
    print("netlists: the analog top parses in ngspice", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
