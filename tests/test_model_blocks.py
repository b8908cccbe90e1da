import numpy as np
import pytest

from measure import MeasureError
from model import blocks
from test_measure_common import garble, write_record

FREQUENCY = np.logspace(0, 6, 61)


def write_noise(directory, white=15e-9, corner=10e3, exponent=1.15):
    density = white * np.sqrt(1 + (corner / FREQUENCY) ** exponent)
    write_record(directory / "noise.dat", {"frequency": FREQUENCY, "inoise_spectrum": density})


def test_noise_fit(tmp_path):
    write_noise(tmp_path)
    found = blocks.noise(tmp_path)
    assert found["en_white_v"] == pytest.approx(15e-9 * np.sqrt(1 + (10e3 / 200e3) ** 1.15), rel=1e-3, abs=0)
    assert found["flicker_exponent"] == pytest.approx(1.15, rel=0.02)
    assert found["fc_hz"] == pytest.approx(10e3, rel=0.1)


def test_noise_without_flicker_fails(tmp_path):
    write_noise(tmp_path, corner=1e-3)
    with pytest.raises(MeasureError, match="flicker"):
        blocks.noise(tmp_path)


def write_output_stage(directory, gain=9.0, pole=220e3, miller=24e-12, sign=-1):
    frequency = np.logspace(1, 8, 141)
    response = sign * gain / (1 + 1j * frequency / pole)
    write_record(directory / "output_stage.dat", {
        "frequency": frequency, "gain_re": response.real, "gain_im": response.imag,
        "miller_im": 2 * np.pi * frequency * miller})
    write_record(directory / "limits.dat", {"point": [0.0], "out_high": [3.27], "out_low": [0.03]})


def test_output_stage(tmp_path):
    write_output_stage(tmp_path)
    found = blocks.output_stage(tmp_path)
    assert found["a2"] == pytest.approx(9.0, rel=1e-4)
    assert found["f2_hz"] == pytest.approx(220e3, rel=0.01)
    assert found["cc_f"] == pytest.approx(24e-12, rel=1e-6, abs=0)
    assert (found["out_low_v"], found["out_high_v"]) == (0.03, 3.27)


def test_output_stage_that_does_not_invert_fails(tmp_path):
    write_output_stage(tmp_path, sign=1)
    with pytest.raises(MeasureError, match="inverting"):
        blocks.output_stage(tmp_path)


def write_transfer(directory, name, value):
    write_record(directory / name, {"frequency": [1.0, 10.0], "transfer_re": [value, value],
                                    "transfer_im": [1e-3 * value, 1e-2 * value]})


def test_first_stage(tmp_path):
    write_transfer(tmp_path, "gm1.dat", -340e-6)
    write_transfer(tmp_path, "go1.dat", -4e-9)
    assert blocks.first_stage(tmp_path) == pytest.approx({"gm1_s": 340e-6, "go1_s": 4e-9}, abs=0)


def test_first_stage_with_swapped_sign_fails(tmp_path):
    write_transfer(tmp_path, "gm1.dat", 340e-6)
    write_transfer(tmp_path, "go1.dat", -4e-9)
    with pytest.raises(MeasureError, match="gm1"):
        blocks.first_stage(tmp_path)


def test_operating_point(tmp_path):
    write_record(tmp_path / "held_high.dat", {"point": [0.0], "vout": [2e-3], "vgp": [2.4], "vgn": [0.8]})
    write_record(tmp_path / "held_low.dat", {"point": [0.0], "vout": [-1e-3]})
    point = blocks.operating_point(tmp_path)
    assert point == pytest.approx({"vgp": 2.4, "vgn": 0.8, "out_high_phase": 2e-3, "out_low_phase": -1e-3})
    assert (tmp_path / "operating.spice").read_text() == ".param vgp=2.4 vgn=0.8\n"


@pytest.mark.parametrize("name, reader", [("noise.dat", blocks.noise), ("output_stage.dat", blocks.output_stage),
                                          ("limits.dat", blocks.output_stage), ("divider.dat", blocks.divider)])
def test_missing_or_garbled_output_fails(tmp_path, name, reader):
    write_noise(tmp_path)
    write_output_stage(tmp_path)
    write_record(tmp_path / "divider.dat", {"point": [0.0], "beta": [0.01]})
    reader(tmp_path)

    garble(tmp_path / name)
    with pytest.raises(MeasureError, match="line"):
        reader(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        reader(tmp_path)


def test_failed_simulation_is_an_error(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nx1 a b nosuchcell\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        blocks.simulate(tmp_path, "broken.sp")


def test_prepare_takes_the_run_files(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    osdi = kit / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in blocks.OSDI:
        (osdi / name).write_text("")
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.sp").write_text(".temp 27\n")
    (tmp_path / "netlist.sp").write_text(".subckt divider out fb ref vss\n.ends divider\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    blocks.prepare(run, tmp_path / "header.sp", tmp_path / "netlist.sp")
    assert (run / "header.spice").read_text() == ".temp 27\n"
    assert (run / "cells.spice").read_text().startswith(".subckt divider")
    assert ".include" not in (run / "parents.spice").read_text()
    assert ".subckt firmchop" in (run / "parents.spice").read_text()
    assert (run / ".spiceinit").read_text().count("osdi ") == len(blocks.OSDI)

    # extracted parents come with the run's netlist, so none is defined twice
    (tmp_path / "netlist.sp").write_text(".subckt firmchop inp ref out clk rrl vdd vss\n.ends firmchop\n"
                                         ".SUBCKT opamp inp inn out ref clk rrl vdd vss\n.ends opamp\n")
    blocks.prepare(run, tmp_path / "header.sp", tmp_path / "netlist.sp")
    assert ".subckt" not in (run / "parents.spice").read_text().lower()
    held = (run / blocks.HELD).read_text()
    assert "v(xdut.xamp_gp)" in held and "xdut.xamp." not in held

    (osdi / blocks.OSDI[0]).unlink()
    with pytest.raises(MeasureError, match=blocks.OSDI[0]):
        blocks.prepare(run, tmp_path / "header.sp", tmp_path / "netlist.sp")
    with pytest.raises(MeasureError, match="cells.spice"):
        blocks.prepare(run, tmp_path / "header.sp", None)
