import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.interpolation import loglog
from measure.records import read_record

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/model"
PARENTS = ("opamp", "firmchop")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TRANSISTOR_DECK = ROOT / "benches/main.sp"
CELL_INCLUDE = ".include ../cells/firmchop.spice"
HELD = "held.sp"
HELD_PROBE = "xdut.xamp"


def prepare(folder, header, netlist):
    """Header and cells of the run under the names that the decks include, the parents without their
    .include lines, and the kit's OSDI models for ngspice run here."""
    folder = Path(folder)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source or not Path(source).is_file():
            raise MeasureError(f"{name}: the run's file {source!r} is missing")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)

    # a parent drawn and extracted comes in the run's netlist already, and a second definition
    # would shadow it
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    lines = []
    for parent in PARENTS:
        if parent in defined:
            continue
        lines += [line for line in (ROOT / "cells" / f"{parent}.spice").read_text().splitlines()
                  if not line.lower().startswith(".include")]
    (folder / "parents.spice").write_text("\n".join(lines) + "\n")

    # an extracted firmchop is flat, where the opamp's gp is the net xamp_gp
    if "firmchop" in defined:
        held = (DECKS / HELD).read_text()
        (folder / HELD).write_text(held.replace(f"{HELD_PROBE}.", f"{HELD_PROBE}_"))

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    models = [Path(kit) / "ihp-sg13g2/libs.tech/ngspice/osdi" / name for name in OSDI]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"{model}: missing")
    (folder / ".spiceinit").write_text("".join(f"osdi '{model}'\n" for model in models))


def transistor_deck(folder):
    """The main bench's own deck, its cells taken from the netlist of the run."""
    text = TRANSISTOR_DECK.read_text()
    if CELL_INCLUDE not in text:
        raise MeasureError(f"{TRANSISTOR_DECK.name}: no line '{CELL_INCLUDE}'")
    includes = ".include header.spice\n.include cells.spice\n.include parents.spice"
    (Path(folder) / "amplifier.sp").write_text(text.replace(CELL_INCLUDE, includes))
    return "amplifier.sp"


def simulate(folder, deck):
    folder = Path(folder)
    if not (folder / deck).is_file():
        shutil.copy(DECKS / deck, folder / deck)
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{deck}: ngspice failed, {reason} (see {log.name})")


def operating_point(folder):
    high = read_record(folder, "held_high.dat", ["vout", "vgp", "vgn"], rows=1, increasing=False)
    low = read_record(folder, "held_low.dat", ["vout"], rows=1, increasing=False)
    point = {name: high.column(name)[-1] for name in ("vgp", "vgn")}
    point["out_high_phase"] = high.column("vout")[-1]
    point["out_low_phase"] = low.column("vout")[-1]
    (Path(folder) / "operating.spice").write_text(
        f".param vgp={point['vgp']:.9g} vgn={point['vgn']:.9g}\n")
    return point


def low_frequency(folder, name):
    """Real part at the lowest frequency of an .ac transfer that must be real there."""
    record = read_record(folder, name, ["frequency", "transfer_re", "transfer_im"])
    real, imaginary = record.column("transfer_re")[0], record.column("transfer_im")[0]
    if abs(imaginary) > 0.05 * abs(real):
        raise MeasureError(f"{name}: {record.column('frequency')[0]:g} Hz is not low enough, "
                           f"imaginary part {imaginary:g} against real {real:g}")
    return real


def first_stage(folder):
    """gm1 and go1, taken as the current that the stage delivers into gp and gn."""
    gm1 = -low_frequency(folder, "gm1.dat")
    go1 = -low_frequency(folder, "go1.dat")
    if gm1 <= 0:
        raise MeasureError(f"gm1.dat: transconductance {gm1:g} S, the stage must pull gp and gn down for a positive input")
    if go1 <= 0:
        raise MeasureError(f"go1.dat: output conductance {go1:g} S is not positive")
    return {"gm1_s": gm1, "go1_s": go1}


def output_stage(folder, miller_band=(1e4, 1e6)):
    record = read_record(folder, "output_stage.dat", ["frequency", "gain_re", "gain_im", "miller_im"])
    frequency = record.column("frequency")
    response = record.column("gain_re") + 1j * record.column("gain_im")

    # the stage inverts
    gain = -response[0].real
    if gain <= 1:
        raise MeasureError(f"output_stage.dat: gain {gain:g} at {frequency[0]:g} Hz, an inverting gain above 1 expected")
    magnitude = np.abs(response) / gain
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("output_stage.dat: the gain never falls 3 dB within the sweep")
    index = below[0]
    pole = np.exp(np.interp(np.log(1 / np.sqrt(2)), np.log(magnitude[[index, index - 1]]),
                            np.log(frequency[[index, index - 1]])))

    band = (frequency >= miller_band[0]) & (frequency <= miller_band[1])
    if band.sum() < 2:
        raise MeasureError(f"output_stage.dat: fewer than two points from {miller_band[0]:g} to {miller_band[1]:g} Hz")
    capacitance = record.column("miller_im")[band] / (2 * np.pi * frequency[band])
    if capacitance.min() <= 0 or capacitance.max() > 1.05 * capacitance.min():
        raise MeasureError(f"output_stage.dat: miller capacitance from {capacitance.min():g} to "
                           f"{capacitance.max():g} F over the band, one positive value expected")

    limits = read_record(folder, "limits.dat", ["out_high", "out_low"], rows=1, increasing=False)
    high, low = limits.column("out_high")[-1], limits.column("out_low")[-1]
    if not low < high:
        raise MeasureError(f"limits.dat: low limit {low:g} V is not below the high limit {high:g} V")
    return {"a2": gain, "f2_hz": pole, "cc_f": float(np.median(capacitance)), "out_low_v": low, "out_high_v": high}


def divider(folder):
    beta = read_record(folder, "divider.dat", ["beta"], rows=1, increasing=False).column("beta")[-1]
    if not 0 < beta < 1:
        raise MeasureError(f"divider.dat: ratio {beta:g} outside 0 to 1")
    return {"beta": beta}


def noise(folder, white_at=200e3, flicker_band=(1.0, 1e3), flicker_share=4.0):
    """White density at the chop frequency, and a power law fitted to the excess over it at low frequency."""
    record = read_record(folder, "noise.dat", ["frequency", "inoise_spectrum"])
    frequency, density = record.column("frequency"), record.column("inoise_spectrum")
    try:
        white = loglog(frequency, density, white_at)
    except MeasureError as error:
        raise MeasureError(f"noise.dat: {error}") from None

    excess = density ** 2 - white ** 2
    inside = (frequency >= flicker_band[0]) & (frequency <= flicker_band[1]) & (excess > (flicker_share - 1) * white ** 2)
    if inside.sum() < 4:
        raise MeasureError(f"noise.dat: fewer than four points from {flicker_band[0]:g} to {flicker_band[1]:g} Hz "
                           f"where flicker stands {flicker_share:g} times above the white density")
    slope, intercept = np.polyfit(np.log(frequency[inside]), np.log(excess[inside]), 1)
    exponent = -slope
    if not 0.5 <= exponent <= 2:
        raise MeasureError(f"noise.dat: flicker falls as f^-{exponent:.3g}, not between f^-0.5 and f^-2")
    corner = np.exp(intercept / exponent) / white ** (2 / exponent)
    return {"en_white_v": float(white), "fc_hz": float(corner), "flicker_exponent": float(exponent)}
