"""The planted start-up fault, run on a copy: the start-up bench at tt gives no settling figure."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/startup_gate_tied.patch"
COPIED = ["cells", "benches", "measure", "signoff"]


def startup_at_tt(tree):
    subprocess.run(["signoff", "sim", "signoff/firmchop.toml", "startup", "--corner", "tt", "--out", "build/fault"],
                   cwd=tree, capture_output=True, text=True, timeout=900)
    runs = list((tree / "build/fault/spec/startup").glob("tt*"))
    assert len(runs) == 1, f"no start-up run folder in {tree}"
    return subprocess.run([sys.executable, "-m", "measure", "startup"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(runs[0])})


def test_startup_device_disconnected(tmp_path):
    trees = {}
    for name in ("clean", "fault"):
        tree = tmp_path / name
        tree.mkdir()
        for folder in COPIED:
            shutil.copytree(ROOT / folder, tree / folder)
        trees[name] = tree
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=trees["fault"], check=True, capture_output=True)

    with ThreadPoolExecutor(2) as pool:
        clean, fault = pool.map(startup_at_tt, [trees["clean"], trees["fault"]])
    assert clean.returncode == 0 and "settle_us" in clean.stdout
    assert fault.returncode == 1 and fault.stdout == ""
    assert "never settles" in fault.stderr
