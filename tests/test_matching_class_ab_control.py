from test_matching import ROOT, TOLERANCE, centroid, describe, fingers, patched_copy, report, select

PORTS = {"gp", "gn", "c1", "c1n"}

# pair and copy: type, source and drain nets of the pair and of the copy, fingers and width a side in um
PAIRS = [
    ("nmos pair", "nmos", {"gp", "gn"}, {"c1", "c1n"}, 2, 4.0),
    ("pmos pair", "pmos", {"gp", "gn"}, {"c1", "c1n"}, 2, 10.0),
]


def stack_device(found, kind, gate):
    """xrn2 or xrp2: the fingers on the pair's gate net that touch no port."""
    return [finger for finger in found if finger["kind"] == kind and finger["gate"] == gate
            and not {finger["source"], finger["drain"]} & PORTS]


def problems_of(found):
    problems, lines = [], []
    for name, kind, pair_nets, copy_nets, count, width in PAIRS:
        measured = []
        for nets in (pair_nets, copy_nets):
            group, groups = select(found, kind, None, nets)
            side = describe(kind, None, nets)
            if group is None:
                problems.append((name, "missing", f"{side}: {groups} groups, expected exactly 1"))
                continue
            measured.append((side, group))
        if len(measured) < 2:
            continue
        gates = {finger["gate"] for _, group in measured for finger in group}
        if len(gates) != 1:
            problems.append((name, "gate", f"pair and copy on {len(gates)} gate nets"))
        else:
            measured.append((f"{kind} stack on the pair's gate", stack_device(found, kind, gates.pop())))

        centres = []
        for side, group in measured:
            if not group:
                problems.append((name, "missing", f"{side}: no fingers"))
                continue
            total = sum(finger["w"] for finger in group)
            x, y = centroid(group)
            centres.append((side, x, y))
            lines.append(f"{name:9} {side:36} {len(group):2} fingers  w {total:5.1f} um  ({x:7.3f}, {y:7.3f})")
            if len(group) != count or abs(total - width) > 0.01 * width:
                problems.append((name, "size", f"{side}: {len(group)} fingers of {total:.1f} um, schematic "
                                               f"{count} of {width:.1f} um"))
        for side, x, y in centres[1:]:
            offset = (x - centres[0][1], y - centres[0][2])
            if abs(offset[0]) > TOLERANCE or abs(offset[1]) > TOLERANCE:
                problems.append((name, "centroid", f"{side} offset ({offset[0]:.3f}, {offset[1]:.3f}) um"))
    return problems, lines


def test_class_ab_control(tmp_path):
    problems, lines = problems_of(fingers(ROOT / "layout/build.py", tmp_path, "class_ab_control"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_moved_copy_finger_is_found(tmp_path):
    patched_copy(tmp_path, "class_ab_copy_finger_moved.patch")

    problems, lines = problems_of(fingers(tmp_path / "layout/build.py", tmp_path / "gds", "class_ab_control"))
    assert ("nmos pair", "centroid") in {item[:2] for item in problems}, report(problems, lines)
