"""Drawn core of firmchop: python3 layout/core.py [--pictures] FOLDER [CELL ...] writes FOLDER/CELL.gds or .png."""

import argparse
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.label": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.label": (30, 25), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
}


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """One cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                                          nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(f"{layer}.label")).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))

    def pcell(self, name, x, y, mirror=False, rotation=0, **params):
        """Places one SG13_dev PCell with its origin at (x, y); parameters as strings, such as w='2u'."""
        cell = self.layout.create_cell(name, "SG13_dev", {key: value for key, value in params.items()})
        trans = db.Trans(rotation, mirror, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack centred on (x, y)."""
        cell = self.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                  "vn_columns": columns, "vn_rows": rows})
        centre = cell.bbox().center()
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x) - centre.x, nm(y) - centre.y)))
        return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(drawing, folder):
    options = db.SaveLayoutOptions()
    options.add_cell(drawing.cell.cell_index())
    drawing.layout.write(os.path.join(folder, f"{drawing.cell.name}.gds"), options)


# chopper
#
# Floor plan in um, bottom to top, mirror-symmetric about x = 0 apart from the clock driver's
# first stages:
#   ntap rail (vdd) | driver PMOS row | driver channel (gate poly, drains, M2 tracks) | driver NMOS
#   row | ptap rail (vss) | switch NMOS row | gate channel (phase1 and phase2 buses on M2) | switch
#   PMOS row | ntap rail (vdd) | a, b, ya, yb tracks on M2.
# The switches stand in four columns, SA (a-ya), CB (b-ya), CA (a-yb), SB (b-yb): CA and SB are
# the mirror images of CB and SA, so a and b, ya and yb and the two phases see equal wiring.
# Each column strings its own strips together on M2 tracks over the devices and brings its input
# and output up on two M3 verticals to the tracks at the top. ya and yb join neighbours; a and b
# cross once, on the axis, a over b. phase1 (M2) and phase2 (M3) rise on the axis from the
# driver below and feed their buses at the middle, so all eight gates see the same edge.

CHOP_SWITCHES = (  # column: centre, side (-1 drawn mirrored), input, output, NMOS gate, PMOS gate
    ("sa", -8.1, -1, "a", "ya", "phase1", "phase2"),
    ("cb", -3.1, -1, "b", "ya", "phase2", "phase1"),
    ("ca", 3.1, 1, "a", "yb", "phase2", "phase1"),
    ("sb", 8.1, 1, "b", "yb", "phase1", "phase2"),
)
CHOP_DRIVER = (  # inverter: origin, side, NMOS w, PMOS w, PMOS fingers, input, output
    ("in", -9.2, -1, 1.0, 3.0, 1, "ck", "ck_inv"),
    ("buf", -7.2, -1, 1.0, 3.0, 1, "ck_inv", "ck_buf"),
    ("pre1", -5.2, -1, 1.0, 3.0, 1, "ck_buf", "drive1"),
    ("latch1", -3.2, -1, 0.5, 1.5, 1, "drive2", "drive1"),
    ("out1", -0.6, -1, 4.0, 12.0, 2, "drive1", "phase1"),
    ("out2", 0.6, 1, 4.0, 12.0, 2, "drive2", "phase2"),
    ("latch2", 3.2, 1, 0.5, 1.5, 1, "drive1", "drive2"),
    ("pre2", 5.2, 1, 1.0, 3.0, 1, "ck_inv", "drive2"),
)
# heights: driver ntap, driver PMOS tops, driver NMOS bottoms, ptap, switch NMOS, switch PMOS, ntap
CHOP_Y = {"ntap_driver": 0.7, "driver_p": 8.5, "driver_n": 12.7, "ptap": 17.3, "switch_n": 19.0,
          "switch_p": 26.0, "ntap_switch": 34.7}
CHOP_DRIVER_ROWS = {"phase1": 3.3, "ck_buf": 3.3, "phase2": 2.7, "ck": 2.7, "drive1": 2.1, "drive2": 1.5,
                    "ck_inv": 0.9}  # M2 tracks of the driver channel, above the PMOS tops
CHOP_BUS = {"phase1": 24.15, "phase2": 25.05}  # gate channel buses, M2
CHOP_TOP = {"ya": 36.6, "yb": 36.6, "a": (37.6, 38.6), "b": (38.6, 37.6)}  # (left half, right half)
CHOP_HALF = 11.2  # half width of the wells
CHOP_FINGERS, CHOP_FINGER_W = 2, 4.0  # each switch device: two fingers of 4 um, as in the cell's netlist
CHOP_STRAP = (11.4, 12.0)  # vdd straps on M2 at both edges


class Mirrored:
    """Local coordinates of one column or inverter: u runs away from x0, mirrored when side is -1."""

    def __init__(self, drawing, x0, side):
        self.drawing, self.x0, self.side = drawing, x0, side

    def x(self, u):
        return self.x0 + self.side * u

    def rect(self, layer, u1, y1, u2, y2):
        self.drawing.rect(layer, self.x(u1), y1, self.x(u2), y2)

    def pcell(self, name, u, y, **params):
        """A PCell whose own x origin lands on u, mirrored with the side."""
        return self.drawing.pcell(name, self.x(u), y, mirror=self.side < 0, rotation=2 if self.side < 0 else 0, **params)


def centred_box(drawing, layer, x, y, w, h):
    drawing.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def via1(drawing, x, y, m1=(0.21, 0.29), m2=(0.29, 0.29)):
    """Via1 centred on (x, y); the pads default to a 0.16 um wide Metal1 strip running vertically."""
    centred_box(drawing, "Via1", x, y, 0.19, 0.19)
    if m1:
        centred_box(drawing, "Metal1", x, y, *m1)
    if m2:
        centred_box(drawing, "Metal2", x, y, *m2)


def via2(drawing, x, y):
    centred_box(drawing, "Via2", x, y, 0.19, 0.19)
    centred_box(drawing, "Metal2", x, y, 0.29, 0.29)
    centred_box(drawing, "Metal3", x, y, 0.29, 0.29)


def chopper_switch(drawing, xc, side, net_in, net_out, gate_n, gate_p):
    """One transmission gate: NMOS below, PMOS above, gates towards the channel between them."""
    column = Mirrored(drawing, xc, side)
    yn, yp = CHOP_Y["switch_n"], CHOP_Y["switch_p"]
    fingers, height = CHOP_FINGERS, CHOP_FINGER_W
    width = f"{fingers * height:g}u"
    column.pcell("nmosHV", -(fingers / 2 * 0.98 + 0.15), yn, w=width, l="0.6u", ng=str(fingers))
    column.pcell("pmosHV", -(fingers / 2 * 0.88 + 0.15), yp, w=width, l="0.5u", ng=str(fingers))
    # Even strips are the input, odd strips the output; an M2 track over each device a quarter of
    # the finger up joins the inputs and one three quarters up the outputs, and M3 verticals, input
    # at u = -1.2 and output at u = 1.2, take them up.
    tracks = ((height / 4, 0), (3 * height / 4, 1))
    for y0, pitch in ((yn, 0.98), (yp, 0.88)):
        half = max(fingers / 2 * pitch + 0.15, 1.35)
        for dy, kind in tracks:
            y = y0 + dy
            column.rect("Metal2", -half, y - 0.25, half, y + 0.25)
            for k in range(kind, fingers + 1, 2):
                via1(drawing, column.x((k - fingers / 2) * pitch), y, m2=None)
            via2(drawing, column.x(1.2 if kind else -1.2), y)
    top_in = CHOP_TOP[net_in][0 if side < 0 else 1]
    column.rect("Metal3", -1.6, yn + tracks[0][0] - 0.25, -0.8, top_in + 0.25)
    column.rect("Metal3", 0.8, yn + tracks[1][0] - 0.25, 1.6, CHOP_TOP[net_out] + 0.25)
    via2(drawing, column.x(-1.2), top_in)
    via2(drawing, column.x(1.2), CHOP_TOP[net_out])
    # NMOS gates: poly bar over the finger tops, contacts, Metal1 bar, stub up to its bus at u = -0.5
    reach = (fingers - 1) / 2 * 0.98
    column.rect("GatPoly", -reach - 0.30, yn + height + 0.18, reach + 0.30, yn + height + 0.62)
    for j in range(fingers):
        centred_box(drawing, "Cont", column.x(-reach + 0.98 * j), yn + height + 0.40, 0.16, 0.16)
    column.rect("Metal1", -reach - 0.13, yn + height + 0.27, reach + 0.13, yn + height + 0.53)
    column.rect("Metal1", -0.645, yn + height + 0.27, -0.355, CHOP_BUS[gate_n] + 0.145)
    via1(drawing, column.x(-0.5), CHOP_BUS[gate_n], m1=None)
    # PMOS gates: the same below the PMOS, stub down to its bus at u = 0.5
    reach = (fingers - 1) / 2 * 0.88
    column.rect("GatPoly", -reach - 0.25, yp - 0.62, reach + 0.25, yp - 0.18)
    for j in range(fingers):
        centred_box(drawing, "Cont", column.x(-reach + 0.88 * j), yp - 0.40, 0.16, 0.16)
    column.rect("Metal1", -reach - 0.13, yp - 0.53, reach + 0.13, yp - 0.27)
    column.rect("Metal1", 0.355, CHOP_BUS[gate_p] - 0.145, 0.645, yp - 0.27)
    via1(drawing, column.x(0.5), CHOP_BUS[gate_p], m1=None)


def chopper_inverter(drawing, x0, side, wn, wp, ngp):
    """One driver inverter: PMOS below (shifted 0.05 um so that the gates line up), NMOS above.
    Returns the x of its gate contact and of its drain line."""
    inverter = Mirrored(drawing, x0, side)
    yp, yn = CHOP_Y["driver_p"], CHOP_Y["driver_n"]
    hp = wp / ngp
    inverter.pcell("nmosHV", 0, yn, w=f"{wn:g}u", l="0.6u", ng="1")
    inverter.pcell("pmosHV", 0.05, yp - hp, w=f"{wp:g}u", l="0.5u", ng=str(ngp))
    inverter.rect("GatPoly", 0.39, yp + 0.1, 0.89, yn - 0.1)  # common gate
    if ngp == 2:
        inverter.rect("GatPoly", 0.39, yp + 0.18, 1.77, yp + 0.48)  # second PMOS finger
    inverter.rect("Metal1", 1.00, yp - 0.3, 1.21, yn + 0.3)  # drain line
    inverter.rect("Metal1", 0.07, yn + wn - 0.1, 0.23, CHOP_Y["ptap"] + 0.1)  # sources to the rails
    for u in (0.12, 1.88)[:ngp]:
        inverter.rect("Metal1", u, CHOP_Y["ntap_driver"] + 0.9, u + 0.16, yp - hp + 0.1)
    return inverter.x(0.64), inverter.x(1.105)


def draw_chopper(layout):
    drawing = Drawing(layout, "chopper")
    for _, xc, side, net_in, net_out, gate_n, gate_p in CHOP_SWITCHES:
        chopper_switch(drawing, xc, side, net_in, net_out, gate_n, gate_p)

    # phase buses, fed on the axis: phase1 on M2 and phase2 on M3 from the driver below
    for y in CHOP_BUS.values():
        drawing.rect("Metal2", -9.0, y - 0.25, 9.0, y + 0.25)
    yp = CHOP_Y["driver_p"]
    drawing.rect("Metal2", -0.3, yp + CHOP_DRIVER_ROWS["phase1"] - 0.15, 0.3, CHOP_BUS["phase1"])
    drawing.rect("Metal3", -0.3, yp + CHOP_DRIVER_ROWS["phase2"] - 0.145, 0.3, CHOP_BUS["phase2"] + 0.145)
    via2(drawing, 0, yp + CHOP_DRIVER_ROWS["phase2"])
    via2(drawing, 0, CHOP_BUS["phase2"])

    # clock driver: gate contacts and drain vias onto the channel tracks
    ends = {"phase1": [-0.3, 0.3], "phase2": [-0.25, 0.25], "ck": [-10.6]}  # trunks; ck long enough to label
    for _, x0, side, wn, wp, ngp, net_g, net_d in CHOP_DRIVER:
        xg, xd = chopper_inverter(drawing, x0, side, wn, wp, ngp)
        y = yp + CHOP_DRIVER_ROWS[net_g]
        centred_box(drawing, "Cont", xg, y, 0.16, 0.16)
        via1(drawing, xg, y, m1=(0.29, 0.32), m2=None)
        via1(drawing, xd, yp + CHOP_DRIVER_ROWS[net_d], m1=None, m2=None)
        ends.setdefault(net_g, []).append(xg)
        ends.setdefault(net_d, []).append(xd)
    for net, xs in ends.items():
        y = yp + CHOP_DRIVER_ROWS[net]
        drawing.rect("Metal2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)

    # a, b, ya, yb at the top, joining the columns' verticals (input at x = +-1.9 and +-6.9, output at
    # +-4.3 and +-9.3); a crosses over b on the axis, an M3 Z over b's M2 Z
    ty, (t2, t3) = CHOP_TOP["ya"], CHOP_TOP["a"]
    for s in (-1, 1):
        drawing.rect("Metal2", s * 9.7, ty - 0.25, s * 3.9, ty + 0.25)  # ya, yb
    drawing.rect("Metal2", -7.3, t2 - 0.25, -0.755, t2 + 0.25)  # a, left
    drawing.rect("Metal2", 0.755, t3 - 0.25, 2.3, t3 + 0.25)  # a, right
    drawing.rect("Metal3", -1.045, t2 - 0.25, 0.25, t2 + 0.25)
    drawing.rect("Metal3", -0.25, t2 - 0.25, 0.25, t3 + 0.25)
    drawing.rect("Metal3", -0.25, t3 - 0.25, 1.045, t3 + 0.25)
    via2(drawing, -0.9, t2)
    via2(drawing, 0.9, t3)
    drawing.rect("Metal2", -2.3, t3 - 0.25, 0.25, t3 + 0.25)  # b, left
    drawing.rect("Metal2", -0.25, t2 - 0.25, 0.25, t3 + 0.25)
    drawing.rect("Metal2", -0.25, t2 - 0.25, 7.3, t2 + 0.25)  # b, right

    # taps and wells: ntap rails (vdd) joined by M2 straps at both edges, one ptap rail (vss)
    for name, y in (("ntap1", CHOP_Y["ntap_driver"]), ("ptap1", CHOP_Y["ptap"]), ("ntap1", CHOP_Y["ntap_switch"])):
        drawing.pcell(name, -10.0, y, w="20u", l="1u")
        drawing.rect("Metal1", -CHOP_STRAP[1], y + 0.03, CHOP_STRAP[1], y + 0.97)
    for s in (-1, 1):
        drawing.rect("Metal2", s * CHOP_STRAP[0], CHOP_Y["ntap_driver"] + 0.03, s * CHOP_STRAP[1], CHOP_Y["ntap_switch"] + 0.97)
        for y in (CHOP_Y["ntap_driver"], CHOP_Y["ntap_switch"]):
            for dy in (0.25, 0.75):
                via1(drawing, s * sum(CHOP_STRAP) / 2, y + dy, m1=None, m2=None)
    drawing.rect("NWell", -CHOP_HALF, 0, CHOP_HALF, yp + 0.62)
    drawing.rect("NWell", -CHOP_HALF, CHOP_Y["switch_p"] - 0.62, CHOP_HALF, CHOP_Y["ntap_switch"] + 1.7)
    drawing.rect("pSD", -10.7, yp - 6.4, 6.7, yp + 0.4)
    drawing.rect("pSD", -10.2, CHOP_Y["switch_p"] - 0.4, 10.2, CHOP_Y["switch_p"] + 8.4)
    box = drawing.cell.bbox()
    drawing.cell.shapes(drawing.layer("ThickGateOx")).insert(box.enlarged(300, 300))  # over every device

    # ports
    # a and b sit where their wires to the two switches are equally long (5.4 um on each side, counted
    # down to track T2), ya and yb halfway between their two columns
    drawing.label("Metal2", "a", -1.5, t2)
    drawing.label("Metal2", "b", 1.5, t2)
    drawing.label("Metal2", "ya", -6.8, ty)
    drawing.label("Metal2", "yb", 6.8, ty)
    drawing.label("Metal2", "ck", -10.3, yp + CHOP_DRIVER_ROWS["ck"])
    drawing.label("Metal2", "vdd", -sum(CHOP_STRAP) / 2, 20.0)
    drawing.label("Metal1", "vss", -9.0, CHOP_Y["ptap"] + 0.5)
    return drawing


# input stage
DIFFUSION_GAP = 0.5
SD_WIDTH = 0.38


def microns(value):
    return f"{round(value, 4):g}u"


class MosRow:
    """MOS diffusions side by side on one baseline, with a tap strip below and gate bars above and below."""

    def __init__(self, drawing, device, x, y, width, length, groups, tap, top=None, bottom=None, tracks=(),
                 tap_span=None):
        self.drawing = drawing
        self.y = y
        self.width = width
        self.tap = tap
        self.strips = []
        self.gates = []
        pitch = length + SD_WIDTH
        cursor = x
        for strips, gates in groups:
            drawing.pcell(device, cursor, y, w=microns(width * len(gates)), l=microns(length), ng=len(gates))
            self.strips += [(cursor + index * pitch + 0.15, net) for index, net in enumerate(strips)]
            self.gates += [(cursor + index * pitch + 0.34, cursor + index * pitch + 0.34 + length, net)
                           for index, net in enumerate(gates)]
            cursor += len(gates) * pitch + 0.3 + DIFFUSION_GAP
        self.x1 = x
        self.x2 = cursor - DIFFUSION_GAP

        # tap strip
        left, right = tap_span or (self.x1 - 0.3, self.x2 + 0.3)
        if device == "nmosHV":
            drawing.pcell("ptap1", left, y - 1.55, w=microns(right - left), l="0.6u")
            self.tap_metal = (y - 1.38, y - 1.12)
        else:
            drawing.pcell("ntap1", left, y - 1.95, w=microns(right - left), l="1u")
            self.tap_metal = (y - 1.92, y - 0.98)
        self.tap_x = (left + 0.21, right - 0.21)

        # gates
        self.bars = {}
        if top:
            self.bars[top] = self.bar(top, y + width + 0.4)
        if bottom:
            self.bars[bottom] = self.bar(bottom, y - 0.75)
        for x1, x2, net in self.gates:
            centre = (x1 + x2) / 2
            if net == tap:
                drawing.rect("GatPoly", x1, y - 0.75, x2, y)
                drawing.via(centre, y - 0.575, "GatPoly", "Metal1")
                drawing.rect("Metal1", centre - 0.13, self.tap_metal[1] - 0.1, centre + 0.13, y - 0.575)
            elif net == top:
                drawing.rect("GatPoly", x1, y + width, x2, y + width + 0.75)
            elif net == bottom:
                drawing.rect("GatPoly", x1, y - 0.75, x2, y)
            else:
                raise ValueError(f"gate net {net} has no bar")

        # sources and drains
        self.buses = {}
        bottom_metal = self.bars.get(bottom, (0, 0, 0))
        for centre, net in self.strips:
            if net in tracks:
                track = y + tracks[net]
                drawing.via(centre, track, "Metal1", "Metal2")
                self.buses.setdefault(net, [track, centre, centre])
                self.buses[net][1] = min(self.buses[net][1], centre)
                self.buses[net][2] = max(self.buses[net][2], centre)
            if net == tap and not (bottom and bottom_metal[1] - 0.4 < centre < bottom_metal[2] + 0.4):
                drawing.rect("Metal1", centre - 0.08, self.tap_metal[1] - 0.1, centre + 0.08, y + 0.1)
            elif net not in tracks:
                raise ValueError(f"strip net {net} is not wired")
        for net, (track, x1, x2) in self.buses.items():
            drawing.rect("Metal2", x1 - 0.145, track - 0.1, x2 + 0.145, track + 0.1)

    def bar(self, net, bottom):
        """Poly bar over the gates of one net, contacted at each gate; returns (y, x1, x2) of its Metal1."""
        gates = [(x1, x2) for x1, x2, gate in self.gates if gate == net]
        centres = [(x1 + x2) / 2 for x1, x2 in gates]
        middle = bottom + 0.175
        self.drawing.rect("GatPoly", gates[0][0], bottom, gates[-1][1], bottom + 0.35)
        for centre in centres:
            self.drawing.via(centre, middle, "GatPoly", "Metal1")
        self.drawing.rect("Metal1", centres[0] - 0.13, middle - 0.1, centres[-1] + 0.13, middle + 0.1)
        return (middle, centres[0] - 0.13, centres[-1] + 0.13)

    def extend(self, net, x1=None, x2=None):
        """Stretches a bus to x1 and x2."""
        track, low, high = self.buses[net]
        left = min(low - 0.145, x1 if x1 is not None else low)
        right = max(high + 0.145, x2 if x2 is not None else high)
        self.drawing.rect("Metal2", left, track - 0.1, right, track + 0.1)

    def cover(self, layer, margin_x, margin_y):
        self.drawing.rect(layer, self.x1 - margin_x, self.y - margin_y, self.x2 + margin_x,
                          self.y + self.width + margin_y)


def edge_stub(drawing, net, x, y, edge, bottom="Metal2", label=True):
    """Via up to Metal3 at (x, y) and a Metal3 wire from there to the cell edge at height edge."""
    drawing.via(x, y, bottom, "Metal3")
    if bottom == "Metal1":
        drawing.rect("Metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
    drawing.rect("Metal3", x - 0.1, y, x + 0.1, edge)
    if label:
        drawing.label("Metal3", net, x, edge - 0.1 if edge > y else edge + 0.1)


def row_extent(groups, length):
    """Width of a row of diffusions, from its first active edge to its last."""
    fingers = sum(len(gates) for _, gates in groups)
    return fingers * (length + SD_WIDTH) + len(groups) * 0.3 + (len(groups) - 1) * DIFFUSION_GAP


def sink_row(drain):
    """One sink row of 18 fingers on one drain net, a dummy at each end."""
    return [(["vss", "vss"] + [drain, "vss"] * 9 + ["vss"], ["vss"] + ["vbn"] * 18 + ["vss"])]


def sink_centre_row():
    """The middle sink row, with a single finger of each sink at its ends and dummies in their own diffusion."""
    drains = ["f1"] + ["f2", "f1"] * 4 + ["f2"]
    strips = [drains[0]]
    for drain in drains[1:]:
        strips += ["vss", drain]
    dummy = (["vss", "vss"], ["vss"])
    return [dummy, (strips, ["vbn"] * 18), dummy]


def split_groups(pattern, nets, dummy):
    """Diffusions of 2 or 4 fingers with sources at both ends; pattern gives the device and finger count of each."""
    groups = [([dummy, dummy], [dummy])]
    for device, fingers in pattern:
        source, drain, gate = nets[device]
        strips = [source]
        for _ in range(fingers // 2):
            strips += [drain, source]
        groups.append((strips, [gate] * fingers))
    groups.append(([dummy, dummy], [dummy]))
    return groups


def draw_input_stage(layout):
    drawing = Drawing(layout, "input_stage")
    sink_x = 3.5
    f1_x, f2_x = 0.4, 1.9
    ncas_y = 2.15
    sink_y = [ncas_y + 12.7 + 8.2 * index for index in range(7)]
    pmos_y = sink_y[-1] + 9.85
    top = pmos_y + 11.2

    # sinks by rows, f1 f2 f2 (both) f1 f1 f2 from the bottom
    # 63 fingers a side need one drain at a diffusion end, so the centre row ends on drains and its
    # dummies stand in their own diffusion.
    sinks = []
    for index, drain in enumerate(["f1", "f2", "f2", None, "f1", "f1", "f2"]):
        if drain is None:
            row = MosRow(drawing, "nmosHV", sink_x - 0.3 - DIFFUSION_GAP, sink_y[index], 5.5, 10,
                         sink_centre_row(), "vss", top="vbn", tracks={"f1": 1.5, "f2": 4.0})
        else:
            row = MosRow(drawing, "nmosHV", sink_x, sink_y[index], 5.5, 10, sink_row(drain), "vss",
                         top="vbn", tracks={drain: 2.75})
        sinks.append(row)
    drain_end = max(bus[2] for row in sinks for bus in row.buses.values())
    for row in sinks:
        for net, trunk in (("f1", f1_x), ("f2", f2_x)):
            if net in row.buses:
                row.extend(net, f1_x - 0.145, drain_end + 0.145)
                drawing.via(trunk, row.buses[net][0], "Metal2", "Metal3")

    # nmos cascodes
    ncas_nets = {"a": ("s1", "c1n", "vcn"), "b": ("s2", "gn", "vcn")}
    ncas_pattern = [("a", 2)] + [("b", 4), ("a", 4)] * 4 + [("b", 4), ("a", 2)]
    ncas_groups = split_groups(ncas_pattern, ncas_nets, "vss")
    ncas_x = sink_x + round((sinks[0].x2 - sinks[0].x1 - row_extent(ncas_groups, 4)) / 2, 2)
    ncas = MosRow(drawing, "nmosHV", ncas_x, ncas_y, 10, 4, ncas_groups, "vss",
               top="vcn", tracks={"c1n": 2.0, "s1": 4.0, "s2": 6.0, "gn": 8.0})

    # paired nets get buses of equal length
    ncas.extend("s2", ncas.buses["s1"][1] - 0.145, ncas.buses["s1"][2] + 0.145)
    ncas.extend("gn", ncas.buses["c1n"][1] - 0.145, ncas.buses["c1n"][2] + 0.145)

    # right trunks: vss and vbn
    vss_x, vbn_x = max(row.x2 for row in sinks) + 1.3, max(row.x2 for row in sinks) + 2.1
    for row in sinks + [ncas]:
        drawing.rect("Metal1", row.tap_x[1] - 0.5, row.tap_metal[0], vss_x + 0.145, row.tap_metal[1])
        drawing.via(vss_x, sum(row.tap_metal) / 2, "Metal1", "Metal2")
    for row in sinks:
        middle, _, end = row.bars["vbn"]
        drawing.rect("Metal1", end - 0.2, middle - 0.1, vbn_x + 0.145, middle + 0.1)
        drawing.via(vbn_x, middle, "Metal1", "Metal2")
    drawing.rect("Metal2", vss_x - 0.1, 0, vss_x + 0.1, sum(sinks[-1].tap_metal) / 2)
    drawing.label("Metal2", "vss", vss_x, 0.1)
    drawing.rect("Metal2", vbn_x - 0.1, sinks[0].bars["vbn"][0], vbn_x + 0.1, sinks[-1].bars["vbn"][0])
    drawing.label("Metal2", "vbn", vbn_x, sinks[3].bars["vbn"][0])

    # ncas ports at the bottom edge
    centre = (ncas.x1 + ncas.x2) / 2
    for net, x in (("c1n", centre - 1.8), ("s1", centre - 0.6), ("s2", centre + 0.6), ("gn", centre + 1.8)):
        edge_stub(drawing, net, x, ncas.buses[net][0], 0)
    drawing.rect("Metal3", centre - 0.7, ncas.buses["s1"][0], centre - 0.5, ncas.buses["s2"][0])
    edge_stub(drawing, "vcn", centre + 3.0, ncas.bars["vcn"][0], 0, "Metal1")

    # input quad in its own well on tail: ABBA ABBA ABBA ABBA in finger pairs, a dummy at each end
    drains = ["f1", "f2", "f2", "f1"] * 4
    strips = ["tail", "tail"]
    gates = ["tail"]
    for drain in drains:
        strips += [drain, "tail"]
        gates += ["ga" if drain == "f1" else "gb"] * 2
    strips.append("tail")
    gates.append("tail")
    quad = MosRow(drawing, "pmosHV", sink_x, pmos_y, 10, 1, [(strips, gates)], "tail", top="ga", bottom="gb",
               tracks={"f1": 4.0, "tail": 5.0, "f2": 6.0})
    for net in ("f1", "f2"):
        quad.extend(net, f1_x - 0.145, quad.buses["f2"][2] + 0.145)
    drawing.via(f1_x, quad.buses["f1"][0], "Metal2", "Metal3")
    drawing.via(f2_x, quad.buses["f2"][0], "Metal2", "Metal3")
    trunk_low = min(bus[0] for row in sinks for bus in row.buses.values())
    trunk_high = quad.buses["f2"][0]
    for net, x in (("f1", f1_x), ("f2", f2_x)):
        drawing.rect("Metal3", x - 0.1, trunk_low - 0.1, x + 0.1, trunk_high + 0.1)
        drawing.label("Metal3", net, x, trunk_high)
    quad.cover("pSD", 0.18, 0.4)
    quad_well = (quad.x1 - 1.0, quad.x2 + 1.0)
    drawing.rect("NWell", quad_well[0], pmos_y - 2.4, quad_well[1], top)
    edge_stub(drawing, "ga", quad.bars["ga"][1] + 0.13, quad.bars["ga"][0], top, "Metal1")
    drawing.rect("Metal3", quad.bars["ga"][1] + 0.03, quad.bars["gb"][0], quad.bars["ga"][1] + 0.23, top)
    edge_stub(drawing, "gb", quad.bars["gb"][1] + 0.13, quad.bars["gb"][0], top, "Metal1")

    # tail, mirror and pmos cascodes share the vdd well
    tail_strips = ["vdd"]
    for _ in range(8):
        tail_strips += ["tail", "vdd"]
    tail_groups = [(tail_strips, ["vbp"] * 16)]
    mirror_strips = ["vdd", "vdd"]
    for drain in ("m1", "m2", "m2", "m1"):
        mirror_strips += [drain, "vdd"]
    mirror_strips.append("vdd")
    mirror_groups = [(mirror_strips, ["vdd"] + ["c1"] * 8 + ["vdd"])]
    pcas_nets = {"a": ("t1", "c1", "vcp"), "b": ("t2", "gp", "vcp")}
    pcas_pattern = [("a", 2), ("b", 4), ("a", 4), ("b", 4), ("a", 2)]
    pcas_groups = split_groups(pcas_pattern, pcas_nets, "vdd")
    tail_x = quad_well[1] + 3.0 + 1.0
    mirror_x = tail_x + row_extent(tail_groups, 4) + 1.2
    pcas_x = mirror_x + row_extent(mirror_groups, 2) + 1.2
    pcas_end = pcas_x + row_extent(pcas_groups, 2)
    well = (tail_x - 1.0, pcas_end + 1.0)
    span = (tail_x - 0.3, pcas_end + 0.3)

    tail = MosRow(drawing, "pmosHV", tail_x, pmos_y, 10, 4, tail_groups, "vdd", top="vbp",
               tracks={"tail": 5.0}, tap_span=span)
    track = quad.buses["tail"][0]
    drawing.rect("Metal2", quad.buses["tail"][2], track - 0.1, tail.buses["tail"][1], track + 0.1)
    edge_stub(drawing, "vbp", (tail.x1 + tail.x2) / 2, tail.bars["vbp"][0], top, "Metal1")

    mirror = MosRow(drawing, "pmosHV", mirror_x, pmos_y, 8, 2, mirror_groups, "vdd", top="c1",
                    tracks={"m1": 3.5, "m2": 4.5}, tap_span=span)
    mirror.extend("m2", mirror.buses["m1"][1] - 0.145, mirror.buses["m1"][2] + 0.145)
    centre = (mirror.x1 + mirror.x2) / 2
    edge_stub(drawing, "m1", centre - 0.6, mirror.buses["m1"][0], top)
    edge_stub(drawing, "m2", centre + 0.6, mirror.buses["m2"][0], top)
    drawing.rect("Metal3", centre + 0.5, mirror.buses["m1"][0], centre + 0.7, mirror.buses["m2"][0])

    pcas = MosRow(drawing, "pmosHV", pcas_x, pmos_y, 10, 2, pcas_groups, "vdd",
               top="vcp", tracks={"gp": 1.425, "t1": 4.0, "t2": 6.0, "c1": 8.575}, tap_span=span)

    # c1: mirror gates to the cascode drain
    middle, _, end = mirror.bars["c1"]
    drawing.via(end - 0.145, middle, "Metal1", "Metal2")
    pcas.extend("c1", end - 0.29)
    edge_stub(drawing, "c1", mirror.x2 + 0.6, middle, top)
    pcas.extend("t2", pcas.buses["t1"][1] - 0.145, pcas.buses["t1"][2] + 0.145)
    centre = (pcas.x1 + pcas.x2) / 2
    for net, x in (("t1", centre - 0.6), ("t2", centre + 0.6), ("gp", centre + 1.8)):
        edge_stub(drawing, net, x, pcas.buses[net][0], top)
    drawing.rect("Metal3", centre + 0.5, pcas.buses["t1"][0], centre + 0.7, pcas.buses["t2"][0])
    edge_stub(drawing, "vcp", pcas.bars["vcp"][2] - 0.145, pcas.bars["vcp"][0], top, "Metal1")

    for row in (tail, mirror, pcas):
        row.cover("pSD", 0.18, 0.4)
    drawing.rect("NWell", well[0], pmos_y - 2.4, well[1], top)

    # vdd at the right edge
    vdd_y = sum(tail.tap_metal) / 2
    drawing.rect("Metal1", span[1] - 0.5, tail.tap_metal[0], span[1], tail.tap_metal[1])
    drawing.via(span[1] - 0.3, vdd_y, "Metal1", "Metal2")
    drawing.rect("Metal2", span[1] - 0.45, vdd_y - 0.1, vbn_x + 0.1, vdd_y + 0.1)
    drawing.label("Metal2", "vdd", vbn_x, vdd_y)
    return drawing


CELLS = {"chopper": draw_chopper, "input_stage": draw_input_stage}


def picture(drawing, path, size=600):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(drawing.layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(drawing.cell.name)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = drawing.cell.dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image(path, int(box.width() * scale), int(box.height() * scale))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--pictures", action="store_true", help="PNG pictures in place of GDS")
    arguments = parser.parse_args()

    os.makedirs(arguments.folder, exist_ok=True)
    for name in arguments.cells:
        drawing = CELLS[name](new_layout())
        if arguments.pictures:
            picture(drawing, os.path.join(arguments.folder, f"{name}.png"))
        else:
            write(drawing, arguments.folder)


if __name__ == "__main__":
    main()
