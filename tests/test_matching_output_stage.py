import json
import subprocess

from test_matching import PYTHON, ROOT, TOLERANCE, centroid, describe, fingers, patched_copy, report, select

# output devices: type, gate, source and drain nets, fingers, total width and length in um
DEVICES = [
    ("pmos", "gp", {"vdd", "out"}, 20, 160.0, 2.0),
    ("nmos", "gn", {"out", "vss"}, 10, 40.0, 2.0),
]

# miller capacitors: top plate nets, bottom plate net, units a side and unit area in um2
CAPACITORS = (("gp", "gn"), "out", 4, 44.7 * 44.7)


def draw(build, folder):
    found = fingers(build, folder, "output_stage")
    gds = folder / "output_stage.gds"
    listed = subprocess.run([PYTHON, str(ROOT / "tests/mim_units.py"), str(gds)], capture_output=True, text=True,
                            timeout=120)
    assert listed.returncode == 0, listed.stderr
    listing = json.loads(listed.stdout)
    left, _, right, _ = listing["outline"]
    return found, listing["units"], (left + right) / 2


def device_problems(found):
    problems, lines = [], []
    for kind, gate, nets, count, width, length in DEVICES:
        group, groups = select(found, kind, gate, nets)
        name = describe(kind, gate, nets)
        if group is None:
            problems.append((name, "missing", f"{groups} groups, expected exactly 1"))
            continue
        total = sum(finger["w"] for finger in group)
        x, y = centroid(group)
        lines.append(f"{name:20} {len(group):3} fingers  w {total:6.1f} um  ({x:8.3f}, {y:7.3f})")
        if len(group) != count:
            problems.append((name, "fingers", f"{len(group)}, schematic {count}"))
        if abs(total - width) > 0.01 * width:
            problems.append((name, "width", f"{total:.1f} um, schematic {width:.1f} um"))
        for finger in group:
            if abs(finger["w"] - width / count) > 0.01 * width / count or abs(finger["l"] - length) > 0.01 * length:
                problems.append((name, "finger", f"w {finger['w']:.3f} l {finger['l']:.3f} at "
                                                 f"({finger['x']:.3f}, {finger['y']:.3f})"))
    return problems, lines


def capacitor_problems(units, axis):
    (left_net, right_net), bottom, count, area = CAPACITORS
    problems, lines = [], [f"axis x = {axis:.3f}"]
    arrays = {}
    for net in (left_net, right_net):
        arrays[net] = [unit for unit in units if unit["top"] == net]
        array = arrays[net]
        if len(array) != count:
            problems.append((f"{net} array", "units", f"{len(array)}, schematic {count}"))
        for unit in array:
            if unit["bottom"] != bottom:
                problems.append((f"{net} array", "bottom plate", f"on {unit['bottom']}, expected {bottom}"))
            if abs(unit["area"] - area) > 0.01 * area:
                problems.append((f"{net} array", "unit area", f"{unit['area']:.1f} um2, schematic {area:.1f} um2"))
        if array:
            x = sum(unit["x"] * unit["area"] for unit in array) / sum(unit["area"] for unit in array)
            y = sum(unit["y"] * unit["area"] for unit in array) / sum(unit["area"] for unit in array)
            lines.append(f"{net} array {len(array)} units  area {sum(unit['area'] for unit in array):8.1f} um2  "
                         f"({x:8.3f}, {y:8.3f})")
            arrays[net] = (array, x, y)
    others = [unit for unit in units if unit["top"] not in (left_net, right_net)]
    if others:
        problems.append(("capacitors", "stray units", f"{len(others)} on {sorted({str(u['top']) for u in others})}"))
    if any(not isinstance(value, tuple) for value in arrays.values()):
        return problems, lines

    (left, x1, y1), (right, x2, y2) = arrays[left_net], arrays[right_net]
    if abs(sum(unit["area"] for unit in left) - sum(unit["area"] for unit in right)) > 0.001 * count * area:
        problems.append(("capacitors", "area", "the two arrays differ"))
    if abs(x1 + x2 - 2 * axis) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
        problems.append(("capacitors", "centroid", f"mirror offset ({x1 + x2 - 2 * axis:.3f}, {y2 - y1:.3f}) um"))
    for unit in left:
        if not any(abs(2 * axis - unit["x"] - other["x"]) <= TOLERANCE and abs(unit["y"] - other["y"]) <= TOLERANCE
                   for other in right):
            problems.append(("capacitors", "unit", f"{left_net} unit at ({unit['x']:.3f}, {unit['y']:.3f}) has no "
                                                   f"mirror image in the {right_net} array"))
    return problems, lines


def check(build, folder):
    found, units, axis = draw(build, folder)
    problems, lines = device_problems(found)
    more, more_lines = capacitor_problems(units, axis)
    return problems + more, lines + more_lines


def test_output_stage(tmp_path):
    problems, lines = check(ROOT / "layout/build.py", tmp_path)
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_moved_capacitor_unit_is_found(tmp_path):
    patched_copy(tmp_path, "miller_unit_moved.patch")

    problems, lines = check(tmp_path / "layout/build.py", tmp_path / "gds")
    assert ("capacitors", "centroid") in {item[:2] for item in problems}, report(problems, lines)
