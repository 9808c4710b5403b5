"""Shared test set-up"""

import math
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
# PGB and HYSB fall this long after ENB.
GATE_DELAY = 5e-9


def square(time, period, delay, high=VDD):
    """Clock that rises at delay + k * period, with 2 ns edges."""
    phase = np.mod(time - delay, period)
    wave = np.where((time >= delay) & (phase < period / 2), high, 0.0)
    return wave


def write(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(columns[name], np.shape(columns["time"])) for name in names])
    header = " ".join(f"{name:>16}" for name in names)
    np.savetxt(path, rows, fmt="% .8e", delimiter=" ", header=header, comments="")
    return path


@pytest.fixture
def grid():
    """Time points every 50 ns over 30 clock periods."""
    return np.arange(0, 30 * PERIOD, 50e-9)


def vote(decision, flag, count, votes):
    """Flag and disagree count after one decision of a vote that toggles on the votes-th disagreement."""
    count = count + 1 if decision != flag else 0
    if count == votes:
        return decision, 0
    return flag, count


def model_macro(time, vin, vinb, enable_at, enable_b_at=None, enable_b_off=None, code=32, code_b=16, vref=0.6,
                period=PERIOD, votes=3, votes_b=3, stale_b=False):
    """Ideal two-channel macro for rails vin(t) and vinb(t), as the controller and comparator should act.

    Returns the vectors clk, en, enb, tick, pg, hys, pgb and hysb. ENB rises at enable_b_at (with EN when None)
    and falls at enable_b_off. With stale_b, channel B counts its last decision at every TICK while RUNB is low.
    """
    enable_b_at = enable_at if enable_b_at is None else enable_b_at
    enable_b_off = math.inf if enable_b_off is None else enable_b_off
    rising, release = thresholds(code, vref)
    rising_b, release_b = thresholds(code_b, vref)
    columns = {"clk": square(time, period, period), "en": np.where(time > enable_at, VDD, 0.0),
               "enb": np.where((time > enable_b_at) & (time <= enable_b_off), VDD, 0.0)}
    columns.update({name: np.zeros_like(time) for name in ("tick", "pg", "hys", "pgb", "hysb")})

    # synchronisers, two flops each
    edges = period * np.arange(1, int(time[-1] / period) + 1)
    run_at = edges[edges > enable_at][1]
    sync_b_at = edges[edges > max(enable_at, enable_b_at)][1]

    flag = count = flag_b = count_b = 0
    decision_b, held_b = 1, False
    for edge in edges[edges >= run_at]:
        run_b = sync_b_at <= edge < enable_b_off or held_b
        decision = int(vin(edge) > (release if flag else rising))
        if run_b:
            decision_b = int(vinb(edge) > (release_b if flag_b else rising_b))
        tick = edge + period / 2 + 100e-9
        columns["tick"][(time >= tick) & (time < edge + period + 5e-9)] = VDD

        # vote on the rising TICK
        flag, count = vote(decision, flag, count, votes)
        if enable_b_at < tick < enable_b_off and (run_b or stale_b):
            flag_b, count_b = vote(decision_b, flag_b, count_b, votes_b)
        else:
            flag_b, count_b = 0, 0
        held_b = sync_b_at <= tick < enable_b_off
        for name, value in (("pg", flag), ("hys", flag), ("pgb", flag_b), ("hysb", flag_b)):
            columns[name][time >= tick + FLAG_DELAY] = value * VDD

    # PGB and HYSB clear as ENB falls
    for name in ("pgb", "hysb"):
        columns[name][time >= enable_b_off + GATE_DELAY] = 0.0
    return columns


def code_columns(time, code, prefix):
    """Static code pins prefix0 to prefix5."""
    return {f"v({prefix}{bit})": np.full_like(time, VDD * ((code >> bit) & 1)) for bit in range(6)}
