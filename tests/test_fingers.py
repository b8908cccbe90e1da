import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/fingers_extracted.spice"


def run(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout/fingers.py"), str(source), str(target)],
                          capture_output=True, text=True, timeout=60)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_known_answer(tmp_path):
    result = run(CASE, tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    merged = devices(tmp_path / "merged.spice")
    assert sorted(merged) == ["X0", "X2", "X3", "X5", "X6"]

    nets, sizes = merged["X0"]
    assert nets == ["d1", "g", "s", "b", "sg13_hv_nmos"]
    assert float(sizes["w"]) == pytest.approx(4e-6)
    assert sizes["ng"] == "2" and sizes["l"] == "0.6u" and sizes["pre_layout"] == "0"
    assert float(sizes["ad"]) == pytest.approx(0.76e-12)
    assert float(sizes["as"]) == pytest.approx(1.36e-12)
    assert float(sizes["pd"]) == pytest.approx(4.76e-6)
    assert float(sizes["ps"]) == pytest.approx(9.36e-6)

    # a shorted dummy keeps the area of both sides once
    _, dummy = merged["X3"]
    assert float(dummy["w"]) == pytest.approx(2e-6) and dummy["ng"] == "2"
    assert float(dummy["ad"]) + float(dummy["as"]) == pytest.approx(0.8e-12)

    assert float(merged["X2"][1]["w"]) == pytest.approx(2e-6) and merged["X2"][1]["ng"] == "1"
    assert merged["X5"][1]["l"] == "1.2u"
    assert "Cw0 d1 s 1.5e-16" in (tmp_path / "merged.spice").read_text()


@pytest.mark.parametrize("old, new, reason", [
    ("w=2u l=1.2u", "2u l=1.2u", "not name=value"),
    ("w=2u l=1.2u", "l=1.2u", "w or l missing"),
    ("ps=4.68u w=2u l=0.6u pre_layout=0\nX1", "ps=4.6.8u w=2u l=0.6u pre_layout=0\nX1", "not a number"),
    ("Cw0 d1 s 1.5e-16", "+ Cw0 d1 s 1.5e-16", "continuation"),
])
def test_garbled_netlist(tmp_path, old, new, reason):
    text = CASE.read_text()
    assert old in text
    (tmp_path / "garbled.spice").write_text(text.replace(old, new, 1))
    result = run(tmp_path / "garbled.spice", tmp_path / "merged.spice")
    assert result.returncode == 1
    assert reason in result.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_missing_netlist(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode == 1 and "absent.spice" in result.stderr
