import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty data file")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    table = np.array(rows)
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasurementError(f"{path}: no column {name!r} (has {', '.join(header)})")
        columns[name] = table[:, header.index(key)]
    return columns


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
