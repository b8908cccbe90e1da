import shutil
import subprocess
import sys

import pytest

from test_matching import PYTHON, ROOT, patched_copy

sys.path.insert(0, str(ROOT / "layout"))
import wires  # noqa: E402

FB_LEG = 1.0  # Ohm of wire in the 1 kOhm leg, 0.1 % of gain
WIRING_GAIN = 1e-3  # the gain's change from all of the divider's wiring, the same 0.1 %
# the divider and the wiring between it and the opamp's left edge, in firmchop's um
FIRMCHOP_WINDOW = (-213.0, -345.0, -140.0, 160.0)
STRIP = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("strip")
cell.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, 20000, 1000))
cell.shapes(layout.layer(10, 25)).insert(db.Text("a", db.Trans(db.Point(500, 500))))
cell.shapes(layout.layer(10, 25)).insert(db.Text("b", db.Trans(db.Point(19500, 500))))
layout.write({path!r})
"""


def build(layout, folder, cell="divider"):
    assert shutil.which(PYTHON), f"no KLayout interpreter at {PYTHON}"
    drawn = subprocess.run([PYTHON, str(layout / "build.py"), str(folder), cell], capture_output=True, text=True,
                           timeout=300)
    assert drawn.returncode == 0, drawn.stderr
    return folder / f"{cell}.gds"


def fb_leg(gds):
    return wires.resistance(wires.geometry(gds, "divider", ["fb", "ref"]), "fb", "ref")


@pytest.mark.parametrize("delta", [True, False])
def test_strip(tmp_path, delta):
    """A Metal2 strip 20 um by 1 um with a label 0.5 um in from each end: the ports take 1 um
    squares, so 18 squares of the drawn strip lie between them."""
    path = tmp_path / "strip.gds"
    written = subprocess.run([PYTHON, "-c", STRIP.format(path=str(path))], capture_output=True, text=True, timeout=60)
    assert written.returncode == 0, written.stderr
    result = wires.resistance(wires.geometry(path, "strip", ["a"], delta=delta), "a", "b")
    narrowing = wires.WIDTH_DELTA["Metal2"] / 1000 if delta else 0.0
    expected = wires.SHEET["Metal2"] * 18 / (1 - narrowing)
    assert result.ideal == 0.0
    assert result.wire == pytest.approx(expected, rel=1e-3)


def test_divider(tmp_path):
    gds = build(ROOT / "layout", tmp_path)
    leg = fb_leg(gds)
    path = wires.resistance(wires.geometry(gds, "divider", ["out", "fb"], expand=True), "out", "fb")
    print(f"fb to ref: {leg.wire:.3f} Ohm of wire over {leg.ideal:.1f} Ohm; "
          f"out to fb: {path.wire:.2f} Ohm of wire over {path.ideal:.1f} Ohm")
    assert leg.ideal == pytest.approx(1000.0)
    assert path.ideal == pytest.approx(99000.0)
    assert leg.wire <= FB_LEG


def test_narrow_ref_bus_is_found(tmp_path):
    patched_copy(tmp_path, "divider_ref_bus_narrow.patch")
    leg = fb_leg(build(tmp_path / "layout", tmp_path / "gds"))
    assert leg.wire > FB_LEG, f"{leg.wire:.3f} Ohm"


def test_firmchop(tmp_path):
    """The top cell's out, fb and ref wiring with the divider's own, as the loop sees it: 1 A from
    the out port to the ref port, with fb read at the opamp's inn, which draws no current."""
    leg, divider = wires.feedback(build(ROOT / "layout", tmp_path, "firmchop"), "firmchop", FIRMCHOP_WINDOW)
    error = wires.gain_error(leg, divider)
    print(f"1 kOhm leg: {leg.wire:.3f} Ohm of wire; whole divider: {divider.wire:.2f} Ohm of wire, "
          f"{divider.wire - leg.wire:.2f} Ohm of it on the out side; gain {error * 100:+.4f} %")
    assert leg.ideal == pytest.approx(1000.0)
    assert divider.ideal == pytest.approx(100000.0)
    assert leg.wire <= FB_LEG
    assert abs(error) <= WIRING_GAIN


def test_far_ref_port_is_found(tmp_path):
    patched_copy(tmp_path, "firmchop_ref_port_far.patch")
    leg, _ = wires.feedback(build(tmp_path / "layout", tmp_path / "gds", "firmchop"), "firmchop", FIRMCHOP_WINDOW)
    assert leg.wire > FB_LEG, f"{leg.wire:.3f} Ohm"
