"""Reading ngspice tables and finding crossings."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement that cannot be made from its input."""


def read_table(path, required):
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {}
    for wanted in required:
        if wanted.lower() not in names:
            raise MeasurementError(f"{path}: no column {wanted}")
        table[wanted] = rows[:, names.index(wanted.lower())]
    return table


def read_values(path, required):
    """Read 'name = value' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        try:
            values[name.strip().lower()] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in '{line.strip()}'") from None
    missing = [name for name in required if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    found = {name: values[name.lower()] for name in required}
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasurementError(f"{path}: a value is not finite")
    return found


def check_time(time):
    """Reject a time axis that does not strictly increase."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not strictly increase")


def crossings(time, value, level=0.0, start=-math.inf, stop=math.inf):
    """Return (time, direction) of each crossing of level, interpolated linearly.

    direction is +1 where value rises through level and -1 where it falls.
    """
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment <= stop:
            found.append((moment, 1 if v1 > v0 else -1))
    return found


def first_fall(time, value, level, what, start=-math.inf):
    """Moment of the first fall of value through level after start."""
    for moment, direction in crossings(time, value, level, start):
        if direction < 0:
            return moment
    raise MeasurementError(f"{what} never falls through {level:g}")


def sample(time, value, moments):
    """Interpolate value at each moment, all of which must lie inside the record."""
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasurementError("a sampling moment lies outside the record")
    return np.interp(moments, time, value)


def average(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))
