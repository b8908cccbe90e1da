"""Lists the wiring of some nets of a drawn cell as JSON, for layout/wires.py.

$PYTHON_EXE layout/wire_shapes.py GDS CELL NET [NET ...] [--expand] [--shrink LAYER=NM ...] [--window X1 Y1 X2 Y2]

Boxes are in nm, per conductor and via layer, with their net; rppd units come with the nets and
contact boxes of their two ends, labels with their net."""

import argparse
import json

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
        "TopVia2": (133, 0)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]
POLY = {"GatPoly": (5, 0), "Cont": (6, 0), "PolyRes": (128, 0)}


def boxes(region):
    return [[box.left, box.bottom, box.right, box.top]
            for box in (polygon.bbox() for polygon in region.merged().decompose_trapezoids_to_region().each())]


def extract(path, cell_name=None):
    """The flattened cell (the top cell by default) and its nets."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise SystemExit(f"{path} has no cell {cell_name}")
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_polygon_layer(layout.layer(*spec), name)
               for name, spec in {**METALS, **VIAS, "GatPoly": POLY["GatPoly"], "Cont": POLY["Cont"]}.items()}
    texts = {name: l2n.make_text_layer(layout.layer(layer, 25), f"{name}.label") for name, (layer, _) in METALS.items()}

    # connectivity: the resistor heads through their contacts, then up the stack
    for region in regions.values():
        l2n.connect(region)
    l2n.connect(regions["GatPoly"], regions["Cont"])
    l2n.connect(regions["Cont"], regions["Metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for name, text in texts.items():
        l2n.connect(regions[name], text)
    l2n.extract_netlist()
    return layout, cell, l2n, regions


def bodies(layout, cell):
    """Bounding boxes of the rppd bodies, in nm."""
    return [body.bbox() for body in db.Region(cell.begin_shapes_rec(layout.layer(*POLY["PolyRes"]))).merged().each()]


def units(layout, cell, l2n, regions):
    """Every rppd body with the net and contacts of each head, in the order of bodies()."""
    heads = db.Region(cell.begin_shapes_rec(layout.layer(*POLY["GatPoly"]))).merged()
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*POLY["Cont"])))
    found = []
    for box in bodies(layout, cell):
        ends = []
        for head in heads.interacting(db.Region(box.enlarged(5, 5))).each():
            probe = db.Region(head) & contacts
            if probe.is_empty():
                continue
            point = next(probe.each()).bbox().center()
            net = l2n.probe_net(regions["Cont"], point)
            ends.append({"net": net, "contacts": boxes(probe)})
        if len(ends) != 2:
            raise SystemExit(f"rppd body at {box} has {len(ends)} contacted heads, not 2")
        found.append({"w": min(box.width(), box.height()), "l": max(box.width(), box.height()), "ends": ends})
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--expand", action="store_true", help="add the unnamed nets reached through rppd units")
    parser.add_argument("--shrink", nargs="*", default=[], help="LAYER=NM: each edge of that metal moves in by NM")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="list only the wiring and units inside this box, in um")
    arguments = parser.parse_args()
    shrink = {name: int(value) for name, _, value in (item.partition("=") for item in arguments.shrink)}

    layout, cell, l2n, regions = extract(arguments.gds, arguments.cell)
    circuit = l2n.netlist().top_circuit()
    named = {name: net for net in circuit.each_net() if net.name for name in net.name.split(",")}
    missing = [name for name in arguments.nets if name not in named]
    if missing:
        raise SystemExit(f"no net labelled {', '.join(missing)} in {arguments.cell}")
    found = units(layout, cell, l2n, regions)
    window = None
    if arguments.window:
        window = db.Region(db.Box(*(int(round(value * 1000)) for value in arguments.window)))
        found = [unit for unit in found
                 if all(not (window & db.Region(db.Box(*box))).is_empty() for end in unit["ends"]
                        for box in end["contacts"])]

    # selected nets, grown through units into unnamed nets when asked
    selected = {named[name].cluster_id: named[name] for name in arguments.nets}
    growing = arguments.expand
    while growing:
        growing = False
        for unit in found:
            nets = [end["net"] for end in unit["ends"]]
            if any(net.cluster_id in selected for net in nets):
                for net in nets:
                    if net.cluster_id not in selected and not net.name:
                        selected[net.cluster_id] = net
                        growing = True

    result = {"nets": {str(key): net.expanded_name() for key, net in selected.items()}, "boxes": {}, "units": [],
              "labels": []}
    for name in STACK:
        listed = []
        for key, net in selected.items():
            shapes = l2n.shapes_of_net(net, regions[name], True)
            if window is not None:
                shapes = shapes & window
            if shrink.get(name):
                shapes = shapes.merged().sized(-shrink[name])
            listed += [[key, *box] for box in boxes(shapes)]
        result["boxes"][name] = listed
    for unit in found:
        keys = [end["net"].cluster_id for end in unit["ends"]]
        if all(key in selected for key in keys):
            result["units"].append({"w": unit["w"], "l": unit["l"],
                                    "ends": [{"net": key, "contacts": end["contacts"]}
                                             for key, end in zip(keys, unit["ends"])]})
    for name, (layer, _) in METALS.items():
        for shape in cell.each_shape(layout.layer(layer, 25)):
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            net = l2n.probe_net(regions[name], point)
            if net is not None and net.cluster_id in selected:
                result["labels"].append({"text": shape.text.string, "layer": name, "x": point.x, "y": point.y,
                                         "net": net.cluster_id})
    print(json.dumps(result))


if __name__ == "__main__":
    main()
