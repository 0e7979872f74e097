import math
from pathlib import Path

import numpy as np

from . import MeasureError


class Waves:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"no vector {name} in the waveform")
        return self.columns[key]

    def window(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        return Waves({name: values[keep] for name, values in self.columns.items()})


def read(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} has no header of vector names starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time does not increase")
    # at a breakpoint ngspice can place two time points closer than the printed digits; the later
    # of two rows with one time stamp is kept
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path} holds fewer than two distinct time points")
    waves = Waves({name: data[:, index] for index, name in enumerate(names)})
    for name in needed:
        waves[name]
    return waves


def merge(first, second):
    """Columns of two files written by one run, which must share their time points."""
    if len(first.time) != len(second.time) or np.any(first.time != second.time):
        raise MeasureError("the two waveform files do not share their time points")
    return Waves(second.columns | first.columns)


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)
