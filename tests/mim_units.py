"""Lists the MIM capacitor units of a drawn cell and its outline as JSON: $PYTHON_EXE tests/mim_units.py GDS."""

import json
import sys

import klayout.db as db

CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
              "TopMetal1")
LAYERS = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "MIM": (36, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def extract(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}.label") for name, spec in LABELS.items()}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, region in labels.items():
        l2n.connect(layers[name], region)
    l2n.extract_netlist()

    units = []
    mim = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["MIM"])))
    for polygon in mim.merged().each():
        box = polygon.bbox()
        centre = box.center()
        nets = {}
        for plate in ("TopMetal1", "Metal5"):
            net = l2n.probe_net(layers[plate], centre)
            nets[plate] = net.expanded_name() if net else None
        units.append({"top": nets["TopMetal1"], "bottom": nets["Metal5"],
                      "x": centre.x * layout.dbu, "y": centre.y * layout.dbu,
                      "area": polygon.area() * layout.dbu ** 2,
                      "width": box.width() * layout.dbu, "height": box.height() * layout.dbu})
    outline = top.dbbox()
    return {"outline": [outline.left, outline.bottom, outline.right, outline.top], "units": units}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mim_units.py GDS")
    json.dump(extract(sys.argv[1]), sys.stdout, indent=0)
