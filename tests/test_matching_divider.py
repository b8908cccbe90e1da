import ast
import json
import shutil
import subprocess

from test_matching import PYTHON, ROOT, patched_copy

COUNTS = {"series": 11, "parallel": 9, "dummy": 2}


def stated_residual(source):
    """CENTROID_RESIDUAL of layout/divider.py, in slots."""
    for node in ast.parse(source.read_text()).body:
        if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["CENTROID_RESIDUAL"]:
            return eval(compile(ast.Expression(node.value), str(source), "eval"))
    raise AssertionError(f"{source} states no CENTROID_RESIDUAL")


def units(build, folder):
    assert shutil.which(PYTHON), f"no KLayout interpreter at {PYTHON}"
    drawn = subprocess.run([PYTHON, str(build), str(folder), "divider"], capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0, drawn.stderr
    listed = subprocess.run([PYTHON, str(ROOT / "tests/gate_centres.py"), "--resistors", str(folder / "divider.gds")],
                            capture_output=True, text=True, timeout=120)
    assert listed.returncode == 0, listed.stderr
    return json.loads(listed.stdout)


def kind(unit):
    if unit["nets"] == ["vss", "vss"]:
        return "dummy"
    if unit["nets"] == ["fb", "ref"]:
        return "parallel"
    return "series" if "ref" not in unit["nets"] and "vss" not in unit["nets"] else "other"


def divider_problems(found, residual):
    problems, lines = [], []
    found = sorted(found, key=lambda unit: unit["x"])
    groups = {}
    for unit in found:
        groups.setdefault(kind(unit), []).append(unit)
    for name, count in COUNTS.items():
        if len(groups.get(name, [])) != count:
            problems.append((name, "count", f"{len(groups.get(name, []))} units, expected {count}"))
    if "other" in groups:
        problems.append(("other", "count", f"{len(groups['other'])} units on neither leg"))

    # one row of equal units at one pitch, the dummies at its ends
    if len({(unit["w"], unit["l"]) for unit in found}) != 1:
        problems.append(("row", "size", "units of more than one size"))
    if max(unit["y"] for unit in found) - min(unit["y"] for unit in found) > 1e-3:
        problems.append(("row", "row", "units at more than one height"))
    steps = [right["x"] - left["x"] for left, right in zip(found, found[1:])]
    pitch = steps[0] if steps else 0.0
    if not steps or max(steps) - min(steps) > 1e-3:
        problems.append(("row", "pitch", f"unequal steps {sorted(set(round(step, 3) for step in steps))} um"))
    if found and (kind(found[0]) != "dummy" or kind(found[-1]) != "dummy"):
        problems.append(("row", "dummy", "a row end is no dummy"))

    if not problems:
        centroids = {name: sum(unit["x"] for unit in groups[name]) / len(groups[name]) for name in ("series", "parallel")}
        difference = (centroids["series"] - centroids["parallel"]) / pitch
        lines.append(f"pitch {pitch:.3f} um, centroids series {centroids['series']:.4f} um, parallel "
                     f"{centroids['parallel']:.4f} um, difference {difference:+.4f} slot, stated {residual:.4f}")
        if abs(difference) > residual + 1e-6:
            problems.append(("legs", "centroid", f"{difference:+.4f} slot apart, stated residual {residual:.4f}"))
    return problems, lines


def report(problems, lines):
    return "\n".join(lines + ["problems:"] + [" ".join(item) for item in problems])


def test_divider(tmp_path):
    problems, lines = divider_problems(units(ROOT / "layout/build.py", tmp_path),
                                       stated_residual(ROOT / "layout/divider.py"))
    print(report(problems, lines))
    assert not problems, report(problems, lines)


def test_divider_swap_is_found(tmp_path):
    patched_copy(tmp_path, "divider_slots_swapped.patch")

    problems, lines = divider_problems(units(tmp_path / "layout/build.py", tmp_path / "gds"),
                                       stated_residual(tmp_path / "layout/divider.py"))
    assert ("legs", "centroid") in {item[:2] for item in problems}, report(problems, lines)
