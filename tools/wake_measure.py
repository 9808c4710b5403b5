"""Wake bench measurement"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from function_measure import GUARD_V, TICK_WINDOW, decode, flag_timing, thresholds  # noqa: E402

DECISIONS = 3
# PG is judged once the supply has ramped to this share of its final value.
SUPPLY_SHARE = 0.95


def supply_up(time, supply):
    """First time the supply is within 5% of its final value."""
    final = float(supply[-1])
    if supply[0] >= SUPPLY_SHARE * final:
        return float(time[0])
    return float(waves.crossings(time, supply, SUPPLY_SHARE * final, "rise")[0])


def one_case(data, case, vdd, period, rising, release, powered):
    """(valid_cycles, pg_low_max_v, pg_untimed_edges) of one macro of the bench."""
    time = data["time"]
    enable = waves.crossings(time, waves.signal(data, f"en{case}"), vdd / 2, "rise")
    if len(enable) != 1:
        raise waves.WaveError(f"EN of case {case} rises {len(enable)} times; the bench raises it once")
    if enable[0] < powered:
        raise waves.WaveError(f"EN of case {case} rises before the supply has ramped up")
    volts = float(np.median(waves.signal(data, f"vin{case}")))
    if release - GUARD_V < volts < rising + GUARD_V:
        raise waves.WaveError(f"case {case}: the rail at {volts:.4f} V is too near a threshold to expect a PG")
    above = volts >= rising + GUARD_V
    pg = waves.signal(data, f"pg{case}")
    all_ticks = waves.crossings(time, waves.signal(data, f"tick{case}"), vdd / 2, "rise")
    untimed = flag_timing(time, [pg, waves.signal(data, f"hys{case}")], all_ticks, enable[0], vdd)
    ticks = all_ticks[all_ticks > enable[0]]
    pg_rise = waves.first_after(waves.crossings(time, pg, vdd / 2, "rise"), enable[0])
    decided = ticks[DECISIONS - 1] if len(ticks) >= DECISIONS else math.nan
    low_until = decided if above else time[-1]
    pg_low = waves.window_max(time, pg, powered, low_until) if not math.isnan(low_until) else math.nan

    if math.isnan(decided):
        print(f"wake: case {case} took {len(ticks)} decisions, fewer than {DECISIONS}")
        valid = math.nan
    elif above and (math.isnan(pg_rise) or pg_rise < decided):
        print(f"wake: case {case}, rail above the threshold, PG rose at {pg_rise:.6g} s, third decision at {decided:.6g} s")
        valid = math.nan
    elif not above and not math.isnan(pg_rise):
        print(f"wake: case {case}, rail below the threshold, PG rose at {pg_rise:.6g} s")
        valid = math.nan
    else:
        valid = ((pg_rise if above else decided) - enable[0]) / period
    side = "above" if above else "below"
    print(f"wake: case {case}, rail {volts:.3f} V ({side}), EN at {enable[0]:.6g} s, valid after {valid:.3f} cycles, "
          f"PG low up to {pg_low:.4f} V, {untimed} PG or HYS edges not within {TICK_WINDOW * 1e9:.0f} ns of TICK")
    return valid, pg_low, untimed


def measure(data):
    time = data["time"]
    supply = waves.signal(data, "vdd")
    vdd = float(supply[-1])
    powered = supply_up(time, supply)
    vref = float(np.median(waves.signal(data, "vref")))
    clock_edges = waves.crossings(time, waves.signal(data, "clk"), vdd / 2, "rise")
    if len(clock_edges) < 3:
        raise waves.WaveError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock_edges)))
    code = decode([waves.logic_at(time, waves.signal(data, f"code{bit}"), time[-1], vdd) for bit in range(6)])
    rising, release = thresholds(code, vref)
    cases = [case for case in range(1, 100) if f"v(en{case})" in data or f"en{case}" in data]
    if not cases:
        raise waves.WaveError("no vector en1: the bench names its cases en1, en2 and so on")
    return [one_case(data, case, vdd, period, rising, release, powered) for case in cases]


def main():
    return waves.post("wake", measure, lambda results: [line for valid, pg_low, untimed in results for line in (
        f"valid_cycles = {valid:.4f}", f"pg_low_max_v = {pg_low:.4f}", f"pg_untimed_edges = {untimed}")])


if __name__ == "__main__":
    sys.exit(main())
