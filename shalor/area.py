"""Block area estimate"""

import ast
import math
import operator
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TOP = "shalor_analog"
BLOCKS = ("bias_gen", "cml_div2", "cml2cmos", "tspc_div2", "pfd", "charge_pump", "loop_filter", "postdiv")

# Blocks the estimate leaves out
DRAWN = ("vco_core",)
OUTSIDE = ("coil",)
WIRE_LOADS = ("cparasitic",)

# Take the fill of the drawn oscillator core, whose devices count 6,447 um2 in its 30,225 um2, for
# every block. Taps, wells, wiring and spacing take the rest. The filter, mostly capacitor plates,
# would pack tighter, so its estimate is high.
UTILISATION = 0.21

# Kit devices
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"
RESISTOR = "rppd"
CELL_PREFIX = "sg13g2_"

# Diffusion lengths at a finger's outer ends and between two fingers, as the kit's MOS PCell draws them
END_DIFFUSION = 0.34e-6
SHARED_DIFFUSION = 0.38e-6

# Length that each contacted head adds to an rppd, from the outline of the kit's PCell
RESISTOR_HEAD = 0.61e-6

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<scale>meg|[tgkmunpfa])?(?![a-z0-9_.])"
    r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/^(),]))",
    re.IGNORECASE,
)
FIELD = re.compile(r"(?:[^\s{]+|\{[^}]*\})+")
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(ValueError):
    """A netlist or cell library that cannot give an area."""


@dataclass
class Instance:
    name: str
    model: str
    parameters: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    defaults: dict
    instances: list = field(default_factory=list)


def kit_lef():
    """The kit's standard-cell LEF under $PDK_ROOT."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def read_cells(path):
    """Width and height in um of every MACRO in a LEF file, from its SIZE line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error

    # Take SIZE inside each MACRO
    cells = {}
    macro = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) == 2:
            macro = fields[1]
        elif fields[0] == "END" and macro is not None and fields[1:] == [macro]:
            macro = None
        elif fields[0] == "SIZE" and macro is not None:
            if len(fields) != 5 or fields[2] != "BY" or fields[4] != ";":
                raise AreaError(f"{path} line {number}: SIZE of {macro} is not 'SIZE w BY h ;'")
            width = _lef_number(fields[1], path, number)
            height = _lef_number(fields[3], path, number)
            cells[macro] = (width, height)
    if not cells:
        raise AreaError(f"{path} has no MACRO with a SIZE")
    return cells


def _lef_number(text, path, number):
    # Check a positive length
    try:
        value = float(text)
    except ValueError:
        raise AreaError(f"{path} line {number}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise AreaError(f"{path} line {number}: size {text!r} is not a positive length")
    return value


def evaluate(text, scope, where):
    """A SPICE number or braced expression, such as 2u or {wn/ng*0.34e-6}, with parameters from scope."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text

    # Turn SPICE numbers into Python ones
    source = []
    position = 0
    expression = expression.strip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            raise AreaError(f"{where}: cannot read {text!r}")
        if match.group("number"):
            scale = SCALES[match.group("scale").lower()] if match.group("scale") else 1.0
            source.append(repr(float(match.group("number")) * scale))
        elif match.group("name"):
            source.append(match.group("name").lower())
        else:
            source.append("**" if match.group("operator") == "^" else match.group("operator"))
        position = match.end()
    if not source:
        raise AreaError(f"{where}: empty value")

    # Walk the expression
    try:
        tree = ast.parse(" ".join(source), mode="eval")
        value = _walk(tree.body, scope, text, where)
    except AreaError:
        raise
    except SyntaxError:
        raise AreaError(f"{where}: cannot read {text!r}") from None
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as error:
        raise AreaError(f"{where}: cannot evaluate {text!r}: {error}") from None
    if not math.isfinite(value):
        raise AreaError(f"{where}: {text!r} is not finite")
    return float(value)


def _walk(node, scope, text, where):
    # Allow numbers, parameters, arithmetic and a few functions
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise AreaError(f"{where}: unknown parameter {node.id!r} in {text!r}")
        return scope[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_walk(node.left, scope, text, where), _walk(node.right, scope, text, where))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_walk(node.operand, scope, text, where))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
            and not node.keywords):
        return FUNCTIONS[node.func.id](*(_walk(argument, scope, text, where) for argument in node.args))
    raise AreaError(f"{where}: unsupported expression {text!r}")


def _logical_lines(path):
    # Join continuation lines and drop comments
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path} line {number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def _fields(line, where):
    # Split on spaces outside braces
    if line.count("{") != line.count("}"):
        raise AreaError(f"{where}: unbalanced braces")
    line = re.sub(r"\s*=\s*", "=", line)
    positional, parameters = [], {}
    for text in FIELD.findall(line):
        if "=" in text and not text.startswith("{"):
            key, value = text.split("=", 1)
            if not key or not value:
                raise AreaError(f"{where}: cannot read {text!r}")
            parameters[key] = value
        elif parameters:
            raise AreaError(f"{where}: {text!r} follows the parameters")
        else:
            positional.append(text)
    if not positional:
        raise AreaError(f"{where}: line holds only parameters")
    return positional, parameters


def read_subcircuits(path):
    """Every subcircuit in a netlist file, with its parameter defaults and its instances."""
    subcircuits = {}
    current = None
    for number, line in _logical_lines(path):
        where = f"{path} line {number}"
        positional, parameters = _fields(line, where)
        keyword = positional[0]

        # Open and close subcircuits
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            if len(positional) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = Subcircuit(positional[1], parameters)
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise AreaError(f"{where}: {keyword} is not supported in a block file")

        # Keep instances
        elif keyword.startswith("x"):
            if current is None:
                raise AreaError(f"{where}: instance {keyword} outside any subcircuit")
            if len(positional) < 2:
                raise AreaError(f"{where}: instance {keyword} has no cell")
            current.instances.append(Instance(keyword, positional[-1], parameters, where))
        else:
            raise AreaError(f"{where}: {keyword} is not a subcircuit or kit device instance")
    if current is not None:
        raise AreaError(f"{path}: {current.name} has no .ends")
    return subcircuits


def _dimension(values, key, instance):
    # Check a positive size
    if key not in values:
        raise AreaError(f"{instance.where}: {instance.name} has no {key}=")
    if values[key] <= 0:
        raise AreaError(f"{instance.where}: {instance.name} has {key}={values[key]:g}")
    return values[key]


def mos_area(values, instance):
    """Gate plus drain and source diffusion of one kit transistor, in m2."""
    width = _dimension(values, "w", instance)
    length = _dimension(values, "l", instance)
    fingers = values.get("ng", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise AreaError(f"{instance.where}: {instance.name} has ng={fingers:g}")

    # Estimate each side's diffusion from the finger width when the netlist gives none
    estimate = width / fingers * (2 * END_DIFFUSION + (fingers - 1) * SHARED_DIFFUSION) / 2
    drain = values.get("ad", estimate)
    source = values.get("as", estimate)
    return width * length + drain + source


def resistor_area(values, instance):
    """Body of every fold plus two contacted heads of one rppd, in m2."""
    width = _dimension(values, "w", instance)
    length = _dimension(values, "l", instance)

    # Count folds, since the kit's l is the length of one fold
    bends = values.get("b", 0.0)
    if bends < 0 or bends != int(bends):
        raise AreaError(f"{instance.where}: {instance.name} has b={bends:g}")
    return width * ((bends + 1) * length + 2 * RESISTOR_HEAD)


def _instance_area(instance, scope, subcircuits, cells, stack):
    # Evaluate the multiplier
    parameters = dict(instance.parameters)
    multiplier = evaluate(parameters.pop("m", "1"), scope, instance.where)
    if multiplier < 1 or multiplier != int(multiplier):
        raise AreaError(f"{instance.where}: {instance.name} has m={multiplier:g}")
    model = instance.model

    # Skip wire loads
    if model in WIRE_LOADS:
        return 0.0

    # Descend into own subcircuits
    if model in subcircuits:
        callee = subcircuits[model]
        unknown = sorted(set(parameters) - set(callee.defaults))
        if unknown:
            raise AreaError(f"{instance.where}: {model} takes no parameter {', '.join(unknown)}")
        inner = {}
        for key, text in callee.defaults.items():
            inner[key] = evaluate(text, inner, f"{instance.where}, default of {model}")
        for key, text in parameters.items():
            inner[key] = evaluate(text, scope, instance.where)
        return multiplier * _subcircuit_area(callee, inner, subcircuits, cells, stack)

    # Size kit devices
    values = {key: evaluate(text, scope, instance.where) for key, text in parameters.items()}
    if model in MOS_MODELS:
        return multiplier * mos_area(values, instance)
    if model == CAPACITOR:
        return multiplier * _dimension(values, "w", instance) * _dimension(values, "l", instance)
    if model == RESISTOR:
        return multiplier * resistor_area(values, instance)
    if model.startswith(CELL_PREFIX):
        if model not in cells:
            raise AreaError(f"{instance.where}: kit cell {model} is not in the LEF")
        width, height = cells[model]
        return multiplier * width * height * 1e-12
    raise AreaError(f"{instance.where}: unknown cell {model}")


def _subcircuit_area(subcircuit, scope, subcircuits, cells, stack):
    # Refuse a subcircuit that places itself
    if subcircuit.name in stack:
        raise AreaError(f"{subcircuit.name} places itself through {' > '.join(stack)}")
    stack = stack + (subcircuit.name,)
    return sum(_instance_area(instance, scope, subcircuits, cells, stack) for instance in subcircuit.instances)


def device_area(path, name, cells):
    """Drawn area in um2 of the devices in subcircuit name of a netlist file, nested ones included."""
    subcircuits = read_subcircuits(path)
    if name not in subcircuits:
        raise AreaError(f"{path} defines no subcircuit {name}")
    top = subcircuits[name]
    scope = {}
    for key, text in top.defaults.items():
        scope[key] = evaluate(text, scope, f"{path}, default of {name}")
    area = _subcircuit_area(top, scope, subcircuits, cells, ()) * 1e12
    if area <= 0:
        raise AreaError(f"{path}: {name} holds no devices")
    return area


def instance_counts(path=SPICE / f"{TOP}.sp", name=TOP):
    """How many times the analog top places each estimated block."""
    subcircuits = read_subcircuits(path)
    if name not in subcircuits:
        raise AreaError(f"{path} defines no subcircuit {name}")
    counts = Counter(instance.model for instance in subcircuits[name].instances)

    # Check that every placed block is estimated or left out on purpose
    unknown = sorted(set(counts) - set(BLOCKS) - set(DRAWN + OUTSIDE + WIRE_LOADS))
    missing = sorted(set(BLOCKS) - set(counts))
    if unknown or missing:
        raise AreaError(f"{path}: blocks not estimated {unknown}, estimated but not placed {missing}")
    return {block: counts[block] for block in BLOCKS}


def device_areas(folder=SPICE, lef=None):
    """Device area in um2 of each block, from its netlist in folder."""
    cells = read_cells(lef or kit_lef())
    areas = {}
    for block in BLOCKS:
        path = Path(folder) / f"{block}.sp"
        print(f"area: reading {path.name}", file=sys.stderr, flush=True)
        areas[block] = device_area(path, block, cells)
    return areas


def block_areas(folder=SPICE, lef=None):
    """Estimated area in um2 of each block, its device area over the utilisation."""
    return {block: area / UTILISATION for block, area in device_areas(folder, lef).items()}


def main():
    # Measure each block
    print(f"area: cell sizes from {kit_lef()}", file=sys.stderr, flush=True)
    devices = device_areas()
    counts = instance_counts()

    # Print the table
    print(f"{'block':<14}{'instances':>10}{'device um2':>13}{'estimated um2':>16}")
    total = 0.0
    for block, area in devices.items():
        estimate = area / UTILISATION
        total += counts[block] * estimate
        print(f"{block:<14}{counts[block]:>10}{area:>13.0f}{estimate:>16.0f}")
    print(f"total of {sum(counts.values())} instances at utilisation {UTILISATION:g}, "
          f"without {', '.join(DRAWN)}: {total / 1e6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
