from test_matching import ROOT, TOLERANCE, centroid, chopper_problems, fingers, patched_copy, report

# matched pairs: name, type, length and width of one finger in um, width a side
PAIRS = [
    ("integrator pair", "pmos", 10.0, 10.0, 160.0),
    ("gm4", "pmos", 3.6, 0.6, 1.2),
]


def sides_by_gate(found, kind, length, width):
    """The fingers of this type and size, grouped by gate net, dummies (gate on a source) left out."""
    groups = {}
    for finger in found:
        if finger["kind"] != kind or abs(finger["l"] - length) > 1e-3 or abs(finger["w"] - width) > 1e-3:
            continue
        if finger["gate"] in (finger["source"], finger["drain"]):
            continue
        groups.setdefault(finger["gate"], []).append(finger)
    return groups


def ripple_loop_problems(found):
    problems, lines = [], []
    _, chopper_lines = chopper_problems(found)
    axes = [line for line in chopper_lines if line.startswith("axis")]
    if not axes:
        return [("chopper", "missing", "no straight NMOS pair to set the axis")], chopper_lines
    axis = float(axes[0].split("=")[1])
    lines.append(f"axis x = {axis:.3f}")

    measured = {}
    for name, kind, length, width, total in PAIRS:
        groups = sides_by_gate(found, kind, length, width)
        if len(groups) != 2:
            problems.append((name, "missing", f"{len(groups)} gate nets on {kind} {width}/{length}, expected 2"))
            continue
        for gate, group in groups.items():
            x, y = centroid(group)
            drawn = sum(finger["w"] for finger in group)
            lines.append(f"{name:16} gate {gate:6} {len(group):3} fingers  w {drawn:6.1f} um  ({x:8.3f}, {y:8.3f})")
            if abs(drawn - total) > 0.01 * total:
                problems.append((name, "width", f"gate {gate} has {drawn:.1f} um, schematic {total:.1f} um"))
        (x1, y1), (x2, y2) = (centroid(group) for group in groups.values())
        if abs(x1 - x2) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
            problems.append((name, "centroid", f"offset ({x2 - x1:.3f}, {y2 - y1:.3f}) um"))
        measured[name] = list(groups.values())

    # Gm4: the finger on f1 and the one on f2 in each row are mirror images about the axis
    if "gm4" in measured:
        drains = {}
        for group in measured["gm4"]:
            for finger in group:
                for net in ("f1", "f2"):
                    if net in (finger["source"], finger["drain"]):
                        drains.setdefault(net, []).append((finger["x"], finger["y"]))
        if sorted(drains) != ["f1", "f2"] or len(drains["f1"]) != len(drains["f2"]):
            problems.append(("gm4", "drains", f"fingers on f1 and f2: {drains}"))
        else:
            for x, y in drains["f1"]:
                if not any(abs(x + x2 - 2 * axis) <= TOLERANCE and abs(y - y2) <= TOLERANCE for x2, y2 in drains["f2"]):
                    problems.append(("gm4", "mirror", f"f1 finger at ({x:.3f}, {y:.3f}) has no f2 finger mirrored"))
    return problems, lines


def test_ripple_loop(tmp_path):
    problems, lines = ripple_loop_problems(fingers(ROOT / "layout/build.py", tmp_path, "ripple_loop"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_integrator_finger_fault_is_found(tmp_path):
    patched_copy(tmp_path, "integrator_finger_moved.patch")

    found = fingers(tmp_path / "layout/build.py", tmp_path / "gds", "ripple_loop")
    problems, lines = ripple_loop_problems(found)
    assert ("integrator pair", "centroid") in {item[:2] for item in problems}, report(problems, lines)
