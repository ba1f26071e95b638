# =============================================================================
# waves.py     Reading and sampling ngspice transient data
# =============================================================================

import math

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or a figure that can't be measured."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path} has no header starting with 'time'")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    """One named column, or a clear failure."""
    for key in (name, f"v({name})", name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no column {name!r} in the data ({', '.join(sorted(waves))})")


# -----------------------------------------------------------------------------
# Sampling
# -----------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Times where values cross level, linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    above = values > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after=-math.inf):
    """The first crossing later than after, or a failure."""
    times = crossings(time, values, level, direction)
    times = times[times > after]
    if times.size == 0:
        raise MeasureError(f"no {direction} through {level:g} after {after:g} s")
    return float(times[0])


def sample(time, values, at):
    """Values at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(f"sample time outside the record {time[0]:g} to {time[-1]:g} s")
    result = np.interp(at, time, values)
    return result if result.size != 1 else float(result[0])


def window(time, marker, level=0.5):
    """Start and end of the first interval where marker is above level."""
    start = first_crossing(time, marker, level, "rise")
    end = first_crossing(time, marker, level, "fall", after=start)
    return start, end
