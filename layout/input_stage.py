"""Drawn input stage: the input quad, sinks, cascodes and mirror of the folded cascode."""

from draw import DIFFUSION_GAP, Drawing, MosRow, edge_stub, microns, row_extent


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


def guard_ring(drawing, x1, y1, x2, y2, sink):
    """A p+ ring tied to vss around the well (x1, y1, x2, y2), joined to the tap of the sink row below it."""
    gap, width = 0.62, 0.6
    left, bottom, right, upper = x1 - gap - width, y1 - gap - width, x2 + gap, y2 + gap
    for y in (bottom, upper):
        drawing.pcell("ptap1", left, y, w=microns(right + width - left), l=microns(width))
    for x in (left, right):
        drawing.pcell("ptap1", x + width, bottom + width, rotation=1, w=microns(upper - bottom - width), l=microns(width))
        drawing.rect("Metal1", x + 0.17, bottom + 0.17, x + width - 0.17, upper + width - 0.17)

    # down the left side to the sink row's tap
    drawing.rect("Metal1", left + 0.17, sink.tap_metal[0], left + width - 0.17, bottom + 0.43)
    drawing.rect("Metal1", left + 0.17, sink.tap_metal[0], sink.tap_x[0] + 0.3, sink.tap_metal[1])


def draw(layout):
    drawing = Drawing(layout, "input_stage")
    sink_x = 3.5
    f1_x, f2_x = 0.4, 1.9
    ncas_y = 2.15
    sink_y = [ncas_y + 12.7 + 8.2 * index for index in range(7)]
    pmos_y = sink_y[-1] + 10.85
    top = pmos_y + 11.2
    edge = top + 1.6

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
    guard_ring(drawing, quad_well[0], pmos_y - 2.4, quad_well[1], top, sinks[-1])
    edge_stub(drawing, "ga", quad.bars["ga"][1] + 0.13, quad.bars["ga"][0], edge, "Metal1")
    drawing.rect("Metal3", quad.bars["ga"][1] + 0.03, quad.bars["gb"][0], quad.bars["ga"][1] + 0.23, edge)
    edge_stub(drawing, "gb", quad.bars["gb"][1] + 0.13, quad.bars["gb"][0], edge, "Metal1")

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
    edge_stub(drawing, "vbp", (tail.x1 + tail.x2) / 2, tail.bars["vbp"][0], edge, "Metal1")

    mirror = MosRow(drawing, "pmosHV", mirror_x, pmos_y, 8, 2, mirror_groups, "vdd", top="c1",
                    tracks={"m1": 3.5, "m2": 4.5}, tap_span=span)
    mirror.extend("m2", mirror.buses["m1"][1] - 0.145, mirror.buses["m1"][2] + 0.145)
    centre = (mirror.x1 + mirror.x2) / 2
    edge_stub(drawing, "m1", centre - 0.6, mirror.buses["m1"][0], edge)
    edge_stub(drawing, "m2", centre + 0.6, mirror.buses["m2"][0], edge)
    drawing.rect("Metal3", centre + 0.5, mirror.buses["m1"][0], centre + 0.7, mirror.buses["m2"][0])

    pcas = MosRow(drawing, "pmosHV", pcas_x, pmos_y, 10, 2, pcas_groups, "vdd",
               top="vcp", tracks={"gp": 1.425, "t1": 4.0, "t2": 6.0, "c1": 8.575}, tap_span=span)

    # c1: mirror gates to the cascode drain
    middle, _, end = mirror.bars["c1"]
    drawing.via(end - 0.145, middle, "Metal1", "Metal2")
    pcas.extend("c1", end - 0.29)
    edge_stub(drawing, "c1", mirror.x2 + 0.6, middle, edge)
    pcas.extend("t2", pcas.buses["t1"][1] - 0.145, pcas.buses["t1"][2] + 0.145)
    centre = (pcas.x1 + pcas.x2) / 2
    for net, x in (("t1", centre - 0.6), ("t2", centre + 0.6), ("gp", centre + 1.8)):
        edge_stub(drawing, net, x, pcas.buses[net][0], edge)
    drawing.rect("Metal3", centre + 0.5, pcas.buses["t1"][0], centre + 0.7, pcas.buses["t2"][0])
    edge_stub(drawing, "vcp", pcas.bars["vcp"][2] - 0.145, pcas.bars["vcp"][0], edge, "Metal1")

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
