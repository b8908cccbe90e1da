"""Drawn bias: beta multiplier, source gate, cascode gate replicas, start-up and decoupling."""

from draw import Drawing, MosRow

# Heights, bottom to top: vss rail, the vbn row, channel A (one Metal2 track a net, joined by Metal3
# risers to the device tracks above and below), then a band holding the other NMOS and the PMOS
# (left), the resistor chains (middle) and the capacitors (right), and the vdd rail.
VSS_RAIL = (0.0, 1.6)
VBN_Y = 2.6
CHANNEL = {"vbn": 9.8, "vbp": 10.6, "vcp": 11.4, "vcn": 12.2, "core": 13.0, "kick": 13.8, "diode": 14.6,
           "fold": 15.4, "mirror": 16.2, "degen": 17.0, "vss": 17.8}
PORTS = ("vbp", "vbn", "vcp", "vcn")
NMOS_Y = 19.05  # its tap lies on the vss track
PMOS_Y = 64.5
RES_Y = 19.6
CAP_Y = 22.0
VDD_RAIL = (76.2, 77.7)
WIDTH = 504.6

# vbn row: 45 fingers of l = 10 um in pairs that share a drain, xmn5's odd finger alone in the middle.
# Pair slots run outwards from the middle, LEFT[j] and RIGHT[j] mirror each other. xmn1 and xmn3 hold
# three slots on the left and two on the right, xmn2 and xmsense the mirror image. The centroids then
# meet only if the innermost pairs sit two finger pitches from the middle finger, so the middle finger
# stands in its own diffusion, 1.5 pitches from its neighbours. Of the orders that balance,
# this one keeps no two pairs of one device side by side and gives xmn1 and xmn3 second moments
# within 3 %.
SLOTS = "abcacdcadeb"
LEFT = {"a": "core", "b": "vbn", "c": "vbp", "d": "kick", "e": "vcp"}
RIGHT = {"a": "vbn", "b": "core", "c": "kick", "d": "vbp", "e": "vcp"}
SINK_PITCH = 10.38
VBN_TRACKS = {"core": 0.55, "kick": 1.55, "vbp": 2.55, "vcp": 3.55, "vbn": 4.75}

# resistor chains: units of w = 1 um, l = 55 um at a pitch of 2.5 um, a dummy at each end of a chain
RES_PITCH = 2.5
UNIT = {"w": "1u", "l": "55u", "b": "0"}  # as in the schematic
UNIT_LENGTH = 55.0
PAD = (-0.43, -0.13)  # the PCell's Metal1 over the contact bar, below the unit
LANDING = 18.75  # vias down to channel A
RES_X = 185.0
CAP_X = 281.0


def riser(drawing, x, y1, y2, bottom=("Metal2", "Metal2")):
    """Metal3 from y1 to y2 at x, with a via stack at each end from the layers given."""
    drawing.rect("Metal3", x - 0.15, min(y1, y2) - 0.1, x + 0.15, max(y1, y2) + 0.1)
    for y, layer in zip((y1, y2), bottom):
        # the stacks' own pads are below the minimum areas
        if layer == "Metal1":
            drawing.rect("Metal1", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
        if layer in ("Metal1", "Metal2"):
            drawing.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        if layer != "Metal3":
            drawing.via(x, y, layer, "Metal3")


def track_x(row, net, index=0):
    """x of the index-th strip of a net in a row."""
    return [x for x, strip in row.strips if strip == net][index]


def jog(drawing, row, net, x):
    """Joins a drain track to the gate bar above it (a diode-connected device)."""
    track = row.buses[net][0]
    middle, x1, x2 = row.bars[net]
    drawing.rect("Metal2", x - 0.145, track - 0.1, x + 0.145, middle + 0.1)
    drawing.rect("Metal1", min(x1, x - 0.145), middle - 0.1, max(x2, x + 0.145), middle + 0.1)
    drawing.via(x, middle, "Metal1", "Metal2")


def join_bars(drawing, rows, net):
    middle = rows[0].bars[net][0]
    drawing.rect("Metal1", rows[0].bars[net][1], middle - 0.1, rows[-1].bars[net][2], middle + 0.1)


def tap_vias(drawing, row, x1, x2, step=8.0):
    """Via1 from a row's tap to the Metal2 under it, every step."""
    y = sum(row.tap_metal) / 2
    count = int((x2 - x1) // step) + 1
    for index in range(count):
        drawing.via(round(x1 + (x2 - x1) * (index + 0.5) / count, 2), y, "Metal1", "Metal2")


def vbn_row(drawing):
    """The mirror devices on vbn in three diffusions; returns their rows left to right."""
    left_strips, left_gates = ["vss", "vss"], ["vss"]
    for slot in reversed(SLOTS):
        left_strips += [LEFT[slot], "vss"]
        left_gates += ["vbn", "vbn"]
    right_strips, right_gates = ["vss"], []
    for slot in SLOTS:
        right_strips += [RIGHT[slot], "vss"]
        right_gates += ["vbn", "vbn"]
    right_strips.append("vss")
    right_gates.append("vss")

    x_left = 3.0
    x_middle = x_left + 23.5 * SINK_PITCH
    x_right = x_middle + 1.5 * SINK_PITCH
    end = x_right + 23 * SINK_PITCH + 0.3
    span = (x_left - 0.3, end + 0.3)  # one tap under all three, drawn alike by each
    rows = [
        MosRow(drawing, "nmosHV", x_left, VBN_Y, 5.5, 10, [(left_strips, left_gates)], "vss", top="vbn",
               tracks=VBN_TRACKS, tap_span=span),
        MosRow(drawing, "nmosHV", x_middle, VBN_Y, 5.5, 10, [(["vcp", "vss"], ["vbn"])], "vss", top="vbn",
               tracks={"vcp": VBN_TRACKS["vcp"]}, tap_span=span),
        MosRow(drawing, "nmosHV", x_right, VBN_Y, 5.5, 10, [(right_strips, right_gates)], "vss", top="vbn",
               tracks=VBN_TRACKS, tap_span=span),
    ]

    # buses and the gate bar across the gaps
    for net, height in VBN_TRACKS.items():
        xs = [x for row in rows for x, strip in row.strips if strip == net]
        drawing.rect("Metal2", min(xs) - 0.145, VBN_Y + height - 0.1, max(xs) + 0.145, VBN_Y + height + 0.1)
    join_bars(drawing, rows, "vbn")
    tap_vias(drawing, rows[0], x_left, end)
    return rows


def channel_a(drawing):
    for net, y in CHANNEL.items():
        x1 = 0.0 if net in PORTS else 0.6
        drawing.rect("Metal2", x1, y - 0.15, WIDTH - 0.6, y + 0.15)
        if net in PORTS:
            drawing.label("Metal2", net, 0.1, y)


def vbn_row_risers(drawing, rows, gaps):
    """vbn, core and kick rise in the left gap, vbp, vcp and vbn again in the right one."""
    for centre, nets in zip(gaps, (("vbn", "core", "kick"), ("vbp", "vcp", "vbn"))):
        for offset, net in zip((-1.2, 0.0, 1.2), nets):
            x = centre + offset
            if net == "vbn":
                # the drain track is the top one, so Metal2 reaches the bar and channel A directly
                drawing.rect("Metal2", x - 0.145, VBN_Y + VBN_TRACKS["vbn"] - 0.1, x + 0.145, CHANNEL["vbn"])
                drawing.via(x, rows[0].bars["vbn"][0], "Metal1", "Metal2")
            else:
                riser(drawing, x, VBN_Y + VBN_TRACKS[net], CHANNEL[net])


def nmos_row(drawing):
    """xmn6, xmn4 and xmstart on the vss track; returns them.

    xmn6 has the size of two sink units, but its gate is diode, so it stands here and not in the vbn row."""
    xmn6_strips = ["vss", "vss"] + ["diode", "vss"] * 5 + ["vss"]
    xmn4_strips = ["fold"] + ["vcn", "fold"] * 5
    spans = ((2.7, 129.4), (129.4, 176.5), (176.5, 180.0))
    xmn6 = MosRow(drawing, "nmosHV", 3.0, NMOS_Y, 5.5, 10, [(xmn6_strips, ["vss"] + ["diode"] * 10 + ["vss"])],
                  "vss", top="diode", tracks={"diode": 4.75}, tap_span=spans[0])
    xmn4 = MosRow(drawing, "nmosHV", 131.0, NMOS_Y, 5.0, 4, [(xmn4_strips, ["vcn"] * 10)], "vss", top="vcn",
                  tracks={"fold": 1.0, "vcn": 4.0}, tap_span=spans[1])
    xmstart = MosRow(drawing, "nmosHV", 178.0, NMOS_Y, 2.0, 1, [(["vbn", "core"], ["kick"])], "vss", top="kick",
                     tracks={"vbn": 0.5, "core": 1.5}, tap_span=spans[2])
    tap_vias(drawing, xmn6, *spans[0])
    tap_vias(drawing, xmn4, *spans[1])

    # diode-connected gates, and every drain down to channel A
    jog(drawing, xmn6, "diode", track_x(xmn6, "diode", 3))
    riser(drawing, track_x(xmn6, "diode", 4), xmn6.buses["diode"][0], CHANNEL["diode"])
    jog(drawing, xmn4, "vcn", track_x(xmn4, "vcn", 3))
    riser(drawing, track_x(xmn4, "vcn", 1), xmn4.buses["vcn"][0], CHANNEL["vcn"])
    riser(drawing, track_x(xmn4, "fold", 0), xmn4.buses["fold"][0], CHANNEL["fold"])
    for net in ("vbn", "core"):
        riser(drawing, track_x(xmstart, net), xmstart.buses[net][0], CHANNEL[net])
    middle, x1, x2 = xmstart.bars["kick"]
    riser(drawing, (x1 + x2) / 2, middle, CHANNEL["kick"], bottom=("Metal1", "Metal2"))
    return xmn6, xmn4, xmstart


def beta_pair(drawing, x):
    """xmp2 as two halves of two xmp1 units each, in wells of their own on degen, either side of xmp1.

    Returns the three rows left to right."""
    half = ["degen", "degen"] + ["vbn", "degen"] * 4
    gates = ["degen"] + ["core"] * 8
    width = 9 * 1.38 + 0.3
    middle_x = x + width + 4.0
    right_x = middle_x + 6 * 1.38 + 0.3 + 4.0
    left = MosRow(drawing, "pmosHV", x, PMOS_Y, 10, 1, [(half, gates)], "degen", top="core",
                  tracks={"vbn": 5.0})
    middle = MosRow(drawing, "pmosHV", middle_x, PMOS_Y, 10, 1,
                    [(["vdd", "vdd", "core", "vdd", "core", "vdd", "vdd"], ["vdd"] + ["core"] * 4 + ["vdd"])],
                    "vdd", top="core", tracks={"core": 9.0})
    right = MosRow(drawing, "pmosHV", right_x, PMOS_Y, 10, 1, [(half[::-1], gates[::-1])], "degen", top="core",
                   tracks={"vbn": 5.0})
    rows = (left, middle, right)
    for row in rows:
        row.cover("pSD", 0.18, 0.4)
        drawing.rect("NWell", row.x1 - 1.0, PMOS_Y - 2.4, row.x2 + 1.0, PMOS_Y + 11.2)

    # gates, drains and the two degen wells
    join_bars(drawing, rows, "core")
    jog(drawing, middle, "core", track_x(middle, "core", 1))
    riser(drawing, track_x(middle, "core", 0), middle.buses["core"][0], CHANNEL["core"])
    vbn = left.buses["vbn"][0]
    drawing.rect("Metal2", left.buses["vbn"][1], vbn - 0.1, right.buses["vbn"][2], vbn + 0.1)
    riser(drawing, track_x(left, "vbn", 0), vbn, CHANNEL["vbn"])
    strap = PMOS_Y - 2.6
    for row, x_tap in ((left, left.x1 + 1.0), (right, right.x2 - 1.0)):
        drawing.rect("Metal1", x_tap - 0.15, strap - 0.15, x_tap + 0.15, row.tap_metal[1])
        drawing.via(x_tap, strap, "Metal1", "Metal2")
    drawing.rect("Metal2", left.x1 + 0.8, strap - 0.15, right.x2 - 0.8, strap + 0.15)
    riser(drawing, left.x1 + 2.2, strap, CHANNEL["degen"])
    vdd_riser(drawing, middle.x2 - 0.3, middle)
    return rows


def vdd_riser(drawing, x, row):
    riser(drawing, x, sum(row.tap_metal) / 2, sum(VDD_RAIL) / 2, bottom=("Metal1", "Metal2"))


def vdd_well(drawing, x):
    """xmp3, xmp4 and xmp6 on vbp, then xmp5 and the pull-up stack, in one well on vdd."""
    dummy = (["vdd", "vdd"], ["vdd"])
    groups = [dummy, (["vbp", "vdd", "diode"], ["vbp"] * 2), (["vcn", "vdd"], ["vbp"]),
              (["diode", "vdd", "vbp"], ["vbp"] * 2), dummy]
    width = 7 * 4.38 + 5 * 0.3 + 4 * 0.5
    xmp5_x = x + width + 3.0
    pull_x = xmp5_x + 2 * 2.38 + 0.3 + 3.0
    end = pull_x + 6 * 10.38 + 0.3
    spans = ((x - 0.3, xmp5_x - 1.5), (xmp5_x - 1.5, pull_x - 1.5), (pull_x - 1.5, end + 2.0))
    sources = MosRow(drawing, "pmosHV", x, PMOS_Y, 10, 4, groups, "vdd", top="vbp",
                     tracks={"vbp": 9.0, "diode": 6.0, "vcn": 3.0}, tap_span=spans[0])
    xmp5 = MosRow(drawing, "pmosHV", xmp5_x, PMOS_Y, 10, 2, [(["mirror", "vcp", "mirror"], ["vcp"] * 2)], "vdd",
                  top="vcp", tracks={"vcp": 9.0, "mirror": 2.0}, tap_span=spans[1])
    pull_nets = ["vdd", "pull1", "pull2", "pull3", "pull4", "pull5", "kick"]
    pull = MosRow(drawing, "pmosHV", pull_x, PMOS_Y, 0.3, 10, [(pull_nets, ["vcn"] * 6)], "vdd", top="vcn",
                  tracks={net: 0.15 for net in pull_nets[1:]}, tap_span=spans[2])
    for row in (sources, xmp5, pull):
        row.cover("pSD", 0.18, 0.4)
    for x_strip, net in pull.strips[1:]:
        drawing.rect("Metal1", x_strip - 0.15, PMOS_Y - 0.1, x_strip + 0.15, PMOS_Y + 0.4)
        drawing.rect("Metal2", x_strip - 0.15, PMOS_Y - 0.1, x_strip + 0.15, PMOS_Y + 0.4)
    drawing.rect("NWell", x - 1.0, PMOS_Y - 2.4, end + 2.7, PMOS_Y + 11.2)

    # vbp, the pmos cascode replica and the pull-up stack down to channel A
    jog(drawing, sources, "vbp", track_x(sources, "vbp", 0))
    riser(drawing, track_x(sources, "vbp", 1), sources.buses["vbp"][0], CHANNEL["vbp"])
    riser(drawing, track_x(sources, "vcn"), sources.buses["vcn"][0], CHANNEL["vcn"])
    riser(drawing, track_x(sources, "diode", 0), sources.buses["diode"][0], CHANNEL["diode"])
    x_vcp = track_x(xmp5, "vcp")
    jog(drawing, xmp5, "vcp", x_vcp)
    riser(drawing, x_vcp, xmp5.buses["vcp"][0], CHANNEL["vcp"])
    riser(drawing, track_x(xmp5, "mirror", 0), xmp5.buses["mirror"][0], CHANNEL["mirror"])
    riser(drawing, track_x(pull, "kick"), pull.buses["kick"][0], CHANNEL["kick"])
    middle, x1, _ = pull.bars["vcn"]
    riser(drawing, x1 + 0.13, middle, CHANNEL["vcn"], bottom=("Metal1", "Metal2"))

    # taps joined, up to the rail at both ends
    y1, y2 = sources.tap_metal
    drawing.rect("Metal1", spans[0][0] + 0.2, y1, spans[2][1] - 0.2, y2)
    vdd_riser(drawing, spans[0][1], sources)
    vdd_riser(drawing, end + 1.2, pull)
    return sources, xmp5, pull


def slot_x(slot):
    return RES_X + slot * RES_PITCH


def pad_y(side):
    """Bottom and top of a unit's pad on either side."""
    return (RES_Y + PAD[0], RES_Y + PAD[1]) if side == "bottom" else \
        (RES_Y + UNIT_LENGTH - PAD[1], RES_Y + UNIT_LENGTH - PAD[0])


def link(drawing, left, right, side):
    y1, y2 = pad_y(side)
    drawing.rect("Metal1", slot_x(left) + 0.02, y1, slot_x(right) + 0.98, y2)


def chain(drawing, first, count, ends):
    """count units in series from slot first, with a dummy either side. ends: "bottom" or "top", where
    both ends of an even chain land (an odd chain starts at the top). Returns the slots of its ends."""
    for slot in range(first - 1, first + count + 1):
        drawing.pcell("rppd", slot_x(slot), RES_Y, **UNIT)
    side = "top" if ends == "bottom" else "bottom"
    for slot in range(first, first + count - 1):
        link(drawing, slot, slot + 1, side)
        side = "bottom" if side == "top" else "top"
    for slot in (first - 1, first + count):
        dummy(drawing, slot)
    return first, first + count - 1


def dummy(drawing, slot):
    """Both ends of a dummy unit on a Metal2 strap, and its bottom pad to the substrate tie."""
    x = slot_x(slot) + 0.5
    ys = [sum(pad_y(side)) / 2 for side in ("bottom", "top")]
    for y in ys:
        drawing.via(x, y, "Metal1", "Metal2")
    drawing.rect("Metal2", x - 0.15, ys[0] - 0.1, x + 0.15, ys[1] + 0.1)
    drawing.rect("Metal1", x - 0.3, CHANNEL["vss"], x + 0.3, pad_y("bottom")[1])


def bottom_end(drawing, slot, net):
    x = slot_x(slot) + 0.5
    drawing.rect("Metal1", x - 0.4, LANDING - 0.2, x + 0.4, pad_y("bottom")[1])
    riser(drawing, x, LANDING, CHANNEL[net], bottom=("Metal1", "Metal2"))


def top_end(drawing, slot, net):
    x = slot_x(slot) + 0.5
    if net == "vdd":
        top = sum(VDD_RAIL) / 2
        drawing.rect("Metal1", x - 0.4, pad_y("top")[0], x + 0.4, top + 0.15)
        drawing.via(x, top, "Metal1", "Metal2")
    else:
        top = VDD_RAIL[0] - 0.6
        drawing.rect("Metal1", x - 0.4, pad_y("top")[0], x + 0.4, top + 0.15)
        riser(drawing, x, top, CHANNEL[net], bottom=("Metal1", "Metal2"))


def resistors(drawing):
    """rcore, the fold and diode chains and the mirror chain, side by side."""
    drawing.pcell("ptap1", RES_X - 2.0, CHANNEL["vss"] - 0.3, w=f"{36 * RES_PITCH + 3.0:g}u", l="0.6u")
    core, _ = chain(drawing, 1, 1, "top")
    top_end(drawing, core, "vdd")
    bottom_end(drawing, core, "degen")
    first, last = chain(drawing, 5, 6, "bottom")
    bottom_end(drawing, first, "fold")
    bottom_end(drawing, last, "vss")
    first, last = chain(drawing, 14, 10, "bottom")
    bottom_end(drawing, first, "diode")
    bottom_end(drawing, last, "fold")
    first, last = chain(drawing, 27, 8, "top")
    top_end(drawing, first, "vdd")
    top_end(drawing, last, "mirror")
    for index in range(6):
        drawing.via(RES_X + 2.0 + index * 17.0, CHANNEL["vss"], "Metal1", "Metal2")


def capacitor(drawing, x, side, net, plate):
    """One cap_cmim: top plate on net, down to channel A beside its lower left corner, bottom plate on
    vdd (up to the rail) or vss (down to its track) at its right."""
    drawing.pcell("cmim", x, CAP_Y, w=f"{side:g}u", l=f"{side:g}u")
    pad = CAP_Y - 2.0
    drawing.via(x + 2.0, pad, "Metal3", "TopMetal1")
    drawing.rect("Metal4", x + 1.8, pad - 0.2, x + 2.2, pad + 0.2)  # the stack's own is below the minimum area
    drawing.rect("TopMetal1", x + 2.0 - 0.82, pad - 0.82, x + 2.0 + 0.82, CAP_Y + 1.2)
    riser(drawing, x + 2.0, pad, CHANNEL[net], bottom=("Metal3", "Metal2"))
    x_plate = x + side - 2.0
    if plate == "vss":
        drawing.via(x_plate, pad, "Metal3", "Metal5", columns=2, rows=2)
        drawing.rect("Metal5", x_plate - 0.35, pad - 0.3, x_plate + 0.35, CAP_Y)
        riser(drawing, x_plate, pad, CHANNEL["vss"], bottom=("Metal3", "Metal2"))
    else:
        y = CAP_Y + side + 1.3
        drawing.via(x_plate, y, "Metal3", "Metal5", columns=2, rows=2)
        drawing.rect("Metal5", x_plate - 0.35, CAP_Y + side, x_plate + 0.35, y + 0.3)
        riser(drawing, x_plate, y, sum(VDD_RAIL) / 2, bottom=("Metal3", "Metal2"))


def capacitors(drawing):
    x = CAP_X
    for net, side, plate in (("vbn", 36, "vss"), ("vbp", 36, "vdd"), ("vcn", 52, "vss"), ("vcp", 52, "vdd")):
        capacitor(drawing, x, side, net, plate)
        x += side + 3.6


def draw(layout):
    drawing = Drawing(layout, "bias")

    # vss rail and the vbn row on it
    drawing.rect("Metal2", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    drawing.label("Metal2", "vss", 0.5, sum(VSS_RAIL) / 2)
    rows = vbn_row(drawing)
    gap_centres = [(rows[0].x2 + rows[1].x1) / 2, (rows[1].x2 + rows[2].x1) / 2]
    channel_a(drawing)
    vbn_row_risers(drawing, rows, gap_centres)
    for x in (1.0, WIDTH - 1.0):
        riser(drawing, x, sum(VSS_RAIL) / 2, CHANNEL["vss"])

    # the band above channel A
    nmos_row(drawing)
    beta_pair(drawing, 4.0)
    vdd_well(drawing, 51.0)
    resistors(drawing)
    capacitors(drawing)

    # vdd rail
    drawing.rect("Metal2", 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    drawing.label("Metal2", "vdd", 0.5, sum(VDD_RAIL) / 2)
    return drawing
