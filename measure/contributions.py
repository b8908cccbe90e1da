import re
from pathlib import Path

from . import MeasureError

LINE = re.compile(r"(\S+) = ([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)$", re.IGNORECASE)
DEVICE = re.compile(r"onoise_\w\.(?:xdut\.)?([\w.]+)\.(?:nsg13_hv_[np]mos|nr1)")

# instance paths by group, first match wins
GROUPS = [
    ("pair", r"xamp\.xcore\.xstage\.xp[ab]\d"),
    ("tail", r"xamp\.xcore\.xstage\.xtail"),
    ("sinks", r"xamp\.xcore\.xstage\.xsink"),
    ("mirror", r"xamp\.xcore\.xstage\.xmir"),
    ("cascodes", r"xamp\.xcore\.xstage\.x[np]cas"),
    ("input_chopper", r"xamp\.xcore\.xchin\."),
    ("fold_load_choppers", r"xamp\.xcore\.xch(fold|load)\."),
    ("divider", r"xdivider\."),
    ("bias", r"xamp\.xbias\."),
    ("class_ab", r"xamp\.xcontrol\."),
    ("output", r"xamp\.xoutput\."),
    ("ripple_loop", r"xamp\.xcore\.xripple\."),
]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing from {path.parent}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path.name}: no {name}")
    return values


def grouped(values):
    """Input-referred density of each group of devices, root sum of squares."""
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    squares = {name: 0.0 for name, _ in GROUPS}
    squares["other"] = 0.0
    devices = 0
    for key, output in values.items():
        match = DEVICE.fullmatch(key)
        if not match:
            continue
        devices += 1
        group = next((name for name, pattern in GROUPS if re.match(pattern, match.group(1))), "other")
        squares[group] += (output / gain) ** 2
    if devices == 0:
        raise MeasureError("no device contributions (noise run without points per summary)")

    total = sum(squares.values()) ** 0.5
    if abs(total / values["inoise_spectrum"] - 1) > 0.01:
        raise MeasureError(f"device contributions add to {total:g} V/rtHz, total is {values['inoise_spectrum']:g}")
    return {name: square ** 0.5 for name, square in squares.items()}
