from test_matching import ROOT, TOLERANCE, centroid, fingers, patched_copy, report

# mirror groups: type, gate, supply, and the width of each device in um keyed by its drain net where the
# net is a port; the drains of the others (core, kick, diode) carry no label
MIRRORS = [
    ("vbn", "nmos", "vss", {"vbn": 55.0, "vbp": 55.0, "vcp": 27.5, None: [55.0, 55.0]}),
    ("vbp", "pmos", "vdd", {"vbp": 20.0, "vcn": 10.0, None: [20.0]}),
]


def drain(finger, supply):
    nets = {finger["source"], finger["drain"]} - {supply}
    return nets.pop() if len(nets) == 1 else None


def mirror_problems(found, gate, kind, supply, widths):
    problems, lines, groups = [], [], {}
    for finger in found:
        if finger["kind"] == kind and finger["gate"] == gate:
            groups.setdefault(drain(finger, supply), []).append(finger)
    if None in groups:
        problems.append((gate, "drain", f"{len(groups[None])} fingers with no single drain net"))
        return problems, lines
    expected = sorted([width for net, width in widths.items() if net] + widths[None])
    measured = sorted(sum(finger["w"] for finger in group) for group in groups.values())
    if len(measured) != len(expected) or any(abs(a - b) > 0.01 * b for a, b in zip(measured, expected)):
        problems.append((gate, "widths", f"{measured} um, schematic {expected} um"))
    for net, width in widths.items():
        if net and net not in groups:
            problems.append((gate, "missing", f"no {kind} on {gate} drains {net}"))

    centres = {net: centroid(group) for net, group in groups.items()}
    for net, (x, y) in sorted(centres.items()):
        lines.append(f"{gate} mirror, drain {net:8} {len(groups[net]):3} fingers  ({x:8.3f}, {y:7.3f})")
    for net, (x, y) in centres.items():
        for other, (x2, y2) in centres.items():
            if net < other and (abs(x - x2) > TOLERANCE or abs(y - y2) > TOLERANCE):
                problems.append((gate, "centroid", f"{net} and {other} ({x2 - x:.3f}, {y2 - y:.3f}) um apart"))
    return problems, lines


def beta_pair_problems(found):
    """xmp2 is the PMOS that drains into vbn; its gate net is core, and xmp1 the diode on core."""
    problems, lines = [], []
    xmp2 = [finger for finger in found if finger["kind"] == "pmos" and "vbn" in (finger["source"], finger["drain"])]
    gates = {finger["gate"] for finger in xmp2}
    if len(gates) != 1:
        return [("beta pair", "gate", f"xmp2 fingers on gates {sorted(map(str, gates))}")], lines
    core = gates.pop()
    xmp1 = [finger for finger in found if finger["kind"] == "pmos" and finger["gate"] == core
            and {finger["source"], finger["drain"]} == {core, "vdd"}]
    for name, group, width in (("xmp1", xmp1, 40.0), ("xmp2", xmp2, 160.0)):
        total = sum(finger["w"] for finger in group)
        if abs(total - width) > 0.01 * width:
            problems.append(("beta pair", "width", f"{name} has {total:.1f} um, schematic {width:.1f} um"))
    if problems:
        return problems, lines
    (x1, y1), (x2, y2) = centroid(xmp1), centroid(xmp2)
    lines.append(f"beta pair xmp1 ({x1:8.3f}, {y1:7.3f})  xmp2 ({x2:8.3f}, {y2:7.3f})")
    if abs(x1 - x2) > TOLERANCE or abs(y1 - y2) > TOLERANCE:
        problems.append(("beta pair", "centroid", f"offset ({x2 - x1:.3f}, {y2 - y1:.3f}) um"))
    return problems, lines


def bias_problems(found):
    problems, lines = beta_pair_problems(found)
    for gate, kind, supply, widths in MIRRORS:
        more, text = mirror_problems(found, gate, kind, supply, widths)
        problems += more
        lines += text
    return problems, lines


def test_bias(tmp_path):
    problems, lines = bias_problems(fingers(ROOT / "layout/build.py", tmp_path, "bias"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_bias_finger_moved_is_found(tmp_path):
    patched_copy(tmp_path, "bias_source_finger_moved.patch")

    problems, lines = bias_problems(fingers(tmp_path / "layout/build.py", tmp_path / "gds", "bias"))
    assert ("vbp", "centroid") in {item[:2] for item in problems}, report(problems, lines)
