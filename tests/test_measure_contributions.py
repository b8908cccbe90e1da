import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.contributions import grouped, read_values

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/noise_devices.txt"


def test_groups_referred_to_the_input():
    groups = grouped(read_values(CASE))
    # output densities over a gain of 10, summed in squares within a group
    assert groups["pair"] == pytest.approx(3e-9)
    assert groups["sinks"] == pytest.approx((3e-9 ** 2 + 1e-9 ** 2) ** 0.5)
    assert groups["divider"] == pytest.approx(1e-9)
    assert groups["fold_load_choppers"] == pytest.approx(1e-9)
    assert groups["input_chopper"] == pytest.approx(2e-9)
    assert groups["mirror"] == 0


def test_contributions_must_add_up(tmp_path):
    text = CASE.read_text().replace("xsink2.nsg13_hv_nmos = 1.000000e-08", "xsink2.nsg13_hv_nmos = 4.000000e-08")
    (tmp_path / "noise_devices.txt").write_text(text)
    with pytest.raises(MeasureError, match="add to"):
        grouped(read_values(tmp_path / "noise_devices.txt"))


def test_missing_total_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("inoise"))
    (tmp_path / "noise_devices.txt").write_text(text)
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        read_values(tmp_path / "noise_devices.txt")


def test_command_line(tmp_path):
    (tmp_path / "noise_devices.txt").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, "-m", "measure", "noise_devices"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vn_total_nv"]) == pytest.approx(5.0)
    assert float(figures["vn_sinks_nv"]) == pytest.approx(10 ** 0.5)

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "measure", "noise_devices"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(empty), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""


def test_ripple_loop_group(tmp_path):
    text = (CASE.read_text().replace("inoise_spectrum = 5.000000e-09", "inoise_spectrum = 5.099019514e-09")
            .replace("onoise_spectrum = 5.000000e-08", "onoise_spectrum = 5.099019514e-08"))
    text += "onoise_n.xdut.xamp.xcore.xripple.xga.nsg13_hv_pmos = 1.000000e-08\n"
    (tmp_path / "noise_devices.txt").write_text(text)
    groups = grouped(read_values(tmp_path / "noise_devices.txt"))
    assert groups["ripple_loop"] == pytest.approx(1e-9)
    assert groups["pair"] == pytest.approx(3e-9)
