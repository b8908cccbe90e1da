from pathlib import Path

import pytest

from netlist_rules import length_um, violations

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))


def test_cells_exist():
    assert len(CELLS) >= 8


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.name)
def test_lengths_and_multipliers(path):
    assert violations(path) == []


def test_short_device_is_found():
    found = violations(ROOT / "tests/cases/netlist_short_and_multiplied.spice")
    assert any("xshort" in item and "under 0.6" in item for item in found)
    assert any("xshortp" in item and "under 0.5" in item for item in found)
    assert any("xcopy" in item and "m=2" in item for item in found)
    assert not any("xlong" in item for item in found)


def test_length_units():
    assert length_um("0.5u") == pytest.approx(0.5)
    assert length_um("600n") == pytest.approx(0.6)
    assert length_um("4e-6") == pytest.approx(4.0)
    with pytest.raises(ValueError):
        length_um("long")
