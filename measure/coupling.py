"""Clock coupling onto the core's paired nets, from its extraction: python3 -m measure.coupling EXTRACTED [SENSITIVITIES]."""

import re
import sys
import tomllib
from pathlib import Path

from . import MeasureError

PAIRS = [("ga", "gb"), ("f1", "f2"), ("s1", "s2"), ("m1", "m2"), ("t1", "t2")]
CHOPPERS = ["xchin", "xchfold", "xchload", "xripple_xchsense"]

# sign of each full-swing net's edge when clk rises
EDGES = {"ck_inv": -1, "ck_buf": 1, "drive1": -1, "drive2": 1, "phase1": 1, "phase2": -1}
PORT_EDGES = {"clk": 1, "rrl": 1}

# hand bounds in uV per fF, the larger of tt and ss_hot
HAND_BOUNDS = {"ga": 2.6, "f1": 4.0, "m1": 4.0}
LIMIT_UV = 0.5

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def full_swing_nets():
    nets = dict(PORT_EDGES)
    for chopper in CHOPPERS:
        for net, edge in EDGES.items():
            nets[f"{chopper}_{net}"] = edge
    return nets


def capacitances(text):
    """Coupling capacitances in fF between pairs of nets, from the C lines of a flat netlist."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: a capacitor without two nets and a value")
        match = NUMBER.match(fields[3])
        if not match:
            raise MeasureError(f"line {number}: {fields[3]!r} is not a capacitance")
        key = frozenset(fields[1:3])
        found[key] = found.get(key, 0.0) + float(match[1]) * SCALE[match[2]] * 1e15
    return found


def netlist_nets(text):
    """Nets named by the subcircuit's ports, its capacitors and its devices' four terminals."""
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        elif fields[0][0] in "Cc":
            nets.update(fields[1:3])
        elif fields[0][0] in "XxMm":
            nets.update(fields[1:5])
    return nets


def read_sensitivities(path):
    """Measured sensitivities in uV per fF: {pair's first net: {full-swing net: value}}."""
    data = tomllib.loads(Path(path).read_text())
    table = data.get("sensitivity")
    if not isinstance(table, dict):
        raise MeasureError(f"{path}: no [sensitivity] table")
    return {net: {source: float(value) for source, value in row.items()} for net, row in table.items()}


def weight(first, source, measured):
    """The pair's sensitivity to one full-swing net: measured where it was, else the hand bound, or for a
    pair with no hand bound the largest measured, with the sign measured from clk."""
    row = measured.get(first, {})
    if source in row:
        return row[source], "measured"
    sign = -1.0 if row.get("clk", 1.0) < 0 else 1.0
    if first in HAND_BOUNDS:
        return sign * HAND_BOUNDS[first], "hand bound"
    if row:
        return sign * max(abs(value) for value in row.values()), "largest measured"
    raise MeasureError(f"no sensitivity for {first} and no hand bound")


def paired_sums(text, measured):
    """Each pair's signed, weighted sum in uV, and its terms as (net, difference in fF, weight, basis)."""
    coupling = capacitances(text)
    nets = netlist_nets(text)
    for first, second in PAIRS:
        if first not in nets or second not in nets:
            raise MeasureError(f"the extraction has no net {first if first not in nets else second}")
    swinging = {net: edge for net, edge in full_swing_nets().items() if net in nets}
    if "clk" not in swinging or not any(net.endswith("_phase1") for net in swinging):
        raise MeasureError("the extraction has no clk or no phase nets")

    result = {}
    for first, second in PAIRS:
        total, terms = 0.0, []
        for source, edge in sorted(swinging.items()):
            difference = coupling.get(frozenset((source, first)), 0.0) - coupling.get(frozenset((source, second)), 0.0)
            if difference == 0.0:
                continue
            value, basis = weight(first, source, measured)
            total += edge * value * difference
            terms.append((source, difference, value, basis))
        result[(first, second)] = (total, terms)
    return result


def report(result):
    lines = [f"{'pair':8} {'sum uV':>8}  largest terms (net, difference fF, weight uV/fF)"]
    for (first, second), (total, terms) in result.items():
        largest = sorted(terms, key=lambda term: -abs(term[1] * term[2]))[:3]
        described = ", ".join(f"{net} {difference:+.4f} x {value:.2f} ({basis})" for net, difference, value, basis in largest)
        lines.append(f"{first}/{second:5} {total:+8.3f}  {described}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    measured = read_sensitivities(arguments[1]) if len(arguments) == 2 else {}
    result = paired_sums(Path(arguments[0]).read_text(), measured)
    print(report(result))
    worst = max(abs(total) for total, _ in result.values())
    print(f"largest sum = {worst:.4f} uV (limit {LIMIT_UV} uV)")
    return 0 if worst <= LIMIT_UV else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
