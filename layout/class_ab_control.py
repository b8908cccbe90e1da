"""Drawn class-AB control: the floating pair and its copy interleaved with the stack devices that
set their gates, NMOS below and PMOS above, the current sources of the stacks in their own rows."""

from draw import DIFFUSION_GAP, Drawing, MosRow, edge_stub, row_extent

# Slot order of the pair rows, R the stack device (xrn2, xrp2), A the pair (xcn, xcp) and B the
# copy (xcn_copy, xcp_copy). Every finger has a diffusion of its own, so all of them see the
# same ends, and the right half is mirrored, so each device has one finger of each orientation.
ORDER = "RABBAR"
NMOS_NETS = {"R": ("xn", "vrn", "vrn"), "A": ("gn", "gp", "vrn"), "B": ("c1n", "c1", "vrn")}
PMOS_NETS = {"R": ("xp", "vrp", "vrp"), "A": ("gp", "gn", "vrp"), "B": ("c1", "c1n", "vrp")}

# port verticals on Metal3 about the axis of the pair rows
PORTS = {"gp": -0.75, "c1": -0.25, "c1n": 0.25, "gn": 0.75}

X = {"pair": 5.0, "source_p": 3.8, "bias_n": 1.2, "bias_p": 0.6, "supply": 2.2}
Y = {"sink": 3.0, "pair_n": 11.0, "pair_p": 18.5, "source_p": 27.2, "bias_n": 20.0, "bias_p": 21.0}
RAIL = 2.0
ABOVE_BAR = 1.2  # stack source bus over the gate bar


def pair_groups(order, nets, dummy):
    groups = [([dummy, dummy], [dummy])]
    for index, device in enumerate(order):
        source, drain, gate = nets[device]
        groups.append(([source, drain] if index < len(order) / 2 else [drain, source], [gate]))
    groups.append(([dummy, dummy], [dummy]))
    return groups


def strips(row, net):
    return [centre for centre, name in row.strips if name == net]


def riser(drawing, row, net, top):
    """Metal1 from the top of each strip of a net up to height top above the diffusion."""
    for centre in strips(row, net):
        drawing.rect("Metal1", centre - 0.08, row.y + row.width - 0.1, centre + 0.08, row.y + top + 0.1)


def diode(drawing, row, net):
    """Drains of a diode-connected device into its own gate bar."""
    middle, left, right = row.bars[net]
    riser(drawing, row, net, row.width + 0.575)
    centres = strips(row, net)
    drawing.rect("Metal1", min(left, min(centres) - 0.145), middle - 0.1, max(right, max(centres) + 0.145),
                 middle + 0.1)


def vertical(drawing, x, y1, y2):
    drawing.via(x, y1, "Metal2", "Metal3")
    drawing.via(x, y2, "Metal2", "Metal3")
    drawing.rect("Metal3", x - 0.1, min(y1, y2), x + 0.1, max(y1, y2))


def tap_to_supply(drawing, row, x):
    """Tap metal out to the supply trunk at x, on Metal2."""
    drawing.rect("Metal1", x - 0.2, row.tap_metal[0], row.tap_x[0] + 0.3, row.tap_metal[1])
    drawing.via(x, sum(row.tap_metal) / 2, "Metal1", "Metal2")
    return sum(row.tap_metal) / 2


def draw(layout):
    drawing = Drawing(layout, "class_ab_control")
    x = X["pair"]

    # current sink of the pmos stack, 10 fingers on vbn with a dummy at each end
    sink_strips = ["vss", "vss"] + ["vrp", "vss"] * 5 + ["vss"]
    sink_gates = ["vss"] + ["vbn"] * 10 + ["vss"]
    sink = MosRow(drawing, "nmosHV", x, Y["sink"], 5.5, 10, [(sink_strips, sink_gates)], "vss", top="vbn",
                  tracks={"vrp": 2.75})

    # nmos pair row, and xrn1 beside it on the same tap strip
    above = 2.0 + ABOVE_BAR
    npair = MosRow(drawing, "nmosHV", x, Y["pair_n"], 2.0, 1, pair_groups(ORDER, NMOS_NETS, "vss"), "vss",
                   top="vrn", tracks={"c1n": 0.25, "c1": 0.75, "gp": 1.25, "gn": 1.75, "vrn": 2.575, "xn": above})
    xrn1_groups = [(["vss", "vss"], ["vss"]), (["vss", "xn"], ["xn"]), (["vss", "vss"], ["vss"])]
    xrn1_x = npair.x2 + DIFFUSION_GAP
    xrn1 = MosRow(drawing, "nmosHV", xrn1_x, Y["pair_n"], 4.0, 2, xrn1_groups, "vss", top="xn",
                  tracks={"xn": above}, tap_span=(npair.x2 + 0.3, xrn1_x + row_extent(xrn1_groups, 2) + 0.3))
    drawing.rect("Metal1", npair.tap_x[1] - 0.3, xrn1.tap_metal[0], xrn1.tap_x[0] + 0.3, xrn1.tap_metal[1])
    riser(drawing, npair, "xn", above)
    diode(drawing, npair, "vrn")
    diode(drawing, xrn1, "xn")
    npair.extend("xn", x2=xrn1.buses["xn"][2] + 0.145)

    # pmos pair row, and xrp1 beside it on the same tap strip
    above = 5.0 + ABOVE_BAR
    ppair = MosRow(drawing, "pmosHV", x, Y["pair_p"], 5.0, 1, pair_groups(ORDER, PMOS_NETS, "vdd"), "vdd",
                   top="vrp", tracks={"gp": 1.0, "gn": 2.0, "c1": 3.0, "c1n": 4.0, "vrp": 5.575, "xp": above})
    xrp1_groups = [(["vdd", "vdd", "xp", "vdd", "vdd"], ["vdd", "xp", "xp", "vdd"])]
    xrp1_x = ppair.x2 + DIFFUSION_GAP
    xrp1 = MosRow(drawing, "pmosHV", xrp1_x, Y["pair_p"], 8.0, 2, xrp1_groups, "vdd", top="xp",
                  tracks={"xp": above}, tap_span=(ppair.x2 + 0.3, xrp1_x + row_extent(xrp1_groups, 2) + 0.3))
    drawing.rect("Metal1", ppair.tap_x[1] - 0.3, xrp1.tap_metal[0], xrp1.tap_x[0] + 0.3, xrp1.tap_metal[1])
    riser(drawing, ppair, "xp", above)
    diode(drawing, ppair, "vrp")
    diode(drawing, xrp1, "xp")
    ppair.extend("xp", x2=xrp1.buses["xp"][2] + 0.145)

    # current source of the nmos stack, two fingers on vbp with a dummy at each end
    source_groups = [(["vdd", "vdd", "vrn", "vdd", "vdd"], ["vdd", "vbp", "vbp", "vdd"])]
    source = MosRow(drawing, "pmosHV", X["source_p"], Y["source_p"], 10.0, 4, source_groups, "vdd", top="vbp",
                    tracks={"vrn": 5.0})
    for row in (ppair, xrp1, source):
        row.cover("pSD", 0.18, 0.4)
    drawing.rect("pSD", ppair.x2, Y["pair_p"] - 0.4, xrp1.x1, Y["pair_p"] + 5.4)
    drawing.rect("NWell", min(ppair.x1, source.x1) - 1.0, Y["pair_p"] - 2.6, xrp1.x2 + 1.0,
                 Y["source_p"] + 11.0)

    # thick gate oxide over every device in one piece
    drawing.rect("ThickGateOx", x - 1.0, Y["sink"] - 1.0, xrp1.x2 + 1.0, Y["source_p"] + 10.6)
    drawing.rect("ThickGateOx", x - 1.0, Y["sink"] - 1.0, sink.x2 + 1.0, Y["sink"] + 6.6)

    # stack gates across the rows
    vrn_x, vrp_x = x + 3.2, x + 13.8
    npair.extend("vrn", x1=vrn_x - 0.15)
    source.extend("vrn", x1=vrn_x - 0.15)
    vertical(drawing, vrn_x, npair.buses["vrn"][0], source.buses["vrn"][0])
    ppair.extend("vrp", x2=vrp_x + 0.15)
    sink.extend("vrp", x1=vrp_x - 0.15)
    vertical(drawing, vrp_x, ppair.buses["vrp"][0], sink.buses["vrp"][0])

    # rails
    width = sink.x2 + 1.5
    top = Y["source_p"] + 10.0 + 1.2 + RAIL
    drawing.rect("Metal2", 0, 0, width, RAIL)
    drawing.rect("Metal2", 0, top - RAIL, width, top)
    drawing.label("Metal2", "vss", 0.5, RAIL / 2)
    drawing.label("Metal2", "vdd", 0.5, top - RAIL / 2)
    for centre in range(int(sink.tap_x[0] + 0.5), int(sink.tap_x[1])):
        drawing.via(centre, sum(sink.tap_metal) / 2, "Metal1", "Metal2")
    supply = X["supply"]
    drawing.rect("Metal2", supply - 0.15, 0, supply + 0.15, tap_to_supply(drawing, npair, supply) + 0.15)
    low = tap_to_supply(drawing, ppair, supply)
    tap_to_supply(drawing, source, supply)
    drawing.rect("Metal2", supply - 0.15, low - 0.15, supply + 0.15, top)

    # pair and copy ports about the axis: gp and gn up to the top edge, c1 and c1n down to the bottom
    slots = [(x1 + x2) / 2 for x1, x2, _ in npair.gates[1:-1]]
    axis = (slots[0] + slots[-1]) / 2
    for net, offset in PORTS.items():
        if net in ("gp", "gn"):
            drawing.via(axis + offset, ppair.buses[net][0], "Metal2", "Metal3")
            edge_stub(drawing, net, axis + offset, npair.buses[net][0], top)
        else:
            drawing.via(axis + offset, npair.buses[net][0], "Metal2", "Metal3")
            edge_stub(drawing, net, axis + offset, ppair.buses[net][0], 0)

    # bias gates side by side at the left edge
    for net, row, column, height in (("vbn", sink, X["bias_n"], Y["bias_n"]),
                                     ("vbp", source, X["bias_p"], Y["bias_p"])):
        middle, left, _ = row.bars[net]
        drawing.rect("Metal1", column - 0.145, middle - 0.1, left + 0.1, middle + 0.1)
        drawing.via(column, middle, "Metal1", "Metal3")
        drawing.rect("Metal2", column - 0.15, middle - 0.3, column + 0.15, middle + 0.3)
        drawing.rect("Metal3", column - 0.1, min(middle, height - 0.1), column + 0.1, max(middle, height + 0.1))
        drawing.rect("Metal3", 0, height - 0.1, column + 0.1, height + 0.1)
        drawing.label("Metal3", net, 0.1, height)
    return drawing
