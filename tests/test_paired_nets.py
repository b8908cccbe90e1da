import os
import shutil
import subprocess
from pathlib import Path

from measure.coupling import LIMIT_UV, paired_sums, read_sensitivities, report
from test_matching import patched_copy

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
EXTRACTED = ROOT / "build/extracted/core.spice"
SENSITIVITIES = ROOT / "tests/cases/pair_sensitivities.toml"
FAULT = "fold_pair_unmatched.patch"


def largest(text):
    result = paired_sums(text, read_sensitivities(SENSITIVITIES))
    return max(abs(total) for total, _ in result.values()), report(result)


def test_core_pairs_within_budget():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: make extract"
    worst, table = largest(EXTRACTED.read_text())
    print(table)
    assert worst <= LIMIT_UV, table


def test_unmatched_fold_pair_is_found(tmp_path):
    patched_copy(tmp_path, FAULT, trees=("layout", "cells"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/core.limits.toml", tmp_path / "signoff")

    drawn = subprocess.run([PYTHON, "layout/build.py", "build/gds"], cwd=tmp_path, capture_output=True, text=True,
                           timeout=600)
    assert drawn.returncode == 0, drawn.stderr
    extracted = subprocess.run(["signoff", "extract", "layout/extract.toml", "core"], cwd=tmp_path,
                               capture_output=True, text=True, timeout=900)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    worst, table = largest((tmp_path / "build/extracted/core.spice").read_text())
    print(table)
    assert worst > LIMIT_UV, table
