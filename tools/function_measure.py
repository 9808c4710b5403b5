"""Function bench measurement"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from banks import HYSTERESIS_UNITS, OFFSET_UNITS, RAIL_UNITS  # noqa: E402


# A level this close to a threshold has no expected PG.
GUARD_V = 0.005
# Decisions are counted from this many clock periods into a level.
SETTLE_PERIODS = 4.5
# PG and HYS change only this soon after a rising TICK.
TICK_WINDOW = 100e-9


def thresholds(code, vref):
    """Rising and release thresholds of a code, in volts at the rail."""
    rising = vref * (OFFSET_UNITS + HYSTERESIS_UNITS + code) / RAIL_UNITS
    release = vref * (OFFSET_UNITS + code) / RAIL_UNITS
    return rising, release


def decode(levels):
    """Code from the six CODE pin levels, bit 0 first."""
    return sum(bit << index for index, bit in enumerate(levels))


def levels(time, rail, tolerance=1e-3):
    """Spans of a stepped rail as (start, stop, volts), each held to within tolerance."""
    spans, start = [], 0
    for index in range(1, len(rail) + 1):
        if index == len(rail) or abs(rail[index] - rail[start]) > tolerance:
            spans.append((time[start], time[index - 1], float(np.median(rail[start:index]))))
            start = index
    return [span for span in spans if span[1] > span[0]]


def expected_flag(volts, rising, release):
    """PG that a settled rail must give, or None in the guard band."""
    if volts >= rising + GUARD_V:
        return 1
    if volts <= release - GUARD_V:
        return 0
    if release + GUARD_V <= volts <= rising - GUARD_V:
        return "hold"
    return None


def measure(data):
    time = data["time"]
    vdd = float(np.median(waves.signal(data, "vdd")))
    vref = float(np.median(waves.signal(data, "vref")))
    code = decode([waves.logic_at(time, waves.signal(data, f"code{bit}"), time[-1], vdd) for bit in range(6)])
    rising, release = thresholds(code, vref)
    print(f"function: code {code}, rising {rising:.4f} V, release {release:.4f} V")

    clock_edges = waves.crossings(time, waves.signal(data, "clk"), vdd / 2, "rise")
    ticks = waves.crossings(time, waves.signal(data, "tick"), vdd / 2, "rise")
    enable = waves.crossings(time, waves.signal(data, "en"), vdd / 2, "rise")
    if len(enable) != 1:
        raise waves.WaveError(f"EN rises {len(enable)} times; the bench raises it once")
    if len(clock_edges) < 3:
        raise waves.WaveError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock_edges)))
    pg, hys = waves.signal(data, "pg"), waves.signal(data, "hys")
    pg_edges = edges(time, pg, vdd)
    untimed = flag_timing(time, [pg, hys], ticks, enable[0], vdd)
    print(f"function: {untimed} PG or HYS edges while EN is high follow no rising TICK within "
          f"{TICK_WINDOW * 1e9:.0f} ns")

    errors, checks, toggles = 0, 0, []
    flag = 0
    for start, stop, volts in levels(time, waves.signal(data, "vin")):
        begin = max(start, enable[0]) + SETTLE_PERIODS * period
        wanted = expected_flag(volts, rising, release)
        if wanted is None:
            toggles.append(waves.count_between(pg_edges, start + period, stop))
            print(f"function: {volts:.4f} V at a threshold, {toggles[-1]} PG edges")
            continue
        instants = [edge for edge in clock_edges if begin <= edge < stop]
        for instant in instants:
            state = waves.logic_at(time, pg, instant, vdd)
            target = flag if wanted == "hold" else wanted
            errors += state != target or waves.logic_at(time, hys, instant, vdd) != state
            checks += 1
            flag = state if state is not None else flag
        print(f"function: {volts:.4f} V, PG checked at {len(instants)} edges, {errors} errors so far")
    if checks == 0:
        raise waves.WaveError("no settled level was long enough to check")
    return {"pg_errors": errors, "pg_checks": checks, "conversion_errors": conversion_errors(clock_edges, ticks),
            "pg_toggles_at_trip": max(toggles) if toggles else None, "pg_untimed_edges": untimed}


def edges(time, values, vdd):
    """Rising and falling crossings of half the supply, in time order."""
    return np.sort(np.concatenate([waves.crossings(time, values, vdd / 2, edge) for edge in ("rise", "fall")]))


def flag_timing(time, signals, ticks, enabled, vdd):
    """Edges of the signals after EN rose that do not follow a rising TICK within TICK_WINDOW."""
    late = 0
    for values in signals:
        moments = edges(time, values, vdd)
        late += waves.untimed_edges(moments[moments > enabled], ticks, TICK_WINDOW)
    return late


def conversion_errors(clock_edges, ticks):
    """Clock cycles, from the first conversion on, that hold other than one TICK."""
    if len(ticks) == 0:
        raise waves.WaveError("TICK never rose, so the macro never converted")
    first = np.searchsorted(clock_edges, ticks[0]) - 1
    if first < 0:
        raise waves.WaveError("TICK rose before the first clock edge")
    cycles = zip(clock_edges[first:-1], clock_edges[first + 1:])
    return sum(waves.count_between(ticks, start, stop) != 1 for start, stop in cycles)


def main():
    return waves.post("function", measure, lambda figures: [f"{name} = {value}" for name, value in figures.items()
                                                          if value is not None])


if __name__ == "__main__":
    sys.exit(main())
