"""Design review runs: python3 review/runs.py r1|r2|r6|r7|stress|crossings|fault_model."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "review/review.toml"
CROSSINGS = "review/crossings.toml"
FAULT = "tests/faults/divider_unit_dropped.patch"
CROSSING_CORNERS = ["ff_hot_3v0", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
CROSSING_BENCHES = ["main", "loop", "swing", "noise", "startup", "offset", "chopper_cell", "input_stage_cell"]
WORKERS = 6
OUT = ROOT / "build/review"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_3v0"]
FIGURE = re.compile(r"(\w+)=([^,]+)")

# one gate shifted by 1 mV, in a test copy of the input stage
SHIFTS = {
    "ncas": ("xncas1 c1n vcn s1 vss", "xncas1 c1n vcn_shifted s1 vss", "vshift vcn_shifted vcn 1m"),
    "pcas": ("xpcas1 c1 vcp t1 vdd", "xpcas1 c1 vcp_shifted t1 vdd", "vshift vcp_shifted vcp -1m"),
}


class RunFailed(Exception):
    pass


def simulate(bench, corner, out, *defines, config=CONFIG, options=("--schematic",)):
    command = ["signoff", "sim", config, bench, "--corner", corner, *options, "--out", str(out)]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")), None)
    figures = {name: figure(value) for name, value in FIGURE.findall(line.split(":", 1)[1])} if line else {}
    if result.returncode != 0 or not figures or any(word in line for word in ("exited", "failed", "ngspice")):
        raise RunFailed(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return figures


def figure(text):
    """A number, or the range that a run of several samples prints (-3.3..2.9(sigma 4.4)) as it stands."""
    try:
        return float(text)
    except ValueError:
        return text


def shifted_copy(case):
    folder = OUT / "r1" / case
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (ROOT / "cells").glob("*.spice"):
        text = cell.read_text()
        if cell.name == "input_stage.spice":
            old, new, source = SHIFTS[case]
            if old not in text:
                sys.exit(f"input_stage.spice has no line starting '{old}'")
            text = text.replace(old, new).replace(".ends input_stage", f"{source}\n.ends input_stage")
        (folder / cell.name).write_text(text)
    return folder.relative_to(ROOT)


def r1(corners):
    jobs = []
    for corner in corners:
        jobs.append((corner, "nominal", [OUT / f"r1_nominal_{corner}"]))
        for case in SHIFTS:
            jobs.append((corner, case, [OUT / f"r1_{case}_{corner}", f"cells={shifted_copy(case)}"]))
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: simulate("offset", job[0], *job[2])["vos_uv"], jobs))
    vos = {(corner, case): value for (corner, case, _), value in zip(jobs, results)}
    print("corner  case  vos_uv  shift_uv")
    for corner, case, _ in jobs:
        print(f"{corner}  {case}  {vos[corner, case]:.3f}  {vos[corner, case] - vos[corner, 'nominal']:.3f}")


def r2(corners):
    for corner in corners:
        figures = simulate("headroom", corner, OUT / f"r2_headroom_{corner}")
        figures.update(simulate("open_loop", corner, OUT / f"r2_open_loop_{corner}"))
        print(corner, " ".join(f"{name}={value:.4g}" for name, value in figures.items()))


def r6(corners):
    for reltol in ("1e-4", "1e-5"):
        for corner in corners:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            figures = simulate("offset", corner, OUT / f"r6_reltol_{reltol}_{corner}", f"reltol={reltol}")
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            print(f"{corner}  reltol={reltol}  vos_uv={figures['vos_uv']:.3f}  cpu_s={seconds:.1f}  "
                  f"cpu_s_per_period={seconds / 61:.2f}")


def r7(corners):
    for corner in corners:
        figures = simulate("noise_devices", corner, OUT / f"r7_{corner}")
        print(corner, " ".join(f"{name}={value:.3g}" for name, value in figures.items()))


def stress(corners):
    for corner in corners:
        figures = simulate("stress", corner, OUT / f"stress_{corner}")
        print(corner, " ".join(f"{name}={value:.3g}" for name, value in figures.items()))


def fault_model(corners):
    folder = OUT / "fault_model"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "cells", folder / "cells")
    with open(ROOT / FAULT) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], stdin=patch, check=True)

    for corner in corners:
        for case, cells in (("nominal", "cells"), ("fault", (folder / "cells").relative_to(ROOT))):
            figures = simulate("model", corner, OUT / f"fault_model_{case}_{corner}", f"cells={cells}")
            print(f"{corner}  {case}  " + "  ".join(f"{name}={figures[name]:.5g}"
                                                     for name in ("model_gain", "transistor_gain", "error_pct")))


def crossings(corners):
    options = {"offset": ["--samples", "2"], "swing": ["--at", "vdd=3.0"]}
    jobs = [(bench, corner) for corner in corners for bench in CROSSING_BENCHES]

    def run(job):
        bench, corner = job
        try:
            return simulate(bench, corner, OUT / f"crossings_{bench}_{corner}", config=CROSSINGS,
                            options=options.get(bench, []))
        except RunFailed as error:
            print(error, file=sys.stderr)
            return {"failed": "see above"}

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    for corner in corners:
        figures = {}
        for bench in CROSSING_BENCHES:
            figures.update({f"{bench}.{name}": value for name, value in results[bench, corner].items()})
        print(corner, " ".join(f"{name}={value:.4g}" if isinstance(value, float) else f"{name}={value}"
                               for name, value in figures.items()))


if __name__ == "__main__":
    runs = {"r1": (r1, ["tt", "ss_hot"]), "r2": (r2, CORNERS), "r6": (r6, ["tt"]), "r7": (r7, ["ss_hot"]),
            "stress": (stress, ["ff_hot"]),
            "crossings": (crossings, CROSSING_CORNERS), "fault_model": (fault_model, ["tt"])}
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=runs)
    parser.add_argument("--corner", action="append", help="in place of the run's own corners")
    arguments = parser.parse_args()
    function, corners = runs[arguments.run]
    try:
        function(arguments.corner or corners)
    except RunFailed as error:
        sys.exit(str(error))
