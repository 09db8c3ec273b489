"""Current paths of the drawn core"""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vco_core.gds"
NOTES = ROOT / "build" / "gds" / "vco_core_paths.json"

# Drawing and label layers of the kit
LAYERS = {
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
LABEL = 25
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
        "via4": ("metal4", "metal5"), "topvia1": ("metal5", "topmetal1"), "topvia2": ("topmetal1", "topmetal2")}

# Sheet resistance in ohm a square, typical (SG13G2 Process Specification, Rev. 1.2, section 2.13)
SHEET = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
         "topmetal1": 0.018, "topmetal2": 0.011}

# Resistance of one via in ohm, typical (SG13G2 Process Specification, Rev. 1.2, section 2.14).
# Via1 to Via4 spread from 5 to 20 ohm. The section gives no TopVia2 figure, so TopVia2 takes
# TopVia1's 2.2 ohm, an upper bound for a via of 4.6 times its area.
VIA_OHM = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2, "topvia2": 2.2}

# Maximum DC current for 11 years at 105 C, in mA a um of width or mA a via
# (SG13G2 Process Specification, Rev. 1.2, section 2.15). A Metal2 to Metal5 wire of 0.2 to 0.3 um
# carries 0.6 mA whatever its width.
WIRE_MA = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0,
           "topmetal1": 15.0, "topmetal2": 16.0}
NARROW_MA, NARROW_UM = 0.6, 0.3
VIA_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}

# Derate the table from 105 C to the junction's 125 C by Black's law, MTTF ~ J^-n exp(Ea / kT).
# With n = 2 and Ea = 0.9 eV, taken for aluminium lines since the table gives neither, the same
# 11 years at 125 C allow 0.50 of the current.
BLACK_N, BLACK_EA, BOLTZMANN = 2.0, 0.9, 8.617e-5
TABLE_K, JUNCTION_K = 105 + 273.15, 125 + 273.15
DERATE = math.exp(-BLACK_EA / (BLACK_N * BOLTZMANN) * (1 / TABLE_K - 1 / JUNCTION_K))

# Count a wire's cross-section at most this far either side of its run, since a run's current
# spreads little further into a plane that it merges with
SPREAD_UM = 5.0
SAMPLE_UM = 0.05

# Limits of each path, with the reason beside each. A DC path is held to its drop at code 63 and to
# the derated current rule. A path that carries only AC is held to its series resistance, and its
# rms current is printed against the DC rule without being held to it, since the DC table bounds
# the average current that drives electromigration.
LIMITS = {
    # The tail's drop raises the pair's common source and eats into the tail's drain headroom.
    # 15 mV at code 63 is 1.3% of the 1.14 V slow supply, against 0.3 V in the first drawing.
    "tail to vss": {"mv": 15.0, "dc": True},
    "tail to vss through leg5": {"mv": 15.0, "dc": True},

    # Each pair row's sources add to the tail's drop, 5 mV more at most
    "pair source, lower row": {"mv": 5.0, "dc": True},
    "pair source, upper row": {"mv": 5.0, "dc": True},

    # The drain path lowers the tank's common mode from the coil's centre tap, 10 mV at most
    "pair drain, p": {"mv": 10.0, "dc": True},
    "pair drain, n": {"mv": 10.0, "dc": True},
}

# A bank bit's plate loop is in series with its switch. At most half the switch's on-resistance
# keeps the bit's Q above two thirds of the switch's own. The switches are the schematic's, 3.1 ohm
# for bit 5's 64 fingers and in proportion for fewer. The loop is noted through one row, so bit 5
# is held against its row of 32 fingers.
SWITCH_OHM = {0: 99.2, 1: 49.6, 2: 24.8, 3: 12.4, 4: 6.2, 5: 6.2}
for bit, switch in SWITCH_OHM.items():
    LIMITS[f"bit {bit} plate loop"] = {"ohm": 0.5 * switch, "dc": False}

# A varactor row's strap, drop and trunk are in series with the row's 20 gates, whose model puts
# 40 ohm in each, 2 ohm for the row. 8 ohm from the strap's far end to the coil's bus, of which the
# strap counts about a third as the gates load it evenly, keeps the drawing's share within about
# twice the model's. The first drawing had three single vias there, 27 ohm, and a 0.26 um strap.
LIMITS["varactor strap, p"] = {"ohm": 8.0, "dc": False}
LIMITS["varactor strap, n"] = {"ohm": 8.0, "dc": False}


class PathError(Exception):
    pass


def report(text):
    print(f"paths: {text}", flush=True)


def wire_rule(layer, width):
    """Derated current rule of a wire in mA."""
    if layer in ("metal2", "metal3", "metal4", "metal5") and width <= NARROW_UM:
        return NARROW_MA * DERATE
    return WIRE_MA[layer] * width * DERATE


class Drawing:
    """Merged shapes and metal connectivity of one cell of a GDS file."""

    def __init__(self, gds, cell):
        if not Path(gds).is_file():
            raise PathError(f"no layout at {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        if not self.layout.has_cell(cell):
            raise PathError(f"no cell {cell} in {gds}")
        self.top = self.layout.cell(cell)
        self.regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region if name in VIAS else region.merged()
        self.connect()

    def connect(self):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.nets = {}
        for name, (number, datatype) in LAYERS.items():
            self.nets[name] = self.netlist.make_layer(self.layout.layer(number, datatype), name)
            self.netlist.connect(self.nets[name])
        for via, (low, high) in VIAS.items():
            self.netlist.connect(self.nets[low], self.nets[via])
            self.netlist.connect(self.nets[via], self.nets[high])
        for metal in METALS:
            text = self.netlist.make_text_layer(self.layout.layer(LAYERS[metal][0], LABEL), f"{metal}_label")
            self.netlist.connect(self.nets[metal], text)
        self.netlist.extract_netlist()

    def region(self, layer):
        if layer not in self.regions:
            raise PathError(f"unknown layer {layer}")
        if self.regions[layer].is_empty():
            raise PathError(f"layer {layer} is missing from the cell")
        return self.regions[layer]

    def net_at(self, layer, x, y):
        net = self.netlist.probe_net(self.nets[layer], db.DPoint(x, y))
        if net is None:
            raise PathError(f"no {layer} at ({x:.2f}, {y:.2f})")
        return net

    def to_dbu(self, box):
        return db.DBox(*box).to_itype(self.layout.dbu)

    def wire(self, layer, x1, y1, x2, y2):
        """Resistance in ohm, least width in um and length of a straight run of one metal."""
        if x1 != x2 and y1 != y2:
            raise PathError(f"{layer} run from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        region = self.region(layer)
        horizontal = y1 == y2
        length = abs(x2 - x1) if horizontal else abs(y2 - y1)
        if length == 0:
            raise PathError(f"{layer} run at ({x1}, {y1}) has no length")

        # Clip the metal to a band around the run, then cut it across at each sample
        band = (min(x1, x2), y1 - SPREAD_UM, max(x1, x2), y1 + SPREAD_UM) if horizontal else \
               (x1 - SPREAD_UM, min(y1, y2), x1 + SPREAD_UM, max(y1, y2))
        local = region & db.Region(self.to_dbu(band))
        count = max(1, math.ceil(length / SAMPLE_UM))
        step = length / count
        ohm, least = 0.0, math.inf
        for index in range(count):
            along = (index + 0.5) * step
            if horizontal:
                x, y = min(x1, x2) + along, y1
                cut = (x - 0.001, y - SPREAD_UM, x + 0.001, y + SPREAD_UM)
            else:
                x, y = x1, min(y1, y2) + along
                cut = (x - SPREAD_UM, y - 0.001, x + SPREAD_UM, y + 0.001)
            width = None
            point = db.DPoint(x, y).to_itype(self.layout.dbu)
            for piece in (local & db.Region(self.to_dbu(cut))).each():
                if piece.bbox().enlarged(1, 1).contains(point):
                    box = piece.bbox().to_dtype(self.layout.dbu)
                    width = box.height() if horizontal else box.width()
            if width is None:
                raise PathError(f"{layer} is missing at ({x:.2f}, {y:.2f}) on the run from ({x1}, {y1}) to ({x2}, {y2})")
            ohm += SHEET[layer] * step / width
            least = min(least, width)
        return ohm, least, length

    def vias(self, layer, x1, y1, x2, y2):
        """Vias of one layer in a box that lie inside both the metal below and the metal above."""
        if layer not in VIAS:
            raise PathError(f"{layer} is not a via layer")
        low, high = (self.region(name) for name in VIAS[layer])
        site = db.Region(self.to_dbu((x1, y1, x2, y2)))
        found = self.region(layer).interacting(site).inside(low).inside(high)
        if found.count() == 0:
            raise PathError(f"no {layer} between {VIAS[layer][0]} and {VIAS[layer][1]} in ({x1}, {y1}, {x2}, {y2})")
        first = next(iter(found.each())).bbox().center().to_dtype(self.layout.dbu)
        return found.count(), first


def measure(drawing, name, steps):
    """Series resistance, drop and worst current against the derated rule of one path."""
    if not steps:
        raise PathError(f"{name} has no steps")
    ohm = volts = worst = 0.0
    worst_step, clusters, lines = "", {}, []
    for step in steps:
        layer, net, at, current = step["layer"], step["net"], step["at"], step["ma"]
        if layer in VIAS:
            count, centre = drawing.vias(layer, *at)
            resistance = VIA_OHM[layer] / count
            rule = VIA_MA[layer] * DERATE * count
            probe = (VIAS[layer][0], centre.x, centre.y)
            text = f"{layer} {count} vias, {resistance:.3f} ohm, {current:.2f} mA of {rule:.2f}"
        elif layer in SHEET:
            resistance, width, length = drawing.wire(layer, *at)
            rule = wire_rule(layer, width)
            probe = (layer, at[0], at[1])
            text = f"{layer} {length:.1f} um at least {width:.2f} um wide, {resistance:.3f} ohm, {current:.2f} mA of {rule:.2f}"
        else:
            raise PathError(f"{name}: unknown layer {layer}")

        # Every step of one net lies on one drawn net, and a labelled net carries its label
        found = drawing.net_at(*probe)
        clusters.setdefault(net, set()).add(found.cluster_id)
        if len(clusters[net]) > 1:
            raise PathError(f"{name}: the {net} steps lie on separate nets, at {layer} ({probe[1]:.2f}, {probe[2]:.2f})")
        if found.name and found.name != net:
            raise PathError(f"{name}: the {net} step at {layer} ({probe[1]:.2f}, {probe[2]:.2f}) lies on {found.name}")
        ohm += resistance
        volts += resistance * current * 1e-3
        if current / rule > worst:
            worst, worst_step = current / rule, f"{layer} at ({probe[1]:.2f}, {probe[2]:.2f})"
        lines.append(f"  {net} {text}")

    # Steps of different nets lie on different drawn nets
    owners = {}
    for net, ids in clusters.items():
        owner = owners.setdefault(next(iter(ids)), net)
        if owner != net:
            raise PathError(f"{name}: {owner} and {net} are one drawn net")
    return ohm, volts, worst, worst_step, lines


def read_notes(notes):
    """Path notes of the layout script, each path a list of steps."""
    if not Path(notes).is_file():
        raise PathError(f"no path notes at {notes}")
    try:
        described = json.loads(Path(notes).read_text())
        paths = described["paths"]
        for name, steps in paths.items():
            for step in steps:
                if len(step["at"]) != 4 or not isinstance(step["net"], str) or float(step["ma"]) <= 0:
                    raise ValueError(f"{name} has a step of {step['layer']} without four coordinates, a net and a current")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PathError(f"unreadable path notes in {notes}: {error}")
    return described.get("cell", "vco_core"), paths


def check(gds, notes, verbose=False, limits=None):
    """Print each path's figures against its limits and return the number of failures."""
    limits = LIMITS if limits is None else limits
    cell, described = read_notes(notes)
    drawing = Drawing(gds, cell)
    report(f"{gds}: current rules derated to {DERATE:.2f} of the 105 C table for 125 C")
    failures = 0
    for name, limit in limits.items():
        if name not in described:
            raise PathError(f"{name} is not noted in {notes}")
        try:
            ohm, volts, worst, worst_step, lines = measure(drawing, name, described[name])
        except PathError as error:
            report(f"FAIL {name}: {error}")
            failures += 1
            continue
        if verbose:
            for line in lines:
                print(line)
        faults = []
        if "ohm" in limit and ohm > limit["ohm"]:
            faults.append(f"{ohm:.3f} ohm over {limit['ohm']:.3f}")
        if "mv" in limit and volts * 1e3 > limit["mv"]:
            faults.append(f"{volts * 1e3:.2f} mV over {limit['mv']:.2f}")
        if limit["dc"] and worst > 1.0:
            faults.append(f"{worst:.2f} times the current rule at {worst_step}")
        if limit["dc"]:
            figures = f"{ohm:.3f} ohm, {volts * 1e3:.2f} mV against {limit['mv']:.1f}, {worst:.2f} of the current rule"
        else:
            figures = f"{ohm:.3f} ohm against {limit['ohm']:.3f}, {worst:.2f} of the current rule as rms, not held"
        figures += f" at {worst_step}"
        if faults:
            report(f"FAIL {name}: {figures}: {'; '.join(faults)}")
            failures += 1
        else:
            report(f"pass {name}: {figures}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--notes", default=str(NOTES))
    parser.add_argument("--verbose", action="store_true")
    options = parser.parse_args(argv)
    try:
        failures = check(options.gds, options.notes, options.verbose)
    except PathError as error:
        report(f"FAIL {error}")
        return 1
    report(f"{len(LIMITS) - failures} of {len(LIMITS)} paths within their limits")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
