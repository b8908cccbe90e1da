import json
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
TOLERANCE = 0.5  # um

# input stage: group, width a side in um, the two sides as (type, gate, source and drain nets)
INPUT_STAGE = [
    ("pair", 160.0, ("pmos", "ga", {"f1"}), ("pmos", "gb", {"f2"})),
    ("sinks", 346.5, ("nmos", "vbn", {"f1", "vss"}), ("nmos", "vbn", {"f2", "vss"})),
    ("nmos cascodes", 200.0, ("nmos", "vcn", {"s1", "c1n"}), ("nmos", "vcn", {"s2", "gn"})),
    ("mirror", 32.0, ("pmos", "c1", {"m1", "vdd"}), ("pmos", "c1", {"m2", "vdd"})),
    ("pmos cascodes", 80.0, ("pmos", "vcp", {"t1", "c1"}), ("pmos", "vcp", {"t2", "gp"})),
]

# chopper: the phase nets carry no label, so any gate net matches
SWITCHES = {"straight": ({"a", "ya"}, {"b", "yb"}), "crossed": ({"a", "yb"}, {"b", "ya"})}


def fingers(build, folder, cell):
    assert shutil.which(PYTHON), f"no KLayout interpreter at {PYTHON}"
    drawn = subprocess.run([PYTHON, str(build), str(folder), cell], capture_output=True, text=True,
                           timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    gds = folder / f"{cell}.gds"
    assert gds.is_file(), f"{gds} was not written"
    listed = subprocess.run([PYTHON, str(ROOT / "tests/gate_centres.py"), str(gds)], capture_output=True,
                            text=True, timeout=120)
    assert listed.returncode == 0, listed.stderr
    return json.loads(listed.stdout)


def patched_copy(folder, patch, trees=("layout",)):
    """A copy of the project's trees in folder with a planted patch from tests/faults applied."""
    for tree in trees:
        shutil.copytree(ROOT / tree, folder / tree, ignore=shutil.ignore_patterns("__pycache__"))
    fault = ROOT / "tests/faults" / patch
    patched = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(fault)], capture_output=True, text=True,
                             timeout=30)
    assert patched.returncode == 0, patched.stdout + patched.stderr


def patched_extraction(folder, patch, cell, drawn=()):
    """The extracted netlist of cell, drawn and extracted in a patched copy of layout/ and cells/."""
    patched_copy(folder, patch, trees=("layout", "cells"))
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/core.limits.toml", folder / "signoff")

    built = subprocess.run([PYTHON, "layout/build.py", "build/gds", *drawn], cwd=folder, capture_output=True,
                           text=True, timeout=600)
    assert built.returncode == 0, built.stderr
    extracted = subprocess.run(["signoff", "extract", "layout/extract.toml", cell], cwd=folder,
                               capture_output=True, text=True, timeout=900)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    return (folder / f"build/extracted/{cell}.spice").read_text()


def select(found, kind, gate, nets):
    """The fingers of the one group of this type and gate whose source and drain nets include nets."""
    groups = {}
    for finger in found:
        key = (finger["kind"], finger["gate"], frozenset((finger["source"], finger["drain"])))
        groups.setdefault(key, []).append(finger)
    keys = [key for key in groups if key[0] == kind and gate in (None, key[1]) and nets <= key[2]]
    return groups[keys[0]] if len(keys) == 1 else None, len(keys)


def centroid(group):
    weights = [finger["w"] * finger["l"] for finger in group]
    total = sum(weights)
    return (sum(weight * finger["x"] for weight, finger in zip(weights, group)) / total,
            sum(weight * finger["y"] for weight, finger in zip(weights, group)) / total)


def describe(kind, gate, nets):
    return f"{kind} {gate or 'any gate'} on {'-'.join(sorted(nets))}"


def sides(found, specs, problems, name):
    """Centroid and width of each side, or None after noting a missing group."""
    result = []
    for spec in specs:
        group, count = select(found, *spec)
        if group is None:
            problems.append((name, "missing", f"{describe(*spec)}: {count} groups, expected exactly 1"))
            return None
        result.append((describe(*spec), len(group), sum(finger["w"] for finger in group), centroid(group)))
    return result


def input_stage_problems(found):
    problems, lines = [], []
    for name, width, *specs in INPUT_STAGE:
        measured = sides(found, specs, problems, name)
        if measured is None:
            continue
        for side, count, total, (x, y) in measured:
            lines.append(f"{name:14} {side:26} {count:3} fingers  w {total:6.1f} um  ({x:8.3f}, {y:7.3f})")
            if abs(total - width) > 0.01 * width:
                problems.append((name, "width", f"{side} has {total:.1f} um, schematic {width:.1f} um"))
        (x1, y1), (x2, y2) = measured[0][3], measured[1][3]
        if abs(x1 - x2) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
            problems.append((name, "centroid", f"offset ({x2 - x1:.3f}, {y2 - y1:.3f}) um"))
    return problems, lines


def chopper_problems(found):
    problems, lines, measured = [], [], {}
    for kind in ("nmos", "pmos"):
        for name, pair in SWITCHES.items():
            result = sides(found, [(kind, None, nets) for nets in pair], problems, f"{kind} {name}")
            if result is not None:
                measured[kind, name] = result
                for side, count, total, (x, y) in result:
                    lines.append(f"{kind} {name:9} {side:20} {count:3} fingers  w {total:5.1f} um  "
                                 f"({x:7.3f}, {y:7.3f})")
    if ("nmos", "straight") not in measured:
        return problems, lines

    # the straight NMOS pair sets the axis that every pair must mirror about
    (_, _, _, (xa, _)), (_, _, _, (xb, _)) = measured["nmos", "straight"]
    axis = (xa + xb) / 2
    lines.append(f"axis x = {axis:.3f}")
    for (kind, name), ((_, _, _, (x1, y1)), (_, _, _, (x2, y2))) in measured.items():
        if abs(x1 + x2 - 2 * axis) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
            problems.append((f"{kind} {name}", "centroid",
                             f"mirror offset ({x1 + x2 - 2 * axis:.3f}, {y2 - y1:.3f}) um"))
    return problems, lines


def report(problems, lines):
    return "\n".join(["centroids in um:"] + lines + ["problems:"] + [" ".join(item) for item in problems])


def test_input_stage(tmp_path):
    problems, lines = input_stage_problems(fingers(ROOT / "layout/build.py", tmp_path, "input_stage"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_chopper(tmp_path):
    problems, lines = chopper_problems(fingers(ROOT / "layout/build.py", tmp_path, "chopper"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_quad_fault_is_found(tmp_path):
    patched_copy(tmp_path, "quad_drain_on_f2.patch")

    problems, lines = input_stage_problems(fingers(tmp_path / "layout/build.py", tmp_path / "gds", "input_stage"))
    assert ("pair", "centroid") in {item[:2] for item in problems}, report(problems, lines)
