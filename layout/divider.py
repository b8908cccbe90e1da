"""Drawn divider: 20 rppd units of 9 kOhm in one row, 11 in series from out to fb and 9 in parallel from fb to ref."""

from draw import Drawing, centred_box

# Slot order, left to right, S for the series string and P for the parallel leg. The centroids of
# 11 and 9 units in 20 slots can't coincide: the best orders leave 10/99 = 0.101 slot between
# them (0.253 um), so a linear gradient of g per slot in the sheet resistance moves the ratio by
# 0.101 g (51 ppm for 1 % across the row). Of those orders this one also gives the smallest
# difference in second moment (20/99 slot squared) and never puts two P units side by side.
ORDER = "SPSPSPSPSPSSPSPSPSSP"
CENTROID_RESIDUAL = 10 / 99  # slots

PITCH = 2.5
UNIT = {"w": "1u", "l": "34.75u", "b": "0"}  # as in the schematic
UNIT_LENGTH = 34.75

# heights below the units; the top side is their mirror image about the middle of the units
PAD = (-0.43, -0.13)  # the PCell's Metal1 over the contact bar
LINK = (-1.6, -0.2)  # series links on Metal2, over the landings of the series units
BUS = (-6.0, -2.0)  # ref below, fb above
EDGE = -7.2  # bottom edge, where out, fb and ref are taken
HALF = 1.1  # half width of the Metal1 under a unit's vias
STRAP = 5.0  # half width of the fb strap
VIA = 0.19
VIA_PITCH = 0.48  # arrays of more than three rows and columns need 0.29 um between vias


def slot_x(slot):
    """Origin of the unit in slot 0 to 19; the dummies stand in slots -1 and 20."""
    return (slot + 1) * PITCH


def centre(slot):
    return slot_x(slot) + 0.5


def at(side, *heights):
    """Heights given below the units, on either side."""
    return heights if side == "bottom" else tuple(UNIT_LENGTH - height for height in heights)


def via_array(drawing, layer, x1, y1, x2, y2, margin=0.05):
    """Fills a box with vias at the array pitch, centred, each at least margin inside it."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    counts = [int((high - low - 2 * margin - VIA) // VIA_PITCH) + 1 for low, high in ((x1, x2), (y1, y2))]
    spans = [(count - 1) * VIA_PITCH for count in counts]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = (x1 + x2 - spans[0]) / 2 + i * VIA_PITCH
            y = (y1 + y2 - spans[1]) / 2 + j * VIA_PITCH
            centred_box(drawing, layer, x, y, VIA, VIA)


def landing(drawing, slot, side, bottom):
    """Metal1 from a unit's pad down to bottom (given below the units), with Via1 from bottom to top."""
    x1, x2 = centre(slot) - HALF, centre(slot) + HALF
    drawing.rect("Metal1", x1, *at(side, bottom), x2, *at(side, PAD[1]))
    top = LINK[1] if bottom == LINK[0] else BUS[1]
    via_array(drawing, "Via1", x1, *at(side, bottom), x2, *at(side, top), margin=0.01)


def draw(layout):
    drawing = Drawing(layout, "divider")
    series = [slot for slot, kind in enumerate(ORDER) if kind == "S"]
    parallel = [slot for slot, kind in enumerate(ORDER) if kind == "P"]
    middle = (centre(0) + centre(len(ORDER) - 1)) / 2

    # units and dummies
    for slot in range(-1, len(ORDER) + 1):
        drawing.pcell("rppd", slot_x(slot), 0, **UNIT)

    # series string, left to right, linked alternately at the top and the bottom
    for index, (left, right) in enumerate(zip(series, series[1:])):
        side = "top" if index % 2 == 0 else "bottom"
        landing(drawing, left, side, LINK[0])
        landing(drawing, right, side, LINK[0])
        drawing.rect("Metal2", centre(left) - HALF, *at(side, LINK[0]), centre(right) + HALF, *at(side, LINK[1]))

    # parallel leg, and the string's last unit, into the buses
    for slot in parallel:
        landing(drawing, slot, "bottom", BUS[0])
        landing(drawing, slot, "top", BUS[0])
    landing(drawing, series[-1], "top", BUS[0])

    # buses over the columns, on three metals for fb, which feeds the strap
    x1, x2 = centre(min(parallel)) - HALF, centre(max(parallel + series[-1:])) + HALF
    for side, layers in (("bottom", ("Metal2", "Metal3")), ("top", ("Metal2", "Metal3", "Metal4"))):
        for layer in layers:
            drawing.rect(layer, x1, *at(side, BUS[0]), x2, *at(side, BUS[1]))
        for via in ("Via2", "Via3")[:len(layers) - 1]:
            via_array(drawing, via, x1, *at(side, BUS[0]), x2, *at(side, BUS[1]))

    # fb strap from the top bus down over the ref bus to the edge, ref tab below its bus
    top = at("top", BUS[0])[0]
    for layer in ("Metal4", "Metal5"):
        drawing.rect(layer, middle - STRAP, EDGE, middle + STRAP, top)
    via_array(drawing, "Via4", middle - STRAP, EDGE, middle + STRAP, top)
    for layer in ("Metal2", "Metal3"):
        drawing.rect(layer, middle - STRAP, EDGE, middle + STRAP, BUS[0])
    via_array(drawing, "Via2", middle - STRAP, EDGE, middle + STRAP, BUS[0])

    # out: the first unit's pad down beside the ref bus to the edge, up to Metal3
    x = centre(series[0])
    drawing.rect("Metal1", x - 0.8, EDGE, x + 0.8, PAD[1])
    for layer in ("Metal2", "Metal3"):
        drawing.rect(layer, x - 0.8, EDGE, x + 0.8, BUS[1])
    for via in ("Via1", "Via2"):
        via_array(drawing, via, x - 0.8, EDGE, x + 0.8, BUS[1])

    # substrate ties at both ends and along the top, the dummies' pads tied to them
    left, right = slot_x(-1) - 2.0, slot_x(len(ORDER)) + 3.0
    top += 0.8
    drawing.pcell("ptap1", left, EDGE, w="1u", l=f"{top + 1 - EDGE:g}u")
    drawing.pcell("ptap1", right - 1, EDGE, w="1u", l=f"{top + 1 - EDGE:g}u")
    drawing.pcell("ptap1", left + 1.4, top, w=f"{right - left - 2.8:g}u", l="1u")
    drawing.rect("Metal1", left + 0.5, top + 0.2, right - 0.5, top + 0.8)
    for slot, x_tap in ((-1, left + 0.5), (len(ORDER), right - 0.5)):
        for side in ("bottom", "top"):
            drawing.rect("Metal1", x_tap, *at(side, PAD[0]), centre(slot), *at(side, PAD[1]))

    # ports
    drawing.label("Metal3", "out", x, EDGE + 0.1)
    drawing.label("Metal4", "fb", middle, EDGE + 0.1)
    drawing.label("Metal3", "ref", middle, EDGE + 0.1)
    drawing.label("Metal1", "vss", left + 0.5, EDGE + 0.5)
    return drawing
