import json
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, benches

from . import blocks, simulate

VIN = 1e-3
SKIP = benches.SKIP
COUNT = benches.COUNT
BLOCK_DECKS = ("first_stage.sp", "output_stage.sp", "divider.sp", "noise.sp")


def parameters(folder, vdd):
    blocks.simulate(folder, blocks.HELD)
    point = blocks.operating_point(folder)
    for deck in BLOCK_DECKS:
        blocks.simulate(folder, deck)

    found = {"vdd_v": vdd}
    found.update(blocks.first_stage(folder))
    found.update(blocks.output_stage(folder))
    found.update(blocks.divider(folder))
    found.update(blocks.noise(folder))

    # the part of the offset that the clock phase turns over, referred to the input
    found["vos_held_v"] = (point["out_high_phase"] - point["out_low_phase"]) / 2 * found["beta"]
    return {name: float(value) for name, value in found.items()}


def compare(folder, found):
    blocks.simulate(folder, blocks.transistor_deck(folder))
    transistor_gain = dict(benches.main(folder, SKIP, COUNT))["gain"]

    # the model has no rrl, so it averages the periods that the transistors' window found after rrl rose
    first = benches.window_start(folder, "main.dat", SKIP)
    result = simulate.run(found, VIN, first + COUNT, Path(folder) / "model")
    model_gain = result.average(first, COUNT) / VIN
    return model_gain, transistor_gain


def figures(found, model_gain, transistor_gain):
    return [
        ("error_pct", (model_gain / transistor_gain - 1) * 100),
        ("model_gain", model_gain),
        ("transistor_gain", transistor_gain),
        ("gm1_us", found["gm1_s"] * 1e6),
        ("a1_db", 20 * np.log10(found["gm1_s"] / found["go1_s"])),
        ("a2", found["a2"]),
        ("f2_khz", found["f2_hz"] / 1e3),
        ("cc_pf", found["cc_f"] * 1e12),
        ("divider_gain", 1 / found["beta"]),
        ("vos_held_uv", found["vos_held_v"] * 1e6),
        ("en_white_nv", found["en_white_v"] * 1e9),
        ("fc_khz", found["fc_hz"] / 1e3),
        ("flicker_exponent", found["flicker_exponent"]),
    ]


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = float(environ.get("SIGNOFF_VDD", "nan"))
        if not np.isfinite(vdd):
            raise MeasureError("SIGNOFF_VDD is not set")

        blocks.prepare(folder, environ.get("SIGNOFF_HEADER"), environ.get("SIGNOFF_NETLIST"))
        found = parameters(folder, vdd)
        (Path(folder) / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
        results = figures(found, *compare(folder, found))
        for name, value in results:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"model bench: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
