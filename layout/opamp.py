"""Drawn opamp: the bias above the core, the class-AB control and the output stage below it, and
the wiring between them on Metal3 verticals and Metal4 tracks."""

import klayout.db as db

from core import wire
from draw import LAYERS, Drawing, centred_box, nm, subcell
from output_stage import cuts

# Floor plan in um, with the core at its own origin. The bias nets come down a bundle of Metal3
# verticals in the left channel, vdd is a Metal2 spine at the left edge and vss one at the right,
# beside the output stage's own rails. gp and c1 leave the core's top edge and come down the right
# channel, where they cross clk under a vss plate. A bottom channel under the core and a second
# one between the control and the output stage hold the tracks.
LEFT = -145.0
BIAS_ORIGIN = (-115.0, 150.5)
CONTROL_ORIGIN = (91.93, -283.5)  # mirrored: c1 and c1n face the core, gp and gn the output stage
OUTPUT_ORIGIN = (105.4, -340.0)  # mirrored: gp, gn and out face the control
BUNDLE = {"vbp": -117.0, "vbn": -119.0, "vcn": -121.0, "vcp": -123.0}
OUT_X = -125.0
VDD_SPINE = (-141.0, -128.0)
VSS_SPINE = (236.0, 249.0)
RIGHT_CHANNEL = {"vbn": 226.5, "gp": 229.0, "c1": 231.0, "ref": 233.0}
TOP_TRACKS = {"c1": 143.0, "gp": 144.5, "vbp": 146.0, "vcp": 147.5}
BOTTOM_TRACKS = {"vcn": -272.5, "vbn": -274.0, "rrl": -275.5, "ref": -277.0, "c1": -278.5, "gn": -280.0}
PAIR_TRACKS = {"gp": -326.5, "gn": -328.0}
GN_DROP = 85.0  # the stage's gn, down past the control's left edge
OUT_BUS = (-339.0, -331.0)  # out on Metal5 from the output stage to the left edge
BUS = 13.0  # supply straps of the output stage, as wide as its own buses
VDD_STRAPS = (60.0, -60.0, -160.0, -250.0)
VSS_STRAPS = (80.0, -20.0, -120.0, -200.0)
SUBSTRATE_TAP = 120.0  # vss on Metal1 from the core's ring to the left edge, for the divider
CORE_RING = {"left": -112.0, "right": 222.0, "vss": 4.0}
WIRE = 0.3


def cut(drawing, x, y, level):
    """One via from Metal(level) up to Metal(level + 1) at (x, y), with pads 0.05 um round it."""
    centred_box(drawing, f"Via{level}", x, y, 0.19, 0.19)
    centred_box(drawing, f"Metal{level}", x, y, 0.29, 0.29)
    centred_box(drawing, f"Metal{level + 1}", x, y, 0.29, 0.29)


def climb(drawing, x, y, bottom, top):
    """Vias from Metal(bottom) to Metal(top), with pads of the minimum area between."""
    for level in range(bottom, top):
        cut(drawing, x, y, level)
    for level in range(bottom + 1, top):
        centred_box(drawing, f"Metal{level}", x, y, 0.4, 0.4)


def dogleg(drawing, start, track, end, width=WIRE):
    """Metal3 from start to the Metal4 track, along it to end's x and on to end on Metal3."""
    (x1, y1), (x2, y2) = start, end
    wire(drawing, "Metal3", (x1, y1), (x1, track), width=width)
    cut(drawing, x1, track, 3)
    wire(drawing, "Metal4", (x1, track), (x2, track))
    cut(drawing, x2, track, 3)
    wire(drawing, "Metal3", (x2, track), (x2, y2), width=width)


class Placed:
    """A subcell placed once, mirrored about the x axis or not, with its ports in opamp um."""

    def __init__(self, drawing, name, x, y, mirror=False):
        cell = subcell(drawing.layout, name)
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, mirror, nm(x), nm(y))))
        self.box = cell.dbbox().transformed(db.DCplxTrans(1, 0, mirror, x, y))
        self.ports = {}
        layout = drawing.layout
        for name, spec in LAYERS.items():
            if not name.endswith(".label"):
                continue
            for shape in cell.shapes(layout.layer(*spec)).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    px, py = point.x * layout.dbu, point.y * layout.dbu
                    self.ports.setdefault(shape.text.string, []).append((round(x + px, 4),
                                                                         round(y - py if mirror else y + py, 4)))

    def port(self, net, edge=None):
        """The one port of a net, or the one nearest an edge (left, right, bottom, top)."""
        found = self.ports[net]
        if edge is None:
            assert len(found) == 1, f"{net} has {len(found)} ports"
            return found[0]
        key = {"left": lambda p: p[0], "right": lambda p: -p[0], "bottom": lambda p: p[1], "top": lambda p: -p[1]}
        return min(found, key=key[edge])


def draw(layout):
    drawing = Drawing(layout, "opamp")
    core = Placed(drawing, "core", 0, 0)
    bias = Placed(drawing, "bias", *BIAS_ORIGIN)
    control = Placed(drawing, "class_ab_control", *CONTROL_ORIGIN, mirror=True)
    output = Placed(drawing, "output_stage", *OUTPUT_ORIGIN, mirror=True)

    bias_nets(drawing, core, bias, control)
    loop_nets(drawing, core, control, output)
    outputs(drawing, core, output)
    supplies(drawing, core, bias, control, output)

    # clk straight out to the right edge, over a vss plate where it crosses gp and c1
    right = bias.box.right
    x, y = core.port("clk")
    wire(drawing, "Metal5", (x, y), (right, y))
    drawing.label("Metal5", "clk", right - 0.1, y)
    drawing.rect("Metal4", RIGHT_CHANNEL["vbn"] + 1.0, y - 1.5, VSS_SPINE[1] - 1.0, y + 1.5)
    climb(drawing, VSS_SPINE[0] + 6.0, y, 2, 4)

    # inp and inn straight out to the left edge, side by side as they leave the core
    for net in ("inp", "inn"):
        x, y = core.port(net)
        wire(drawing, "Metal5", (x, y), (LEFT, y))
        drawing.label("Metal5", net, LEFT + 0.1, y)

    # rrl and ref along the bottom channel to the left edge
    x, y = core.port("rrl")
    track = BOTTOM_TRACKS["rrl"]
    wire(drawing, "Metal3", (x, y), (x, track))
    cut(drawing, x, track, 3)
    wire(drawing, "Metal4", (x, track), (LEFT, track))
    drawing.label("Metal4", "rrl", LEFT + 0.1, track)
    x, y = core.port("ref")
    column, track = RIGHT_CHANNEL["ref"], BOTTOM_TRACKS["ref"]
    wire(drawing, "Metal4", (x, y), (column, y))
    cut(drawing, column, y, 3)
    wire(drawing, "Metal3", (column, y), (column, track))
    cut(drawing, column, track, 3)
    wire(drawing, "Metal4", (column, track), (LEFT, track))
    drawing.label("Metal4", "ref", LEFT + 0.1, track)
    return drawing


def bias_nets(drawing, core, bias, control):
    """The bias's ports out of its left edge into the bundle, and from the bundle to every user."""
    low = {"vbp": control.port("vbp")[1], "vbn": control.port("vbn")[1], "vcn": BOTTOM_TRACKS["vcn"],
           "vcp": TOP_TRACKS["vcp"]}
    for net, column in BUNDLE.items():
        x, y = bias.port(net)
        wire(drawing, "Metal2", (x - 0.1, y), (column, y))
        cut(drawing, column, y, 2)
        wire(drawing, "Metal3", (column, y), (column, low[net]))

    # stage pieces at the core's top edge
    for net in ("vbp", "vcp"):
        column, track = BUNDLE[net], TOP_TRACKS[net]
        x, y = core.port(net, "top")
        cut(drawing, column, track, 3)
        wire(drawing, "Metal4", (column, track), (x, track))
        cut(drawing, x, track, 3)
        wire(drawing, "Metal3", (x, track), (x, y))

    # vbp's ripple piece on Metal4 at the core's left edge
    x, y = core.port("vbp", "left")
    wire(drawing, "Metal4", (x, y), (BUNDLE["vbp"], y))
    cut(drawing, BUNDLE["vbp"], y, 3)

    # vcn: both pieces at the core's bottom edge
    track = BOTTOM_TRACKS["vcn"]
    cut(drawing, BUNDLE["vcn"], track, 3)
    pieces = sorted(x for x, _ in core.ports["vcn"])
    wire(drawing, "Metal4", (BUNDLE["vcn"], track), (pieces[-1], track))
    for x, y in core.ports["vcn"]:
        wire(drawing, "Metal3", (x, y), (x, track))
        cut(drawing, x, track, 3)

    # vbn: the ripple piece at the bottom edge, the stage piece at the right edge up the right channel
    track = BOTTOM_TRACKS["vbn"]
    column = RIGHT_CHANNEL["vbn"]
    cut(drawing, BUNDLE["vbn"], track, 3)
    wire(drawing, "Metal4", (BUNDLE["vbn"], track), (column, track))
    x, y = core.port("vbn", "bottom")
    wire(drawing, "Metal3", (x, y), (x, track))
    cut(drawing, x, track, 3)
    x, y = core.port("vbn", "right")
    wire(drawing, "Metal3", (x, y), (column, y), (column, track))
    cut(drawing, column, track, 3)

    # the control's bias gates at its left edge
    for net, reach in (("vbn", 1.0), ("vbp", 2.5)):
        x, y = control.port(net)
        wire(drawing, "Metal3", (x - 0.1, y), (x - reach, y))
        cut(drawing, x - reach, y, 3)
        cut(drawing, BUNDLE[net], y, 3)
        wire(drawing, "Metal4", (BUNDLE[net], y), (x - reach, y))


def loop_nets(drawing, core, control, output):
    """gp, gn, c1 and c1n between the core, the control and the output stage."""
    # c1 and the stage's gp leave the top edge and come down the right channel
    for net in ("c1", "gp"):
        x, y = core.port(net, "top")
        track, column = TOP_TRACKS[net], RIGHT_CHANNEL[net]
        dogleg(drawing, (x, y), track, (column, BOTTOM_TRACKS["c1"] if net == "c1" else PAIR_TRACKS["gp"]))
    column, track = RIGHT_CHANNEL["c1"], BOTTOM_TRACKS["c1"]
    x, y = control.port("c1")
    cut(drawing, column, track, 3)
    wire(drawing, "Metal4", (column, track), (x, track))
    cut(drawing, x, track, 3)
    wire(drawing, "Metal3", (x, track), (x, y), width=0.2)

    # c1n straight down; it passes c1's last via at 0.5 um, so it is drawn at the minimum width
    x, y = core.port("c1n")
    target = control.port("c1n")
    assert abs(x - target[0]) < 0.01, "c1n is not aligned with the control"
    wire(drawing, "Metal3", (x, y), target, width=0.2)

    # the stage's gn along the bottom channel and down past the control
    x, y = core.port("gn", "right")
    dogleg(drawing, (x, y), BOTTOM_TRACKS["gn"], (GN_DROP, PAIR_TRACKS["gn"]))

    # the ripple loop's gp and gn straight down beside each other
    for net in ("gp", "gn"):
        x, y = core.port(net, "left")
        wire(drawing, "Metal3", (x, y), (x, PAIR_TRACKS[net]))

    # the pair tracks between the control and the output stage
    column = RIGHT_CHANNEL["gp"]
    joints = {"gp": [core.port("gp", "left")[0], column, control.port("gp")[0], output.port("gp")[0]],
              "gn": [core.port("gn", "left")[0], GN_DROP, control.port("gn")[0], output.port("gn")[0]]}
    for net, xs in joints.items():
        track = PAIR_TRACKS[net]
        wire(drawing, "Metal4", (min(xs), track), (max(xs), track))
        for x in xs:
            cut(drawing, x, track, 3)
        for port in (control.port(net), output.port(net)):
            wire(drawing, "Metal3", port, (port[0], track))


def outputs(drawing, core, output):
    """out from the output stage's trunk on Metal5 to the left edge, and the core's sense piece."""
    x, y = output.port("out")
    low, high = OUT_BUS
    trunk = (x - 6.5, low, x + 6.5, high)
    drawing.rect("Metal3", trunk[0], y - 0.2, trunk[2], high)
    for layer in ("Metal4", "Metal5"):
        drawing.rect(layer, *trunk)
    cuts(drawing, "Via3", *trunk)
    cuts(drawing, "Via4", *trunk)
    drawing.rect("Metal5", LEFT, low, trunk[2], high)
    drawing.label("Metal5", "out", LEFT + 0.1, (low + high) / 2)

    x, y = core.port("out")
    wire(drawing, "Metal4", (x, y), (OUT_X, y))
    cut(drawing, OUT_X, y, 3)
    middle = (low + high) / 2
    wire(drawing, "Metal3", (OUT_X, y), (OUT_X, middle))
    climb(drawing, OUT_X, middle, 3, 5)


def supplies(drawing, core, bias, control, output):
    """vdd on the left spine and vss on the right, down to the bottom edge, with straps to each block."""
    bottom = output.box.bottom
    bias_box, control_box, output_box = bias.box, control.box, output.box
    drawing.rect("Metal2", VDD_SPINE[0], bottom, VDD_SPINE[1], bias_box.top)
    drawing.rect("Metal2", VSS_SPINE[0], bottom, VSS_SPINE[1], bias_box.bottom + 1.6)
    drawing.label("Metal2", "vdd", sum(VDD_SPINE) / 2, bottom + 0.1)
    drawing.label("Metal2", "vss", sum(VSS_SPINE) / 2, bottom + 0.1)

    # bias: vdd rail at its top, vss rail at its bottom on the spine
    drawing.rect("Metal2", VDD_SPINE[0], bias_box.top - 1.5, bias_box.left + 1.0, bias_box.top)

    # core: Metal2 straps to the vdd ring, Metal1 straps under it to the vss ring
    for y in VDD_STRAPS:
        drawing.rect("Metal2", VDD_SPINE[0], y - 1.5, CORE_RING["left"] + 1.0, y + 1.5)
    for y in VSS_STRAPS:
        drawing.rect("Metal1", CORE_RING["right"] - 3.5, y - 1.5, VSS_SPINE[1] - 0.5, y + 1.5)
        cuts(drawing, "Via1", VSS_SPINE[0], y - 1.5, VSS_SPINE[1] - 0.5, y + 1.5)
    drawing.rect("Metal1", LEFT, SUBSTRATE_TAP - 1.0, CORE_RING["left"] + 3.5, SUBSTRATE_TAP + 1.0)

    # control: vss rail to the right spine, vdd rail down onto the output stage's vdd bus
    drawing.rect("Metal2", control_box.right - 1.0, control_box.top - 2.0, VSS_SPINE[0] + 1.0, control_box.top)
    drawing.rect("Metal2", control_box.left + 0.1, control_box.bottom + 0.5, control_box.left + 2.6,
                 output_box.top - 1.0)

    # output stage: its rails to the spines at its top and bottom, as wide as its buses
    for y in (output_box.top, output_box.bottom + BUS):
        drawing.rect("Metal2", VDD_SPINE[0], y - BUS, output_box.left + 1.0, y)
        drawing.rect("Metal2", output_box.right - 1.0, y - BUS, VSS_SPINE[1], y)
