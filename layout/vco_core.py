# Oscillator core layout

import json
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TECH = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path += [TECH, os.path.join(TECH, "pycell4klayout-api", "source", "python")]

try:
    import klayout.db as db
except ImportError:
    import pya as db

if "SG13_dev" not in db.Library.library_names():
    import sg13g2_pycell_lib  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "vco_core.gds")
PATHS_OUTPUT = os.path.join(ROOT, "build", "gds", "vco_core_paths.json")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# Via name, size, space and metal enclosure above each metal
VIAS = {
    "metal1": ("via1", 0.19, 0.29, 0.06),
    "metal2": ("via2", 0.19, 0.29, 0.06),
    "metal3": ("via3", 0.19, 0.29, 0.06),
    "metal4": ("via4", 0.19, 0.29, 0.06),
    "metal5": ("topvia1", 0.42, 0.42, 0.42),
    "topmetal1": ("topvia2", 0.9, 1.06, 0.5),
}
WIRE = 0.4
SOURCE_DEPTH = 1.15

# Currents of the critical paths at code 63. The tail's 5 mA is shared by 1071 mirror fingers, and
# each pair row carries half of it. The bank and varactor currents are AC, estimated as rms at
# 4 GHz with 1 V peak across the tank, above the core bench's mean of 0.92 V at typical, the kit's
# 1.5 fF/um2 for cap_cmim and at most 10 fF a varactor finger.
TAIL_MA = 5.0
FINGER_MA = TAIL_MA / 1071
PAIR_ROW_MA = TAIL_MA / 2
TANK_OMEGA, TANK_RMS = 2 * 3.14159 * 4.0e9, 1.0 / 2 ** 0.5

paths = {}


# Note one step of a critical path for shalor.paths, a run of metal between two points or a box of
# vias, with its current
def note(path, layer, net, coordinates, current):
    step = {"layer": layer, "net": net, "at": [round(value, 4) for value in coordinates], "ma": round(current, 4)}
    paths.setdefault(path, []).append(step)


def note_vias(path, net, box, low, high, current):
    levels = METALS[METALS.index(low):METALS.index(high)]
    for metal in levels:
        note(path, VIAS[metal][0], net, box, current)


def note_box(box):
    return (box.left, box.bottom, box.right, box.top)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco_core")


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def pcell(name, **values):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))
    return db.DTrans(rotation, mirror, x, y)


def shapes_of(cell, name, trans):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((trans * box.bbox().to_dtype(layout.dbu) for box in region.each()), key=lambda box: box.left)


# Join a capacitor's top plate to topmetal2
def top_plate(cell, trans):
    plate = shapes_of(cell, "topmetal1", trans)[0]
    via_array("topvia2", 0.9, 1.06, plate.left + 0.55, plate.bottom + 0.55, plate.right - 0.55, plate.top - 0.55)
    rect("topmetal2", plate.left, plate.bottom, plate.right, plate.top)
    return plate


# Fill a box with a via array, at least one via
def via_array(name, size, space, x1, y1, x2, y2):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2 - size / 2)
    bottom = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2 - size / 2)
    for column in range(columns):
        for row in range(rows):
            rect(name, left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)


# Stack vias from one metal to another over a box
def stack(x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        name, size, space, enclosure = VIAS[metal]
        via_array(name, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


# Stack at a point with pads of at least the minimum area
def point(x, y, low, high, half=0.2):
    stack(x - half, y - half, x + half, y + half, low, high)


# Drop from a terminal to a trunk on metal4, with via arrays at both ends
def drop(x, y, low, y_trunk, pad=(0.25, 0.15), width=WIRE, half=0.2):
    if low == "metal1":

        # Keep the pad as flat as a strap, because drain strips lie just above it
        stack(x - pad[0], y - pad[1], x + pad[0], y + pad[1], "metal1", "metal3")
    else:
        point(x, y, low, "metal3", half=half)
    rect("metal3", x - width / 2, y, x + width / 2, y_trunk)
    point(x, y_trunk, "metal3", "metal4", half=half)


# Land a metal2 run on a metal3 spine with a via array across the run
def landing(x, box, width=WIRE):
    stack(x - width / 2, box.bottom, x + width / 2, box.top, "metal2", "metal3")


def trunk(y, x1, x2, name="metal4", width=WIRE):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def spine(x, y1, y2, width=WIRE):
    rect("metal3", x - width / 2, y1, x + width / 2, y2)


# Place one row of nmos or pmos devices with their bars
def mos_row(x, y, devices, gap=1.0, vss_source=True, kind="nmos"):
    """Each device is (finger width, length, fingers). Sources strap below on metal1 over a tap,
    gates strap above on metal1 and drains strap on metal2 over the channel."""
    row_top = y + max(device[0] for device in devices)
    found = []
    for width, length, fingers in devices:

        # Align the tops, so that one gate strap serves a row of mixed widths
        y, height = row_top - width, width
        cell = pcell(kind, w=f"{width * fingers:.4g}u", l=f"{length:g}u", ng=fingers)
        trans = place(cell, x, y)
        strips = shapes_of(cell, "metal1", trans)
        gates = shapes_of(cell, "gatpoly", trans)
        right = x + cell.dbbox().right

        # Strap sources below
        for strip in strips[0::2]:
            rect("metal1", strip.left, y - 0.55, strip.right, y)

        # Reach the bar down towards the tap, since it carries the row's current to the drops
        source = db.DBox(strips[0].left, y - SOURCE_DEPTH, max(strip.right for strip in strips[0::2]), y - 0.25)
        rect("metal1", source.left, source.bottom, source.right, source.top)

        # Strap gates above
        poly_left = min(gates[0].left, (gates[0].left + gates[0].right) / 2 - 0.25)
        poly_right = max(gates[-1].right, (gates[-1].left + gates[-1].right) / 2 + 0.25)
        rect("gatpoly", poly_left, y + height + 0.1, poly_right, y + height + 0.62)
        count = max(1, int((poly_right - poly_left - 0.32) / 0.5) + 1)
        start = (poly_left + poly_right) / 2 - (count - 1) * 0.25
        for index in range(count):
            cx = start + index * 0.5
            rect("cont", cx - 0.08, y + height + 0.3, cx + 0.08, y + height + 0.46)
        gate = db.DBox(poly_left, y + height + 0.25, poly_right, y + height + 0.51)
        rect("metal1", gate.left, gate.bottom, gate.right, gate.top)

        # Strap drains on metal2
        drains = strips[1::2]
        low, high = y + min(0.2, height / 2 - 0.15), y + max(height - 0.2, height / 2 + 0.15)
        for strip in drains:
            cx = (strip.left + strip.right) / 2
            rect("metal1", cx - 0.105, low, cx + 0.105, high)
            via_array("via1", 0.19, 0.29, cx - 0.095, low + 0.05, cx + 0.095, high - 0.05)
        drain = db.DBox(drains[0].left - 0.05, low, drains[-1].right + 0.05, high)
        rect("metal2", drain.left, drain.bottom, drain.right, drain.top)

        found.append({"gate": gate, "source": source, "drain": drain, "left": x, "right": right,
                      "strips": strips, "band": (low, high)})
        x = right + gap

    # Tap a pmos row's well under its sources, 1 um tall for the buried layer's width rule, and
    # cover the devices and the tap with one well
    span_left, span_right = found[0]["left"], found[-1]["right"]
    y = min(device["source"].bottom for device in found) + SOURCE_DEPTH
    if kind == "pmos":
        tap_top = y - 1.45
        tap = pcell("ntap1", w=f"{span_right - span_left:.3f}u", l="1u")
        tap_box = shapes_of(tap, "metal1", place(tap, span_left, tap_top - 1.0))[0]
        rect("nwell", span_left - 0.31, tap_top - 1.24, span_right, row_top + 0.31)
        for device in found:
            device["tap"] = tap_box
        return found

    # Tap the substrate under the sources
    tap_top = y - 0.43 if vss_source else y - 1.3
    tap = pcell("ptap1", w=f"{span_right - span_left:.3f}u", l="0.78u")
    place(tap, span_left, tap_top - 0.78)
    tap_box = db.DBox(span_left, tap_top - 0.7, span_right, tap_top - 0.08)
    bar(tap_box)
    for device in found:
        device["tap"] = tap_box
    return found


def bar(box, name="metal1"):
    rect(name, box.left, box.bottom, box.right, box.top)


def middle(box):
    return (box.bottom + box.top) / 2


# Join equal bars of a row into one strap
def join(row, key, name="metal1"):
    boxes = [device[key] for device in row]
    rect(name, boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)
    return db.DBox(boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)


print("placing the tail mirror")

# Tail mirror rows, left device drains to a left spine and right device to a right spine.
# The diode is two rows in series, its foot draining to the stack node under its upper half.
TAIL_ROWS = [
    [("tail", 90)], [("tail", 90)], [("tail", 90)], [("tail", 90)], [("tail", 90)], [("tail", 90)], [("tail", 90)],
    [("leg5", 90)], [("leg5", 90)], [("leg5", 44), ("leg3", 56)], [("leg4", 90)],
    [("leg4", 22), ("leg2", 28)], [("leg1", 14), ("leg0", 7)], [("stack", 22)], [("ibias", 22)],
]
DIODE_NETS = ("stack", "ibias")
TAIL_LEFT = -46.0
LEFT_SPINES = {"gate": TAIL_LEFT - 5.0, "ibias": TAIL_LEFT - 4.0, "leg5": TAIL_LEFT - 3.0, "leg4": TAIL_LEFT - 2.0,
               "leg1": TAIL_LEFT - 1.0}
TAIL_RIGHT = TAIL_LEFT + 90 * 0.88 + 0.3
RIGHT_SPINES = {"leg5": TAIL_RIGHT + 1.0, "leg3": TAIL_RIGHT + 2.2, "leg4": TAIL_RIGHT + 3.1, "leg2": TAIL_RIGHT + 4.0,
                "leg0": TAIL_RIGHT + 5.0, "vss": TAIL_RIGHT + 6.0}

# Widen the spines of the two largest legs, and run the tail down one strap 5.5 um wide.
# At code 63 the tail carries 5 mA, leg5 1.05 mA and leg4 0.53 mA.
SPINE_WIDTH = {"leg5": 1.5, "leg4": 0.6}
TAIL_SPINE, TAIL_WIDTH = TAIL_RIGHT + 9.55, 5.5
VSS_STRAP = (TAIL_RIGHT + 0.3, TAIL_RIGHT + 6.3)
y = 2.0
tail_gates, vss_bars = [], []
vss_lifts, mirror_drains = {}, {}
for entries in TAIL_ROWS:
    upper = entries[0][0] == "ibias"

    # Leave room for the upper diode's tap, which sits lower because its source is not vss
    if upper:
        y += 1.0
    row = mos_row(TAIL_LEFT, y, [(2.0, 0.5, fingers) for _, fingers in entries], gap=1.0, vss_source=not upper)
    gate, source = join(row, "gate"), join(row, "source")

    # Tie gates left, the tail's to the filtered spine and the diode's to ibias
    gate_net = "ibias" if entries[0][0] in DIODE_NETS else "gate"
    rect("metal1", LEFT_SPINES[gate_net] - 0.2, gate.bottom, gate.left, gate.top)
    point(LEFT_SPINES[gate_net], middle(gate), "metal1", "metal3")
    if gate_net == "gate":
        tail_gates.append(middle(gate))

    # Tie sources right, except the upper diode's, which the foot's drain reaches from below
    if upper:
        tap = row[0]["tap"]
        rect("metal1", tap.right, tap.bottom, RIGHT_SPINES["vss"] + 0.2, tap.top)
        point(RIGHT_SPINES["vss"], middle(tap), "metal1", "metal3")
        x_stack = foot_drain.left + 0.5
        rect("metal2", x_stack - 0.2, foot_drain.bottom, x_stack + 0.2, middle(source))
        point(x_stack, middle(source), "metal1", "metal2")
    else:
        rect("metal1", source.right, source.bottom, RIGHT_SPINES["vss"] + 0.2, source.top)
        point(RIGHT_SPINES["vss"], middle(source), "metal1", "metal3")

        # Lift the sources to a vss strap on metal4 at three points along the row
        for fraction in (0.15, 0.5, 0.85):
            x_lift = snap(source.left + fraction * (source.right - source.left))
            stack(x_lift - 1.0, source.bottom, x_lift + 1.0, source.top, "metal1", "metal4")
        vss_lifts[entries[0][0]] = vss_lifts.get(entries[0][0], (x_lift, source))
        rect("metal4", source.left, middle(source) - 1.0, VSS_STRAP[1], middle(source) + 1.0)
        vss_bars.append(middle(source))
    if entries[0][0] == "stack":
        foot_drain = row[0]["drain"]
        y += 4.4
        continue

    # Run drains to their spines
    for side, (net, _) in enumerate(entries):
        drain = row[side]["drain"]
        if side == 0 and (len(entries) == 2 or net in ("leg1", "ibias")):
            rect("metal2", LEFT_SPINES[net] - 0.2, drain.bottom, drain.right, drain.top)
            landing(LEFT_SPINES[net], drain)
        elif net == "tail":
            rect("metal2", drain.left, drain.bottom, TAIL_SPINE + TAIL_WIDTH / 2, drain.top)
            landing(TAIL_SPINE, drain, TAIL_WIDTH)
            mirror_drains.setdefault(net, drain)
        else:
            width = SPINE_WIDTH.get(net, WIRE)
            rect("metal2", drain.left, drain.bottom, RIGHT_SPINES[net] + width / 2, drain.top)
            landing(RIGHT_SPINES[net], drain, width)
            mirror_drains.setdefault(net, drain)
    y += 4.4
TAIL_TOP = y - 4.4 + 3.0

# Gather the row straps on one vss strap beside the array, with the vss pin at its middle
rect("metal4", VSS_STRAP[0], min(vss_bars) - 1.0, VSS_STRAP[1], max(vss_bars) + 1.0)
VSS_PIN = ((VSS_STRAP[0] + VSS_STRAP[1]) / 2, (min(vss_bars) + max(vss_bars)) / 2)

print("placing the enables")

# Enables in one row, gates to b trunks above and sources to leg trunks below
ENABLES = [(5, 45), (4, 23), (3, 12), (2, 6), (1, 3), (0, 2)]
LEG_WIDTH = {5: 2.0, 4: 0.6}
LEG_TRUNK, y_leg = {}, TAIL_TOP + 0.6
for bit, _ in ENABLES:
    LEG_TRUNK[bit] = y_leg + LEG_WIDTH.get(bit, WIRE) / 2
    y_leg += LEG_WIDTH.get(bit, WIRE) + 0.5
y_enable = y_leg + 1.0
row = mos_row(TAIL_LEFT, y_enable, [(4.0, 0.13, fingers) for _, fingers in ENABLES], gap=1.4, vss_source=False)
B_TRUNK = {bit: y_enable + 5.0 + index * 0.7 for index, (bit, _) in enumerate(ENABLES)}

# Drop leg5 at three points and leg4 at its middle, so that no source bar carries over 0.26 mA
enable_x, gate_x = {}, {}
for (bit, _), device in zip(ENABLES, row):
    source = device["source"]
    bar(source)
    if bit == 5:
        enable_x[bit] = [snap(source.left + fraction * source.width()) for fraction in (1 / 6, 1 / 2, 5 / 6)]
    elif bit == 4:
        enable_x[bit] = [snap(source.center().x)]
    else:
        enable_x[bit] = [source.left + 0.3]
    for x in enable_x[bit]:
        if bit in LEG_WIDTH:
            drop(x, middle(source), "metal1", LEG_TRUNK[bit], pad=(0.4, 0.45), width=0.8, half=0.4)
        else:
            drop(x, middle(source), "metal1", LEG_TRUNK[bit], pad=(0.25, 0.45))
    gate_x[bit] = device["gate"].left + 0.3
    drop(gate_x[bit], middle(device["gate"]), "metal1", B_TRUNK[bit])
drain = join(row, "drain", "metal2")
rect("metal2", drain.right, drain.bottom, TAIL_SPINE + TAIL_WIDTH / 2, drain.top)
landing(TAIL_SPINE, drain, TAIL_WIDTH)
enable_drain, enable_source = drain, row[0]["source"]
tap = row[0]["tap"]
rect("metal1", tap.right, tap.bottom, RIGHT_SPINES["vss"] + 0.2, tap.top)
point(RIGHT_SPINES["vss"], middle(tap), "metal1", "metal3")

# Join each leg from its spines and enable to its trunk
for bit, y_trunk in LEG_TRUNK.items():
    net, width = f"leg{bit}", LEG_WIDTH.get(bit, WIRE)
    spines = [side[net] for side in (LEFT_SPINES, RIGHT_SPINES) if net in side]
    ends = spines + enable_x[bit]
    trunk(y_trunk, min(ends) - width / 2, max(ends) + width / 2, width=width)
    for x in spines:
        spine(x, 0.0, y_trunk, SPINE_WIDTH.get(net, WIRE) if x in RIGHT_SPINES.values() else WIRE)
        point(x, y_trunk, "metal3", "metal4", half=SPINE_WIDTH.get(net, WIRE) / 2 if x in RIGHT_SPINES.values() else 0.2)

# Spines of the tail mirror
spine(TAIL_SPINE, 0.0, TAIL_TOP, TAIL_WIDTH)
spine(RIGHT_SPINES["vss"], 0.0, TAIL_TOP)

print("placing the pair and the varactors")

# Pair as a common-centroid array, A drains p and B drains n
UNIT = (4.0, 0.26, 5)
PAIR_ORDER = ["ABBA", "BAAB"]
PAIR_LEFT = -(4 * 3.5 + 3 * 1.0) / 2
y_pair = max(B_TRUNK.values()) + 13.1
ROW_PITCH = 10.8

# Tail strap 5.5 um tall below the pair, with the vss and tune trunks below it
TAIL_TRUNK = (y_pair - 9.5, y_pair - 4.0)
PAIR_VSS = y_pair - 10.3

# Run the tank trunks 2.6 um wide, p between the pair rows and n over the upper row, and step both
# to one level outside the pair. Each carries half the tail current, 2.5 mA at code 63.
TANK_WIDTH = 2.6
PAIR_TRUNK = {"p": y_pair + 6.2, "n": y_pair + ROW_PITCH + 1.8}
TANK_TRUNK = (PAIR_TRUNK["p"] + PAIR_TRUNK["n"]) / 2
nets = {"A": ("p", "n"), "B": ("n", "p")}
lanes = {"p": [], "n": []}
pair_rows, lifts, pair_drains = [], set(), []
for index, order in enumerate(PAIR_ORDER):
    y_row = y_pair + index * ROW_PITCH
    row = mos_row(PAIR_LEFT, y_row, [UNIT] * 4, gap=1.0, vss_source=False)
    source = join(row, "source")
    for column, (unit, device) in enumerate(zip(order, row)):

        # Share one riser lane per net in each column, p left in even columns and right in odd ones.
        # Row 0 rises and row 1 falls to the trunks, so a lane serves both rows and p stays 2 um from n.
        drain_net, gate_net = nets[unit]
        for net, box, low in ((drain_net, device["drain"], "metal2"), (gate_net, device["gate"], "metal1")):
            lane = (0 if net == "p" else 3) if column % 2 == 0 else (3 if net == "p" else 0)
            x = device["left"] + 0.5 + lane * 0.8
            y_trunk = PAIR_TRUNK[net]
            if low == "metal2":
                stack(x - 0.5, box.bottom + 0.1, x + 0.5, box.top - 0.1, "metal2", "metal3")
                rect("metal3", x - 0.35, middle(box), x + 0.35, y_trunk)
                pair_drains.append((net, x, box))
            else:
                stack(x - 0.25, middle(box) - 0.15, x + 0.25, middle(box) + 0.15, "metal1", "metal3")
                rect("metal3", x - WIRE / 2, middle(box), x + WIRE / 2, y_trunk)

            # Land both rows' risers of a lane on one array as tall as the trunk allows
            stack(x - 0.5, y_trunk - 1.2, x + 0.5, y_trunk + 1.2, "metal3", "metal4")
            lanes[net].append(x)

        # Lift the column's sources between its two lanes, the lower row's onto the tail strap below it
        x_lift = device["left"] + 1.7
        lifts.add(round(x_lift, 3))
        stack(x_lift - 0.45, source.bottom, x_lift + 0.45, source.top, "metal1", "metal3")
        if index == 0:
            stack(x_lift - 0.45, source.bottom - 2.0, x_lift + 0.45, source.top, "metal3", "metal4")

    # Drop the tap beside the columns, so that no vss riser runs between the tank risers
    tap = row[0]["tap"]
    bar(tap)
    rect("metal1", tap.right, tap.bottom, tap.right + 0.55 + 0.7 * index, tap.top)
    drop(tap.right + 0.35 + 0.7 * index, middle(tap), "metal1", PAIR_VSS)
    pair_rows.append((source, row[-1]["right"]))

# Tail strap of the lower row on metal4, joining the tail trunk. The upper row's half of the tail
# current comes down one riser in each column, between the column's two lanes.
lower_source, upper_source = (source for source, _ in pair_rows)
PAIR_RIGHT = max(right for _, right in pair_rows)
JOG_X = 12.0
rect("metal4", lower_source.left - 0.5, TAIL_TRUNK[0], PAIR_RIGHT, lower_source.top)
for x_lift in lifts:
    spine(x_lift, lower_source.bottom - 2.0, middle(upper_source), 0.9)

# Varactors, 80 one-finger devices a side in four rows
TUNE_TRUNK = y_pair - 11.0
VARACTOR_INNER = 20.0
varactor_gates = {}
for side, gate_net in ((-1, "p"), (1, "n")):
    for index in range(4):
        y_row = y_pair - 1.0 + index * 5.6
        left = -VARACTOR_INNER - 20 * 1.24 if side < 0 else VARACTOR_INNER
        row = mos_row(left, y_row, [(2.0, 0.26, 1)] * 20, gap=0.3, vss_source=False)
        gate, source, drain = join(row, "gate"), join(row, "source"), join(row, "drain", "metal2")
        inner = gate.right if side < 0 else gate.left

        # Double the gate strap, with a second strap on metal2 that rises above the first
        gate = db.DBox(gate.left, gate.bottom, gate.right, gate.bottom + 2 * gate.height())
        bar(gate)
        strap = db.DBox(gate.left, gate.bottom, gate.right, gate.bottom + 0.95)
        bar(strap, "metal2")
        via_array("via1", 0.19, 0.29, gate.left + 0.06, gate.bottom + 0.06, gate.right - 0.06, gate.top - 0.06)

        # Drop from a pad along the strap, turned away from the risers that pass this row
        x_gate = inner + side * (0.5 + index * 1.2)
        along = side * (1.8 if index < 2 else -1.6)
        pad = (min(x_gate - 0.4, x_gate + along), strap.bottom, max(x_gate + 0.4, x_gate + along), strap.top)
        stack(*pad, "metal2", "metal3")
        rect("metal3", x_gate - 0.3, middle(strap), x_gate + 0.3, TANK_TRUNK)
        stack(x_gate - 0.4, TANK_TRUNK - 1.2, x_gate + 0.4, TANK_TRUNK + 1.2, "metal3", "metal4")
        varactor_gates[gate_net] = (gate, strap, pad, x_gate, gate.left if side < 0 else gate.right)

        # Drop from the inner end, since the tail spine rises below the outer end
        drop(inner + side * (5.3 + index * 1.6), middle(source), "metal1", TUNE_TRUNK)
        drop(inner + side * (6.1 + index * 1.6), middle(drain), "metal2", TUNE_TRUNK)
        tap = row[0]["tap"]
        bar(tap)
        drop(inner + side * (11.7 + index * 0.8), middle(tap), "metal1", PAIR_VSS)

# Trunks of the pair band
rect("metal4", lower_source.left - 0.5, TAIL_TRUNK[0], TAIL_SPINE + TAIL_WIDTH / 2, TAIL_TRUNK[1])
spine(TAIL_SPINE, TAIL_TOP, TAIL_TRUNK[1], TAIL_WIDTH)
stack(TAIL_SPINE - TAIL_WIDTH / 2, TAIL_TRUNK[0], TAIL_SPINE + TAIL_WIDTH / 2, TAIL_TRUNK[1], "metal3", "metal4")
trunk(TUNE_TRUNK, -VARACTOR_INNER - 26.0, VARACTOR_INNER + 26.0)
trunk(PAIR_VSS, -VARACTOR_INNER - 26.0, RIGHT_SPINES["vss"] + 0.2)
spine(RIGHT_SPINES["vss"], TAIL_TOP, PAIR_VSS)
point(RIGHT_SPINES["vss"], PAIR_VSS, "metal3", "metal4")

# Step the tank trunks to one level beside the pair
half = TANK_WIDTH / 2
trunk(PAIR_TRUNK["p"], -JOG_X - half, max(lanes["p"]) + 0.5, width=TANK_WIDTH)
trunk(PAIR_TRUNK["n"], min(lanes["n"]) - 0.5, JOG_X + half, width=TANK_WIDTH)
for side, net in ((-1, "p"), (1, "n")):
    spine(side * JOG_X, PAIR_TRUNK[net], TANK_TRUNK, TANK_WIDTH)
    point(side * JOG_X, PAIR_TRUNK[net], "metal3", "metal4", half=half)
    point(side * JOG_X, TANK_TRUNK, "metal3", "metal4", half=half)

print("placing the tank and the bank")

# Tank buses on topmetal2 above the caps
BUS_X, BUS_HALF = 24.0, 2.6
y_tank = y_pair + 28.5
for side in (-1, 1):
    trunk(TANK_TRUNK, side * JOG_X, side * (BUS_X + 2.0), width=TANK_WIDTH)
    stack(side * BUS_X - 2.0, TANK_TRUNK - 2.0, side * BUS_X + 2.0, TANK_TRUNK + 2.0, "metal4", "topmetal2")

# Fixed tank capacitor, p on its top plate
tank = pcell("cmim", w="18u", l="18u")
plate = top_plate(tank, place(tank, -9.0, y_tank + 2.0))
rect("topmetal2", -BUS_X, plate.bottom, plate.left, plate.top)
rect("metal5", 9.0, y_tank + 6.0, BUS_X + 1.2, y_tank + 10.0)
stack(BUS_X - 1.2, y_tank + 6.0, BUS_X + 1.2, y_tank + 10.0, "metal5", "topmetal2")

# Bank bits from the pair outwards, each bit mirrored about the centre
BITS = [
    # cap w, cap l, switch rows of fingers, clamp fingers and finger width, inverter, resistor l and b
    (4.29, 4.29, [2], (1, 0.5), "sg13g2_inv_1", 80, 1),
    (3.85, 8.73, [4], (1, 1.0), "sg13g2_inv_1", 80, 1),
    (7.7, 8.29, [8], (1, 2.0), "sg13g2_inv_1", 80, 1),
    (7.7, 15.73, [16], (2, 2.0), "sg13g2_inv_1", 80, 0),
    (15.4, 15.4, [32], (4, 2.0), "sg13g2_inv_2", 40, 0),
    (15.4, 30.8, [32, 32], (8, 2.0), "sg13g2_inv_4", 20, 0),
]
RESISTOR_X = 34.0

# Plate trunks 2 um wide, 3 um for the two largest bits, and the switch risers widened with their
# switches. Each riser lands with a via array as tall as its trunk.
PLATE_WIDTH = [2.0, 2.0, 2.0, 2.0, 3.0, 3.0]
PLATE_RISER = [0.4, 0.4, 0.4, 1.0, 2.6, 2.6]
PLATE_STUB = [3.0, 3.0, 3.0, 3.0, 3.0, 3.0]
B_SPINE = {bit: 14.0 + bit * 0.8 for bit in range(6)}
VSS_SPINE = -14.0
y = y_tank + 24.0
plates, stubs = {}, {}
for bit, (cap_w, cap_l, switch_rows, (clamp_fingers, clamp_width), _, _, _) in enumerate(BITS):
    height = max(cap_l, 7.0 * len(switch_rows)) + 1.4
    y_mid = y + height / 2
    plate_width, riser = PLATE_WIDTH[bit], PLATE_RISER[bit]
    y_plate, y_b, y_vss = y_mid, y_mid + plate_width / 2 + 0.8, y_mid - plate_width / 2 - 0.8

    # Capacitors on both sides, top plates on the buses
    for side, net in ((-1, "p"), (1, "n")):
        cap = pcell("cmim", w=f"{cap_w}u", l=f"{cap_l}u")
        x_cap = side * BUS_X - cap_w / 2
        top_plate(cap, place(cap, x_cap, y_mid - cap_l / 2))
        inner = side * (BUS_X - cap_w / 2 - 0.6)
        reach = side * (BUS_X - cap_w / 2 - 0.6 - PLATE_STUB[bit])
        half = plate_width / 2
        stubs[net] = (inner, reach)
        rect("metal5", inner, y_plate - half, reach, y_plate + half)
        stack(min(inner, reach) + (0.3 if side < 0 else 0.0), y_plate - half, max(inner, reach) - (0.0 if side < 0 else 0.3), y_plate + half, "metal4", "metal5")
        plates[bit, side] = reach

    # Switch rows with the clamps beside the first
    plate = f"bit {bit} plate loop"
    series = cap_w * cap_l * 1.5e-15 / 2
    plate_ma = TANK_OMEGA * series * TANK_RMS * 1e3
    landings = {}
    y_row = y_mid - 3.3 * len(switch_rows) + 1.4
    gates, ends = [], {}
    for index, fingers in enumerate(switch_rows):
        width = fingers * 0.51 + 0.3
        devices = [(3.0, 0.13, fingers)]
        if index == 0:
            devices = [(clamp_width, 0.13, clamp_fingers)] + devices + [(clamp_width, 0.13, clamp_fingers)]
        clamp = clamp_fingers * 0.51 + 0.3
        left = -width / 2 - (clamp + 1.0 if index == 0 else 0.0)
        row = mos_row(left, y_row, [(device[0], device[1], device[2]) for device in devices], gap=1.0, vss_source=False)
        switch = row[1] if index == 0 else row[0]
        gates.append(join(row, "gate"))
        bar(row[0]["tap"])
        for device in row:
            bar(device["source"])

        # Switch drain to plate p and source to plate n. The source bar gets a metal2 strap, and both
        # risers start from pads as tall as the drain strap and as the source bar with the tap below it.
        drain_box, source_box = switch["drain"], switch["source"]
        x_p = drain_box.left + riser / 2 + (0.0 if riser > WIRE else index * 0.8)
        x_n = max(source_box.right - riser / 2 - (0.0 if riser > WIRE else index * 0.8), x_p + riser + 0.3)
        rect("metal2", source_box.left, source_box.bottom, source_box.right, source_box.top)
        via_array("via1", 0.19, 0.29, source_box.left + 0.06, source_box.bottom + 0.06, source_box.right - 0.06, source_box.top - 0.06)
        stack(x_p - riser / 2, drain_box.bottom + 0.1, x_p + riser / 2, drain_box.top - 0.1, "metal2", "metal3")
        stack(x_n - riser / 2, source_box.bottom - 1.6, x_n + riser / 2, source_box.top, "metal2", "metal3")

        # Land each riser on an array that reaches along its trunk, away from the other plate's
        for x, y_start, away in ((x_p, middle(drain_box), -0.6), (x_n, middle(source_box), 0.6)):
            rect("metal3", x - riser / 2, y_start, x + riser / 2, y_plate)
            reach_box = (min(x - riser / 2, x - riser / 2 + away), y_plate - plate_width / 2 + 0.1,
                         max(x + riser / 2, x + riser / 2 + away), y_plate + plate_width / 2 - 0.1)
            stack(*reach_box, "metal3", "metal4")
            landings[x] = reach_box

        # Note the loop through the first row, cap plate p to cap plate n
        if index == 0:
            p_net, n_net = f"plate_p{bit}", f"plate_n{bit}"
            (inner_p, reach_p), (inner_n, reach_n) = stubs["p"], stubs["n"]
            note(plate, "metal5", p_net, (inner_p, y_plate, reach_p, y_plate), plate_ma)
            note(plate, "via4", p_net, (reach_p, y_plate - plate_width / 2, inner_p - 0.3, y_plate + plate_width / 2), plate_ma)
            note(plate, "metal4", p_net, (reach_p, y_plate, x_p, y_plate), plate_ma)
            note(plate, "via3", p_net, landings[x_p], plate_ma)
            note(plate, "metal3", p_net, (x_p, y_plate, x_p, middle(drain_box)), plate_ma)
            note(plate, "via2", p_net, (x_p - riser / 2, drain_box.bottom, x_p + riser / 2, drain_box.top), plate_ma)
            note(plate, "via1", n_net, note_box(source_box), plate_ma)
            note(plate, "via2", n_net, (x_n - riser / 2, source_box.bottom - 1.6, x_n + riser / 2, source_box.top), plate_ma)
            note(plate, "metal3", n_net, (x_n, middle(source_box), x_n, y_plate), plate_ma)
            note(plate, "via3", n_net, landings[x_n], plate_ma)
            note(plate, "metal4", n_net, (x_n, y_plate, reach_n, y_plate), plate_ma)
            note(plate, "via4", n_net, (inner_n + 0.3, y_plate - plate_width / 2, reach_n, y_plate + plate_width / 2), plate_ma)
            note(plate, "metal5", n_net, (reach_n, y_plate, inner_n, y_plate), plate_ma)
        if index == 0:
            drop(row[0]["drain"].center().x, middle(row[0]["drain"]), "metal2", y_plate)
            drop(row[2]["drain"].center().x, middle(row[2]["drain"]), "metal2", y_plate)

            # Strap the clamp sources straight down to the tap
            for clamp in (row[0], row[2]):
                rect("metal1", clamp["source"].left, clamp["tap"].top, clamp["source"].right, clamp["source"].bottom)
            ends = {"p": x_p + riser / 2 - 0.2 + (0.0 if riser > WIRE else 0.8 * (len(switch_rows) - 1)),
                    "n": x_n - riser / 2 + 0.2 - (0.0 if riser > WIRE else 0.8 * (len(switch_rows) - 1))}
        if index == 0:
            drop(row[0]["tap"].left + 1.0, middle(row[0]["tap"]), "metal1", y_vss)
        else:

            # Reach past the switch, where the first row leaves a gap
            tap = row[0]["tap"]
            rect("metal1", tap.left - 1.0, tap.bottom, tap.left, tap.top)
            drop(tap.left - 0.8, middle(tap), "metal1", y_vss)
        drop(gates[-1].center().x + index * 0.8, middle(gates[-1]), "metal1", y_b)
        y_row += 6.6

    # Plate, bit and vss trunks of the bit
    trunk(y_plate, -RESISTOR_X - bit * 2.5 - 1.5, ends["p"] + 0.2, width=plate_width)
    trunk(y_plate, ends["n"] - 0.2, RESISTOR_X + bit * 2.5 + 1.5, width=plate_width)
    trunk(y_b, gates[0].left, B_SPINE[bit] + 0.2)
    point(B_SPINE[bit], y_b, "metal3", "metal4")
    trunk(y_vss, VSS_SPINE - 0.2, gates[0].right + 1.0)
    point(VSS_SPINE, y_vss, "metal3", "metal4")
    plates[bit] = y_plate
    print(f"bit {bit} at y {y_plate:.2f}, plates at x {plates[bit, -1]:.2f} and {plates[bit, 1]:.2f}")
    y += height + 3.0
BANK_TOP = y

print("placing the bias resistors and the inverters")

# Bias resistors hang from the top of the bank, turned so that their heads face up
OFF_TRUNK = {bit: BANK_TOP + 1.0 + bit * 0.7 for bit in range(6)}
IN_TRUNK = {bit: BANK_TOP + 5.4 + bit * 0.7 for bit in range(6)}
for bit, (_, _, _, _, _, length, bends) in enumerate(BITS):
    for side in (-1, 1):
        resistor = pcell("rppd", w="0.5u", l=f"{length}u", b=bends)
        x = side * (RESISTOR_X + bit * 2.5) + 0.59
        trans = place(resistor, x, BANK_TOP, rotation=2)
        heads = shapes_of(resistor, "metal1", trans)
        heads.sort(key=lambda box: -box.top)
        plate_head, off_head = (heads[1], heads[0]) if bends == 0 else sorted(heads, key=lambda box: -side * box.left)
        drop(plate_head.center().x, plate_head.center().y, "metal1", plates[bit], pad=(0.22, 0.17))
        drop(off_head.center().x, off_head.center().y, "metal1", OFF_TRUNK[bit], pad=(0.22, 0.17))
for bit, y_trunk in OFF_TRUNK.items():
    trunk(y_trunk, -RESISTOR_X - bit * 2.5 - 1.5, RESISTOR_X + bit * 2.5 + 1.5)

# Inverters in one row, taken from the kit's library
library = db.Layout()
library.read(STDCELLS)
PINS = {"sg13g2_inv_1": (0.48, 0.98), "sg13g2_inv_2": (0.48, 1.44), "sg13g2_inv_4": (0.96, 2.4)}
y_inverter = BANK_TOP + 10.5
x = -8.0
for bit, entry in enumerate(BITS):
    name = entry[4]
    if not layout.has_cell(name):
        copy = layout.create_cell(name)
        copy.copy_tree(library.cell(name))
    place(layout.cell(name), x, y_inverter)
    for pin_x, y_trunk in zip(PINS[name], (IN_TRUNK[bit], OFF_TRUNK[bit])):

        # Keep the pads narrow, because the input and output pins are 0.5 um apart
        px, py = x + pin_x, y_inverter + 1.68
        stack(px - 0.11, py - 0.21, px + 0.11, py + 0.21, "metal1", "metal2")
        rect("metal2", px - 0.11, py - 0.21, px + 0.11, py + 0.5)
        via_array("via2", 0.19, 0.29, px - 0.095, py + 0.1, px + 0.095, py + 0.4)
        rect("metal3", px - 0.11, py, px + 0.11, py + 0.5)
        rect("metal3", px - 0.11, y_trunk, px + 0.11, py)
        stack(px - 0.11, y_trunk - 0.2, px + 0.11, y_trunk + 0.2, "metal3", "metal4")
    trunk(IN_TRUNK[bit], x + PINS[name][0] - 0.2, B_SPINE[bit] + 0.2)
    x += library.cell(name).bbox().to_dtype(library.dbu).right - library.cell(name).bbox().to_dtype(library.dbu).left - 0.48

# Bit spines from the enables up to the inverters
for bit in range(6):
    spine(B_SPINE[bit], B_TRUNK[bit], IN_TRUNK[bit])
    point(B_SPINE[bit], B_TRUNK[bit], "metal3", "metal4")
    point(B_SPINE[bit], IN_TRUNK[bit], "metal3", "metal4")
    trunk(B_TRUNK[bit], gate_x[bit] - 0.2, B_SPINE[bit] + 0.2)
    label("metal3", f"b{bit}", B_SPINE[bit], IN_TRUNK[bit] - 1.0)

# Supplies of the inverter row
rect("metal1", VSS_SPINE - 0.2, y_inverter - 0.3, -8.0, y_inverter + 0.3)
point(VSS_SPINE, y_inverter, "metal1", "metal3")
spine(VSS_SPINE, PAIR_VSS, y_inverter)
point(VSS_SPINE, PAIR_VSS, "metal3", "metal4")
CELL_TOP = y_inverter + 10.0
rect("metal1", -0.5, y_inverter + 3.8, 0.5, y_inverter + 6.5)
stack(-1.2, y_inverter + 5.3, 1.2, y_inverter + 7.7, "metal1", "topmetal2")
rect("topmetal2", -1.2, y_inverter + 5.3, 1.2, CELL_TOP)

print("placing the varactor feed")

# Feed capacitor below the tail mirror, tune on its top plate
TUNE_SPINE = TAIL_LEFT - 6.0
feed_cap = pcell("cmim", w="28.3u", l="28.3u")
plate = top_plate(feed_cap, place(feed_cap, -14.15, -32.0))
rect("topmetal2", -22.4, -10.0, plate.left, -7.2)
stack(-22.4, -10.0, -19.6, -7.2, "metal4", "topmetal2")
trunk(-8.6, TUNE_SPINE - 0.2, -20.0)
spine(TUNE_SPINE, -8.6, TUNE_TRUNK)
point(TUNE_SPINE, -8.6, "metal3", "metal4")
point(TUNE_SPINE, TUNE_TRUNK, "metal3", "metal4")
trunk(TUNE_TRUNK, TUNE_SPINE - 0.2, -VARACTOR_INNER)

# Feed resistor, vctrl at its foot
feed = pcell("rppd", w="4u", l="2.7u", b=0)
trans = place(feed, -34.0, -16.0)
foot, head = sorted(shapes_of(feed, "metal1", trans), key=lambda box: box.bottom)
drop(head.center().x, head.center().y, "metal1", -8.6)
point(foot.center().x, foot.center().y, "metal1", "metal3")
label("metal3", "vctrl", foot.center().x, foot.center().y)

# Bottom plate of the feed capacitor to vss
rect("metal5", 14.0, -20.0, 18.0, -18.0)
stack(15.0, -20.0, 18.0, -18.0, "metal4", "metal5")
trunk(-19.0, 15.0, RIGHT_SPINES["vss"] + 0.2)
spine(RIGHT_SPINES["vss"], -19.0, 0.0)
point(RIGHT_SPINES["vss"], -19.0, "metal3", "metal4")

print("placing the tail filter")

# Filter resistor left of the feed resistor, heads down, ibias on the left head
GATE_TRUNK, IBIAS_TRUNK = -33.5, -34.3
tail_filter = pcell("rhigh", w="0.5u", l="29u", b=19)
trans = place(tail_filter, -49.0, -31.0)
ibias_head, gate_head = sorted(shapes_of(tail_filter, "metal1", trans), key=lambda box: box.left)
rect("metal1", LEFT_SPINES["ibias"] - 0.2, ibias_head.bottom, ibias_head.right, ibias_head.top)
point(LEFT_SPINES["ibias"], middle(ibias_head), "metal1", "metal3")
drop(gate_head.center().x, gate_head.center().y, "metal1", GATE_TRUNK, pad=(0.22, 0.17))

# Bypass as a transmission gate right of the feed resistor, the NMOS row below and the PMOS row above
# in a well on vdd. Each switch has ibias on its sources and the tail gates on its drains, and its
# half-size dummy beside it has both on the tail gates. Sizes as in the schematic, finger width,
# length and fingers of each switch and dummy.
BYPASS = {"nmos": ((4.0, 0.5, 6), (4.0, 0.5, 3)), "pmos": ((2.0, 0.5, 2), (2.0, 0.5, 1))}
BYPASS_AT = {"nmos": (-27.0, -27.5), "pmos": (-24.0, -19.0)}
CONTROL_TRUNK = {"bypass": -13.0, "bypass_b": -12.3}
CONTROL_SPINE = {"bypass": TUNE_SPINE - 2.6, "bypass_b": TUNE_SPINE - 1.6, "vdd": TUNE_SPINE - 3.6}
LANE_SPACE = 0.8
lanes = []


# Choose a riser's x along a strap, clear of the lanes of other nets, since each row's risers pass the other row
def lane(box, net, from_right=False):
    candidates = [box.left + 0.3 + 0.05 * step for step in range(int((box.width() - 0.6) / 0.05) + 1)]
    if box.width() < 0.6:
        candidates = [box.center().x]
    for x in reversed(candidates) if from_right else candidates:
        if all(other == net or abs(x - taken) >= LANE_SPACE for taken, other in lanes):
            lanes.append((snap(x), net))
            return snap(x)
    raise SystemExit(f"no lane for {net} along the bypass strap from {box.left:.2f} to {box.right:.2f} um")


for kind, devices in BYPASS.items():
    switch, dummy = mos_row(*BYPASS_AT[kind], devices, gap=1.0, vss_source=False, kind=kind)

    # Source to ibias at the left
    source = switch["source"]
    rect("metal1", source.left - 1.0, source.bottom, source.left, source.top)
    x_source = source.left - 0.8
    lanes.append((x_source, "ibias"))
    drop(x_source, middle(source), "metal1", IBIAS_TRUNK)
    if kind == "pmos":
        well_tap = switch["tap"]

    # Tie the dummy's sources to its drains with vias in the drain band, and strap every drain on metal2
    low, high = dummy["band"]
    for strip in dummy["strips"][0::2]:
        cx = (strip.left + strip.right) / 2
        rect("metal1", cx - 0.105, low, cx + 0.105, high)
        via_array("via1", 0.19, 0.29, cx - 0.095, low + 0.05, cx + 0.095, high - 0.05)
    strap = db.DBox(switch["drain"].left, low, dummy["strips"][-1].right + 0.05, high)
    bar(strap, "metal2")

    # Drop the tail gates from the gap between the nmos switch and its dummy, one lane for both rows
    if kind == "nmos":
        x_gate = lane(db.DBox(switch["right"] - 0.3, low, dummy["left"] + 0.3, high), "tail_gate")
    assert strap.left < x_gate < strap.right, "the pmos row's strap misses the tail gates' lane"
    drop(x_gate, middle(strap), "metal2", GATE_TRUNK)

    # Raise each gate to its control trunk, the nmos dummy's from its far end
    controls = ("bypass", "bypass_b") if kind == "nmos" else ("bypass_b", "bypass")
    for device, net in zip((switch, dummy), controls):
        x = lane(device["gate"], net, from_right=kind == "nmos" and device is dummy)
        point(x, middle(device["gate"]), "metal1", "metal3")
        spine(x, middle(device["gate"]), CONTROL_TRUNK[net])
        point(x, CONTROL_TRUNK[net], "metal3", "metal4")
x_drain = max(x for x, net in lanes if net == "tail_gate")

# Lift the pmos row's well tap to a vdd trunk, clear of the risers that cross the tap
x_tap = lane(db.DBox(well_tap.left, well_tap.bottom, well_tap.right, well_tap.top), "vdd")
point(x_tap, middle(well_tap), "metal1", "metal4")
CONTROL_TRUNK["vdd"] = middle(well_tap)
trunk(CONTROL_TRUNK["vdd"], CONTROL_SPINE["vdd"] - 0.2, x_tap + 0.2)

# Complement of the bypass from an inverter at the left end of the bank's inverter row
name = "sg13g2_inv_1"
width = library.cell(name).bbox().to_dtype(library.dbu).width() - 0.48
x_invert = -8.0 - width
place(layout.cell(name), x_invert, y_inverter)
IN_CONTROL = {"bypass": BANK_TOP + 6.0, "bypass_b": BANK_TOP + 6.7}
for pin_x, net in zip(PINS[name], ("bypass", "bypass_b")):

    # Route the pins as the bank's inverters do, down to their own trunks
    px, py = x_invert + pin_x, y_inverter + 1.68
    stack(px - 0.11, py - 0.21, px + 0.11, py + 0.21, "metal1", "metal2")
    rect("metal2", px - 0.11, py - 0.21, px + 0.11, py + 0.5)
    via_array("via2", 0.19, 0.29, px - 0.095, py + 0.1, px + 0.095, py + 0.4)
    rect("metal3", px - 0.11, py, px + 0.11, py + 0.5)
    rect("metal3", px - 0.11, IN_CONTROL[net], px + 0.11, py)
    stack(px - 0.11, IN_CONTROL[net] - 0.2, px + 0.11, IN_CONTROL[net] + 0.2, "metal3", "metal4")
    trunk(IN_CONTROL[net], CONTROL_SPINE[net] - 0.2, px + 0.2)

    # Run each control down the left edge to the bypass
    x_spine = CONTROL_SPINE[net]
    spine(x_spine, CONTROL_TRUNK[net], IN_CONTROL[net])
    point(x_spine, IN_CONTROL[net], "metal3", "metal4")
    point(x_spine, CONTROL_TRUNK[net], "metal3", "metal4")
    ends = [x for x, other in lanes if other == net]
    trunk(CONTROL_TRUNK[net], x_spine - 0.2, max(ends) + 0.2)
label("metal3", "bypass", CONTROL_SPINE["bypass"], BANK_TOP)

# Bring vdd from the inverter row's rail down the left edge to the well tap
rail = y_inverter + 3.78
rect("metal1", x_invert - 1.1, rail - 0.22, x_invert, rail + 0.22)
stack(x_invert - 0.9, rail - 0.2, x_invert - 0.5, rail + 0.2, "metal1", "metal4")
trunk(rail, CONTROL_SPINE["vdd"] - 0.2, x_invert - 0.5)
spine(CONTROL_SPINE["vdd"], CONTROL_TRUNK["vdd"], rail)
point(CONTROL_SPINE["vdd"], rail, "metal3", "metal4")
point(CONTROL_SPINE["vdd"], CONTROL_TRUNK["vdd"], "metal3", "metal4")

# Trunks to the spines of the tail mirror
trunk(GATE_TRUNK, LEFT_SPINES["gate"] - 0.2, x_drain + 0.2)
trunk(IBIAS_TRUNK, LEFT_SPINES["ibias"] - 0.2, max(x for x, net in lanes if net == "ibias") + 0.2)
point(LEFT_SPINES["gate"], GATE_TRUNK, "metal3", "metal4")
point(LEFT_SPINES["ibias"], IBIAS_TRUNK, "metal3", "metal4")
spine(LEFT_SPINES["gate"], GATE_TRUNK, max(tail_gates))

# Coil terminals at the top edge
for side, net in ((-1, "p"), (1, "n")):
    x_bus = side * BUS_X

    # Narrow the bus below the tank capacitor to the width of its via stack.
    # Only the varactors and the pair draw current there, and the full width only adds capacitance.
    rect("topmetal2", x_bus - 2.0, TANK_TRUNK - 2.0, x_bus + 2.0, y_tank + 2.0)
    rect("topmetal2", x_bus - BUS_HALF, y_tank + 2.0, x_bus + BUS_HALF, CELL_TOP)
    label("topmetal2", net, x_bus, CELL_TOP - 1.0)
label("topmetal2", "vdd", 0.0, CELL_TOP - 1.0)
label("metal3", "vss", VSS_SPINE, y_inverter - 2.0)
label("metal4", "vss", *VSS_PIN)
spine(LEFT_SPINES["ibias"], IBIAS_TRUNK, TAIL_TOP + 3.0)
label("metal3", "ibias", LEFT_SPINES["ibias"], TAIL_TOP + 2.0)

# Note the tail's path through the fixed tail, from the pair's far column to the vss pin
tail_middle = (TAIL_TRUNK[0] + TAIL_TRUNK[1]) / 2
drain, (x_lift, source) = mirror_drains["tail"], vss_lifts["tail"]
row_ma = 90 * FINGER_MA
path = "tail to vss"
note(path, "metal4", "tail", (min(lifts), tail_middle, TAIL_SPINE, tail_middle), TAIL_MA)
note(path, "via3", "tail", (TAIL_SPINE - TAIL_WIDTH / 2, TAIL_TRUNK[0], TAIL_SPINE + TAIL_WIDTH / 2, TAIL_TRUNK[1]), TAIL_MA)
note(path, "metal3", "tail", (TAIL_SPINE, tail_middle, TAIL_SPINE, middle(enable_drain)), TAIL_MA)
note(path, "metal3", "tail", (TAIL_SPINE, middle(enable_drain), TAIL_SPINE, middle(drain)), 630 * FINGER_MA)
note(path, "via2", "tail", (TAIL_SPINE - TAIL_WIDTH / 2, drain.bottom, TAIL_SPINE + TAIL_WIDTH / 2, drain.top), row_ma)
note(path, "metal2", "tail", (TAIL_SPINE, middle(drain), drain.right, middle(drain)), row_ma)
for name in ("tail to vss", "tail to vss through leg5"):
    if name != path:
        drain, (x_lift, source) = mirror_drains["leg5"], vss_lifts["leg5"]
    note_vias(name, "vss", (x_lift - 1.0, source.bottom, x_lift + 1.0, source.top), "metal1", "metal4", row_ma / 3)
    note(name, "metal4", "vss", (x_lift, middle(source), VSS_PIN[0], middle(source)), row_ma)
    note(name, "metal4", "vss", (VSS_PIN[0], middle(source), VSS_PIN[0], VSS_PIN[1]), TAIL_MA / 2)

# Note the tail's path through leg5, from the enables' drain strap to the leg's lowest row
path, legs_ma, leg5_ma = "tail to vss through leg5", 441 * FINGER_MA, 224 * FINGER_MA
drain, x_drop, leg_y = mirror_drains["leg5"], max(enable_x[5]), LEG_TRUNK[5]
spine_x, spine_half = RIGHT_SPINES["leg5"], SPINE_WIDTH["leg5"] / 2
steps = [
    ("via2", "tail", (TAIL_SPINE - TAIL_WIDTH / 2, enable_drain.bottom, TAIL_SPINE + TAIL_WIDTH / 2, enable_drain.top), legs_ma),
    ("metal2", "tail", (TAIL_SPINE, middle(enable_drain), enable_drain.right, middle(enable_drain)), legs_ma),
    ("via1", "leg5", (x_drop - 0.4, middle(enable_source) - 0.45, x_drop + 0.4, middle(enable_source) + 0.45), leg5_ma / 3),
    ("via2", "leg5", (x_drop - 0.4, middle(enable_source) - 0.45, x_drop + 0.4, middle(enable_source) + 0.45), leg5_ma / 3),
    ("metal3", "leg5", (x_drop, middle(enable_source), x_drop, leg_y), leg5_ma / 3),
    ("via3", "leg5", (x_drop - 0.4, leg_y - 0.4, x_drop + 0.4, leg_y + 0.4), leg5_ma / 3),
    ("metal4", "leg5", (x_drop, leg_y, spine_x, leg_y), leg5_ma),
    ("via3", "leg5", (spine_x - spine_half, leg_y - spine_half, spine_x + spine_half, leg_y + spine_half), 180 * FINGER_MA),
    ("metal3", "leg5", (spine_x, leg_y, spine_x, middle(drain)), 180 * FINGER_MA),
    ("via2", "leg5", (spine_x - spine_half, drain.bottom, spine_x + spine_half, drain.top), row_ma),
    ("metal2", "leg5", (spine_x, middle(drain), drain.right, middle(drain)), row_ma),
]
paths[path] = [{"layer": layer, "net": net, "at": [round(value, 4) for value in box], "ma": round(current, 4)}
               for layer, net, box, current in steps] + paths.get(path, [])

# Note each pair row's sources, in the column farthest from the tail spine
lower, upper = pair_rows[0][0], pair_rows[1][0]
x_lift, column_ma = min(lifts), PAIR_ROW_MA / 4
for path, source in (("pair source, lower row", lower), ("pair source, upper row", upper)):
    note_vias(path, "tail", (x_lift - 0.45, source.bottom, x_lift + 0.45, source.top), "metal1", "metal3", column_ma)
    if source is upper:
        note(path, "metal3", "tail", (x_lift, middle(upper), x_lift, lower.bottom - 1.0), column_ma)
    note(path, "via3", "tail", (x_lift - 0.45, lower.bottom - 2.0, x_lift + 0.45, lower.top), 2 * column_ma)
    note(path, "metal4", "tail", (x_lift, middle(lower), x_lift, tail_middle), 2 * column_ma)

# Note each tank net's path from its farthest pair drain to its coil pin
for side, net in ((-1, "p"), (1, "n")):
    path = f"pair drain, {net}"
    _, x, box = max((entry for entry in pair_drains if entry[0] == net), key=lambda entry: -side * entry[1])
    y_trunk, x_jog, x_bus, half = PAIR_TRUNK[net], side * JOG_X, side * BUS_X, TANK_WIDTH / 2
    note(path, "via2", net, (x - 0.5, box.bottom, x + 0.5, box.top), column_ma)
    note(path, "metal3", net, (x, middle(box), x, y_trunk), column_ma)
    note(path, "via3", net, (x - 0.5, y_trunk - 1.2, x + 0.5, y_trunk + 1.2), column_ma)
    note(path, "metal4", net, (x, y_trunk, x_jog, y_trunk), PAIR_ROW_MA)
    note(path, "via3", net, (x_jog - half, y_trunk - half, x_jog + half, y_trunk + half), PAIR_ROW_MA)
    note(path, "metal3", net, (x_jog, y_trunk, x_jog, TANK_TRUNK), PAIR_ROW_MA)
    note(path, "via3", net, (x_jog - half, TANK_TRUNK - half, x_jog + half, TANK_TRUNK + half), PAIR_ROW_MA)
    note(path, "metal4", net, (x_jog, TANK_TRUNK, x_bus, TANK_TRUNK), PAIR_ROW_MA)
    note_vias(path, net, (x_bus - 2.0, TANK_TRUNK - 2.0, x_bus + 2.0, TANK_TRUNK + 2.0), "metal4", "topmetal2", PAIR_ROW_MA)
    note(path, "topmetal2", net, (x_bus, TANK_TRUNK, x_bus, CELL_TOP - 1.0), PAIR_ROW_MA)

    # Note the varactor's top row, from the far end of its gate strap to the bus
    path = f"varactor strap, {net}"
    gate, strap, pad, x_gate, x_far = varactor_gates[net]
    row_ma = TANK_OMEGA * 20 * 10e-15 * TANK_RMS / 2 * 1e3
    note(path, "via1", net, note_box(gate), row_ma)
    note(path, "metal2", net, (x_far, middle(strap), x_gate, middle(strap)), row_ma)
    note(path, "via2", net, pad, row_ma)
    note(path, "metal3", net, (x_gate, middle(strap), x_gate, TANK_TRUNK), row_ma)
    note(path, "via3", net, (x_gate - 0.4, TANK_TRUNK - 1.2, x_gate + 0.4, TANK_TRUNK + 1.2), row_ma)
    note(path, "metal4", net, (x_gate, TANK_TRUNK, x_bus, TANK_TRUNK), 4 * row_ma)
    note_vias(path, net, (x_bus - 2.0, TANK_TRUNK - 2.0, x_bus + 2.0, TANK_TRUNK + 2.0), "metal4", "topmetal2", 4 * row_ma)

# Write the cell and its path notes
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
with open(PATHS_OUTPUT, "w") as stream:
    json.dump({"cell": "vco_core", "paths": paths}, stream, indent=1)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
