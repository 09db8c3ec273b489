"""Parallel finger merge"""

import sys
from pathlib import Path

from shalor import area

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class FingerError(ValueError):
    """An extracted netlist that cannot be merged."""


def value(text):
    """A SPICE number with its scale suffix, such as 0.38p or 2u."""
    try:
        return area.evaluate(text, {}, "extracted netlist")
    except area.AreaError as error:
        raise FingerError(f"not a SPICE number: {text!r}") from error


def joined_lines(text):
    """Lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of a kit transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise FingerError(f"unexpected field {field!r} in {line!r}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise FingerError(f"{fields[0]} lacks {', '.join(missing)}")
    return fields[0], fields[1:5], fields[5].lower(), parameters


def group_key(nodes, model, parameters):
    """Devices in parallel share gate, bulk, model, length and the pair of drain and source."""
    drain, gate, source, bulk = nodes
    fixed = tuple(sorted((key, text) for key, text in parameters.items()
                         if key not in SUMMED + ("ng", "m")))
    return (model, gate, bulk, tuple(sorted((drain, source))), fixed)


def merge(text):
    """The netlist with each group of parallel transistor fingers as one instance.

    A group with rfmode=1 becomes one finger with m set to the group's count, because the kit adds
    a fixed gate resistance to each instance, and one wide instance would put the whole group
    behind a single one. Every other group becomes one instance of the summed width and fingers.
    Junction areas and perimeters are summed, with drain and source swapped where a finger faces
    the other way.
    """
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        name, nodes, model, parameters = device
        if "m" in parameters and value(parameters["m"]) != 1:
            raise FingerError(f"{name} already carries m={parameters['m']}")
        key = group_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "fingers": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "fixed": key[4]}
            order.append(key)
            kept.append(key)
        group = groups[key]

        # Face every finger the group's way
        swapped = nodes[0] != group["nodes"][0]
        for field in SUMMED:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
            group["sums"][field] += value(parameters.get(source, "0"))
        group["fingers"] += int(round(value(parameters.get("ng", "1"))))

    # Write each group where its first finger stood
    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        out.append(device_line(group))
    return "\n".join(out) + "\n", len(order)


def shared_junctions(sums):
    """Sums with a zero junction on one side split evenly from the group's total.

    The kit's model recomputes a junction from the width when its area or perimeter is zero, which
    adds capacitance that the drawing never had. Magic gives a varactor's shared diffusion to its
    drain alone, so the source side of such a group sums to zero.
    """
    sums = dict(sums)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        if sums[drain] == 0 or sums[source] == 0:
            total = sums[drain] + sums[source]
            if total <= 0:
                raise FingerError(f"a merged group has no junction {drain} or {source}")
            sums[drain] = sums[source] = total / 2
    return sums


def device_line(group):
    """One instance line for a merged group."""
    fixed = dict(group["fixed"])
    sums = shared_junctions(group["sums"])
    count = group["fingers"]
    if fixed.get("rfmode") == "1":
        each = {field: total / count for field, total in sums.items()}
        size = (f"w={each['w'] * 1e6:.6g}u ng=1 m={count} ad={each['ad'] * 1e12:.6g}p "
                f"as={each['as'] * 1e12:.6g}p pd={each['pd'] * 1e6:.6g}u ps={each['ps'] * 1e6:.6g}u")
    else:
        size = (f"w={sums['w'] * 1e6:.6g}u ng={count} ad={sums['ad'] * 1e12:.6g}p "
                f"as={sums['as'] * 1e12:.6g}p pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u")
    rest = " ".join(f"{key}={text}" for key, text in group["fixed"])
    nodes = " ".join(group["nodes"])
    return f"{group['name']} {nodes} {group['model']} {size} {rest}".rstrip()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m shalor.fingers EXTRACTED MERGED")
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"fingers: {source} does not exist")
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise SystemExit(f"fingers: {source} holds no subcircuit")
    before = sum(1 for line in joined_lines(text) if parse_device(line))
    merged, after = merge(text)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Written by shalor.fingers from {source.name}, with parallel fingers merged\n"
                      + merged)
    print(f"fingers: {before} transistor fingers of {source} merged into {after} instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
