"""Shared drawing helpers of firmchop's drawn cells, in um, on the kit's PCells."""

import importlib
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import shutil
import tempfile

import klayout.db as db

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them after loading, so builds that start together (parallel faults) break each other.
# Each process loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells-")
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.label": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.label": (30, 25), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.label": (50, 25), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.label": (67, 25), "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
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


def subcell(layout, name):
    """The drawn cell of that name in this layout, drawn by its own module on first use."""
    cell = layout.cell(name)
    if cell is None:
        cell = importlib.import_module(name).draw(layout).cell
    return cell


def labels(cell):
    """The cell's own port labels: {text: (x, y, layer name)} in um, the first of each text."""
    layout = cell.layout()
    names = {spec: name[:-len(".label")] for name, spec in LAYERS.items() if name.endswith(".label")}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found.setdefault(shape.text.string, (point.x * layout.dbu, point.y * layout.dbu, name))
    return found


def write(drawing, folder):
    options = db.SaveLayoutOptions()
    options.add_cell(drawing.cell.cell_index())
    drawing.layout.write(os.path.join(folder, f"{drawing.cell.name}.gds"), options)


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


# rows of MOS fingers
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
