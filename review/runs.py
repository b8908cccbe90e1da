"""Design review runs: python3 review/runs.py r1|r2|r6|r7|stress|crossings|fault_model|characterise|mismatch|stretch|d5|d6|d4|d7|states|overshoot|stopped."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import read_figures  # noqa: E402
from measure.records import read_record  # noqa: E402
from ripple_figures import CSENSE  # noqa: E402
CONFIG = "review/review.toml"
CROSSINGS = "review/crossings.toml"
FAULT = "tests/faults/divider_unit_dropped.patch"
CROSSING_CORNERS = ["ff_hot_3v0", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
CROSSING_BENCHES = ["main", "loop", "swing", "noise", "startup", "offset", "step", "stopped", "chopper_cell",
                    "input_stage_cell"]
WORKERS = 6
OUT = ROOT / "build/review"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_3v0"]
FIGURE = re.compile(r"(\w+)=([^,]+)")

# datasheet figures on the extracted core, bench by bench with its options and corners (None: all five)
CHARACTERISE = "review/characterise.toml"
CHARACTERISE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CHARACTERISE_BENCHES = [
    ("inputs", [], None),
    ("common_mode", ["--schematic"], None),
    ("cmrr", [], None),
    ("psrr", [], None),
    ("psrr_sine", [], ["tt"]),
]
CHARACTERISE_WORKERS = 3
CHARACTERISATION = ROOT / "doc/generated/characterisation.rst"
DIGITS = {"nA": ".3f", "V": ".2f", "uV": ".2f", "dB": ".1f"}

# figure, row label, unit, worst (lowest, highest or largest magnitude), figure that marks a bound
DATASHEET = [
    ("inputs.ib_na", "Input bias current, mean of inp and inn", "nA", "magnitude", None),
    ("inputs.ios_na", "Input offset current, inp minus inn", "nA", "magnitude", None),
    ("common_mode.low_v", "Lowest working common mode", "V", "highest", None),
    ("common_mode.headroom_v", "Common-mode headroom below vdd", "V", "highest", None),
    ("cmrr.vos_low_uv", "Offset at 0.2 V common mode", "uV", "magnitude", None),
    ("cmrr.vos_mid_uv", "Offset at mid-supply common mode", "uV", "magnitude", None),
    ("cmrr.vos_high_uv", "Offset at vdd - 1.1 V common mode", "uV", "magnitude", None),
    ("cmrr.cmrr_db", "DC CMRR, worst pair of levels", "dB", "lowest", "cmrr.cmrr_bound"),
    ("psrr.vos_uv", "Offset at the corner's vdd", "uV", "magnitude", None),
    ("psrr.vos_moved_uv", "Offset at vdd moved by 0.1 V", "uV", "magnitude", None),
    ("psrr.psrr_dc_db", "DC PSRR", "dB", "lowest", "psrr.psrr_dc_bound"),
    ("psrr.psrr_1k_db", "PSRR at 1 kHz, estimate from the loop held in one phase", "dB", "lowest", None),
    ("psrr_sine.psrr_1k_db", "PSRR at 1 kHz, chopping, 20 mV supply sine", "dB", "lowest", None),
]

# one gate shifted by 1 mV, in a test copy of the input stage
SHIFTS = {
    "ncas": [("xncas1 c1n vcn s1 vss", "xncas1 c1n vcn_shifted s1 vss"),
             (".ends input_stage", "vshift vcn_shifted vcn 1m\n.ends input_stage")],
    "pcas": [("xpcas1 c1 vcp t1 vdd", "xpcas1 c1 vcp_shifted t1 vdd"),
             (".ends input_stage", "vshift vcp_shifted vcp -1m\n.ends input_stage")],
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


def edited_copy(place, edits=()):
    """A test copy of the cells in a folder under OUT, each (old, new) replacing text found exactly once in them."""
    folder = OUT / place
    folder.mkdir(parents=True, exist_ok=True)
    texts = {cell.name: cell.read_text() for cell in (ROOT / "cells").glob("*.spice")}
    for old, new in edits:
        counts = {name: text.count(old) for name, text in texts.items() if old in text}
        if sum(counts.values()) != 1:
            sys.exit(f"the cells hold '{old}' {sum(counts.values())} times, once expected")
        cell = next(iter(counts))
        texts[cell] = texts[cell].replace(old, new)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return folder.relative_to(ROOT)


def r1(corners):
    jobs = []
    for corner in corners:
        jobs.append((corner, "nominal", [OUT / f"r1_nominal_{corner}"]))
        for case in SHIFTS:
            jobs.append((corner, case, [OUT / f"r1_{case}_{corner}", f"cells={edited_copy(f'r1/{case}', SHIFTS[case])}"]))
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
        out = OUT / f"stress_{corner}"
        figures = simulate("stress", corner, out)
        print(corner, " ".join(f"{name}={value:.4g}" for name, value in figures.items()))
        for case in ("high", "low"):
            print(corner, case, largest_spread(next(out.glob(f"spec/stress/*/stress_{case}.dat"))))


def largest_spread(path):
    """The largest difference between any two node voltages at one time point, which bounds the voltage
    across every device, with the nodes and the time."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    nodes = [index for index, name in enumerate(names) if name != "time" and "#" not in name]
    if len(nodes) < 10 or table.shape[0] < 100:
        raise RunFailed(f"{path}: {len(nodes)} nodes and {table.shape[0]} time points")
    voltages = table[:, nodes]
    spread = voltages.max(axis=1) - np.minimum(voltages.min(axis=1), 0.0)
    row = int(spread.argmax())
    high, low = nodes[int(voltages[row].argmax())], nodes[int(voltages[row].argmin())]
    low_name = names[low] if voltages[row].min() < 0 else "ground"
    return (f"largest across any device {spread[row]:.4f} V between {names[high]} and {low_name} "
            f"at {table[row, 0] * 1e6:.3f} us")


# devices that keep their mismatch, by cell and instance name; every other device gets mm_ok=0
MISMATCH_GROUPS = {
    "all": {cell: ("x",) for cell in ("chopper", "input_stage", "class_ab_control", "output_stage", "bias", "divider")},
    "cascodes": {"input_stage": ("xncas", "xpcas")},
    "chopped": {"input_stage": ("xtail", "xpa", "xpb", "xsink", "xmir")},
    "choppers": {"chopper": ("x",)},
    "others": {"bias": ("x",), "class_ab_control": ("x",), "output_stage": ("x",), "divider": ("x",)},
}
DEVICE = re.compile(r"(x\S*)\s.*\s(sg13_hv_nmos|sg13_hv_pmos|rppd)\b")


def mismatch_copy(group):
    folder = OUT / "mismatch" / group
    folder.mkdir(parents=True, exist_ok=True)
    for cell in (ROOT / "cells").glob("*.spice"):
        kept = MISMATCH_GROUPS[group].get(cell.stem, ())
        lines = []
        for line in cell.read_text().splitlines():
            device = DEVICE.match(line)
            if device and not device[1].startswith(kept or ("\0",)):
                code, mark, comment = re.fullmatch(r"([^;$]*)([;$]?)(.*)", line).groups()
                line = f"{code.rstrip()} mm_ok=0" + (f" {mark}{comment}" if mark else "")
            lines.append(line)
        (folder / cell.name).write_text("\n".join(lines) + "\n")
    return folder.relative_to(ROOT)


def sample_offsets(cases, corners, copy, prefix):
    """Offsets of ten mismatch samples for each case's test copy of the cells, at each corner."""
    jobs = [(case, corner) for corner in corners for case in cases]

    def run(job):
        case, corner = job
        out = OUT / f"{prefix}_{case}_{corner}"
        simulate("offset", corner, out, f"cells={copy(case)}", options=("--schematic", "--samples", "10"))
        return [read_figures(out / "spec" / "offset" / f"{corner}_sample_{sample}" / "post.log")["vos_uv"]
                for sample in range(1, 11)]

    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    for (case, corner), values in results.items():
        print(f"{corner}  {case}  worst_uv={max(values, key=abs):.2f}  sigma_uv={np.std(values, ddof=1):.2f}  "
              f"mean_uv={np.mean(values):.2f}  " + " ".join(f"{value:.2f}" for value in values))


def mismatch(corners):
    sample_offsets(MISMATCH_GROUPS, corners, mismatch_copy, "mismatch")


# sizings tried against the offset stretch row, as test copies of the cells
NCAS = ("xncas1 c1n vcn s1 vss sg13_hv_nmos w=200u l=4u ng=20", "xncas2 gn vcn s2 vss sg13_hv_nmos w=200u l=4u ng=20")
PCAS = ("xpcas1 c1 vcp t1 vdd sg13_hv_pmos w=80u l=2u ng=8", "xpcas2 gp vcp t2 vdd sg13_hv_pmos w=80u l=2u ng=8")
NREPLICA = "xmn4 vcn vcn fold vss sg13_hv_nmos w=50u l=4u ng=10"
PREPLICA = "xmp5 vcp vcp mirror vdd sg13_hv_pmos w=20u l=2u ng=2"
ATTEMPTS = {
    "ncas_long": [(line, line.replace("l=4u", "l=8u")) for line in (*NCAS, NREPLICA)],
    "ncas_large": [(line, line.replace("w=200u l=4u ng=20", "w=400u l=8u ng=40")) for line in NCAS]
    + [(NREPLICA, NREPLICA.replace("w=50u l=4u ng=10", "w=100u l=8u ng=20"))],
    "cascodes_large": [(line, line.replace("w=200u l=4u ng=20", "w=400u l=8u ng=40")) for line in NCAS]
    + [(NREPLICA, NREPLICA.replace("w=50u l=4u ng=10", "w=100u l=8u ng=20"))]
    + [(line, line.replace("w=80u l=2u ng=8", "w=160u l=4u ng=16")) for line in PCAS]
    + [(PREPLICA, PREPLICA.replace("w=20u l=2u ng=2", "w=40u l=4u ng=4"))],
}


def stretch(corners):
    sample_offsets(("nominal", *ATTEMPTS), corners, lambda case: edited_copy(f"stretch/{case}", ATTEMPTS.get(case, [])),
                   "stretch")


def patched_copy(fault, name):
    """The cells and the drawings with a planted fault's patch applied, in a folder of their own."""
    folder = OUT / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "cells", folder / "cells")
    shutil.copytree(ROOT / "layout", folder / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / fault) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], stdin=patch, check=True)
    return folder


def fault_model(corners):
    folder = patched_copy(FAULT, "fault_model")
    for corner in corners:
        for case, cells in (("nominal", "cells"), ("fault", (folder / "cells").relative_to(ROOT))):
            figures = simulate("model", corner, OUT / f"fault_model_{case}_{corner}", f"cells={cells}")
            print(f"{corner}  {case}  " + "  ".join(f"{name}={figures[name]:.5g}"
                                                     for name in ("model_gain", "transistor_gain", "error_pct")))


# circuits that a designer could get wrong around the step response, each a test copy of the cells
GM4 = ("xgtail gtail vbp vdd vdd sg13_hv_pmos w=5u l=4u", "xga f1 ref gtail gtail sg13_hv_pmos w=1.2u",
       "xgb f2 vi gtail gtail sg13_hv_pmos w=1.2u")
MILLER = tuple(f"xcc{side}{unit} g{side} out cap_cmim w=44.7u l=44.7u" for side in "pn" for unit in range(1, 5))
WRONG_STEPS = {
    "gm4_fourfold": [(GM4[0], GM4[0].replace("w=5u", "w=20u"))]
    + [(line, line.replace("w=1.2u", "w=4.8u")) for line in GM4[1:]],
    "miller_sixteenth": [(line, line.replace("w=44.7u l=44.7u", "w=11.2u l=11.2u")) for line in MILLER],
}
SENSE_FAULT = "tests/faults/sense_chopper_swapped.patch"


def overshoot(corners):
    """step_overshoot and the phase margin of the nominal cells and of wrong copies."""
    copies = {"nominal": "cells",
              "sense_swapped": (patched_copy(SENSE_FAULT, "overshoot_sense_swapped") / "cells").relative_to(ROOT)}
    copies.update({name: edited_copy(f"overshoot/{name}", edits) for name, edits in WRONG_STEPS.items()})
    folder_of = "overshoot_{}_{}_{}".format
    results = side_by_side({folder_of(case, bench, corner): (bench, corner, [f"cells={copies[case]}"])
                            for corner in corners for case in copies for bench in ("step", "loop")})
    print("corner  case  overshoot_pct  step_gain  pm_deg  crossover_khz")
    for corner in corners:
        for case in copies:
            (step, step_failure), (loop, loop_failure) = (results[folder_of(case, bench, corner)]
                                                          for bench in ("step", "loop"))
            if step_failure or loop_failure:
                print(f"{corner}  {case}  failed")
                continue
            print(f"{corner}  {case}  {step['overshoot_pct']:.3g}  {step['step_gain']:.4g}  {loop['pm_deg']:.4g}  "
                  f"{loop['crossover_khz']:.4g}")
    if failed := [folder for folder, (_, failure) in results.items() if failure]:
        raise RunFailed(f"{len(failed)} of {len(results)} runs failed")


# circuits that a designer could get wrong around a stopped clock: the integrator reset to a rail, which leaves
# Gm4's whole tail on one folding node as a walked-off integrator would, and no clock-loss reset at all
WRONG_STOPS = {
    "reset_to_vss": [("xrvi vi rst ref vss", "xrvi vi rst vss vss")],
    "no_clock_loss": [("xnra2 runa losta vss vss", "xnra2 runa vss vss vss"),
                      ("xnra3 runa lostb vss vss", "xnra3 runa vss vss vss"),
                      ("xpra2 runa2 losta runa1 vdd", "xpra2 runa2 vss runa1 vdd"),
                      ("xpra3 runa lostb runa2 vdd", "xpra3 runa vss runa2 vdd")],
}


def stopped(corners):
    """stopped_clock over ten draws of the nominal cells and of wrong copies, against the row's limits."""
    copies = {"nominal": "cells"}
    copies.update({name: edited_copy(f"stopped/{name}", edits) for name, edits in WRONG_STOPS.items()})
    row = OWN_ROWS["stopped_clock"]
    print("corner  case  worst_uv  draw  verdict  stopped_uv of draws 1 to 10")
    for corner in corners:
        for case, cells in copies.items():
            values = [figures["stopped_uv"] for figures in sampled("stopped", corner, OUT / f"stopped_{case}_{corner}",
                                                                    f"cells={cells}")]
            worst = max(range(len(values)), key=lambda index: abs(values[index]))
            verdict = "met" if all(row["min"] <= value <= row["max"] for value in values) else "fails"
            print(f"{corner}  {case}  {values[worst]:.1f}  {worst + 1}  {verdict}  "
                  + " ".join(f"{value:.1f}" for value in values))


def crossings(corners):
    options = {"offset": ["--samples", "2"], "stopped": ["--samples", "2"], "swing": ["--at", "vdd=3.0"]}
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


# ripple loop: clock loss, overdrive and ref step at tt and the worst corner of each, envelope at every corner
# The worst corners come from runs at all five: slowest reset on a lost clock, largest windup after the
# overdrive, slowest recovery from the ref step.
RIPPLE_BENCHES = {"d5_clock": ["tt", "ss_cold"], "d5_overdrive": ["tt", "ff_cold"], "d5_ref_step": ["tt", "ss_hot"]}
RIPPLE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RIPPLE_WORKERS = 4
HELD_OFFSET = "ioffset f1 vss 0.3u"
# The source sits in ripple_loop, where f1 and vss are ports as in opamp. signoff takes only the library cells
# from $cells and reads opamp through the deck's own include, so a changed opamp.spice would be ignored.
HELD_OFFSET_EDIT = (".ends ripple_loop", f"{HELD_OFFSET}\n.ends ripple_loop")
FU_LIMIT_KHZ = 12.0


def side_by_side(jobs):
    """Runs at most RIPPLE_WORKERS at once; jobs maps a folder under OUT to (bench, corner, defines), and each
    folder gets the run's figures and its failure, which is also printed."""
    def run(folder):
        bench, corner, defines = jobs[folder]
        try:
            return simulate(bench, corner, OUT / folder, *defines), None
        except RunFailed as error:
            return {}, str(error)

    with ThreadPoolExecutor(RIPPLE_WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    for folder, (_, failure) in results.items():
        if failure:
            print(f"{folder}:\n{failure}", file=sys.stderr)
    return results


def ripple_runs(jobs):
    results = side_by_side({f"{bench}_{corner}": (bench, corner, defines) for bench, corner, defines in jobs})
    return {(bench, corner): results[f"{bench}_{corner}"] for bench, corner, _ in jobs}


def ripple_line(bench, corner, figures, failure, extra=""):
    if failure:
        return f"{bench}  {corner}  failed"
    return f"{bench}  {corner}  " + "  ".join(f"{name}={value:.4g}" for name, value in figures.items()) + extra


def d5(corners):
    jobs = [(bench, corner, []) for bench, own in RIPPLE_BENCHES.items() for corner in corners or own]
    results = ripple_runs(jobs)
    for (bench, corner), (figures, failure) in results.items():
        print(ripple_line(bench, corner, figures, failure))
    if failed := [job for job, (_, failure) in results.items() if failure]:
        raise RunFailed(f"{len(failed)} of {len(jobs)} runs failed")


def d6(corners):
    cells = edited_copy("d6_cells", [HELD_OFFSET_EDIT])
    results = ripple_runs([("d6_envelope", corner, [f"cells={cells}"]) for corner in corners])
    for (bench, corner), (figures, failure) in results.items():
        netlist = OUT / f"{bench}_{corner}" / "spec" / bench / corner / "cells.spice"
        if not failure and HELD_OFFSET not in netlist.read_text():
            figures, failure = {}, f"{netlist.relative_to(ROOT)} lacks '{HELD_OFFSET}'"
            print(failure, file=sys.stderr)
        verdict = "" if failure else "  fu " + ("met" if figures["fu_khz"] <= FU_LIMIT_KHZ else "over")
        print(ripple_line(bench, corner, figures, failure, verdict))
    if failed := [corner for (_, corner), (figures, failure) in results.items() if failure or not figures]:
        raise RunFailed(f"d6_envelope failed at {', '.join(failed)}")


def timed_simulate(job):
    """One run in a worker process of its own, so that the children's CPU time is this run's alone."""
    bench, corner, options = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, failure = simulate(bench, corner, OUT / f"characterise_{bench}_{corner}", config=CHARACTERISE,
                                    options=options), None
    except RunFailed as error:
        figures, failure = {}, str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return figures, failure, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def characterise(corners):
    jobs = [(bench, corner, options) for bench, options, only in CHARACTERISE_BENCHES
            for corner in corners if only is None or corner in only]
    with ProcessPoolExecutor(CHARACTERISE_WORKERS) as pool:
        results = dict(zip([job[:2] for job in jobs], pool.map(timed_simulate, jobs)))

    failed = [(job, failure) for job, (_, failure, _) in results.items() if failure]
    for (bench, corner), failure in failed:
        print(f"{bench} at {corner}:\n{failure}", file=sys.stderr)
    CHARACTERISATION.parent.mkdir(parents=True, exist_ok=True)
    CHARACTERISATION.write_text(characterisation(corners, results))
    print(f"wrote {CHARACTERISATION.relative_to(ROOT)}")
    if failed:
        raise RunFailed(f"{len(failed)} of {len(jobs)} runs failed: "
                        + ", ".join(f"{bench} at {corner}" for (bench, corner), _ in failed))


def worst(entries, rule):
    """The worst of (corner, value, bound) entries; a bound counts at its value, which errs low."""
    key = {"lowest": lambda entry: entry[1], "highest": lambda entry: -entry[1],
           "magnitude": lambda entry: -abs(entry[1])}[rule]
    return min(entries, key=key)


def datasheet_value(value, unit, bound):
    text = f"{value:{DIGITS[unit]}}"
    return f"≥ {text}" if bound else text


def characterisation(corners, results):
    rows = []
    for figure, label, unit, rule, marker in DATASHEET:
        bench, name = figure.split(".")
        cells, entries, failed = [], [], False
        for corner in corners:
            if (bench, corner) not in results:
                cells.append("not run")
                continue
            figures, failure, _ = results[bench, corner]
            if failure or not isinstance(figures.get(name), float):
                cells.append("failed")
                failed = True
                continue
            bound = bool(figures.get(marker.split(".")[1])) if marker else False
            cells.append(datasheet_value(figures[name], unit, bound))
            entries.append((corner, figures[name], bound))

        if failed or not entries:
            summary = "failed" if failed else "not run"
        else:
            corner, value, bound = worst(entries, rule)
            summary = datasheet_value(value, unit, bound) + (f" ({corner})" if len(entries) > 1 else "")
        rows.append([label, unit, *cells, summary])

    timing = [[bench, *(f"{results[bench, corner][2]:.0f}" if (bench, corner) in results else "" for corner in corners)]
              for bench, _, _ in CHARACTERISE_BENCHES]
    held, chopped = (results.get((bench, "tt"), ({}, "not run", 0))[0].get("psrr_1k_db")
                     for bench in ("psrr", "psrr_sine"))
    comparison = (f"At tt the chopped transient gave {chopped:.2f} dB, against {held:.2f} dB from the held loop."
                  if isinstance(held, float) and isinstance(chopped, float) else "The two were not compared, "
                  "because a run failed or did not run.")
    return CHARACTERISATION_TEXT.format(figures=list_table(["Figure", "Unit", *corners, "Worst"], rows),
                                        timing=list_table(["Bench", *corners], timing, TIMING_TITLE),
                                        comparison=comparison)


def list_table(header, rows, title=""):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(line.rstrip() for line in lines)


CHARACTERISATION_TEXT = """\
.. generated by make characterise (review/runs.py) from transistor runs of review/characterise.toml with the extracted core (chopper, input stage) and the other blocks schematic

{figures}

{comparison}

{timing}
"""
TIMING_TITLE = "CPU seconds of each run, ngspice included, at most three runs at once"


# ripple loop start-up, draw-by-draw residual and states, on the schematics
LOOP_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLES = 10
SAMPLE_OPTIONS = ("--schematic", "--samples", str(SAMPLES), "-j", "4")
OWN_ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/firmchop.toml").read_text())["spec"]}
RIPPLE_LIMIT_MV = OWN_ROWS["ripple"]["max"]
RIPPLE_GOAL_MV = OWN_ROWS["ripple_goal"]["max"]

# one node renamed, every device kept in its place, so that a seed draws the same devices as in the cells
REWIRES = {
    "follower": ("xrvi vi rst ref vss", "xrvi vi rst vi_open vss"),
    "open_loop": ("xcsa sa out cap_cmim", "xcsa sa ref cap_cmim"),
}


def sample_figures(out, bench, corner):
    """Figures of each sample, from its post.log, or from the lines of its run.log that the deck echoes."""
    samples = []
    for sample in range(1, SAMPLES + 1):
        folder = out / "spec" / bench / f"{corner}_sample_{sample}"
        if (folder / "post.log").is_file():
            samples.append(read_figures(folder / "post.log"))
            continue
        log = (folder / "run.log").read_text(errors="replace")
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}
        if not figures:
            raise RunFailed(f"{folder.relative_to(ROOT)}: no figure in run.log")
        samples.append(figures)
    return samples


def sampled(bench, corner, out, *defines):
    simulate(bench, corner, out, *defines, options=SAMPLE_OPTIONS)
    return sample_figures(out, bench, corner)


# 1 fF from clk onto one net of each pair in a copy of the extracted core, on one draw
COUPLING = "review/coupling.toml"
COUPLING_NETS = ["ga", "f1", "s1", "m1", "t1"]
COUPLING_SOURCE = "clk"
SENSITIVITIES = ROOT / "tests/cases/pair_sensitivities.toml"


def coupling(corners):
    merged = ROOT / "build/merged/core.spice"
    text = merged.read_text()
    if text.lower().count(".ends") != 1:
        raise RunFailed(f"{merged}: not one subcircuit")
    cases = {"none": merged}
    for net in COUPLING_NETS:
        copy = OUT / "coupling" / f"{net}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(re.sub(r"^\.ends", f"Cprobe {COUPLING_SOURCE} {net} 1f\n.ends", text, flags=re.M | re.I))
        cases[net] = copy

    def run(case, corner):
        out = OUT / "coupling" / f"{case}_{corner}"
        simulate("offset", corner, out, f"core={cases[case]}", config=COUPLING, options=("--samples", "1"))
        return sample_figures_of(out, "offset", corner, 1)["vos_uv"]

    jobs = [(case, corner) for case in cases for corner in corners]
    with ThreadPoolExecutor(max_workers=4) as pool:
        offsets = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    lines = ["# generated by make review-coupling (review/runs.py): the offset's change in uV for 1 fF from",
             f"# {COUPLING_SOURCE} onto the net, draw 1, extracted core, the larger of "
             + " and ".join(corners) + ", with each corner's figures", "[sensitivity]"]
    for net in COUPLING_NETS:
        changes = {corner: offsets[(net, corner)] - offsets[("none", corner)] for corner in corners}
        largest = max(changes.values(), key=abs)
        print(f"{net}: " + "  ".join(f"{corner} {change:+.3f} uV/fF" for corner, change in changes.items()))
        lines.append(f"{net} = {{{COUPLING_SOURCE} = {largest:.4f}}}  # "
                     + ", ".join(f"{corner} {change:+.4f}" for corner, change in changes.items()))
    print("offsets without a probe: " + "  ".join(f"{corner} {offsets[('none', corner)]:+.3f} uV" for corner in corners))
    SENSITIVITIES.write_text("\n".join(lines) + "\n")
    print(f"wrote {SENSITIVITIES.relative_to(ROOT)}")


def sample_figures_of(out, bench, corner, sample):
    folder = out / "spec" / bench / f"{corner}_sample_{sample}"
    return read_figures(folder / "post.log")


def d4(corners):
    settle = {}
    for corner in corners:
        figures = simulate("startup", corner, OUT / f"d4_startup_{corner}")
        settle[corner] = figures
        print(f"startup  {corner}  " + "  ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    # settle_us falls on clock edges, so corners can tie
    longest = max(figures["settle_us"] for figures in settle.values())
    slowest = [corner for corner in corners if settle[corner]["settle_us"] > longest - 1e-3]
    print(f"slowest start-up: {', '.join(slowest)}, settle_us={longest:.4g}")

    for corner in dict.fromkeys(["tt", *slowest]):
        figures = simulate("d4_startup", corner, OUT / f"d4_state_{corner}")
        print(f"d4_startup  {corner}  " + "  ".join(f"{name}={value:.4g}" for name, value in figures.items()))


def d7(corners):
    follower, open_loop = (edited_copy(f"d7/{case}", [REWIRES[case]]) for case in ("follower", "open_loop"))
    for corner in corners:
        held = sampled("d7_hold", corner, OUT / f"d7_hold_{corner}")
        offsets = sampled("d7_hold", corner, OUT / f"d7_follower_{corner}", f"cells={follower}")
        opened = sampled("d7_hold", corner, OUT / f"d7_open_hold_{corner}", f"cells={open_loop}")
        drifts = sampled("d7_drift", corner, OUT / f"d7_drift_{corner}", f"cells={open_loop}")
        closed = sampled("offset", corner, OUT / f"d7_offset_{corner}")

        print(f"{corner}: same draw in each copy, held output over 100 and the integrator pair's drawn vth shift")
        print("sample  held_uv  follower_held_uv  open_held_uv  offset_held_uv  "
              "pair_delvto_uv  follower_pair_delvto_uv  open_pair_delvto_uv")
        for sample, (cells, copy, opening, bench) in enumerate(zip(held, offsets, opened, closed), 1):
            print(f"{sample}  {cells['held_uv']:.4f}  {copy['held_uv']:.4f}  {opening['held_uv']:.4f}  "
                  f"{bench['held_uv']:.4f}  {cells['pair_delvto_uv']:.3f}  {copy['pair_delvto_uv']:.3f}  "
                  f"{opening['pair_delvto_uv']:.3f}")

        print(f"{corner}: residual ripple by draw")
        print("sample  vos_int_uv  drift_uv  equivalent_mv  dq_fc  predicted_mv  ripple_mv  ripple_over_predicted")
        rows = []
        for sample, (copy, drift, bench) in enumerate(zip(offsets, drifts, closed), 1):
            vos = copy["vos_int_uv"] * 1e-6
            equivalent = drift["equivalent_mv"] * 1e-3
            # the open-loop figure is 2 Vos_int + dQ / Csense, so dQ is what Vos_int leaves of it
            charge = CSENSE * (equivalent - 2 * vos)
            predicted = abs(equivalent)
            rows.append((sample, predicted, bench["ripple_mv"]))
            print(f"{sample}  {vos * 1e6:.2f}  {drift['drift_uv']:.3f}  {equivalent * 1e3:.4f}  {charge * 1e15:.4f}  "
                  f"{predicted * 1e3:.4f}  {bench['ripple_mv']:.4f}  {bench['ripple_mv'] / (predicted * 1e3):.3f}")
        sample, predicted, ripple = max(rows, key=lambda row: row[1])
        slope = np.polyfit([copy["vos_int_uv"] for copy in offsets], [drift["equivalent_mv"] for drift in drifts], 1)[0]
        print(f"{corner}: largest prediction in sample {sample}, {predicted * 1e3:.4f} mV, closed-loop ripple "
              f"{ripple:.4f} mV; equivalent ripple against vos_int, slope {slope * 1e3:.3f} (2 expected)")


def states(corners):
    for corner in corners:
        out = OUT / f"states_{corner}"
        samples = sampled("ripple_states", corner, out)
        print(f"{corner}: sample  ripple_low_mv  ripple_high_mv")
        for sample, figures in enumerate(samples, 1):
            print(f"{corner}  {sample}  {figures['ripple_low_mv']:.4f}  {figures['ripple_high_mv']:.4f}")
        low = max(range(SAMPLES), key=lambda index: samples[index]["ripple_low_mv"])
        high = max(range(SAMPLES), key=lambda index: samples[index]["ripple_high_mv"])
        worst = samples[high]["ripple_high_mv"]
        verdict = "over the limit" if worst > RIPPLE_LIMIT_MV else "met" if worst <= RIPPLE_GOAL_MV else "limit met, goal not"
        print(f"{corner}  largest ripple_low_mv={samples[low]['ripple_low_mv']:.4f} (sample {low + 1})  "
              f"largest ripple_high_mv={worst:.4f} (sample {high + 1}), {verdict} "
              f"({RIPPLE_LIMIT_MV:g} mV limit, {RIPPLE_GOAL_MV:g} mV goal)")

        record = read_record(out / "spec" / "ripple_states" / f"{corner}_sample_{low + 1}", "ripple_states.dat",
                             ["time", "vout"])
        kept = OUT / f"states_{corner}_low_worst.dat"
        np.savetxt(kept, np.column_stack([record.column("time"), record.column("vout")]), header="time vout",
                   comments="", fmt="%.9e")
        print(f"{corner}  record of sample {low + 1}: {kept.relative_to(ROOT)}")
        if corner == "tt":
            states_picture(kept, low + 1)


def states_picture(path, sample, period=5e-6):
    """Output at tt over four periods with the loop off and four with it on, for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = read_record(path.parent, path.name, ["time", "vout"])
    time, output = record.column("time"), record.column("vout")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for first, label in ((26, "rrl low"), (53, "rrl high")):
        shown = (time >= first * period) & (time <= (first + 4) * period)
        axes.plot((time[shown] - first * period) * 1e6, (output[shown] - np.mean(output[shown])) * 1e3, label=label)
    axes.set_xlabel("time from a rising clock edge (us)")
    axes.set_ylabel("output minus its mean (mV)")
    axes.set_title(f"Output ripple at tt, draw {sample}, input at ref")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ripple.png")
    plt.close(figure)


if __name__ == "__main__":
    runs = {"r1": (r1, ["tt", "ss_hot"]), "r2": (r2, CORNERS), "r6": (r6, ["tt"]), "r7": (r7, ["ss_hot"]),
            "stress": (stress, ["ff_hot"]),
            "crossings": (crossings, CROSSING_CORNERS), "fault_model": (fault_model, ["tt"]),
            "mismatch": (mismatch, ["tt"]), "stretch": (stretch, ["ss_cold", "ff_hot"]),
            "characterise": (characterise, CHARACTERISE_CORNERS),
            "d4": (d4, LOOP_CORNERS), "d7": (d7, ["tt"]), "states": (states, LOOP_CORNERS),
            "d5": (d5, None), "d6": (d6, RIPPLE_CORNERS), "overshoot": (overshoot, ["tt"]),
            "stopped": (stopped, ["tt"]), "coupling": (coupling, ["tt", "ss_hot"])}
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=runs)
    parser.add_argument("--corner", action="append", help="in place of the run's own corners")
    arguments = parser.parse_args()
    function, corners = runs[arguments.run]
    try:
        function(arguments.corner or corners)
    except RunFailed as error:
        sys.exit(str(error))
