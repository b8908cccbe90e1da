"""Adds the input pair's n-well to substrate capacitance to a merged netlist:
$PYTHON_EXE layout/wells.py INPUT_STAGE_GDS NETLIST.

Magic's extraction for the kit gives no n-well to substrate capacitance, and the kit has no device
for a plain n-well, so a capacitor from tail to vss stands in for it. Its value comes from the
drawn well's area and perimeter and the kit's n-well to substrate junction (the outer diode of
isolbox in the kit's diodes.lib, zero spacing), at 2.4 V of reverse bias, the tail's voltage at tt.
"""

import re
import sys

import klayout.db as db

AREA = (70.13e-18, 0.3357, 0.3874)  # F per um2, vj, mj
SIDEWALL = (471.3e-18, 0.6372, 0.2843)  # F per um, php, mjsw
BIAS = 2.4
TAIL = re.compile(r"^(?:\w+_)?tail$")


def junction(value, potential, grading):
    return value * (1 + BIAS / potential) ** -grading


def quad_well(path):
    """Area in um2 and perimeter in um of the n-well under the ga label's x."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    wells = db.Region(top.begin_shapes_rec(layout.layer(31, 0))).merged()
    label_x = None
    for shape in top.begin_shapes_rec(layout.layer(30, 25)):
        if shape.shape().is_text() and shape.shape().text.string == "ga":
            label_x = (shape.trans() * shape.shape().text.trans.disp).x
    if label_x is None:
        raise SystemExit(f"{path}: no ga label")
    found = [polygon for polygon in wells.each() if polygon.bbox().left <= label_x <= polygon.bbox().right]
    if len(found) != 1:
        raise SystemExit(f"{path}: {len(found)} n-wells under the ga label")
    scale = layout.dbu
    return found[0].area() * scale * scale, found[0].perimeter() * scale


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    area, perimeter = quad_well(arguments[0])
    capacitance = area * junction(*AREA) + perimeter * junction(*SIDEWALL)
    with open(arguments[1]) as netlist:
        lines = netlist.read().splitlines()
    nets = {field for line in lines if line[:1] in "XxCcRr" for field in line.split()[1:4]}
    tails = sorted(net for net in nets if TAIL.match(net))
    if len(tails) != 1:
        raise SystemExit(f"{arguments[1]}: {len(tails)} tail nets ({' '.join(tails)})")
    vss = "vss" if "vss" in nets else None
    if vss is None:
        raise SystemExit(f"{arguments[1]}: no vss net")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit(f"{arguments[1]}: {len(ends)} .ends lines")
    lines.insert(ends[0], f"Cwell_tail {tails[0]} {vss} {capacitance:.4e}")
    lines.insert(ends[0], f"* input pair's n-well, {area:.0f} um2 and {perimeter:.0f} um, stand-in from layout/wells.py")
    with open(arguments[1], "w") as netlist:
        netlist.write("\n".join(lines) + "\n")
    print(f"{arguments[1]}: Cwell_tail {tails[0]} {vss} {capacitance * 1e15:.1f} fF ({area:.0f} um2, {perimeter:.0f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
