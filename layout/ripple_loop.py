"""Drawn ripple-reduction loop: sense and integrating capacitors, sense chopper, integrator, Gm4 and the reset logic."""

from draw import Drawing, MosRow, centred_box, nm, subcell, via1, via2, db

# Floor plan in um, bottom to top, mirror-symmetric about x = 0 from the chopper upwards:
#   logic block (detectors and rst: NMOS row, channel of M2 tracks, PMOS row, small caps above)
#   sense chopper on the axis between the sense arrays (sa left, sb right)
#   integrating arrays (ia left, ib right)
#   NMOS load strings, two rows of the integrator pair, reset switches and keepers
#   Gm4 quad with f1 and f2 leaving at the top edge at x = -6 and +6.
# Vertical trunks on M3: vss, vdd and vbp at the left edge, vss, vdd and rst at the right edge,
# ia, vi, ref and ib at x = -4.3, -2, 2 and 4.3 from the chopper up to Gm4.

EDGE = 104.0
TRUNK = {"vss": 103.0, "vdd": 101.5, "vbp": -100.0, "rst": 100.0}  # x, mirrored to the left for vss and vdd
AXIS = {"ia": -4.3, "vi": -2.0, "ref": 2.0, "ib": 4.3}

# logic block heights
LOGIC_PTAP = 1.0
LOGIC_N_TOP = 6.5
LOGIC_TRACK0 = 7.3
LOGIC_PITCH = 0.6
LOGIC_TRACKS = ["clk", "rrl", "gp", "gn", "vbn", "vcn", "vbp", "lossa", "live", "lossb", "dead", "cliph", "okl",
                "nrrl", "oka", "losta", "lostb", "clipl", "nclip", "clipx", "runa", "runb", "rst"]
LOGIC_P_BOTTOM = LOGIC_TRACK0 + len(LOGIC_TRACKS) * LOGIC_PITCH + 0.3
LOGIC_NTAP = LOGIC_P_BOTTOM + 4.0
LOGIC_TOP = LOGIC_NTAP + 1.0

# columns of the logic block, left to right: an inverter (input, output), or a PMOS or NMOS group with
# its width over all fingers, length, strip nets (None: inside a series stack) and gate nets
LOGIC = [
    ("p", 0.3, 10, ["lossa", "vdd"], ["vbp"]),  # lasrc
    ("p", 1, 0.5, ["lossa", "vdd"], ["live"]),  # lapre
    ("n", 1, 0.6, ["lossa", "vss"], ["clk"]),  # laclr
    ("p", 3, 0.5, ["lossb", "vdd"], ["clk"]),  # lbset
    ("n", 0.3, 10, ["lossb", "vss"], ["vbn"]),  # lbsnk
    ("n", 1, 0.6, ["lossb", "vss"], ["dead"]),  # lbpre
    ("p", 1.8, 10, ["vdd", None, None, None, None, None, "dead"], ["vcn"] * 6),  # dpull1 to dpull6
    ("n", 10, 1, ["vss", "dead", "vss", "dead", "vss"], ["vbn"] * 4),  # dsense
    ("inv", "dead", "live"),
    ("p", 1, 4, ["cliph", "vdd"], ["vbp"]),  # chsrc
    ("n", 1, 1, ["cliph", "vss"], ["gp"]),  # chdet
    ("n", 2.75, 10, ["okl", "vss"], ["vbn"]),  # clsnk
    ("p", 1, 1, ["okl", "vdd"], ["gn"]),  # cldet
    ("inv", "rrl", "nrrl"),
    ("inv", "lossa", "oka"),
    ("inv", "oka", "losta"),
    ("inv", "lossb", "lostb"),
    ("inv", "okl", "clipl"),
    ("p", 9, 0.5, ["vdd", None, None, "nclip"], ["cliph", "clipl", "dead"]),  # pcl1 to pcl3
    ("n", 3, 0.6, ["nclip", "vss", "nclip", "vss"], ["cliph", "clipl", "dead"]),  # ncl1 to ncl3
    ("p", 1, 0.5, ["clipx", "vdd"], ["nclip"]),  # hset
    ("n", 0.3, 10, ["clipx", "vss"], ["vbn"]),  # hsnk
    ("p", 9, 0.5, ["vdd", None, None, "runa"], ["nrrl", "losta", "lostb"]),  # pra1 to pra3
    ("n", 3, 0.6, ["runa", "vss", "runa", "vss"], ["nrrl", "losta", "lostb"]),  # nra1 to nra3
    ("p", 6, 0.5, ["vdd", None, "runb"], ["dead", "clipx"]),  # prb1, prb2
    ("n", 2, 0.6, ["runb", "vss", "runb"], ["dead", "clipx"]),  # nrb1, nrb2
    ("p", 6, 0.5, ["vdd", "rst", "vdd"], ["runa", "runb"]),  # prst1, prst2
    ("n", 2, 0.6, ["vss", None, "rst"], ["runa", "runb"]),  # nrst1, nrst2
    ("p", 12, 4, ["vdd"] * 5, ["runa"] * 4),  # cruna
    ("n", 4, 4, ["vss"] * 3, ["rst"] * 2),  # crst
]
LOGIC_X0 = -93.0
LOGIC_GAP = 1.2


def logic_track(net):
    return LOGIC_TRACK0 + LOGIC_TRACKS.index(net) * LOGIC_PITCH


class Pins:
    """x positions on each channel track, from which the tracks are drawn."""

    def __init__(self):
        self.xs = {}

    def add(self, net, x):
        self.xs.setdefault(net, []).append(x)


def gate_contact(drawing, x, y, up=True):
    centred_box(drawing, "Cont", x, y, 0.16, 0.16)
    if up:
        via1(drawing, x, y, m1=(0.29, 0.32), m2=None)
    else:
        centred_box(drawing, "Metal1", x, y, 0.29, 0.32)


def logic_group(drawing, pins, x, kind, width, length, strips, gates):
    """One PMOS group above the channel or NMOS group below it; returns its right edge."""
    fingers = len(gates)
    height = width / fingers
    pitch = length + 0.38
    if kind == "n":
        y, device, rail, edge, away = LOGIC_N_TOP - height, "nmosHV", "vss", LOGIC_N_TOP, LOGIC_PTAP + 0.97
    else:
        y, device, rail, edge, away = LOGIC_P_BOTTOM, "pmosHV", "vdd", LOGIC_P_BOTTOM, LOGIC_NTAP + 0.03
    drawing.pcell(device, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    far = y if kind == "n" else y + height

    for index, net in enumerate(strips):
        centre = x + 0.15 + index * pitch
        if net is None:
            drawing.rect("Metal1", centre - 0.08, y + height / 2 - 0.3, centre + 0.08, y + height / 2 + 0.3)
            continue
        if net == rail:
            drawing.rect("Metal1", centre - 0.08, far - (0.1 if kind == "p" else -0.1), centre + 0.08, away)
            continue
        track = logic_track(net)
        drawing.rect("Metal1", centre - 0.08, edge - (0.1 if kind == "n" else -0.1), centre + 0.08, track)
        via1(drawing, centre, track, m2=None)
        pins.add(net, centre)

    for index, net in enumerate(gates):
        left = x + 0.34 + index * pitch
        centre = left + length / 2
        half = min(length, 0.6) / 2
        track = logic_track(net)
        beyond = 0.2 if kind == "n" else -0.2
        drawing.rect("GatPoly", centre - half, edge, centre + half, track + beyond)
        gate_contact(drawing, centre, track)
        pins.add(net, centre)
    return x + fingers * pitch + 0.3


def logic_inverter(drawing, pins, x, net_in, net_out):
    """NMOS 1/0.6 below and PMOS 3/0.5 above one shared gate and drain line; returns its right edge."""
    drawing.pcell("nmosHV", x, LOGIC_N_TOP - 1.0, w="1u", l="0.6u", ng="1")
    drawing.pcell("pmosHV", x + 0.05, LOGIC_P_BOTTOM, w="3u", l="0.5u", ng="1")
    drawing.rect("GatPoly", x + 0.39, LOGIC_N_TOP, x + 0.89, LOGIC_P_BOTTOM)
    gate_contact(drawing, x + 0.64, logic_track(net_in))
    pins.add(net_in, x + 0.64)
    drawing.rect("Metal1", x + 1.0, LOGIC_N_TOP - 0.3, x + 1.21, LOGIC_P_BOTTOM + 0.3)
    via1(drawing, x + 1.105, logic_track(net_out), m2=None)
    pins.add(net_out, x + 1.105)
    drawing.rect("Metal1", x + 0.07, LOGIC_PTAP + 0.97, x + 0.23, LOGIC_N_TOP - 0.9)
    drawing.rect("Metal1", x + 0.12, LOGIC_P_BOTTOM + 2.9, x + 0.28, LOGIC_NTAP + 0.03)
    return x + 1.33


def logic_block(drawing):
    pins = Pins()
    x = LOGIC_X0
    for column in LOGIC:
        if column[0] == "inv":
            x = logic_inverter(drawing, pins, x, *column[1:]) + LOGIC_GAP
        else:
            x = logic_group(drawing, pins, x, *column) + LOGIC_GAP
    right = x - LOGIC_GAP

    # ports down to the bottom edge, clk on to the chopper, vbp and rst out to their trunks
    ports = {"clk": -10.55, "rrl": -4.0, "gp": 4.0, "gn": 8.0, "vbn": 12.0, "vcn": 16.0}
    for net, x in ports.items():
        pins.add(net, x)
    pins.add("vbp", TRUNK["vbp"])
    pins.add("rst", TRUNK["rst"])
    for net, xs in pins.xs.items():
        y = logic_track(net)
        drawing.rect("Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    for net, x in ports.items():
        via2(drawing, x, logic_track(net))
        drawing.rect("Metal3", x - 0.15, 0, x + 0.15, logic_track(net) + 0.145)
        drawing.label("Metal3", net, x, 0.2)
    for net in ("vbp", "rst"):
        via2(drawing, TRUNK[net], logic_track(net))

    # rails, wells and implants
    span = (LOGIC_X0 - 0.5, right + 0.5)
    drawing.pcell("ptap1", span[0], LOGIC_PTAP, w=f"{span[1] - span[0]:.2f}u", l="1u")
    drawing.pcell("ntap1", span[0], LOGIC_NTAP, w=f"{span[1] - span[0]:.2f}u", l="1u")
    for y in (LOGIC_PTAP, LOGIC_NTAP):
        drawing.rect("Metal1", -TRUNK["vss"] - 0.5, y + 0.03, TRUNK["vss"] + 0.5, y + 0.97)
    drawing.rect("NWell", span[0] - 0.7, LOGIC_P_BOTTOM - 0.7, span[1] + 0.7, LOGIC_NTAP + 1.7)
    drawing.rect("pSD", span[0], LOGIC_P_BOTTOM - 0.4, span[1], LOGIC_P_BOTTOM + 3.4)
    return right


def supply_trunks(drawing, top):
    """vss and vdd up both edges, tapped from the logic rails."""
    for side in (-1, 1):
        for net, y in (("vss", LOGIC_PTAP + 0.5), ("vdd", LOGIC_NTAP + 0.5)):
            x = side * TRUNK[net]
            drawing.rect("Metal3", x - 0.5, 0, x + 0.5, top)
            tower(drawing, x, y, "Metal1", "Metal3", rows=2)
    drawing.label("Metal3", "vss", -TRUNK["vss"], 0.2)
    drawing.label("Metal3", "vdd", -TRUNK["vdd"], 0.2)


# sense and integrating arrays: 2 x 2 units a side, inner edge of the MIM at x_inner from the axis
CAP_GAP = 3.0
SENSE = {"unit": 25.8, "x": 14.5, "y": 32.0}
INTEGRATING = {"unit": 40.8, "x": 7.0, "y": 91.0}
CHOPPER_Y = 30.0


def cap_array(drawing, side, spec):
    """Four cmim units with their bottom plates on one M5 sheet and their top plates joined on TopMetal1;
    returns the sheet as (x1, y1, x2, y2) with x1 nearest the axis."""
    unit, inner, y0 = spec["unit"], spec["x"], spec["y"]
    for column in range(2):
        for row in range(2):
            near = inner + column * (unit + CAP_GAP)
            left = near if side > 0 else -near - unit
            drawing.pcell("cmim", left, y0 + row * (unit + CAP_GAP), w=f"{unit:g}u", l=f"{unit:g}u")
    far = inner + 2 * unit + CAP_GAP
    top = y0 + 2 * unit + CAP_GAP
    drawing.rect("Metal5", side * (inner - 0.6), y0 - 0.6, side * (far + 0.6), top + 0.6)
    middle = inner + unit + CAP_GAP / 2
    for offset in (unit / 2, unit * 1.5 + CAP_GAP):
        drawing.rect("TopMetal1", side * (middle - 2.0), y0 + offset - 2.0, side * (middle + 2.0), y0 + offset + 2.0)
        drawing.rect("TopMetal1", side * (inner + offset - 2.0), y0 + unit - 1.0, side * (inner + offset + 2.0),
             y0 + unit + CAP_GAP + 1.0)
    return side * (inner - 0.6), y0 - 0.6, side * (far + 0.6), top + 0.6


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def tower(drawing, x, y, bottom, top, rows=1):
    """The kit's via stack, with pads of legal area on the metals between its ends."""
    drawing.via(x, y, bottom, top, rows=rows)
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            drawing.rect(layer, x - 0.21, y - 0.21 - 0.12 * (rows - 1), x + 0.21, y + 0.21 + 0.12 * (rows - 1))


def stack(drawing, x, y, top):
    tower(drawing, x, y, "Metal3", top)


def capacitors(drawing):
    """Sense arrays beside the chopper, integrating arrays above; each side drawn as the mirror of the other."""
    for side, sense_bottom, integ_top in ((-1, "out", "vi"), (1, "ref", "ref")):
        sheet = cap_array(drawing, side, SENSE)

        # sense node: top plates to a stack above the chopper, M3 over to the chopper's input column
        x_stack, y_stack = side * 10.5, CHOPPER_Y + 41.0
        inner_top = SENSE["x"] + 0.3
        drawing.rect("TopMetal1", side * inner_top, y_stack - 0.82, side * 9.68, y_stack + 0.82)
        stack(drawing, x_stack, y_stack, "TopMetal1")
        drawing.rect("Metal3", side * 10.8, y_stack - 0.3, side * 6.5, y_stack + 0.3)
        drawing.rect("Metal3", side * 7.3, CHOPPER_Y + 37.6, side * 6.5, y_stack + 0.3)

        # bottom plates: out and ref from a tab on the outer side
        x_tab = sheet[2] + side * 2.0
        drawing.rect("Metal5", sheet[2] - side * 0.5, SENSE["y"] + 4.0, x_tab + side * 0.6, SENSE["y"] + 6.0)
        stack(drawing, x_tab, SENSE["y"] + 5.0, "Metal5")
        drawing.rect("Metal3", x_tab - 0.5, SENSE["y"] + 4.5, x_tab + 0.5, SENSE["y"] + 5.5)
        drawing.label("Metal3", sense_bottom, x_tab, SENSE["y"] + 5.0)

        # integrating arrays: bottom plate on ia or ib from a tab at the axis trunk, top plate to a stack
        # above the array at x = -2 or 2
        sheet = cap_array(drawing, side, INTEGRATING)
        trunk = AXIS["ia" if side < 0 else "ib"]
        y_tab = INTEGRATING["y"] + 1.5
        drawing.rect("Metal5", sheet[0] + side * 0.5, y_tab - 0.6, trunk - side * 0.4, y_tab + 0.6)
        stack(drawing, trunk, y_tab, "Metal5")
        x_stack, y_stack = AXIS[integ_top], sheet[3] + 2.0
        inner_top = INTEGRATING["x"] + 0.3
        drawing.rect("TopMetal1", side * (inner_top + 2.0), sheet[3] - 1.0, side * inner_top, y_stack + 0.82)
        drawing.rect("TopMetal1", side * (inner_top + 2.0), y_stack - 0.82, x_stack - side * 0.82, y_stack + 0.82)
        stack(drawing, x_stack, y_stack, "TopMetal1")

    # ref from the sense array's tab round the outside of the integrating array to the stack at x = 2 on M4
    x_tab, y_tab = SENSE["x"] + 2 * SENSE["unit"] + CAP_GAP + 2.6, SENSE["y"] + 5.0
    stack(drawing, x_tab, y_tab, "Metal4")
    drawing.rect("Metal4", x_tab - 0.25, y_tab - 0.25, 94.25, y_tab + 0.25)
    drawing.rect("Metal4", 93.75, y_tab - 0.25, 94.25, y_stack + 0.25)
    drawing.rect("Metal4", AXIS["ref"] - 0.25, y_stack - 0.25, 94.25, y_stack + 0.25)
    return INTEGRATING["y"] + 2 * INTEGRATING["unit"] + CAP_GAP + 2.6


# detector and hold capacitors over the logic block: MIM origin, size, top net and its stack, bottom rail
SMALL_CAPS = (
    (-40.0, 4.0, 18.3, "lossa", (-19.0, 13.0), (-30.0, LOGIC_PTAP + 0.5)),  # cla, 0.5 pF to vss
    (20.0, 4.0, 18.3, "lossb", (40.6, 14.5), (29.0, LOGIC_NTAP + 0.5)),  # clb, to vdd
    (60.0, 5.0, 14.1, "clipx", (76.4, 12.0), (67.0, LOGIC_PTAP + 0.5)),  # chold, 0.3 pF to vss
)


def small_caps(drawing):
    for x, y, size, net, (x_top, y_top), (x_bottom, y_bottom) in SMALL_CAPS:
        drawing.pcell("cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
        drawing.rect("TopMetal1", x + size / 2, y_top - 0.82, x_top + 0.82, y_top + 0.82)
        stack(drawing, x_top, y_top, "TopMetal1")
        track = logic_track(net)
        via2(drawing, x_top, track)
        drawing.rect("Metal3", x_top - 0.15, min(track, y_top) - 0.145, x_top + 0.15, max(track, y_top) + 0.145)
        drawing.rect("Metal5", x_bottom - 0.5, y_bottom, x_bottom + 0.5, y if y_bottom < y else y + size)
        tower(drawing, x_bottom, y_bottom, "Metal1", "Metal5")


def sense_chopper(drawing):
    """The drawn chopper on the axis, its clock from the logic block and its supplies out to the trunks."""
    chopper = subcell(drawing.layout, "chopper")
    drawing.cell.insert(db.CellInstArray(chopper.cell_index(), db.Trans(0, nm(CHOPPER_Y))))

    # ck: the chopper's clock track at y = 11.2 inside it
    via2(drawing, -10.55, CHOPPER_Y + 11.2)
    drawing.rect("Metal3", -10.7, logic_track("clk"), -10.4, CHOPPER_Y + 11.345)

    # ia and ib: the output columns at x = -4.3 and 4.3 rise out of the chopper
    for net in ("ia", "ib"):
        x = AXIS[net]
        drawing.rect("Metal3", x - 0.4, CHOPPER_Y + 36.6, x + 0.4, CHOPPER_Y + 45.0)

    # vdd from the straps at both edges, vss from the ptap rail
    for side in (-1, 1):
        y = CHOPPER_Y + 20.0
        drawing.rect("Metal2", side * 11.4, y - 0.3, side * TRUNK["vdd"], y + 0.3)
        tower(drawing, side * TRUNK["vdd"], y, "Metal2", "Metal3")
        y = CHOPPER_Y + 17.8
        drawing.rect("Metal1", side * 11.0, y - 0.4, side * (TRUNK["vss"] + 0.5), y + 0.4)
        tower(drawing, side * TRUNK["vss"], y, "Metal1", "Metal3", rows=2)


# integrator: NMOS load strings split in halves, each string's halves about the axis
LOAD_HALVES = (  # left edge, strips
    (-85.64, ["dn", None, None, None, "d4"]),
    (-42.82, ["vi", None, None, None, "o4"]),
    (1.0, ["o4", None, None, None, "vss"]),
    (43.82, ["d4", None, None, None, "vss"]),
)
LOAD_TRACKS = {"d4": 1.0, "o4": 2.0, "vi": 3.0, "dn": 3.0}
SIDE_X = {"dn": -95.2, "itail": -96.8}


def load_strings(drawing, y0):
    """Two strings of eight 4/10 NMOS on dn, gates on one poly bar; returns the top of the bar."""
    y = y0 + 2.5
    drawing.pcell("ptap1", -86.0, y0, w="172u", l="1u")
    drawing.rect("Metal1", -TRUNK["vss"] - 0.5, y0 + 0.03, TRUNK["vss"] + 0.5, y0 + 0.97)
    for side in (-1, 1):
        tower(drawing, side * TRUNK["vss"], y0 + 0.5, "Metal1", "Metal3", rows=2)
    pins = {}
    gates = []
    for left, strips in LOAD_HALVES:
        drawing.pcell("nmosHV", left, y, w="16u", l="10u", ng="4")
        gates += [left + 0.34 + index * 10.38 for index in range(4)]
        for index, net in enumerate(strips):
            centre = left + 0.15 + index * 10.38
            if net == "vss":
                drawing.rect("Metal1", centre - 0.08, y0 + 0.9, centre + 0.08, y + 0.1)
            elif net is not None:
                via1(drawing, centre, y + LOAD_TRACKS[net], m2=None)
                pins.setdefault(net, []).append(centre)

    # gate bar on dn, tied to the first strip of its string
    bar = y + 4.575
    for x in gates:
        drawing.rect("GatPoly", x, y + 4.0, x + 10.0, y + 4.75)
        drawing.via(x + 5.0, bar, "GatPoly", "Metal1")
    drawing.rect("GatPoly", gates[0], y + 4.4, gates[-1] + 10.0, y + 4.75)
    drawing.rect("Metal1", pins["dn"][0] - 0.08, bar - 0.1, gates[-1] + 5.13, bar + 0.1)
    drawing.rect("Metal1", pins["dn"][0] - 0.08, y + 3.9, pins["dn"][0] + 0.08, bar + 0.1)

    pins["dn"].append(SIDE_X["dn"])
    pins["vi"].append(AXIS["vi"])
    for net, xs in pins.items():
        track = y + LOAD_TRACKS[net]
        drawing.rect("Metal2", min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15)
    via2(drawing, SIDE_X["dn"], y + LOAD_TRACKS["dn"])
    via2(drawing, AXIS["vi"], y + LOAD_TRACKS["vi"])
    return y + 4.75


def pair_row(drawing, y):
    """Sixteen fingers a side in finger pairs ABBA ABBA, a dummy at each end, in the well on itail."""
    strips, gates = ["itail", "itail"], ["itail"]
    for drain in ["dn", "vi", "vi", "dn"] * 2:
        strips += [drain, "itail"]
        gates += ["ib" if drain == "dn" else "ia"] * 2
    strips.append("itail")
    gates.append("itail")
    row = MosRow(drawing, "pmosHV", -93.57, y, 10, 10, [(strips, gates)], "itail", top="ib", bottom="ia",
                 tracks={"dn": 4.0, "itail": 5.0, "vi": 6.0})
    row.extend("dn", SIDE_X["dn"] - 0.15)
    row.extend("itail", SIDE_X["itail"] - 0.15)
    via2(drawing, SIDE_X["dn"], row.buses["dn"][0])
    via2(drawing, SIDE_X["itail"], row.buses["itail"][0])
    via2(drawing, AXIS["vi"], row.buses["vi"][0])
    tower(drawing, AXIS["ia"], row.bars["ia"][0], "Metal1", "Metal3")
    tower(drawing, AXIS["ib"], row.bars["ib"][0], "Metal1", "Metal3")
    row.cover("pSD", 0.18, 0.4)
    return row


def integrator(drawing, y0):
    top = load_strings(drawing, y0)
    first = pair_row(drawing, top + 4.3)
    second = pair_row(drawing, first.y + 14.5)
    drawing.rect("NWell", first.x1 - 1.0, first.y - 2.7, first.x2 + 1.0, second.y + 11.2)
    drawing.rect("Metal3", SIDE_X["dn"] - 0.15, top - 1.75 - 0.15, SIDE_X["dn"] + 0.15, second.buses["dn"][0] + 0.15)
    return second.y + 11.2, first


# reset switches, keepers and tail sources above the pair
RESET_TRACKS = {"vi": 4.4, "ref": 4.4, "ia": 5.2, "ib": 5.2, "rst": 6.0}
RESET = (  # PCell origin, strip nets
    (-8.3, ["ia", "vi"]),
    (-0.64, ["vi", "ref"]),
    (7.02, ["ref", "ib"]),
)
KEEPERS = (  # PCell origin, drain, source and gate, well
    (14.0, "ref", "ib", "ref", "ib"),
    (22.0, "ib", "ref", "ib", "ref"),
)
TAILS = (  # PCell origin, width, fingers, drain
    (-90.0, 10, 2, "itail"),
    (-78.0, 5, 1, "gtail"),
)
TAIL_TRACKS = {"vbp": 2.2, "itail": 3.0, "gtail": 3.8}


def reset_and_tails(drawing, y0):
    """Reset switches on the axis, the keeper diodes in their own wells beside them, the tails at the left;
    returns the height of the gtail track."""
    pins = {}
    y = y0 + 3.0
    drawing.pcell("ptap1", -9.5, y0 + 1.0, w="19u", l="1u")
    drawing.rect("Metal1", -9.5, y0 + 1.03, TRUNK["vss"] + 0.5, y0 + 1.97)
    tower(drawing, TRUNK["vss"], y0 + 1.5, "Metal1", "Metal3", rows=2)
    for left, strips in RESET:
        drawing.pcell("nmosHV", left, y, w="0.5u", l="0.6u", ng="1")
        for index, net in enumerate(strips):
            centre = left + 0.15 + index * 0.98
            drawing.rect("Metal1", centre - 0.08, y + 0.4, centre + 0.08, y0 + RESET_TRACKS[net])
            via1(drawing, centre, y0 + RESET_TRACKS[net], m2=None)
            pins.setdefault(net, []).append(centre)
        centre = left + 0.64
        drawing.rect("GatPoly", centre - 0.3, y + 0.5, centre + 0.3, y0 + RESET_TRACKS["rst"] + 0.2)
        gate_contact(drawing, centre, y0 + RESET_TRACKS["rst"])
        pins.setdefault("rst", []).append(centre)

    for left, drain, source, gate, well in KEEPERS:
        drawing.pcell("pmosHV", left, y, w="1u", l="1u", ng="1")
        for centre, net in ((left + 0.15, drain), (left + 1.53, source)):
            drawing.rect("Metal1", centre - 0.08, y + 0.9, centre + 0.08, y0 + RESET_TRACKS[net])
            via1(drawing, centre, y0 + RESET_TRACKS[net], m2=None)
            pins[net].append(centre)
        centre = left + 0.84
        drawing.rect("GatPoly", centre - 0.3, y + 1.0, centre + 0.3, y0 + RESET_TRACKS[gate] + 0.2)
        gate_contact(drawing, centre, y0 + RESET_TRACKS[gate])
        pins[gate].append(centre)
        drawing.pcell("ntap1", left + 2.6, y, w="1u", l="1u")
        drawing.rect("Metal1", left + 3.0, y + 0.5, left + 3.2, y0 + RESET_TRACKS[well])
        via1(drawing, left + 3.1, y0 + RESET_TRACKS[well], m2=None)
        pins[well].append(left + 3.1)
        drawing.rect("NWell", left - 0.8, y - 0.8, left + 4.4, y + 1.8)
        drawing.rect("pSD", left - 0.18, y - 0.4, left + 1.86, y + 1.4)

    for net in ("ia", "vi", "ref", "ib"):
        pins[net].append(AXIS[net])
    pins["rst"].append(TRUNK["rst"])
    for net, xs in pins.items():
        track = y0 + RESET_TRACKS[net]
        drawing.rect("Metal2", min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15)
    for net in ("ia", "vi", "ref", "ib"):
        via2(drawing, AXIS[net], y0 + RESET_TRACKS[net])
    via2(drawing, TRUNK["rst"], y0 + RESET_TRACKS["rst"])

    # tails: PMOS in a vdd well at the left, gates down to vbp, drains to itail and gtail
    y = y0 + 5.0
    tracks = {"vbp": [TRUNK["vbp"]], "itail": [SIDE_X["itail"]], "gtail": []}
    for left, width, fingers, drain in TAILS:
        height = width / fingers
        drawing.pcell("pmosHV", left, y, w=f"{width}u", l="4u", ng=str(fingers))
        for index in range(fingers + 1):
            centre = left + 0.15 + index * 4.38
            if index % 2:
                drawing.rect("Metal1", centre - 0.08, y0 + TAIL_TRACKS[drain], centre + 0.08, y + 0.1)
                via1(drawing, centre, y0 + TAIL_TRACKS[drain], m2=None)
                tracks[drain].append(centre)
            else:
                drawing.rect("Metal1", centre - 0.08, y + height - 0.1, centre + 0.08, y + 5.83)
        for index in range(fingers):
            centre = left + 0.34 + index * 4.38 + 2.0
            drawing.rect("GatPoly", centre - 0.3, y0 + TAIL_TRACKS["vbp"] - 0.2, centre + 0.3, y)
            gate_contact(drawing, centre, y0 + TAIL_TRACKS["vbp"])
            tracks["vbp"].append(centre)
    tracks["gtail"].append(GTAIL_X)
    for net, xs in tracks.items():
        track = y0 + TAIL_TRACKS[net]
        drawing.rect("Metal2", min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15)
    via2(drawing, TRUNK["vbp"], y0 + TAIL_TRACKS["vbp"])
    via2(drawing, SIDE_X["itail"], y0 + TAIL_TRACKS["itail"])
    drawing.pcell("ntap1", -91.0, y + 5.8, w="26u", l="1u")
    drawing.rect("Metal1", -TRUNK["vdd"] - 0.5, y + 5.83, -65.0, y + 6.77)
    tower(drawing, -TRUNK["vdd"], y + 6.3, "Metal1", "Metal3", rows=2)
    drawing.rect("NWell", -91.7, y - 0.8, -64.3, y + 7.5)
    drawing.rect("pSD", -90.2, y - 0.4, -64.8, y + 5.4)
    return y0 + TAIL_TRACKS["gtail"]


# Gm4: a cross-coupled quad of single 0.6/3.6 fingers, A (gate ref, drain f1) upper left and lower right,
# B (gate vi, drain f2) upper right and lower left, tails on the axis. f1 and f2 meet their strips on two
# M2 tracks between the rows and cross once on the axis, f1 over f2, as a and b do in the chopper.
GM4_TRACKS = (1.5, 2.3)
GTAIL_X = -12.0


def gm4(drawing, y0, gtail_track):
    """Returns the top edge of the cell."""
    upper = y0 + 3.2
    t2, t3 = y0 + GM4_TRACKS[0], y0 + GM4_TRACKS[1]
    drawing.pcell("pmosHV", -4.13, y0, w="1.2u", l="3.6u", ng="2")
    drawing.pcell("pmosHV", -4.13, upper, w="1.2u", l="3.6u", ng="2")

    # drains: upper row f1 left and f2 right down to t3, lower row f2 left and f1 right up to t2
    for side in (-1, 1):
        x = side * 3.98
        drawing.rect("Metal1", x - 0.08, t3, x + 0.08, upper + 0.1)
        via1(drawing, x, t3, m2=None)
        drawing.rect("Metal1", x - 0.08, y0 + 0.5, x + 0.08, t2)
        via1(drawing, x, t2, m2=None)
    drawing.rect("Metal2", -6.15, t3 - 0.15, -0.755, t3 + 0.15)  # f1, left
    drawing.rect("Metal2", 0.755, t2 - 0.15, 4.13, t2 + 0.15)  # f1, right
    drawing.rect("Metal3", -1.045, t3 - 0.25, 0.25, t3 + 0.25)
    drawing.rect("Metal3", -0.25, t2 - 0.25, 0.25, t3 + 0.25)
    drawing.rect("Metal3", -0.25, t2 - 0.25, 1.045, t2 + 0.25)
    via2(drawing, -0.9, t3)
    via2(drawing, 0.9, t2)
    drawing.rect("Metal2", -4.13, t2 - 0.15, 0.25, t2 + 0.15)  # f2, left
    drawing.rect("Metal2", -0.25, t2 - 0.15, 0.25, t3 + 0.15)
    drawing.rect("Metal2", -0.25, t3 - 0.15, 6.15, t3 + 0.15)  # f2, right
    top = upper + 6.0
    for net, x in (("f1", -6.0), ("f2", 6.0)):
        via2(drawing, x, t3)
        drawing.rect("Metal3", x - 0.15, t3 - 0.145, x + 0.15, top)
        drawing.label("Metal3", net, x, top - 0.2)

    # gates: upper row contacted above, lower row below; ref and vi go round on M2 outside the quad
    high, low = upper + 1.1, y0 - 0.5
    for side in (-1, 1):
        x = side * 1.99
        drawing.rect("GatPoly", x - 0.3, upper + 0.6, x + 0.3, high + 0.2)
        gate_contact(drawing, x, high)
        drawing.rect("GatPoly", x - 0.3, low - 0.2, x + 0.3, y0)
        gate_contact(drawing, x, low, up=False)
    for side, net, level in ((-1, "ref", y0 - 1.5), (1, "vi", y0 - 2.3)):
        drawing.rect("Metal2", side * 1.74, high - 0.15, side * 8.15, high + 0.15)
        drawing.rect("Metal2", side * 7.85, level - 0.15, side * 8.15, high + 0.15)
        drawing.rect("Metal2", side * 8.15, level - 0.15, -side * 2.24, level + 0.15)
        drawing.rect("Metal1", -side * 2.07, level - 0.15, -side * 1.91, low)
        via1(drawing, -side * 1.99, level, m2=None)
        via2(drawing, AXIS[net], level)
        drawing.rect("Metal3", AXIS[net] - 0.15, gtail_track, AXIS[net] + 0.15, level + 0.145)

    # tails on the axis: the upper one to the well tap above, the lower one down to gtail's track
    tap = upper + 2.0
    drawing.rect("Metal1", -0.08, upper + 0.5, 0.08, tap + 0.1)
    drawing.pcell("ntap1", -3.0, tap, w="6u", l="1u")
    drawing.rect("Metal1", -3.0, tap + 0.03, 3.0, tap + 0.97)
    below = y0 - 3.0
    drawing.rect("Metal1", -0.08, below, 0.08, y0 + 0.1)
    via1(drawing, 0.0, below, m2=None)
    drawing.rect("Metal2", GTAIL_X - 0.15, below - 0.15, 9.15, below + 0.15)
    via2(drawing, GTAIL_X, below)
    via2(drawing, GTAIL_X, gtail_track)
    drawing.rect("Metal3", GTAIL_X - 0.15, gtail_track - 0.145, GTAIL_X + 0.15, below + 0.145)
    drawing.rect("Metal1", 2.6, tap + 0.03, 3.0, tap + 0.97)
    via1(drawing, 2.8, tap + 0.5, m1=None)
    drawing.rect("Metal2", 8.85, below - 0.15, 9.15, tap + 0.65)
    drawing.rect("Metal2", 2.65, tap + 0.35, 9.15, tap + 0.65)
    drawing.rect("NWell", -5.2, y0 - 0.8, 5.2, tap + 1.7)
    drawing.rect("pSD", -4.4, y0 - 0.4, 4.4, upper + 1.0)
    return top


def draw(layout):
    drawing = Drawing(layout, "ripple_loop")
    logic_block(drawing)
    small_caps(drawing)
    sense_chopper(drawing)
    stack_y = capacitors(drawing)
    top, first = integrator(drawing, stack_y + 5.4)
    reset_y = top + 2.5
    gtail = reset_and_tails(drawing, reset_y)
    top = gm4(drawing, gtail + 6.0, gtail)

    # trunks
    for net in ("ia", "ib"):
        drawing.rect("Metal3", AXIS[net] - 0.4, CHOPPER_Y + 40.0, AXIS[net] + 0.4, reset_y + RESET_TRACKS[net] + 0.2)
    for net in ("vi", "ref"):
        drawing.rect("Metal3", AXIS[net] - 0.15, stack_y, AXIS[net] + 0.15, gtail)
    drawing.rect("Metal3", SIDE_X["itail"] - 0.15, first.buses["itail"][0] - 0.145, SIDE_X["itail"] + 0.15,
                 reset_y + TAIL_TRACKS["itail"] + 0.145)
    drawing.rect("Metal3", TRUNK["vbp"] - 0.15, logic_track("vbp") - 0.145, TRUNK["vbp"] + 0.15,
                 reset_y + TAIL_TRACKS["vbp"] + 0.145)
    drawing.rect("Metal3", TRUNK["rst"] - 0.15, logic_track("rst") - 0.145, TRUNK["rst"] + 0.15,
                 reset_y + RESET_TRACKS["rst"] + 0.145)
    drawing.label("Metal3", "vbp", TRUNK["vbp"], reset_y)
    supply_trunks(drawing, top)

    box = drawing.cell.bbox()
    drawing.cell.shapes(drawing.layer("ThickGateOx")).insert(box.enlarged(300, 300))
    return drawing
