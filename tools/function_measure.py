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
# Vectors of each channel: rail, flag, hysteresis and the prefix of its code pins.
CHANNELS = {"A": ("vin", "pg", "hys", "code"), "B": ("vinb", "pgb", "hysb", "codeb")}


def thresholds(code, vref):
    """Rising and release thresholds of a code, in volts at the rail."""
    rising = vref * (OFFSET_UNITS + HYSTERESIS_UNITS + code) / RAIL_UNITS
    release = vref * (OFFSET_UNITS + code) / RAIL_UNITS
    return rising, release


def decode(levels):
    """Code from the six CODE pin levels, bit 0 first."""
    return sum(bit << index for index, bit in enumerate(levels))


def read_code(data, prefix, vdd):
    """Code on the pins prefix0 to prefix5 at the end of the record."""
    time = data["time"]
    bits = [waves.logic_at(time, waves.signal(data, f"{prefix}{bit}"), time[-1], vdd) for bit in range(6)]
    if None in bits:
        raise waves.WaveError(f"{prefix.upper()} pins {bits} are not all at a logic level")
    return decode(bits)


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


def raised_once(time, values, name, vdd):
    """Time of the one rising edge of an enable that the bench raises and then holds."""
    rises = waves.crossings(time, values, vdd / 2, "rise")
    falls = waves.crossings(time, values, vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 0:
        raise waves.WaveError(f"{name} rises {len(rises)} and falls {len(falls)} times; "
                              "the bench raises it once and holds it")
    return float(rises[0])


def check_channel(data, label, enabled, clock_edges, period, vdd, vref):
    """(errors, checks, flag edges at each level at a threshold) of one channel."""
    rail_name, flag_name, hysteresis_name, prefix = CHANNELS[label]
    time = data["time"]
    code = read_code(data, prefix, vdd)
    rising, release = thresholds(code, vref)
    flag_text = flag_name.upper()
    print(f"function: channel {label}, code {code}, rising {rising:.4f} V, release {release:.4f} V")

    flag, hysteresis = waves.signal(data, flag_name), waves.signal(data, hysteresis_name)
    flag_edges = edges(time, flag, vdd)
    errors, checks, toggles = 0, 0, []
    state = 0
    for start, stop, volts in levels(time, waves.signal(data, rail_name)):
        wanted = expected_flag(volts, rising, release)
        if wanted is None:
            toggles.append(waves.count_between(flag_edges, start + period, stop))
            print(f"function: channel {label}, {volts:.4f} V at a threshold, {toggles[-1]} {flag_text} edges")
            continue
        begin = max(start, enabled) + SETTLE_PERIODS * period
        instants = [edge for edge in clock_edges if begin <= edge < stop]
        for instant in instants:
            seen = waves.logic_at(time, flag, instant, vdd)
            target = state if wanted == "hold" else wanted
            errors += seen != target or waves.logic_at(time, hysteresis, instant, vdd) != seen
            checks += 1
            state = seen if seen is not None else state
        print(f"function: channel {label}, {volts:.4f} V, {flag_text} checked at {len(instants)} edges, "
              f"{errors} errors so far")
    if checks == 0:
        raise waves.WaveError(f"channel {label} has no settled level long enough to check")
    if not toggles:
        raise waves.WaveError(f"channel {label} has no level at a threshold, so its toggles cannot be counted")
    return errors, checks, toggles


def measure(data):
    time = data["time"]
    vdd = float(np.median(waves.signal(data, "vdd")))
    vref = float(np.median(waves.signal(data, "vref")))
    clock_edges = waves.crossings(time, waves.signal(data, "clk"), vdd / 2, "rise")
    ticks = waves.crossings(time, waves.signal(data, "tick"), vdd / 2, "rise")
    if len(clock_edges) < 3:
        raise waves.WaveError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock_edges)))

    # Channel B runs only once both enables are high.
    enable = raised_once(time, waves.signal(data, "en"), "EN", vdd)
    enable_b = raised_once(time, waves.signal(data, "enb"), "ENB", vdd)
    enabled = {"A": enable, "B": max(enable, enable_b)}

    # Check the flags edge by edge
    errors, checks, toggles = 0, 0, {}
    for label in CHANNELS:
        result = check_channel(data, label, enabled[label], clock_edges, period, vdd, vref)
        errors, checks = errors + result[0], checks + result[1]
        toggles[label] = max(result[2])

    # Time the flag edges against TICK
    untimed = 0
    for label, (_, flag_name, hysteresis_name, _) in CHANNELS.items():
        signals = [waves.signal(data, flag_name), waves.signal(data, hysteresis_name)]
        untimed += flag_timing(time, signals, ticks, enabled[label], vdd)
    print(f"function: {untimed} PG, HYS, PGB or HYSB edges while the enables are high follow no rising TICK "
          f"within {TICK_WINDOW * 1e9:.0f} ns")

    return {"pg_errors": errors, "pg_checks": checks, "conversion_errors": conversion_errors(clock_edges, ticks),
            "pg_toggles_at_trip": max(toggles.values()), "pg_untimed_edges": untimed}


def edges(time, values, vdd):
    """Rising and falling crossings of half the supply, in time order."""
    return np.sort(np.concatenate([waves.crossings(time, values, vdd / 2, edge) for edge in ("rise", "fall")]))


def flag_timing(time, signals, ticks, enabled, vdd):
    """Edges of the signals after enabled that do not follow a rising TICK within TICK_WINDOW."""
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
    return waves.post("function", measure, lambda figures: [f"{name} = {value}" for name, value in figures.items()])


if __name__ == "__main__":
    sys.exit(main())
