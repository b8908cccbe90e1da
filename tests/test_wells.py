import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
GDS = ROOT / "build/gds/input_stage.gds"
MERGED = ROOT / "build/merged/input_stage.spice"


def run(netlist):
    return subprocess.run([PYTHON, str(ROOT / "layout/wells.py"), str(GDS), str(netlist)], capture_output=True,
                          text=True, timeout=120)


def test_stand_in_from_the_drawn_well(tmp_path):
    assert GDS.is_file() and MERGED.is_file(), "make extract first"
    netlist = tmp_path / "input_stage.spice"
    text = "\n".join(line for line in MERGED.read_text().splitlines() if "Cwell_tail" not in line
                     and "n-well, " not in line)
    netlist.write_text(text + "\n")
    done = run(netlist)
    assert done.returncode == 0, done.stderr
    lines = [line for line in netlist.read_text().splitlines() if line.startswith("Cwell_tail")]
    assert len(lines) == 1 and lines[0].split()[1:3] == ["tail", "vss"]
    # 669 um2 and 126 um: 20.8 fF of area and 37.9 fF of sidewall at 2.4 V
    assert 55e-15 < float(lines[0].split()[3]) < 63e-15


def test_netlist_without_tail_fails(tmp_path):
    netlist = tmp_path / "chopper.spice"
    shutil.copy(ROOT / "tests/cases/coupling_core.spice", netlist)
    done = run(netlist)
    assert done.returncode != 0 and "0 tail nets" in done.stderr
