"""Lists the MOS fingers of a drawn cell as JSON: $PYTHON_EXE tests/gate_centres.py GDS; with --resistors, its rppd units."""

import json
import sys
from pathlib import Path

import klayout.db as db

CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "pSD": (14, 0)}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def extract(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}.label")
              for name, spec in LABELS.items()}

    # devices
    gate = layers["GatPoly"] & layers["Activ"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    derived = {"pgate": gate & layers["pSD"], "ngate": gate - layers["pSD"],
               "pdiff": diffusion & layers["pSD"], "ndiff": diffusion - layers["pSD"]}
    for name, region in derived.items():
        l2n.register(region, name)
    substrate = l2n.make_layer("substrate")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"), {
        "SD": derived["pdiff"], "G": derived["pgate"], "P": layers["GatPoly"], "W": layers["NWell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"), {
        "SD": derived["ndiff"], "G": derived["ngate"], "P": layers["GatPoly"], "W": substrate})

    # connectivity
    stack = [layers["GatPoly"], derived["pdiff"], derived["ndiff"]]
    for region in stack + [layers[name] for name in CONDUCTORS] + [layers["NWell"]]:
        l2n.connect(region)
    for region in stack:
        l2n.connect(region, layers["Cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, region in labels.items():
        l2n.connect(layers[name], region)
    l2n.connect_global(substrate, "substrate")
    l2n.extract_netlist()

    fingers = []
    for device in l2n.netlist().top_circuit().each_device():
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else None
        centre = device.trans.disp  # the extractor places a MOS device at the centre of its gate
        fingers.append({"kind": device.device_class().name, "gate": nets["G"], "source": nets["S"],
                        "drain": nets["D"], "x": round(centre.x, 4), "y": round(centre.y, 4),
                        "w": device.parameter("W"), "l": device.parameter("L")})
    return fingers


def resistors(path):
    """The rppd units of the top cell: centre, drawn w and l in um, and the nets of their two ends."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
    import wire_shapes

    layout, cell, l2n, regions = wire_shapes.extract(path)
    found = []
    for unit, body in zip(wire_shapes.units(layout, cell, l2n, regions), wire_shapes.bodies(layout, cell)):
        centre = body.center()
        found.append({"x": centre.x / 1000, "y": centre.y / 1000, "w": unit["w"] / 1000, "l": unit["l"] / 1000,
                      "nets": sorted(end["net"].expanded_name() for end in unit["ends"])})
    return found


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--resistors":
        json.dump(resistors(sys.argv[2]), sys.stdout, indent=0)
    elif len(sys.argv) == 2:
        json.dump(extract(sys.argv[1]), sys.stdout, indent=0)
    else:
        sys.exit("usage: gate_centres.py [--resistors] GDS")
