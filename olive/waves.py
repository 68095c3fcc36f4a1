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


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("a waveform needs at least two time points")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise MeasurementError(f"time runs backwards after {time[step]:.6g} s")
    return time


def swing(values):
    values = np.asarray(values, dtype=float)
    return float(values.max() - values.min())


def logic_threshold(values, name, clock_swing=None):
    """Midpoint of a logic waveform's own low and high levels."""
    values = np.asarray(values, dtype=float)
    low, high = float(values.min()), float(values.max())
    if not high > low:
        raise MeasurementError(f"{name} stays at {low:.6g} V and never switches")

    # refuse a column that swings less than half of clk, because a stuck output
    # sliced at its own ripple reads as random bits
    if clock_swing is not None and high - low < 0.5 * clock_swing:
        raise MeasurementError(
            f"{name} swings {high - low:.6g} V, less than half of the {clock_swing:.6g} V of clk")
    return (low + high) / 2


def crossings(time, values, threshold, rising=True):
    """Interpolated times at which values crosses threshold in one direction."""
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasurementError("a waveform and its time axis differ in length")
    above = values >= threshold
    if rising:
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[steps], values[steps + 1]
    fraction = (threshold - start) / (stop - start)
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def sample(time, values, at):
    time = check_time(time)
    at = np.asarray(at, dtype=float)
    outside = at[(at < time[0]) | (at > time[-1])]
    if outside.size:
        raise MeasurementError(
            f"a sample at {outside[0]:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(at, time, np.asarray(values, dtype=float))


def logic_at(time, values, at, name, clock_swing=None):
    threshold = logic_threshold(values, name, clock_swing)
    return sample(time, values, at) >= threshold
