"""Drawn core: the three chopper instances and the ripple loop around the input stage, and their wiring."""

import klayout.db as db

from draw import Drawing, labels, nm, subcell

# chopper ports on Metal3, in the chopper's own um
CHOPPER_PORTS = {"a": (-6.9, 37.6), "b": (6.9, 37.6), "ya": (-9.3, 36.6), "yb": (9.3, 36.6)}
CHOPPER_CK = (-10.3, 11.2)  # Metal2
CHOPPER_VDD = (11.4, 12.0, 0.73, 35.67)  # Metal2 straps at both sides: |x| from, to, y from, to
CHOPPER_VSS = (17.33, 18.27)  # Metal1 rail across the cell, y from, to
CHOPPER_HALF = 12.3

# input stage ports, in the stage's own um (the stage is placed at the origin)
STAGE_TOP = 87.7
STAGE_PORTS = {"ga": 5.72, "gb": 8.48, "vbp": 90.91, "m1": 138.75, "m2": 139.95, "c1": 152.0, "t1": 175.97,
               "t2": 177.17, "gp": 178.37, "vcp": 196.005}  # Metal3 at the top edge
STAGE_BOTTOM_PORTS = {"c1n": 105.65, "s1": 106.85, "s2": 108.05, "gn": 109.25, "vcn": 110.45}  # Metal3 at y = 0
STAGE_TRUNKS = {"f1": 0.4, "f2": 1.9}  # Metal3 verticals at the left edge, from y = 17.5 to 81
STAGE_RIGHT = {"vss": (213.5, 0.1), "vbn": (214.3, 45.525), "vdd": (214.3, 73.45)}  # Metal2

# floor plan: the input and load choppers above the stage with their drivers up, the fold chopper
# to its left with its driver outwards, each chopper centred on the pair that it serves, and the
# ripple loop below with its axis between the f1 and f2 trunks
CHANNEL = 6.5
TOP_Y = STAGE_TOP + CHANNEL + 39.15
CHOPPERS = {  # instance: rotation, mirrored, x, y, nets of a, b, ya, yb
    "xchin": (2, False, (STAGE_PORTS["ga"] + STAGE_PORTS["gb"]) / 2, TOP_Y, ("inp", "inn", "gb", "ga")),
    "xchload": (0, True, (STAGE_PORTS["m1"] + STAGE_PORTS["m2"]) / 2, TOP_Y, ("m1", "m2", "t1", "t2")),
    "xchfold": (3, False, -5.0 - 39.15, 40.0, ("f1", "f2", "s1", "s2")),
}
RIPPLE_X = (STAGE_TRUNKS["f1"] + STAGE_TRUNKS["f2"]) / 2
RIPPLE_TOP = -10.0
RING = {"left": -112.0, "right": 222.0, "bottom": -268.0, "top": 138.0}  # outer edges, vdd 2 um wide over vss 4 um
EDGE = {"left": -114.0, "right": 224.0, "bottom": -270.0, "top": 140.0}
WIRE = 0.3


class Placed:
    """A chopper instance and the core coordinates of its own points."""

    def __init__(self, drawing, rotation, mirror, x, y):
        self.trans = db.DCplxTrans(1, rotation * 90, mirror, x, y)
        cell = subcell(drawing.layout, "chopper")
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, mirror, nm(x), nm(y))))

    def point(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return round(p.x, 4), round(p.y, 4)


def wire(drawing, layer, *points, width=WIRE):
    """A Manhattan path through the points, each segment a rectangle with square ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def metal(level):
    return f"Metal{level}"


def stack(drawing, x, y, bottom, top):
    """Vias from Metal(bottom) to Metal(top) at (x, y), with pads of the minimum area between."""
    for level in range(bottom, top):
        drawing.via(x, y, metal(level), metal(level + 1))
    for level in range(bottom + 1, top):
        drawing.rect(metal(level), x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw_choppers(drawing):
    placed = {}
    for name, (rotation, mirror, x, y, nets) in CHOPPERS.items():
        chopper = Placed(drawing, rotation, mirror, x, y)
        placed[name] = chopper
        chopper.nets = dict(zip(("a", "b", "ya", "yb"), nets))
    return placed


def gate_pair(drawing, chopper, low):
    """ga and gb: the input chopper's outputs down to the stage, mirror images about its axis."""
    for port in ("ya", "yb"):
        net = chopper.nets[port]
        x, y = chopper.point(*CHOPPER_PORTS[port])
        target = STAGE_PORTS[net]
        stack(drawing, x, y, 3, 4)
        wire(drawing, "Metal4", (x, y), (x, low), (target, low))
        stack(drawing, target, low, 3, 4)
        wire(drawing, "Metal3", (target, STAGE_TOP - 0.1), (target, low))


def draw(layout):
    drawing = Drawing(layout, "core")
    stage = subcell(layout, "input_stage")
    drawing.cell.insert(db.CellInstArray(stage.cell_index(), db.Trans()))
    choppers = draw_choppers(drawing)

    # ga and gb, m1 and m2: mirror images, Metal4 at the same height
    pair_y = STAGE_TOP + 2.8
    gate_pair(drawing, choppers["xchin"], pair_y)
    load = choppers["xchload"]
    for port in ("a", "b"):
        x, y = load.point(*CHOPPER_PORTS[port])
        target = STAGE_PORTS[load.nets[port]]
        stack(drawing, x, y, 3, 4)
        wire(drawing, "Metal4", (x, y), (x, pair_y), (target, pair_y))
        stack(drawing, target, pair_y, 3, 4)
        wire(drawing, "Metal3", (target, STAGE_TOP - 0.1), (target, pair_y))

    # t1 and t2 on Metal5 at two heights, because their runs overlap
    for port, height in (("ya", STAGE_TOP + 1.3), ("yb", STAGE_TOP + 4.1)):
        x, y = load.point(*CHOPPER_PORTS[port])
        target = STAGE_PORTS[load.nets[port]]
        stack(drawing, x, y, 3, 5)
        wire(drawing, "Metal5", (x, y), (x, height), (target, height))
        stack(drawing, target, height, 3, 5)
        wire(drawing, "Metal3", (target, STAGE_TOP - 0.1), (target, height))

    # inp and inn leave on Metal5 to the left edge, inn above inp
    chopper = choppers["xchin"]
    for port, height in (("b", STAGE_TOP + 5.3), ("a", STAGE_TOP + 4.5)):
        x, y = chopper.point(*CHOPPER_PORTS[port])
        net = chopper.nets[port]
        stack(drawing, x, y, 3, 4)
        wire(drawing, "Metal4", (x, y), (x, height))
        stack(drawing, x, height, 4, 5)
        wire(drawing, "Metal5", (x, height), (EDGE["left"], height))
        drawing.label("Metal5", net, EDGE["left"] + 0.2, height)

    # f1 and f2: Metal4 across to the stage's trunks, f2 over the f1 trunk
    fold = choppers["xchfold"]
    for port in ("a", "b"):
        x, y = fold.point(*CHOPPER_PORTS[port])
        target = STAGE_TRUNKS[fold.nets[port]]
        stack(drawing, x, y, 3, 4)
        wire(drawing, "Metal4", (x, y), (target, y))
        stack(drawing, target, y, 3, 4)

    # s1 and s2: Metal5 down the left channel and under the stage to its cascodes
    for port, column, height in (("ya", -2.0, -3.0), ("yb", -3.0, -4.5)):
        x, y = fold.point(*CHOPPER_PORTS[port])
        target = STAGE_BOTTOM_PORTS[fold.nets[port]]
        stack(drawing, x, y, 3, 5)
        wire(drawing, "Metal5", (x, y), (column, y), (column, height), (target, height))
        stack(drawing, target, height, 3, 5)
        wire(drawing, "Metal3", (target, 0.1), (target, height))

    ripple = place_ripple(drawing)
    clock(drawing, choppers, ripple)

    # stage ports to the core's edges; gp, gn, vbn, vcn and vbp also leave from the ripple loop, and
    # opamp joins the two pieces
    for net in ("vbp", "c1", "gp", "vcp"):
        x = STAGE_PORTS[net]
        wire(drawing, "Metal3", (x, STAGE_TOP - 0.1), (x, EDGE["top"]))
        drawing.label("Metal3", net, x, EDGE["top"] - 0.2)
    for net in ("c1n", "gn", "vcn"):
        x = STAGE_BOTTOM_PORTS[net]
        wire(drawing, "Metal3", (x, 0.1), (x, EDGE["bottom"]))
        drawing.label("Metal3", net, x, EDGE["bottom"] + 0.2)
    x, y = STAGE_RIGHT["vbn"]
    stack(drawing, x + 1.0, y, 2, 3)
    wire(drawing, "Metal2", (x, y), (x + 1.0, y))
    wire(drawing, "Metal3", (x + 1.0, y), (EDGE["right"], y))
    drawing.label("Metal3", "vbn", EDGE["right"] - 0.2, y)

    supplies(drawing, choppers, ripple)
    return drawing


def place_ripple(drawing):
    """The ripple loop below the stage; returns its ports in core um."""
    cell = subcell(drawing.layout, "ripple_loop")
    box = cell.dbbox()
    y = RIPPLE_TOP - box.top
    drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(RIPPLE_X), nm(y))))
    ports = {net: (RIPPLE_X + px, y + py) for net, (px, py, _) in labels(cell).items()}

    # f1 and f2: mirror images about the loop's axis, up to the stage's trunks
    for net in ("f1", "f2"):
        px, py = ports[net]
        trunk = STAGE_TRUNKS[net]
        joint = RIPPLE_TOP + 3.5
        wire(drawing, "Metal3", (px, py), (px, joint))
        stack(drawing, px, joint, 3, 4)
        wire(drawing, "Metal4", (px, joint), (trunk, joint))
        stack(drawing, trunk, joint, 3, 4)
        wire(drawing, "Metal3", (trunk, joint), (trunk, 17.6))

    # ports at the loop's bottom edge straight down to the core's
    for net in ("rrl", "gp", "gn", "vbn", "vcn"):
        px, py = ports[net]
        wire(drawing, "Metal3", (px, py), (px, EDGE["bottom"]))
        drawing.label("Metal3", net, px, EDGE["bottom"] + 0.2)

    # out and ref on Metal4 to the sides, vbp on Metal3 to the left
    for net, edge in (("out", EDGE["left"]), ("ref", EDGE["right"])):
        px, py = ports[net]
        wire(drawing, "Metal4", (px, py), (edge, py))
        drawing.label("Metal4", net, edge + (0.2 if edge < 0 else -0.2), py)
    px, py = ports["vbp"]
    stack(drawing, px, py, 3, 4)
    wire(drawing, "Metal4", (px, py), (EDGE["left"], py))
    drawing.label("Metal4", "vbp", EDGE["left"] + 0.2, py)
    return ports


def clock(drawing, choppers, ripple):
    """clk on Metal5 through the drivers' side of the top choppers, to the right edge, and down the right
    side and under the ripple loop to its port; the fold chopper's branch on Metal4 down the left."""
    inner = choppers["xchin"].point(*CHOPPER_CK)
    clock_y = inner[1]
    right, bottom, left = RING["right"] - 4.0, RING["bottom"] + 6.0, -40.0
    fold = choppers["xchfold"].point(*CHOPPER_CK)
    for name, chopper in choppers.items():
        stack(drawing, *chopper.point(*CHOPPER_CK), 2, 4 if name == "xchfold" else 5)
    wire(drawing, "Metal5", (left, clock_y), (EDGE["right"], clock_y))
    drawing.label("Metal5", "clk", EDGE["right"] - 0.2, clock_y)
    stack(drawing, left, clock_y, 4, 5)
    wire(drawing, "Metal4", (left, clock_y), (left, fold[1]), fold)

    px, py = ripple["clk"]
    wire(drawing, "Metal5", (right, clock_y), (right, bottom), (px, bottom))
    stack(drawing, px, bottom, 3, 5)
    wire(drawing, "Metal3", (px, bottom), (px, py))


def supplies(drawing, choppers, ripple):
    """vss on a Metal1 ring 4 um wide and vdd on a Metal2 ring over its outer 2 um, round the whole core."""
    left, right, bottom, top = RING["left"], RING["right"], RING["bottom"], RING["top"]
    for layer, width in (("Metal1", 4.0), ("Metal2", 2.0)):
        drawing.rect(layer, left, bottom, right, bottom + width)
        drawing.rect(layer, left, top - width, right, top)
        drawing.rect(layer, left, bottom, left + width, top)
        drawing.rect(layer, right - width, bottom, right, top)
    drawing.label("Metal1", "vss", left + 3.0, bottom + 3.0)
    drawing.label("Metal2", "vdd", left + 1.0, top - 1.0)

    # choppers: vdd straps on Metal2 and the vss rail on Metal1, out from the drivers' side to the ring
    for chopper in choppers.values():
        outward = chopper.point(0, -1.0)
        centre = chopper.point(0, 0)
        for side in (-1, 1):
            x1, x2, y1, _ = CHOPPER_VDD
            start = chopper.point(side * (x1 + x2) / 2, y1)
            wire(drawing, "Metal2", start, ring_point(start, centre, outward), width=x2 - x1)
        rail = chopper.point(12.0, sum(CHOPPER_VSS) / 2)
        corner = chopper.point(12.65, sum(CHOPPER_VSS) / 2)
        wire(drawing, "Metal1", rail, corner, width=CHOPPER_VSS[1] - CHOPPER_VSS[0])
        wire(drawing, "Metal1", corner, ring_point(corner, centre, outward, inner=True), width=0.5)

    # ripple loop: vdd and vss trunks down to the bottom side
    x, y = ripple["vdd"]
    wire(drawing, "Metal3", (x, y), (x, bottom + 1.0))
    stack(drawing, x, bottom + 1.0, 2, 3)
    x, y = ripple["vss"]
    wire(drawing, "Metal3", (x, y), (x, bottom + 3.0))
    stack(drawing, x, bottom + 3.0, 1, 3)

    # stage: vdd on Metal2 to the right side, vss down to Metal1 and across to the right side
    x, y = STAGE_RIGHT["vdd"]
    wire(drawing, "Metal2", (x, y), (right - 1.0, y))
    x, y = STAGE_RIGHT["vss"]
    wire(drawing, "Metal2", (x, y), (x, -1.0))
    stack(drawing, x, -1.0, 1, 2)
    wire(drawing, "Metal1", (x, -1.0), (right - 3.0, -1.0), width=0.5)


def ring_point(start, centre, outward, inner=False):
    """Where a line from start, running in the direction from centre to outward, meets the ring's outer
    2 um, or its inner 2 um, where only vss is."""
    depth = 3.0 if inner else 1.0
    dx, dy = outward[0] - centre[0], outward[1] - centre[1]
    if abs(dx) > abs(dy):
        return (RING["left"] + depth if dx < 0 else RING["right"] - depth), start[1]
    return start[0], (RING["bottom"] + depth if dy < 0 else RING["top"] - depth)
