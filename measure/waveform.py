import math

import numpy


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise WaveformError(f"{path} holds no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveformError(f"{path} has rows of unequal length")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} holds a field that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in lower:
            raise WaveformError(f"{path} has no column {name}")
        columns[name] = table[:, lower.index(name.lower())]
    time = columns["time"]
    if len(time) < 2 or numpy.any(numpy.diff(time) < 0):
        raise WaveformError(f"{path} has a time column that is not increasing")
    return columns


def window(columns, start, stop):
    """The samples from start to stop, with both ends interpolated in."""
    time = columns["time"]
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    cut = {}
    for name, values in columns.items():
        ends = numpy.interp([start, stop], time, values)
        cut[name] = numpy.concatenate([[ends[0]], values[inside], [ends[1]]])
    return cut


def value_at(time, values, when):
    slack = 1e-9 * max(abs(time[-1]), 1e-12)
    if when < time[0] - slack or when > time[-1] + slack:
        raise WaveformError(f"{when:g} s is outside the run")
    return float(numpy.interp(when, time, values))


def finite(number):
    return number is not None and math.isfinite(number)
