import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure_common import write_record

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "generate.py"

spec = importlib.util.spec_from_file_location("generate", SCRIPT)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)

CORNERS = ["tt", "ss_hot", "ff_cold"]

CONFIG = """include = "signoff/firmchop.limits.toml"

[library]
cells = ["chopper", "input_stage", "bias"]

[[cell]]
name = "chopper"
extracted = "build/merged/chopper.spice"

[[cell]]
name = "input_stage"
extracted = "build/merged/input_stage.spice"

[[spec]]
name = "ripple"
figure = "offset.ripple_mv"
max = 2.5
unit = "mV"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "ripple_goal"
figure = "offset.ripple_mv"
max = 1
unit = "mV"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]
stretch = true

[[spec]]
name = "ripple_settle"
figure = "main.ripple_settle_us"
min = 0
max = 100
unit = "us"

[[spec]]
name = "step_overshoot"
figure = "step.overshoot_pct"
min = 0
max = 5
unit = "%"

[[spec]]
name = "stopped_clock"
figure = "stopped.stopped_uv"
min = -3000
max = 3000
unit = "uV"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]
"""

LIMITS = """kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"

[[spec]]
name = "function"
figure = "main.gain"
min = 98
max = 102
unit = "V/V"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
min = -25
max = 25
unit = "uV"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "noise"
figure = "noise.vn_200k_nv"
max = 22
unit = "nV/rtHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "startup"
figure = "startup.settle_us"
min = 0
max = 100
unit = "us"

[[spec]]
name = "swing_high"
figure = "swing.high_mv"
min = 0
max = 150
unit = "mV"
at = { vdd = 3.0 }

[[spec]]
name = "supply_current"
figure = "main.idd_ua"
max = 250
unit = "uA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "offset_stretch"
figure = "offset.vos_uv"
min = -5
max = 5
unit = "uV"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]
stretch = true
"""

# function: the low side is worse (98.7 at ss_hot); rows with a floor of 0 take the largest value
GAIN = {"tt": 101.2, "ss_hot": 98.7, "ff_cold": 100.0}
OFFSET = {("tt", 1): 3.1, ("tt", 2): -7.9, ("ss_hot", 1): -2.0, ("ss_hot", 2): 8.4, ("ff_cold", 1): 0.5,
          ("ff_cold", 2): -1.0}
HELD = {("tt", 1): -812.5, ("tt", 2): 333.0, ("ss_hot", 1): 140.0, ("ss_hot", 2): -1460.7, ("ff_cold", 1): 61.0,
        ("ff_cold", 2): 62.5}
NOISE = {"tt": 15.0, "ss_hot": 19.5, "ff_cold": 12.5}
MARGIN = {"tt": (60.0, 62.0), "ss_hot": (57.5, 58.0), "ff_cold": (70.0, 71.0)}
SETTLE = {"tt": 30.0, "ss_hot": 95.0, "ff_cold": 12.0}
SWING = {"tt": 40.0, "ss_hot": 35.0, "ff_cold": 21.0}
CURRENT = {"tt": 150.5, "ss_hot": 210.3, "ff_cold": 99.0}
RIPPLE = {("tt", 1): 0.82, ("tt", 2): 1.31, ("ss_hot", 1): 1.9, ("ss_hot", 2): 0.6, ("ff_cold", 1): 0.45,
          ("ff_cold", 2): 0.44}
RIPPLE_SETTLE = {"tt": 42.0, "ss_hot": 7.5, "ff_cold": 61.25}
RIPPLE_FINAL = {"tt": 0.78, "ss_hot": 1.62, "ff_cold": 0.41}
OVERSHOOT = {"tt": 1.2, "ss_hot": 3.4, "ff_cold": 0.3}
STOPPED = {("tt", 1): -1200.0, ("tt", 2): 850.0, ("ss_hot", 1): 400.0, ("ss_hot", 2): -2210.5, ("ff_cold", 1): 1500.0,
           ("ff_cold", 2): -30.0}
MODEL = {"gm1_us": 340.0, "a1_db": 99.5, "a2": 8.5, "f2_khz": 220.0, "cc_pf": 24.0, "divider_gain": 100.004,
         "en_white_nv": 15.4, "fc_khz": 11.6, "flicker_exponent": 1.14, "model_gain": 99.9923,
         "transistor_gain": 100.0814, "vos_held_uv": 3e-6}


def value_lines():
    lines = [f"function,{corner},{GAIN[corner]},V/V,schematic" for corner in CORNERS]
    lines += [f"offset,{corner} sample {sample},{value},uV,schematic" for (corner, sample), value in OFFSET.items()]
    lines += [f"noise,{corner},{NOISE[corner]},nV/rtHz,schematic" for corner in CORNERS]
    lines += [f"phase_margin,{corner},{min(MARGIN[corner])},deg,schematic" for corner in CORNERS]
    lines += [f"startup,{corner},{SETTLE[corner]},us,schematic" for corner in CORNERS]
    lines += [f"swing_high,{corner} vdd=3.0,{SWING[corner]},mV,schematic" for corner in CORNERS]
    lines += [f"supply_current,tt,{CURRENT['tt']},uA,schematic"]
    lines += [f"offset_stretch,{corner} sample {sample},{value},uV,schematic"
              for (corner, sample), value in OFFSET.items()]
    for name in ("ripple", "ripple_goal"):
        lines += [f"{name},{corner} sample {sample},{value},mV,schematic" for (corner, sample), value in RIPPLE.items()]
    lines += [f"ripple_settle,{corner},{RIPPLE_SETTLE[corner]},us,schematic" for corner in CORNERS]
    lines += [f"step_overshoot,{corner},{OVERSHOOT[corner]},%,schematic" for corner in CORNERS]
    lines += [f"stopped_clock,{corner} sample {sample},{value},uV,schematic"
              for (corner, sample), value in STOPPED.items()]
    return lines


def write_values(run, lines):
    (run / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")


def write_post(folder, **figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.10g}\n" for name, value in figures.items()))


def write_loop(path, margin, crossover):
    # straight lines in log frequency, so the crossover and its phase are exact
    frequency = np.logspace(1, 7, 121)
    slope = (180.0 - margin) / np.log10(crossover / frequency[0])
    write_record(path, {"frequency": frequency, "mag": crossover / frequency,
                        "phase": -slope * np.log10(frequency / frequency[0])})


def write_samples(run, swap=False):
    """Offset and stopped bench post.log of every sample, samples 1 and 2 swapped if asked."""
    for (corner, sample), offset in OFFSET.items():
        folder = run / "spec" / "offset" / f"{corner}_sample_{3 - sample if swap else sample}"
        write_post(folder, vos_uv=offset, held_uv=HELD[corner, sample], ripple_mv=RIPPLE[corner, sample])
        folder = run / "spec" / "stopped" / f"{corner}_sample_{3 - sample if swap else sample}"
        write_post(folder, stopped_uv=STOPPED[corner, sample], stopped_high_uv=STOPPED[corner, sample],
                   stopped_low_uv=-5.0, gain=100.1)


def write_run(run):
    spec = run / "spec"
    spec.mkdir(parents=True)
    report = {"name": "firmchop", "verdict": "OPEN", "version": "1.6c",
              "inputs": {"build/merged/chopper.spice": "0", "build/merged/input_stage.spice": "0"},
              "checks": {"spec": {"items": [{"name": "model_agreement", "status": "fail",
                                             "pending": "the model is not built yet"}]}}}
    (run / "report.json").write_text(json.dumps(report))
    write_values(run, value_lines())
    write_samples(run)

    for corner in CORNERS:
        write_post(spec / "main" / corner, gain=GAIN[corner], idd_ua=CURRENT[corner],
                   ripple_settle_us=RIPPLE_SETTLE[corner], ripple_final_mv=RIPPLE_FINAL[corner])
        write_post(spec / "step" / corner, overshoot_pct=OVERSHOOT[corner], step_gain=99.8)

        # a power law is a straight line in log-log, so its value at 200 kHz is exact
        folder = spec / "noise" / corner
        write_post(folder, vn_200k_nv=NOISE[corner])
        frequency = np.logspace(3, 6, 61)
        write_record(folder / "noise.dat", {"frequency": frequency,
                                            "inoise_spectrum": NOISE[corner] * 1e-9 * (frequency / 200e3) ** -0.2})

        folder = spec / "loop" / corner
        high, low = MARGIN[corner]
        write_post(folder, pm_deg=min(high, low), pm_high_deg=high, pm_low_deg=low, crossover_khz=20.0)
        write_loop(folder / "loop_high.dat", high, 20e3)
        write_loop(folder / "loop_low.dat", low, 21e3)

        # the model bench prints to its command log, the error differing at each corner
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        error = {"tt": -0.09, "ss_hot": 0.25, "ff_cold": -1.5}[corner]
        (folder / "command.log").write_text("".join(f"{name} = {value:.10g}\n"
                                                    for name, value in {"error_pct": error, **MODEL}.items()))

        folder = spec / "startup" / corner
        write_post(folder, settle_us=SETTLE[corner], bias_slow_pct=0.01)
        time = np.linspace(0, 200e-6, 2001)
        write_record(folder / "startup.dat", {"time": time, "vout": 0.1 * (1 - np.exp(-time / 20e-6)),
                                              "vin": np.full_like(time, 1e-3),
                                              "vdd": np.interp(time, [0, 1e-6], [0, 3.0])})


@pytest.fixture
def project(tmp_path):
    (tmp_path / "project" / "signoff").mkdir(parents=True)
    (tmp_path / "project" / "signoff" / "firmchop.toml").write_text(CONFIG)
    (tmp_path / "project" / "signoff" / "firmchop.limits.toml").write_text(LIMITS)
    write_run(tmp_path / "run")
    return tmp_path


def run_generator(project):
    return subprocess.run([sys.executable, str(SCRIPT), str(project / "run"), "--project", str(project / "project")],
                          capture_output=True, text=True, timeout=120)


def table(text):
    """Rows of the first list-table in a generated file, header first."""
    rows = []
    for line in text.split(".. list-table::", 1)[1].splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
        elif rows:
            break
    return rows


def by_name(rows):
    header = rows[0]
    return {row[0]: dict(zip(header, row)) for row in rows[1:]}


def generated(project):
    result = run_generator(project)
    assert result.returncode == 0, result.stderr
    doc = project / "project" / "doc"
    return (doc / "generated" / "characteristics.rst").read_text(), (doc / "generated" / "quiescent.rst").read_text()


# worst value

def pick(values, row):
    return generate.worst([generate.Value(value, where) for value, where in values], row)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_low_side(order):
    values = [(85.0, "a"), (22.0, "b")][::order]
    assert pick(values, {"min": 10, "max": 100}) == (22.0, "b")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_high_side(order):
    values = [(19.0, "a"), (92.0, "b")][::order]
    assert pick(values, {"min": 10, "max": 100}) == (92.0, "b")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_floor_takes_largest(order):
    assert pick([(7.5, "a"), (61.25, "b")][::order], {"min": 0, "max": 100}) == (61.25, "b")
    assert pick([(0.3, "a"), (3.4, "b")][::order], {"min": 0, "max": 5}) == (3.4, "b")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_one_sided(order):
    assert pick([(19.5, "a"), (12.4, "b")][::order], {"max": 22}) == (19.5, "a")
    assert pick([(89.39, "a"), (89.24, "b")][::order], {"min": 55}) == (89.24, "b")
    assert pick([(-3.0, "a"), (-30.0, "b")][::order], {"min": -25, "max": 25}) == (-30.0, "b")


# characteristics

@pytest.mark.parametrize("order", [1, -1])
def test_characteristics(project, order):
    write_values(project / "run", value_lines()[::order])
    text, _ = generated(project)
    rows = by_name(table(text))

    assert rows["function"]["Worst"] == "98.7"
    assert rows["function"]["At"] == "ss_hot"
    assert rows["function"]["Values"] == "3, 98.7 to 101.2"
    assert rows["startup"]["Worst"] == "95"
    assert rows["startup"]["At"] == "ss_hot"
    assert rows["offset"]["Worst"] == "8.4"
    assert rows["offset"]["At"] == "ss_hot, sample 2"
    assert rows["offset"]["Values"] == "6, -7.9 to 8.4"
    assert rows["noise"]["Worst"] == "19.5"
    assert rows["noise"]["Min"] == "none"
    assert rows["phase_margin"]["Worst"] == "57.5"
    assert rows["swing_high"]["Worst"] == "40"
    assert rows["swing_high"]["At"] == "tt at 3.0 V"
    assert rows["ripple_settle (own)"]["Worst"] == "61.25"
    assert rows["ripple_settle (own)"]["At"] == "ff_cold"
    assert rows["step_overshoot (own)"]["Worst"] == "3.4"
    assert rows["step_overshoot (own)"]["At"] == "ss_hot"
    assert rows["supply_current"]["Worst"] == "150.5"

    assert rows["function"]["Source"] == "transistors, extracted core (chopper, input stage), other blocks schematic"
    assert rows["model_agreement"]["Source"] == ("real-number model against transistors, extracted core (chopper, input stage), "
                                                 "other blocks schematic")
    assert {row["Run"] for row in rows.values()} == {"signoff/firmchop.toml, SIGNOFF OPEN"}
    words = " ".join(text.split())
    assert "for startup, swing_high, ripple_settle and step_overshoot the upper limit binds" in words
    assert "2 of the 6 values of offset_stretch lie outside the specification's limits." in words


def test_project_rows_follow_the_limits_file(project):
    text, _ = generated(project)
    rows = by_name(table(text))
    assert list(rows)[8:] == ["offset_stretch (stretch)", "ripple (own)", "ripple_goal (own, stretch)",
                              "ripple_settle (own)", "step_overshoot (own)", "stopped_clock (own)"]
    assert rows["ripple (own)"]["Worst"] == "1.9"
    assert rows["ripple (own)"]["At"] == "ss_hot, sample 1"
    assert rows["stopped_clock (own)"]["Worst"] == "-2210.5"
    words = " ".join(text.split())
    assert ("Rows marked (own), here ripple, ripple_goal, ripple_settle, step_overshoot and stopped_clock, are the "
            "project's own") in words
    assert "2 of the 6 values of ripple_goal lie outside the project's limits." in words


def test_mismatch_draws_are_counted(project):
    characteristics, quiescent = generated(project)
    assert ("over 2 mismatch draws at each of three corners for the rows that have them (the same draws at every "
            "corner)") in " ".join(characteristics.split())
    assert "over 2 mismatch draws at each corner, the same draws at every corner." in " ".join(quiescent.split())


def test_not_measured_row_is_printed(project):
    text, _ = generated(project)
    rows = by_name(table(text))
    assert len(rows) == 14
    row = rows["model_agreement"]
    assert row["Worst"] == "not measured"
    assert row["At"] == "not measured"
    assert not any(cell.strip() in ("", "0") for cell in row.values())
    assert "model_agreement is not measured in this run (the model is not built yet)." in " ".join(text.split())


def test_first_line_names_the_run(project):
    generated(project)
    files = sorted((project / "project" / "doc" / "generated").glob("*.rst"))
    assert [path.name for path in files] == ["characteristics.rst", "model.rst", "quiescent.rst", "ripple_loop.rst"]
    for path in files:
        first = path.read_text().splitlines()[0]
        assert first.startswith(".. generated by make datasheet (doc/generate.py) from ")
        assert first.endswith(f"{project / 'run'}, verdict SIGNOFF OPEN")


def test_quiescent(project):
    _, text = generated(project)
    rows = by_name(table(text))
    assert list(rows) == CORNERS
    assert rows["tt"]["Supply current (uA)"] == "150.5"
    assert rows["ss_hot"]["Supply current (uA)"] == "210.3"
    assert rows["tt"]["Held offset, lowest (uV)"] == "-812.5 (sample 1)"
    assert rows["tt"]["Held offset, highest (uV)"] == "333 (sample 2)"
    assert rows["ss_hot"]["Held offset, lowest (uV)"] == "-1461 (sample 2)"
    assert rows["ff_cold"]["Held offset, highest (uV)"] == "62.5 (sample 2)"
    assert rows["tt"]["Ripple with the loop running, largest (mV peak to peak)"] == "1.31 (sample 2)"
    assert rows["ss_hot"]["Ripple with the loop running, largest (mV peak to peak)"] == "1.9 (sample 1)"
    assert rows["tt"]["Stopped-clock offset, worst (uV)"] == "-1200 (sample 1)"
    assert rows["ff_cold"]["Stopped-clock offset, worst (uV)"] == "1500 (sample 1)"
    assert "highest at ss_hot, 210.3 uA" in " ".join(text.split())


@pytest.mark.parametrize("swap", [False, True])
def test_ripple_loop(project, swap):
    write_samples(project / "run", swap)
    generated(project)
    text = (project / "project" / "doc" / "generated" / "ripple_loop.rst").read_text()
    rows = by_name(table(text))
    assert list(rows) == CORNERS

    def sample(number):
        return 3 - number if swap else number

    ripple = "Ripple with the loop running, largest (mV peak to peak)"
    assert rows["tt"][ripple] == f"1.31 (sample {sample(2)})"
    assert rows["ss_hot"][ripple] == f"1.9 (sample {sample(1)})"
    assert rows["ff_cold"][ripple] == f"0.45 (sample {sample(1)})"
    assert rows["tt"]["Stopped-clock offset, worst (uV)"] == f"-1200 (sample {sample(1)})"
    assert rows["ss_hot"]["Stopped-clock offset, worst (uV)"] == f"-2210 (sample {sample(2)})"
    assert rows["ff_cold"]["Stopped-clock offset, worst (uV)"] == f"1500 (sample {sample(1)})"
    assert rows["ff_cold"]["Ripple settling (us)"] == "61.25"
    assert rows["ss_hot"]["Final ripple (mV peak to peak)"] == "1.62"
    assert rows["ss_hot"]["Step overshoot (%)"] == "3.4"
    assert "2 draws at each of three corners" in " ".join(text.split())


def test_model_table(project):
    generated(project)
    rows = table((project / "project" / "doc" / "generated" / "model.rst").read_text())
    assert rows[0] == ["Parameter", *CORNERS]
    found = {row[0]: row[1:] for row in rows[1:]}
    assert found["Model against transistors (%)"] == ["-0.09", "0.25", "-1.5"]
    assert found["First-stage transconductance gm1 (uS)"] == ["340"] * 3
    assert found["Divider, 1/beta (V/V)"] == ["100.004"] * 3


def test_missing_model_figure(project):
    log = project / "run" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("cc_pf")))
    fails(project, "model bench at ss_hot: no cc_pf")


def test_pictures(project):
    generated(project)
    for name in ("loop.png", "noise.png", "offset.png", "startup.png"):
        path = project / "project" / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000


# inputs that give no datasheet

def fails(project, reason):
    result = run_generator(project)
    assert result.returncode == 1
    assert result.stdout == ""
    assert reason in result.stderr
    assert not (project / "project" / "doc").exists()


def test_missing_run_folder(project):
    (project / "run").rename(project / "elsewhere")
    fails(project, "no run folder")


def test_missing_values(project):
    (project / "run" / "spec" / "values.csv").unlink()
    fails(project, "values.csv: missing")


def test_missing_report(project):
    (project / "run" / "report.json").unlink()
    fails(project, "report.json: missing")


@pytest.mark.parametrize("line, reason", [
    ("function,tt,1.2.3,V/V,schematic", "line 2 has no finite value"),
    ("function,tt,,V/V,schematic", "line 2 has no finite value"),
    ("function,tt,nan,V/V,schematic", "line 2 has no finite value"),
    ("function,tt,101.2,V/V", "line 2 has 4 fields"),
    ("function,tt,101.2,mV,schematic", "line 2 is in 'mV'"),
    ("function,nokit_corner,101.2,V/V,schematic", "no corner of the limits file"),
    ("gain,tt,101.2,V/V,schematic", "row 'gain', which neither"),
])
def test_garbled_values(project, line, reason):
    lines = value_lines()
    lines[0] = line
    write_values(project / "run", lines)
    fails(project, reason)


def test_values_header(project):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value", 1))
    fails(project, "first line")


def test_row_with_a_corner_missing(project):
    write_values(project / "run", value_lines()[1:])
    fails(project, "row function has 2 values")


def test_missing_post_log(project):
    (project / "run" / "spec" / "main" / "ss_hot" / "post.log").unlink()
    fails(project, "main/ss_hot/post.log: missing")


@pytest.mark.parametrize("text, reason", [
    ("gain = 100.2\nidd_ua = 1.5e\n", "line 2 is not 'name = number'"),
    ("gain = 100.2\nidd_ua: 150\n", "line 2 is not 'name = number'"),
    ("gain = 100.2\n", "no idd_ua"),
    ("", "no figure"),
])
def test_garbled_post_log(project, text, reason):
    (project / "run" / "spec" / "main" / "ss_hot" / "post.log").write_text(text)
    fails(project, reason)


@pytest.mark.parametrize("folder", ["step/ss_hot", "stopped/tt_sample_2"])
def test_missing_loop_post_log(project, folder):
    (project / "run" / "spec" / folder / "post.log").unlink()
    fails(project, f"{folder}/post.log: missing")


def test_missing_held_offset(project):
    write_post(project / "run" / "spec" / "offset" / "ff_cold_sample_2", vos_uv=-1.0)
    fails(project, "no held_uv")


@pytest.mark.parametrize("name", ["loop/ss_hot/loop_low.dat", "noise/ff_cold/noise.dat", "startup/ss_hot/startup.dat"])
def test_missing_data_file(project, name):
    (project / "run" / "spec" / name).unlink()
    fails(project, f"{Path(name).name}: missing")


def test_garbled_data_file(project):
    path = project / "run" / "spec" / "noise" / "tt" / "noise.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(project, "noise.dat: line 6")


def test_data_file_against_post_log(project):
    write_post(project / "run" / "spec" / "loop" / "ss_hot", pm_deg=57.5, pm_high_deg=75.0, pm_low_deg=58.0,
               crossover_khz=20.0)
    fails(project, "loop_high.dat phase margin")
