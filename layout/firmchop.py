"""Drawn firmchop: the opamp with the divider at its left, and the out, fb, ref and vss wiring
between them."""

import klayout.db as db

from core import wire
from draw import Drawing, labels, nm, subcell
from opamp import LEFT, OUT_BUS, SUBSTRATE_TAP, climb
from output_stage import cuts

# Floor plan in um, with the opamp at its own origin. The divider stands turned by 270 degrees
# above the inputs, so its out, fb and ref taps face the left edge and the far end of its fb strap
# faces the opamp's inn. The divider's current returns through the ref tab straight to the ref
# port at the left edge, and fb, which carries none, is taken from the strap's far end.
EDGE = -212.0
DIVIDER_ORIGIN = (-195.6, 152.0)
TAB = (120.25, 130.25)  # ref tab and fb strap, 10 um wide
STRAP_END = -154.85  # fb strap's far end
FB_COLUMN = -151.0
OUT_PAD = (-202.8, 148.2, -197.6, 149.8)
OUT_COLUMN = (-208.0, -204.0)  # 4 um wide on Metal4 past the ref tab, then on Metal3
OUT_HOP = (114.0, 118.0)
REF_COLUMN = -210.0
DIVIDER_SUBSTRATE = -153.85  # the Metal1 over the divider's substrate ties on its right side


def draw(layout):
    drawing = Drawing(layout, "firmchop")
    opamp = subcell(layout, "opamp")
    drawing.cell.insert(db.CellInstArray(opamp.cell_index(), db.Trans()))
    divider = subcell(layout, "divider")
    drawing.cell.insert(db.CellInstArray(divider.cell_index(), db.Trans(3, False, *map(nm, DIVIDER_ORIGIN))))
    ports = labels(opamp)
    ports = {net: (x, y) for net, (x, y, _) in ports.items()}

    # ref: the tab out to the left edge on Metal2 and Metal3, and a branch to the opamp's ref
    low, high = TAB
    for layer in ("Metal2", "Metal3"):
        drawing.rect(layer, EDGE, low, OUT_PAD[0] + 0.5, high)
    cuts(drawing, "Via2", EDGE, low, OUT_PAD[0] - 0.5, high)
    drawing.label("Metal3", "ref", EDGE + 0.1, (low + high) / 2)
    x, y = ports["ref"]
    wire(drawing, "Metal2", (REF_COLUMN, low + 0.5), (REF_COLUMN, y), width=1.0)
    wire(drawing, "Metal2", (REF_COLUMN, y), (LEFT - 2.0, y), width=1.0)
    wire(drawing, "Metal4", (x, y), (LEFT - 2.0, y))
    climb(drawing, LEFT - 2.0, y, 2, 4)

    # fb: from the strap's far end down to the opamp's inn, above inp
    middle = (low + high) / 2
    x, y = ports["inn"]
    wire(drawing, "Metal5", (STRAP_END - 0.5, middle), (FB_COLUMN, middle), (FB_COLUMN, y), (x, y))

    # out: up from the divider's pad to Metal4, down past the ref tab, on Metal3 to the out bus
    left, right = OUT_COLUMN
    drawing.rect("Metal4", left, OUT_PAD[1], OUT_PAD[0] + 1.6, OUT_PAD[3])
    cuts(drawing, "Via3", OUT_PAD[0], OUT_PAD[1], OUT_PAD[0] + 1.6, OUT_PAD[3])
    drawing.rect("Metal4", left, OUT_HOP[0], right, OUT_PAD[3])
    drawing.rect("Metal3", left, OUT_BUS[0], right, OUT_HOP[1])
    cuts(drawing, "Via3", left, OUT_HOP[0], right, OUT_HOP[1])
    bus = (left, OUT_BUS[0], right, OUT_BUS[1])
    drawing.rect("Metal4", *bus)
    cuts(drawing, "Via3", *bus)
    cuts(drawing, "Via4", *bus)
    drawing.rect("Metal5", EDGE, OUT_BUS[0], LEFT, OUT_BUS[1])
    drawing.label("Metal5", "out", EDGE + 0.1, sum(OUT_BUS) / 2)

    # vss: the divider's substrate ties to the opamp's Metal1 tap
    drawing.rect("Metal1", DIVIDER_SUBSTRATE, SUBSTRATE_TAP - 1.0, LEFT + 0.5, SUBSTRATE_TAP + 1.0)

    # inp and rrl out to the left edge; clk, vdd and vss as the opamp has them
    for net, layer in (("inp", "Metal5"), ("rrl", "Metal4")):
        x, y = ports[net]
        wire(drawing, layer, (x, y), (EDGE, y))
        drawing.label(layer, net, EDGE + 0.1, y)
    for net in ("clk", "vdd", "vss"):
        x, y, layer = labels(opamp)[net]
        drawing.label(layer, net, x, y)
    return drawing

