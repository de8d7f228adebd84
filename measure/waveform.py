import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path, columns):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return parse(text, columns, path)


def parse(text, columns, path):
    """The same from the file's text; path names it in errors."""
    rows = [line.split() for line in text.split("\n") if line.strip()]
    if not rows or rows[0][0].lower() != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    if len(rows[0]) != len(columns) + 1:
        raise MeasureError(f"{path}: {len(rows[0]) - 1} columns, expected {len(columns)} ({' '.join(columns)})")

    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: ragged or too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, dict(zip(columns, data[:, 1:].T))


def window(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated in."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))


def mean(time, values, start, stop):
    times, part = window(time, values, start, stop)
    return np.trapezoid(part, times) / (stop - start)


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level (an array or a number) upwards or downwards."""
    above = values - level > 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    offset = values - level
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def command(name, file, add_options, measure):
    """Command line of a bench's post step: reads FILE in the run folder ($SIGNOFF_DIR) and prints 'name = value'
    lines, or exits non-zero with the reason."""
    parser = argparse.ArgumentParser(prog=f"python3 -m measure.{name}")
    parser.add_argument("--file", default=file)
    add_options(parser)
    options = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), options.file)
    try:
        found = measure(path, options)
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
