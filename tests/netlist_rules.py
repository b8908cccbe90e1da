"""Rules read from the SPICE netlists: gate lengths and multipliers."""

import re
from pathlib import Path

MINIMUM_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def length_um(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    value = float(match.group(1))
    if not match.group(2):
        return value * 1e6
    return value * SCALE[match.group(2)]


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r";| \$ ", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((raw, line.strip()))
    return lines


def violations(path):
    found = []
    own = set()
    for _, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            own.add(words[1].lower())
    for _, line in logical_lines(path):
        words = line.split()
        name = words[0].lower()
        if not name.startswith("x"):
            continue
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        model = next((w.lower() for w in words[1:] if "=" not in w and w.lower() in MINIMUM_LENGTH_UM), None)
        if model:
            if "l" not in params:
                found.append(f"{name}: no length given")
            elif length_um(params["l"]) < MINIMUM_LENGTH_UM[model] - 1e-9:
                found.append(f"{name}: l={params['l']} under {MINIMUM_LENGTH_UM[model]} um")
        if "m" in params and float(params["m"]) != 1:
            found.append(f"{name}: m={params['m']}")
    return found
