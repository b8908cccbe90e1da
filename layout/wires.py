"""Wire resistance between two terminals of a drawn cell, from its geometry.

python3 layout/wires.py GDS CELL A B [--nets NET ...] [--expand] prints the resistance from A to B
with the wires, with ideal wires, and the difference, in Ohm.

The metal and vias of the chosen nets become a resistor grid on the lines of their own edges, at
the kit's worst-case sheet and via resistances, and every rppd unit between them an ideal
resistor between its two contact regions. A terminal is a port label or a point (layer, x, y) in
um, either of which takes the metal within a square of PATCH around it, or a box (layer, x1, y1,
x2, y2) in um."""

import argparse
import json
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

# Worst case (maximum column) of the SG13G2 Process Specification, Rev. 1.2: sheet resistances
# in Ohm/sq from section 2.13, via resistances in Ohm per via from section 2.14.
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
VIA = {"Via1": ("Metal1", "Metal2", 20.0), "Via2": ("Metal2", "Metal3", 20.0), "Via3": ("Metal3", "Metal4", 20.0),
       "Via4": ("Metal4", "Metal5", 20.0), "TopVia1": ("Metal5", "TopMetal1", 4.0),
       "TopVia2": ("TopMetal1", "TopMetal2", 2.2)}
# Worst-case line-width delta of each metal in nm, from the minimum column of section 2.13; each
# edge of a wire moves in by half of it.
WIDTH_DELTA = {"Metal1": 64, "Metal2": 56, "Metal3": 56, "Metal4": 56, "Metal5": 50, "TopMetal1": 300,
               "TopMetal2": 340}
UNIT_OHMS = 9000.0
PATCH = 1.0  # um
STEP = 0.5  # um, the coarsest grid step
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
SHAPES = Path(__file__).resolve().parent / "wire_shapes.py"


@dataclass
class Resistance:
    total: float  # Ohm, with the wires
    ideal: float  # Ohm, the units alone
    wire: float  # Ohm, total - ideal
    nodes: int


def geometry(gds, cell, nets, expand=False, delta=True, window=None):
    """The wiring of the nets of a cell, read by KLayout (see wire_shapes.py), each metal narrowed
    by its worst-case line-width delta unless delta is false, and cut to a window (x1, y1, x2, y2)
    in um if one is given."""
    command = [PYTHON, str(SHAPES), str(gds), cell, *nets] + ["--expand"] * expand
    if window:
        command += ["--window", *(str(value) for value in window)]
    if delta:
        command += ["--shrink"] + [f"{layer}={nanometres // 2}" for layer, nanometres in WIDTH_DELTA.items()]
    listed = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if listed.returncode:
        raise RuntimeError(f"wire_shapes.py failed: {listed.stderr.strip()}")
    return json.loads(listed.stdout)


def terminal_box(shapes, terminal):
    """A terminal as (layer, x1, y1, x2, y2) in nm."""
    if isinstance(terminal, str):
        labels = [label for label in shapes["labels"] if label["text"] == terminal]
        if len(labels) != 1:
            raise ValueError(f"{len(labels)} labels {terminal!r} on the chosen nets, need exactly 1")
        terminal = (labels[0]["layer"], labels[0]["x"] / 1000, labels[0]["y"] / 1000)
    if len(terminal) == 3:
        layer, x, y = terminal
        terminal = (layer, x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    layer, *corners = terminal
    if layer not in SHEET:
        raise ValueError(f"terminal on {layer}, which is no metal")
    return (layer, *(int(round(value * 1000)) for value in corners))


def grid_lines(values, step):
    """Sorted unique coordinates with no gap wider than step (all in nm)."""
    values = np.unique(np.asarray(values, dtype=np.int64))
    filled = [values[:1]]
    for low, high in zip(values[:-1], values[1:]):
        parts = int(np.ceil((high - low) / step))
        filled.append(low + (high - low) * np.arange(1, parts + 1) // parts)
    return np.unique(np.concatenate(filled))


def cover(xs, ys, box):
    """Index ranges of the grid cells inside a box whose edges are grid lines."""
    x1, y1, x2, y2 = box
    return slice(np.searchsorted(xs, x1), np.searchsorted(xs, x2)), slice(np.searchsorted(ys, y1), np.searchsorted(ys, y2))


def solve(edges, ties, count, inject, ground, sense):
    """Voltage difference across sense for 1 A from inject to ground, on conductances edges (a, b, g);
    the nodes of each pair in ties are one node."""
    if ties:
        first, second = (np.concatenate(parts) for parts in zip(*ties))
        _, merged = connected_components(coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count)),
                                         directed=False)
    else:
        merged = np.arange(count)
    a, b, g = (np.concatenate(parts) for parts in zip(*edges))
    a, b = merged[a], merged[b]
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    inject, ground, sense = merged[inject], merged[ground], merged[list(sense)]
    size = merged.max() + 1
    _, component = connected_components(coo_matrix((g, (a, b)), shape=(size, size)), directed=False)
    if component[inject] != component[ground]:
        raise ValueError("the two terminals are not connected")
    inside = np.flatnonzero(component == component[inject])
    index = np.full(size, -1)
    index[inside] = np.arange(len(inside))
    a, b = index[a], index[b]
    keep = (a >= 0) & (b >= 0)
    a, b, g = a[keep], b[keep], g[keep]
    rows = np.concatenate([a, b, a, b])
    columns = np.concatenate([a, b, b, a])
    values = np.concatenate([g, g, -g, -g])
    matrix = coo_matrix((values, (rows, columns)), shape=(len(inside), len(inside))).tocsr()

    # ground one terminal and drive 1 A into the other; the units are 1e5 times weaker than the
    # metal, so the solution is refined against its residual
    free = np.ones(len(inside), dtype=bool)
    free[index[ground]] = False
    reduced = matrix[free][:, free].tocsc()
    current = np.zeros(len(inside))
    current[index[inject]] = 1.0
    factor = splu(reduced)
    solution = factor.solve(current[free])
    for _ in range(3):
        solution += factor.solve(current[free] - reduced @ solution)
    voltage = np.zeros(len(inside))
    voltage[free] = solution
    return voltage[index[sense[0]]] - voltage[index[sense[1]]], len(inside)


def resistance(shapes, a, b, unit_ohms=UNIT_OHMS, sense=None, step=STEP):
    """Resistance from terminal a to terminal b of the wiring in shapes (from geometry()), or, with
    sense = (c, d), the voltage from c to d for 1 A from a to b. unit_ohms is a number or a
    function of a unit's drawn w and l in um."""
    ohms = unit_ohms if callable(unit_ohms) else (lambda w, l: unit_ohms)
    terminals = [terminal_box(shapes, terminal) for terminal in (a, b, *(sense or (a, b)))]
    boxes = {layer: np.array(listed, dtype=np.int64).reshape(-1, 5) for layer, listed in shapes["boxes"].items()}
    contacts = [np.array(end["contacts"], dtype=np.int64).reshape(-1, 4) for unit in shapes["units"] for end in unit["ends"]]

    # grid on every edge of the metal, vias, contacts and terminals, with cells 1 nm wide inside
    # the edges of tied regions, because a tied cell conducts from its centre
    corners = [listed[:, 1:] for listed in boxes.values()] + contacts + [np.array([terminal[1:] for terminal in terminals])]
    corners = np.concatenate(corners)
    tied = np.concatenate(contacts + [np.array([terminal[1:] for terminal in terminals])])
    corners = np.concatenate([corners, tied + np.array([1, 1, -1, -1])])
    xs = grid_lines(np.concatenate([corners[:, 0], corners[:, 2]]), step * 1000)
    ys = grid_lines(np.concatenate([corners[:, 1], corners[:, 3]]), step * 1000)
    dx, dy = np.diff(xs) / 1000, np.diff(ys) / 1000
    shape = (len(dx), len(dy))

    # nodes: the covered cells of each metal
    numbers, count = {}, 0
    for layer in SHEET:
        covered = np.zeros(shape, dtype=bool)
        for box in boxes.get(layer, np.zeros((0, 5), dtype=np.int64))[:, 1:]:
            covered[cover(xs, ys, box)] = True
        number = np.full(shape, -1)
        number[covered] = count + np.arange(covered.sum())
        count += covered.sum()
        numbers[layer] = number

    # conductances within each metal
    edges = []
    for layer, number in numbers.items():
        pairs = (number[:-1, :] >= 0) & (number[1:, :] >= 0)
        width = np.broadcast_to(dy[None, :], pairs.shape)
        length = (dx[:-1, None] + dx[1:, None]) / 2
        edges.append((number[:-1, :][pairs], number[1:, :][pairs], (width / length / SHEET[layer])[pairs]))
        pairs = (number[:, :-1] >= 0) & (number[:, 1:] >= 0)
        width = np.broadcast_to(dx[:, None], pairs.shape)
        length = (dy[None, :-1] + dy[None, 1:]) / 2
        edges.append((number[:, :-1][pairs], number[:, 1:][pairs], (width / length / SHEET[layer])[pairs]))

    # vias, each shared among the cells under it by area
    area = dx[:, None] * dy[None, :]
    for name, (lower, upper, ohms_per_via) in VIA.items():
        share = np.zeros(shape)
        for box in boxes.get(name, np.zeros((0, 5), dtype=np.int64))[:, 1:]:
            cells = cover(xs, ys, box)
            share[cells] = area[cells] / area[cells].sum()
        pairs = (share > 0) & (numbers[lower] >= 0) & (numbers[upper] >= 0)
        edges.append((numbers[lower][pairs], numbers[upper][pairs], share[pairs] / ohms_per_via))

    # terminals and unit ends: the cells under each become one node
    ties, ends = [], []
    for layer, *box in terminals:
        cells = numbers[layer][cover(xs, ys, box)]
        cells = cells[cells >= 0]
        if not len(cells):
            raise ValueError(f"terminal {layer} {box} covers no metal of the chosen nets")
        ties.append((np.full(len(cells), count), cells))
        ends.append(count)
        count += 1
    for unit in shapes["units"]:
        pair = []
        for end in unit["ends"]:
            cells = np.concatenate([numbers["Metal1"][cover(xs, ys, box)].ravel() for box in end["contacts"]])
            cells = cells[cells >= 0]
            if not len(cells):
                raise ValueError("an rppd contact has no Metal1 over it")
            ties.append((np.full(len(cells), count), cells))
            pair.append(count)
            count += 1
        edges.append((np.array(pair[:1]), np.array(pair[1:]), np.array([1 / ohms(unit["w"] / 1000, unit["l"] / 1000)])))
    total, nodes = solve(edges, ties, count, ends[0], ends[1], (ends[2], ends[3]))

    # the same units with every net one node
    keys = {key: index for index, key in enumerate(shapes["nets"])}
    nets = [keys[str(label_net(shapes, terminal))] for terminal in terminals]
    unit_edges = [(np.array([keys[str(unit["ends"][0]["net"])]]), np.array([keys[str(unit["ends"][1]["net"])]]),
                   np.array([1 / ohms(unit["w"] / 1000, unit["l"] / 1000)])) for unit in shapes["units"]]
    if nets[0] == nets[1]:
        ideal = 0.0
    else:
        ideal, _ = solve(unit_edges, [], len(keys), nets[0], nets[1], (nets[2], nets[3]))
    return Resistance(total, ideal, total - ideal, nodes)


def leftmost(shapes, text):
    """The label of that text nearest the left edge, as a terminal; in a flattened top cell the
    ports at its left edge are those of the cell itself."""
    found = [label for label in shapes["labels"] if label["text"] == text]
    if not found:
        raise ValueError(f"no label {text!r} on the chosen nets")
    label = min(found, key=lambda label: label["x"])
    return label["layer"], label["x"] / 1000, label["y"] / 1000


def feedback(gds, cell, window):
    """The feedback divider of a top cell with its wiring, for 1 A from the out port to the ref
    port: the voltage from the opamp's inn to the ref port (the 1 kOhm leg as the loop sees it) and
    from the out port to the ref port (the whole divider)."""
    shapes = geometry(gds, cell, ["out", "fb", "ref"], expand=True, window=window)
    out, ref, inn = (leftmost(shapes, text) for text in ("out", "ref", "inn"))
    return resistance(shapes, out, ref, sense=(inn, ref)), resistance(shapes, out, ref)


def gain_error(leg, divider):
    """Relative change of the divider's gain that the wiring makes."""
    return (divider.total / leg.total) / (divider.ideal / leg.ideal) - 1


def label_net(shapes, terminal):
    """The net of the metal under a terminal box's centre."""
    layer, x1, y1, x2, y2 = terminal
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    for key, *box in shapes["boxes"][layer]:
        if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
            return key
    raise ValueError(f"no metal of the chosen nets under the centre of terminal {terminal}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("a", help="port label")
    parser.add_argument("b", help="port label")
    parser.add_argument("--nets", nargs="+", help="nets to include (default: a and b)")
    parser.add_argument("--expand", action="store_true", help="add the unnamed nets reached through units")
    arguments = parser.parse_args()

    shapes = geometry(arguments.gds, arguments.cell, arguments.nets or [arguments.a, arguments.b], arguments.expand)
    result = resistance(shapes, arguments.a, arguments.b)
    print(f"{arguments.a} to {arguments.b}: {result.total:.4f} Ohm with the wires, {result.ideal:.4f} Ohm ideal, "
          f"wires {result.wire:.4f} Ohm ({result.nodes} nodes)")


if __name__ == "__main__":
    sys.exit(main())
