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
    "Metal3.label": (30, 25), "NWell": (31, 0), "pSD": (14, 0),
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
def draw_chopper(layout):
    raise NotImplementedError("chopper")


# input stage
def draw_input_stage(layout):
    raise NotImplementedError("input_stage")


CELLS = {"chopper": draw_chopper, "input_stage": draw_input_stage}


def picture(drawing, path, width=800):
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
    view.save_image(path, width, max(1, int(width * box.height() / box.width())))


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
