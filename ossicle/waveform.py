import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in required:
        if name.lower() not in table:
            raise WaveformError(f"{path}: no column {name}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table
