"""Merges the parallel fingers of an extracted netlist: python3 layout/fingers.py EXTRACTED MERGED."""

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)")
SIZES = ("w", "ng", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parse(line):
    """A MOS instance as (name, drain, gate, source, bulk, model, parameters), or None for any other line."""
    fields = line.split()
    if not fields or not fields[0][0] in "Xx" or len(fields) < 6 or not fields[5].startswith("sg13_"):
        return None
    if not fields[5].endswith(("_nmos", "_pmos")):
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, text = field.partition("=")
        if not equals:
            raise NetlistError(f"{fields[0]}: {field!r} is not name=value")
        parameters[name] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{fields[0]}: w or l missing")
    return fields[0], *fields[1:6], parameters


def merge(lines):
    """Each group of fingers on the same gate, bulk, source and drain nets (in either order), model and
    length becomes one device of ng fingers, with the widths, areas and perimeters summed per net."""
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        device = parse(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in SIZES))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "ng": 0, "area": {},
                           "perimeter": {}, "slot": len(out)}
            out.append(None)
        group = groups[key]
        group["w"] += value(parameters["w"])
        group["ng"] += int(value(parameters.get("ng", "1")))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"))

    for (model, gate, bulk, _, others), group in groups.items():
        drain, source = group["drain"], group["source"]

        # a shorted dummy has one net on both sides, which carries the areas of both
        share = 0.5 if drain == source else 1.0
        sizes = {"ad": group["area"][drain] * share, "pd": group["perimeter"][drain] * share,
                 "as": group["area"][source] * share, "ps": group["perimeter"][source] * share}
        text = " ".join(f"{key}={number:.6g}" for key, number in sizes.items())
        rest = "".join(f" {key}={item}" for key, item in others)
        out[group["slot"]] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} "
                              f"ng={group['ng']} {text}{rest}")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            lines = merge(source.read().splitlines())
    except (OSError, NetlistError) as error:
        print(f"fingers: {argv[0]}: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as target:
        target.write("* parallel fingers merged by layout/fingers.py\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
