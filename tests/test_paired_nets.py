import os
from pathlib import Path

from measure.coupling import LIMIT_UV, paired_sums, read_sensitivities, report
from test_matching import patched_extraction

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
    worst, table = largest(patched_extraction(tmp_path, FAULT, "core"))
    print(table)
    assert worst > LIMIT_UV, table
