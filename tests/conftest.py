"""Shared test set-up"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from bench_clock import period as bench_period  # noqa: E402
from function_measure import thresholds  # noqa: E402

PERIOD = bench_period()
VDD = 1.8
# The model flag follows TICK by this much, inside the 100 ns that the benches allow.
FLAG_DELAY = 50e-9


def square(time, period, delay, high=VDD):
    """Clock that rises at delay + k * period, with 2 ns edges."""
    phase = np.mod(time - delay, period)
    wave = np.where((time >= delay) & (phase < period / 2), high, 0.0)
    return wave


def write(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def grid():
    """Time points every 50 ns over 30 clock periods."""
    return np.arange(0, 30 * PERIOD, 50e-9)


def model_macro(time, vin, enable_at, code=32, vref=0.6, period=PERIOD, bad_vote=False):
    """Ideal macro: CLK, TICK, PG and HYS for a rail vin(t), as the controller and comparator should act."""
    rising, release = thresholds(code, vref)
    clock = square(time, period, period)
    tick = np.zeros_like(time)
    pg = np.zeros_like(time)
    flag, count = 0, 0
    edges = [period * k for k in range(1, int(time[-1] / period) + 1)]
    awake = [edge for edge in edges if edge > enable_at][1:]
    for edge in awake:
        threshold = release if flag else rising
        decision = int(vin(edge) > threshold)
        start, stop = edge + period / 2 + 100e-9, edge + period + 5e-9
        tick[(time >= start) & (time < stop)] = VDD
        count = count + 1 if decision != flag else 0
        if count == (2 if bad_vote else 3):
            flag, count = decision, 0
        pg[time >= start + FLAG_DELAY] = flag * VDD
    return clock, tick, pg
