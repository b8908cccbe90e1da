import re
from pathlib import Path

import numpy as np

from . import MeasureError

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
FIGURE_LINE = re.compile(rf"(\w+) = ({NUMBER})")


class Record:
    def __init__(self, name, names, table):
        self.name = name
        self.names = names
        self.table = table

    def __len__(self):
        return self.table.shape[0]

    def column(self, name):
        matches = [index for index, header in enumerate(self.names) if header == name]
        if not matches:
            raise MeasureError(f"{self.name}: no column {name} (has {' '.join(self.names)})")
        if len(matches) > 1:
            raise MeasureError(f"{self.name}: column {name} appears {len(matches)} times")
        return self.table[:, matches[0]]


def read_record(directory, name, columns, rows=2, increasing=True):
    path = Path(directory) / name
    if not path.is_file():
        raise MeasureError(f"{name}: missing from {directory}")

    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{name}: empty")

    # wrdata writes names in lower case
    names = lines[0][1].lower().split()
    if any(re.fullmatch(NUMBER, header) for header in names):
        raise MeasureError(f"{name}: first line holds numbers, not column names (set wr_vecnames)")

    row = re.compile(r"\s*" + r"\s+".join([NUMBER] * len(names)) + r"\s*")
    for number, line in lines[1:]:
        if not row.fullmatch(line):
            raise MeasureError(f"{name}: line {number} is not {len(names)} numbers: {line.strip()[:60]!r}")
    table = np.array([line.split() for _, line in lines[1:]], dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(table)):
        number = lines[1 + int(np.argmin(np.all(np.isfinite(table), axis=1)))][0]
        raise MeasureError(f"{name}: line {number} holds a non-finite value")

    if len(table) < rows:
        raise MeasureError(f"{name}: {len(table)} rows, at least {rows} needed")

    record = Record(name, names, table)
    for column in columns:
        record.column(column)

    if increasing and not np.all(np.diff(table[:, 0]) > 0):
        number = lines[2 + int(np.argmin(np.diff(table[:, 0]) > 0))][0]
        raise MeasureError(f"{name}: scale {names[0]} does not increase at line {number}")
    return record


def read_figures(path):
    """Figures that a post script printed, one "name = number" a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    figures = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or not np.isfinite(float(match[2])):
            raise MeasureError(f"{path}: line {line_number} is not 'name = number': {line.strip()[:60]!r}")
        if match[1] in figures:
            raise MeasureError(f"{path}: {match[1]} printed twice")
        figures[match[1]] = float(match[2])
    if not figures:
        raise MeasureError(f"{path}: no figure")
    return figures
