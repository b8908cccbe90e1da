import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "firmchop.sv", MODEL / "bench.sv"]
CLOCK_HZ = 200e3
PARAMETERS = ("gm1_s", "go1_s", "cc_f", "a2", "f2_hz", "beta", "vos_held_v", "en_white_v", "fc_hz",
              "flicker_exponent", "out_low_v", "out_high_v", "vdd_v")
POSITIVE = ("gm1_s", "go1_s", "cc_f", "a2", "f2_hz", "beta", "en_white_v", "fc_hz", "flicker_exponent", "vdd_v")
LINE = re.compile(r"\s*(\S+)\s+(\S+)\s*")


class Result:
    def __init__(self, averages, time, samples, step):
        self.averages = averages
        self.time = time
        self.samples = samples
        self.step = step

    def average(self, skip, count):
        if skip < 0 or count < 1 or skip + count > len(self.averages):
            raise MeasureError(f"periods {skip} to {skip + count} wanted, the model ran {len(self.averages)}")
        return float(np.mean(self.averages[skip:skip + count]))


def checked(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {' '.join(missing)}")
    for name in PARAMETERS:
        value = parameters[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} = {value!r} is not a finite number")
        if name in POSITIVE and value <= 0:
            raise MeasureError(f"model parameter {name} = {value:g} must be positive")
    if not 0 < parameters["beta"] < 1:
        raise MeasureError(f"model parameter beta = {parameters['beta']:g} lies outside 0 to 1")
    if not 0 <= parameters["out_low_v"] < parameters["out_high_v"] <= parameters["vdd_v"]:
        raise MeasureError("model output limits must lie in order between 0 and vdd_v")
    return {name: float(parameters[name]) for name in PARAMETERS}


def settings(parameters, vin, periods, chopping, noise, seed, steps_per_period, sample_periods):
    if steps_per_period < 4 or steps_per_period % 2:
        raise MeasureError(f"{steps_per_period} steps a period, an even number of at least 4 needed")
    if periods < 1 or not 0 <= sample_periods <= periods:
        raise MeasureError(f"{periods} periods with {sample_periods} sampled")
    lines = [f"localparam real {name} = {value:.12e};" for name, value in checked(parameters).items()]
    lines += [
        f"localparam real dt_s = {1 / CLOCK_HZ / steps_per_period:.12e};",
        f"localparam real vin_v = {vin:.12e};",
        f"localparam integer seed = {int(seed)};",
        f"localparam integer periods = {int(periods)};",
        f"localparam integer steps_per_period = {int(steps_per_period)};",
        f"localparam integer sample_periods = {int(sample_periods)};",
        f"localparam bit chopping = {int(bool(chopping))};",
        f"localparam bit noise_on = {int(bool(noise))};",
    ]
    return "\n".join(lines) + "\n"


def execute(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / log).read_text(errors="replace").strip().splitlines()[-1:]
        raise MeasureError(f"{command[0]} failed with status {result.returncode}: {' '.join(tail)} (see {folder / log})")


def build(folder, simulator):
    if simulator == "icarus":
        execute(["iverilog", "-g2012", "-I", ".", "-o", "bench.vvp", *map(str, SOURCES)], folder, "compile.log")
        return ["vvp", "-n", "bench.vvp"]
    if simulator == "verilator":
        execute(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                 "--top-module", "bench", "-Mdir", "verilated", "-I.", *map(str, SOURCES)], folder, "compile.log")
        return ["./verilated/Vbench"]
    raise MeasureError(f"simulator {simulator!r}: icarus or verilator")


def read_columns(path, rows, name):
    if not path.is_file():
        raise MeasureError(f"{name}: missing from {path.parent}")
    table = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.fullmatch(line)
        try:
            table.append((float(match[1]), float(match[2])))
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: line {number} is not two numbers: {line.strip()[:60]!r}") from None
    table = np.array(table).reshape(-1, 2)
    if len(table) != rows:
        raise MeasureError(f"{name}: {len(table)} lines, {rows} expected")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{name}: a value is not finite")
    return table


def run(parameters, vin, periods, folder, *, chopping=True, noise=False, seed=1, steps_per_period=250,
        sample_periods=0, simulator="icarus"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.svh").write_text(
        settings(parameters, vin, periods, chopping, noise, seed, steps_per_period, sample_periods))
    for name in ("averages.txt", "samples.txt"):
        (folder / name).unlink(missing_ok=True)

    execute(build(folder, simulator), folder, "run.log")

    averages = read_columns(folder / "averages.txt", periods, "averages.txt")
    if not np.array_equal(averages[:, 0], np.arange(periods)):
        raise MeasureError("averages.txt: periods out of order")
    samples = read_columns(folder / "samples.txt", sample_periods * steps_per_period, "samples.txt")
    return Result(averages[:, 1], samples[:, 0], samples[:, 1], 1 / CLOCK_HZ / steps_per_period)


def parameters_of(run, corner):
    """Parameters that the model bench of a sign-off run took from its block simulations at one corner."""
    path = Path(run) / "spec/model" / corner / "parameters.json"
    if not path.is_file():
        raise MeasureError(f"{path}: missing, run the model bench first")
    try:
        return checked(json.loads(path.read_text()))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
