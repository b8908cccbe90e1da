"""Drawn output stage: the class-AB output devices in their own guard rings, with the Miller capacitors
above them as two cap_cmim arrays mirrored about the axis x = 0."""

from draw import Drawing, centred_box, microns

# out, vdd and vss carry 1 mA of load and up to 12 mA of short-circuit current (the full-gate current
# of the output NMOS at ff_cold), so their buses are 13 um wide: 1 mA/um, half the Metal2 to Metal5
# rating of the SG13G2 Process Specification (Maximum Current Densities).
BUS = 13.0
STRIP = 1.6  # Metal2 over each source and drain strip, at most 1.5 mA/um in an NMOS drain strip
GATE_X = 9.7  # gp and gn trunks
LENGTH = 2.0
PITCH = LENGTH + 0.38
PMOS = (8.0, 20)  # finger width, fingers
NMOS = (4.0, 10)
UNIT, UNIT_GAP, CAP_GAP = 44.7, 2.0, 8.5  # cap_cmim unit side, space between units, half the space on the axis
Y = {"ring": 14.0, "activ": 17.5, "out": 29.5, "pad": 44.5, "caps": 47.5}
RAIL_X = 101.5

# cut size, space, space in arrays of more than 3 by 3
CUTS = {"Via1": (0.19, 0.22, 0.29), "Via2": (0.19, 0.22, 0.29), "Via3": (0.19, 0.22, 0.29),
        "Via4": (0.19, 0.22, 0.29), "TopVia1": (0.42, 0.42, 0.42)}


def cuts(drawing, layer, x1, y1, x2, y2, margin=0.06):
    """Fills a box with vias, centred, on a 10 nm grid."""
    size, space, array_space = CUTS[layer]

    def count(length, gap):
        return max(1, int((length - 2 * margin + gap) // (size + gap)))

    columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    if columns > 3 and rows > 3:
        space = array_space
        columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    pitch = size + space
    x0 = round((x1 + x2 - (columns - 1) * pitch) / 2, 2)
    y0 = round((y1 + y2 - (rows - 1) * pitch) / 2, 2)
    for column in range(columns):
        for row in range(rows):
            centred_box(drawing, layer, x0 + column * pitch, y0 + row * pitch, size, size)


def guard_ring(drawing, tap, x1, y1, x2, y2):
    """A tap ring 1 um wide inside the box, Metal1 all round."""
    width, height = microns(x2 - x1), microns(y2 - y1 - 2)
    drawing.pcell(tap, x1, y1, w=width, l="1u")
    drawing.pcell(tap, x1, y2 - 1, w=width, l="1u")
    drawing.pcell(tap, x1 + 1, y1 + 1, rotation=1, w=height, l="1u")
    drawing.pcell(tap, x2, y1 + 1, rotation=1, w=height, l="1u")
    drawing.rect("Metal1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y1 + 0.97)
    drawing.rect("Metal1", x1 + 0.03, y2 - 0.97, x2 - 0.03, y2 - 0.03)
    drawing.rect("Metal1", x1 + 0.03, y1 + 0.03, x1 + 0.97, y2 - 0.03)
    drawing.rect("Metal1", x2 - 0.97, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def output_device(drawing, device, x, finger, fingers, source_bottom, gate_x):
    """One output device with its diffusion from (x, Y["activ"]): a Metal2 strip over each source and
    drain, drains up into the out bus and sources down into the supply bus and across the ring, and a
    poly bar under the gates whose Metal1 runs to the gate trunk at gate_x.
    Returns the x of the source strips."""
    y = Y["activ"]
    drawing.pcell(device, x, y, w=microns(finger * fingers), l=microns(LENGTH), ng=fingers)
    sources = []
    for index in range(fingers + 1):
        centre = x + index * PITCH + 0.15
        drawing.rect("Metal1", centre - 0.15, y, centre + 0.15, y + finger)
        cuts(drawing, "Via1", centre - 0.15, y, centre + 0.15, y + finger)
        if index % 2:
            drawing.rect("Metal2", centre - STRIP / 2, y, centre + STRIP / 2, Y["out"] + 1)
        else:
            drawing.rect("Metal2", centre - STRIP / 2, source_bottom, centre + STRIP / 2, y + finger)
            cuts(drawing, "Via1", centre - STRIP / 2, Y["ring"] + 0.03, centre + STRIP / 2, Y["ring"] + 0.97)
            sources.append(centre)

    # gates
    centres = [x + index * PITCH + 0.34 + LENGTH / 2 for index in range(fingers)]
    for centre in centres:
        drawing.rect("GatPoly", centre - LENGTH / 2, y - 0.75, centre + LENGTH / 2, y)
        drawing.via(centre, y - 0.575, "GatPoly", "Metal1")
    drawing.rect("GatPoly", centres[0] - LENGTH / 2, y - 0.75, centres[-1] + LENGTH / 2, y - 0.4)
    drawing.rect("Metal1", min(centres[0], gate_x) - 0.145, y - 0.675, max(centres[-1], gate_x) + 0.145, y - 0.475)
    drawing.via(gate_x, y - 0.575, "Metal1", "Metal3")
    drawing.rect("Metal2", gate_x - 0.2, y - 0.775, gate_x + 0.2, y - 0.375)
    return sources


def capacitor_array(drawing, side):
    """Four units of cap_cmim, two by two, beside the axis on one side; the left side is drawn mirrored.
    The bottom plates are out and the top plates one net joined on TopMetal1."""
    pitch = UNIT + UNIT_GAP
    for column in range(2):
        for row in range(2):
            x, y = side * (CAP_GAP + column * pitch), Y["caps"] + row * pitch
            drawing.pcell("cmim", x, y, mirror=side < 0, rotation=2 if side < 0 else 0, w=microns(UNIT),
                          l=microns(UNIT))
    inner, outer = side * CAP_GAP, side * (CAP_GAP + pitch + UNIT)
    top = Y["caps"] + pitch + UNIT
    drawing.rect("Metal5", inner, Y["caps"] - 0.6, outer + side * 0.6, top + 0.6)
    drawing.rect("TopMetal1", inner + side * 0.3, Y["caps"] + 0.3, outer - side * 0.3, top - 0.3)

    # gate trunk up to its pad below the array, and TopMetal1 from the pad into the top plate
    x, pad = side * GATE_X, Y["pad"]
    drawing.rect("Metal3", x - 0.5, 0, x + 0.5, pad + 0.5)
    drawing.rect("Metal4", x - 0.5, pad - 0.5, x + 0.5, pad + 0.5)
    drawing.rect("Metal5", x - 0.5, pad - 0.5, x + 0.5, pad + 0.5)
    cuts(drawing, "Via3", x - 0.5, pad - 0.5, x + 0.5, pad + 0.5)
    cuts(drawing, "Via4", x - 0.5, pad - 0.5, x + 0.5, pad + 0.5)
    cuts(drawing, "TopVia1", x - 0.21, pad - 0.21, x + 0.21, pad + 0.21, margin=0)
    drawing.rect("TopMetal1", x - 0.9, pad - 0.9, x + 0.9, Y["caps"] + 1.0)
    return top + 0.6


def draw(layout):
    drawing = Drawing(layout, "output_stage")

    # output devices, drains towards the axis
    pmos_width = PMOS[1] * PITCH + 0.3
    nmos_width = NMOS[1] * PITCH + 0.3
    pmos_x = -GATE_X - 1.5 - pmos_width
    nmos_x = GATE_X + 1.5
    vdd_strips = output_device(drawing, "pmosHV", pmos_x, *PMOS, BUS / 2, -GATE_X)
    vss_strips = output_device(drawing, "nmosHV", nmos_x, *NMOS, BUS / 2, GATE_X)

    # own guard rings, tied to the source strips that cross them
    pmos_ring = (pmos_x - 2.5, Y["ring"], -GATE_X + 2.5, Y["activ"] + PMOS[0] + 2.5)
    nmos_ring = (GATE_X - 2.5, Y["ring"], nmos_x + nmos_width + 2.5, Y["activ"] + NMOS[0] + 2.5)
    guard_ring(drawing, "ntap1", *pmos_ring)
    guard_ring(drawing, "ptap1", *nmos_ring)
    drawing.rect("NWell", pmos_ring[0] - 0.5, pmos_ring[1] - 0.5, pmos_ring[2] + 0.5, pmos_ring[3] + 0.5)

    # out: bus over both devices, trunk on the axis from the bottom edge to the bottom plates
    left_drain = pmos_x + PITCH + 0.15
    right_drain = nmos_x + (NMOS[1] - 1) * PITCH + 0.15
    drawing.rect("Metal2", left_drain - STRIP / 2, Y["out"], right_drain + STRIP / 2, Y["out"] + BUS)
    drawing.rect("Metal3", -BUS / 2, 0, BUS / 2, Y["caps"] - 1.0)
    cuts(drawing, "Via2", -BUS / 2, Y["out"], BUS / 2, Y["out"] + BUS)
    stack = (-BUS / 2, Y["out"] + BUS + 0.5, BUS / 2, Y["caps"] - 1.0)
    drawing.rect("Metal4", *stack)
    cuts(drawing, "Via3", *stack)
    cuts(drawing, "Via4", *stack)
    drawing.rect("Metal5", -BUS / 2, stack[1], BUS / 2, Y["caps"])

    # miller capacitors, bottom plates joined across the axis
    top = capacitor_array(drawing, -1)
    capacitor_array(drawing, 1)
    drawing.rect("Metal5", -CAP_GAP, Y["caps"] - 0.6, CAP_GAP, top)

    # supply buses under the devices and rails at both edges
    drawing.rect("Metal2", -RAIL_X - BUS, 0, vdd_strips[-1] + STRIP / 2, BUS)
    drawing.rect("Metal2", vss_strips[0] - STRIP / 2, 0, RAIL_X + BUS, BUS)
    drawing.rect("Metal2", -RAIL_X - BUS, 0, -RAIL_X, top)
    drawing.rect("Metal2", RAIL_X, 0, RAIL_X + BUS, top)

    # ports
    drawing.label("Metal3", "gp", -GATE_X, 0.1)
    drawing.label("Metal3", "gn", GATE_X, 0.1)
    drawing.label("Metal3", "out", 0, 0.1)
    drawing.label("Metal2", "vdd", -RAIL_X - BUS / 2, 0.1)
    drawing.label("Metal2", "vss", RAIL_X + BUS / 2, 0.1)
    return drawing
