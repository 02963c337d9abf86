"""ngspice output readers"""

import math
import re
from pathlib import Path

import numpy as np


LINE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)\s*$")


class WaveError(Exception):
    """The file holds no table or figure that can be read."""


def table(path, names=(), rows=2, error=WaveError):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is also given as "scale". Every name in names must be in the header, every
    value must be a finite number, and the table must have at least rows rows. A failure raises
    error, so that each caller keeps its own exception.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no output file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        lines = [line.split() for line in handle if line.strip()]
    if not header or not all(name[0].isalpha() for name in header):
        raise error(f"{path}: the first line must name the columns")
    missing = [name for name in names if name not in header]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")

    # parse the table
    try:
        data = np.array(lines, dtype=float)
    except ValueError as failure:
        raise error(f"{path}: unreadable number ({failure})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < rows:
        raise error(f"{path}: expected {len(header)} columns and at least {rows} rows")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: a value is not finite")

    table = {name: data[:, index] for index, name in enumerate(header)}
    table["scale"] = data[:, 0]
    return table


def printed(log, names, error=WaveError):
    """Figures printed as 'name = value' in a run or post log; every name must be there and finite."""
    log = Path(log)
    if not log.is_file():
        raise error(f"no log {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match["name"] in names:
            try:
                value = float(match["value"])
            except ValueError:
                raise error(f"{log}: unreadable {match['name']} {match['value']!r}") from None
            if not math.isfinite(value):
                raise error(f"{log}: {match['name']} = {value} is not finite")
            found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{log}: no {', '.join(missing)}")
    return found
