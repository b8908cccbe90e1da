"""Drawn chopper: four transmission gates and their non-overlapping clock driver."""

from draw import Drawing, Mirrored, centred_box, via1, via2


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
    ("pre1", -5.2, -1, 0.3, 0.9, 1, "ck_buf", "drive1"),
    ("latch1", -3.2, -1, 0.5, 1.5, 1, "drive2", "drive1"),
    ("out1", -0.6, -1, 4.0, 12.0, 2, "drive1", "phase1"),
    ("out2", 0.6, 1, 4.0, 12.0, 2, "drive2", "phase2"),
    ("latch2", 3.2, 1, 0.5, 1.5, 1, "drive1", "drive2"),
    ("pre2", 5.2, 1, 0.3, 0.9, 1, "ck_inv", "drive2"),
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


def draw(layout):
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
