"""Waveform reading and edge measurement"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file or signal that cannot be measured."""


def read(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: the header must start with time and name each vector once")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} header columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def signal(waves, name):
    """One vector by its name, as v(name) or plain."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise WaveError(f"no vector {name} among {', '.join(sorted(waves))}")


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[index], values[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, when):
    """Value at a time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(when, time, values))


def logic_at(time, values, when, vdd):
    """Logic level at a time: 1, 0, or None between 30% and 70% of the supply."""
    volts = value_at(time, values, when)
    if volts >= 0.7 * vdd:
        return 1
    if volts <= 0.3 * vdd:
        return 0
    return None


def window_max(time, values, start, stop):
    """Largest value from start to stop, counting the interpolated ends."""
    if stop < start:
        raise WaveError(f"window ends at {stop:.6g} s before it starts at {start:.6g} s")
    inside = values[(time > start) & (time < stop)]
    ends = [value_at(time, values, start), value_at(time, values, min(stop, time[-1]))]
    return max([*inside, *ends])


def count_between(times, start, stop):
    """Number of event times from start up to stop."""
    return int(np.count_nonzero((times >= start) & (times < stop)))


def first_after(times, start):
    """First event time after start, or nan."""
    later = times[times > start]
    return float(later[0]) if len(later) else math.nan


def untimed_edges(edges, ticks, window):
    """Edges that come before any tick, or more than window after the last one."""
    late = 0
    for edge in edges:
        earlier = ticks[ticks <= edge]
        late += len(earlier) == 0 or edge - earlier[-1] > window
    return int(late)


def post(bench, measure, report):
    """Measure a bench's wrdata file and print its figures as lines 'name = value'. Returns the exit status."""
    parser = argparse.ArgumentParser(description=f"{bench} bench measurement")
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: {bench}.dat in $SIGNOFF_DIR)")
    args = parser.parse_args()
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.dat"
    try:
        results = measure(read(path))
    except WaveError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for line in report(results):
        print(line)
    return 0
