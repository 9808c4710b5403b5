"""Wake bench measurement"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from function_measure import GUARD_V, TICK_WINDOW, edges, read_code, thresholds  # noqa: E402

DECISIONS = 3
# PG is judged once the supply has ramped to this share of its final value.
SUPPLY_SHARE = 0.95
# Take an enable that crosses this soon after a clock edge as caught by that edge, because the flop sees
# the clock later than the pin does. The third decision then comes no later than the macro's.
SYNC_MARGIN = 10e-9
CASE_FILE = re.compile(r"wake(\d+)\.dat")
FIGURES = ("valid_cycles", "pgb_valid_cycles", "pg_low_max_v", "pgb_low_max_v", "pg_untimed_edges", "pg_enb_edges")


def case_files(folder):
    """The case files wake1.dat, wake2.dat and so on in a folder, numbered from 1 without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise waves.WaveError(f"{folder}: no such folder")
    numbered = {}
    for path in folder.iterdir():
        match = CASE_FILE.fullmatch(path.name)
        if match:
            number = int(match.group(1))
            if path.name != f"wake{number}.dat" or number == 0:
                raise waves.WaveError(f"{path}: case files are numbered wake1.dat, wake2.dat and so on")
            numbered[number] = path
    if not numbered:
        raise waves.WaveError(f"{folder}: no case file wake1.dat")
    missing = [number for number in range(1, max(numbered) + 1) if number not in numbered]
    if missing:
        raise waves.WaveError(f"{folder}: wake{missing[0]}.dat is missing while wake{max(numbered)}.dat is there")
    return [numbered[number] for number in sorted(numbered)]


def supply_up(time, supply):
    """First time the supply is within 5% of its final value, after a ramp from below that."""
    final = float(supply[-1])
    if not supply[0] < SUPPLY_SHARE * final:
        raise waves.WaveError(f"the supply never ramps: it starts at {supply[0]:.3f} V and ends at {final:.3f} V")
    return float(waves.crossings(time, supply, SUPPLY_SHARE * final, "rise")[0])


def worst(*values):
    """Largest value, or nan if any is nan."""
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def low_max(time, values, windows):
    """Highest value over windows (start, stop), or nan where a window has no known end."""
    if any(math.isnan(stop) for _, stop in windows):
        return math.nan
    return max(waves.window_max(time, values, start, min(stop, time[-1])) for start, stop in windows)


def synchroniser_edge(clock_edges, enabled):
    """Clock edge at which a two-flop synchroniser's output rises after its input rose at enabled."""
    later = clock_edges[clock_edges > enabled - SYNC_MARGIN]
    if len(later) < 2:
        raise waves.WaveError(f"fewer than two clock edges follow the enable at {enabled:.6g} s")
    return float(later[1])


def validity(label, time, flag, above, ticks, start, synchronised, stop, period, vdd):
    """(valid cycles from start, valid time, third decision) of one flag.

    Decisions are the rising TICKs after synchronised, and the flag is judged up to stop, where it is disabled.
    """
    name = "PG" if label == "A" else "PGB"
    decisions = ticks[ticks > synchronised]
    if len(decisions) < DECISIONS:
        print(f"wake: channel {label} took {len(decisions)} decisions, fewer than {DECISIONS}")
        return math.nan, math.nan, math.nan
    decided = float(decisions[DECISIONS - 1])
    if decided > stop:
        raise waves.WaveError(f"channel {label} is disabled at {stop:.6g} s, before its third decision")

    rises = waves.crossings(time, flag, vdd / 2, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    rise = float(rises[0]) if len(rises) else math.nan
    if above and (math.isnan(rise) or rise < decided):
        print(f"wake: channel {label}, rail above its threshold, {name} rose at {rise:.6g} s, "
              f"third decision at {decided:.6g} s")
        return math.nan, math.nan, decided
    if not above and not math.isnan(rise):
        print(f"wake: channel {label}, rail below its threshold, {name} rose at {rise:.6g} s")
        return math.nan, math.nan, decided
    valid_at = rise if above else decided
    return (valid_at - start) / period, valid_at, decided


def untimed_edges(time, values, ticks, enabled, releases, vdd):
    """Edges after enabled that follow no rising TICK within TICK_WINDOW, less falls that soon after a release."""
    rises = waves.crossings(time, values, vdd / 2, "rise")
    falls = waves.crossings(time, values, vdd / 2, "fall")
    released = [fall for fall in falls if any(0 <= fall - moment <= TICK_WINDOW for moment in releases)]
    moments = np.array([moment for moment in [*rises, *falls] if moment > enabled and moment not in released])
    return waves.untimed_edges(moments, ticks, TICK_WINDOW)


def rail_side(data, label, rail_name, prefix, vdd, vref):
    """Rail volts of a channel and whether they lie above its rising threshold."""
    volts = float(np.median(waves.signal(data, rail_name)))
    code = read_code(data, prefix, vdd)
    rising, release = thresholds(code, vref)
    if release - GUARD_V < volts < rising + GUARD_V:
        raise waves.WaveError(f"channel {label}: the rail at {volts:.4f} V is too near a threshold of code {code} "
                              f"({release:.4f} or {rising:.4f} V) to expect a flag")
    return volts, volts >= rising + GUARD_V


def measure_case(data, case):
    """Figures of one case of the wake bench."""
    time = data["time"]
    supply = waves.signal(data, "vdd")
    vdd = float(supply[-1])
    powered = supply_up(time, supply)
    vref = float(np.median(waves.signal(data, "vref")))
    clock_edges = waves.crossings(time, waves.signal(data, "clk"), vdd / 2, "rise")
    if len(clock_edges) < 3:
        raise waves.WaveError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(clock_edges)))
    ticks = waves.crossings(time, waves.signal(data, "tick"), vdd / 2, "rise")
    pg, hys = waves.signal(data, "pg"), waves.signal(data, "hys")
    pgb, hysb = waves.signal(data, "pgb"), waves.signal(data, "hysb")
    end = float(time[-1])

    # Find the enable edges
    enable_wave, enable_b_wave = waves.signal(data, "en"), waves.signal(data, "enb")
    enable_rises = waves.crossings(time, enable_wave, vdd / 2, "rise")
    enable_b_rises = waves.crossings(time, enable_b_wave, vdd / 2, "rise")
    if len(enable_rises) != 1:
        raise waves.WaveError(f"EN rises {len(enable_rises)} times; the bench raises it once")
    if len(enable_b_rises) != 1:
        raise waves.WaveError(f"ENB rises {len(enable_b_rises)} times; the bench raises it once")
    enable, enable_b = float(enable_rises[0]), float(enable_b_rises[0])
    if enable < powered:
        raise waves.WaveError("EN rises before the supply has ramped up")
    enable_fall = waves.first_after(waves.crossings(time, enable_wave, vdd / 2, "fall"), enable)
    enable_b_falls = waves.crossings(time, enable_b_wave, vdd / 2, "fall")
    enable_b_fall = waves.first_after(enable_b_falls, enable_b)
    stop = end if math.isnan(enable_fall) else enable_fall
    stop_b = min(stop, end if math.isnan(enable_b_fall) else enable_b_fall)

    # Judge channel A from EN
    volts, above = rail_side(data, "A", "vin", "code", vdd, vref)
    valid, valid_at, decided = validity("A", time, pg, above, ticks, enable, enable, stop, period, vdd)
    windows = [(powered, decided if above else end)]
    if not math.isnan(enable_fall):
        windows.append((enable_fall + TICK_WINDOW, end))
    pg_low = low_max(time, pg, windows)

    # Judge channel B from the later enable
    volts_b, above_b = rail_side(data, "B", "vinb", "codeb", vdd, vref)
    later = max(enable, enable_b)
    synchronised = synchroniser_edge(clock_edges, later)
    valid_b, _, decided_b = validity("B", time, pgb, above_b, ticks, later, synchronised, stop_b, period, vdd)
    windows = [(powered, decided_b if above_b else end)]
    windows += [(moment + TICK_WINDOW, end) for moment in (enable_fall, enable_b_fall) if not math.isnan(moment)]
    pgb_low = low_max(time, pgb, windows)

    # Time the flag edges against TICK
    # Falls just after EN or ENB falls are exempt, because the flags clear through gates and asynchronous resets.
    releases = [moment for moment in (enable_fall,) if not math.isnan(moment)]
    releases_b = releases + [moment for moment in (enable_b_fall,) if not math.isnan(moment)]
    untimed = sum(untimed_edges(time, values, ticks, enable, releases, vdd) for values in (pg, hys))
    untimed += sum(untimed_edges(time, values, ticks, enable, releases_b, vdd) for values in (pgb, hysb))

    # Count PG edges around ENB edges
    if math.isnan(valid_at):
        enb_edges = math.nan
    else:
        moments = np.sort(np.concatenate([enable_b_rises, enable_b_falls]))
        moments = moments[(moments > valid_at) & (moments < stop)]
        enb_edges = 0
        if len(moments):
            pg_edges = edges(time, pg, vdd)
            enb_edges = int(np.count_nonzero((pg_edges > max(valid_at, moments[0] - period)) & (pg_edges < stop)))

    side, side_b = ("above" if above else "below"), ("above" if above_b else "below")
    print(f"wake: case {case}, channel A, rail {volts:.3f} V ({side}), EN at {enable:.6g} s, "
          f"PG valid after {valid:.3f} cycles, PG low up to {pg_low:.4f} V")
    print(f"wake: case {case}, channel B, rail {volts_b:.3f} V ({side_b}), ENB at {enable_b:.6g} s, "
          f"PGB valid after {valid_b:.3f} cycles from {later:.6g} s, PGB low up to {pgb_low:.4f} V")
    print(f"wake: case {case}, {untimed} PG, HYS, PGB or HYSB edges not within {TICK_WINDOW * 1e9:.0f} ns of TICK, "
          f"{enb_edges} PG edges about ENB edges")
    return {"valid_cycles": (valid, valid_b), "pgb_valid_cycles": valid_b, "pg_low_max_v": worst(pg_low, pgb_low),
            "pgb_low_max_v": pgb_low, "pg_untimed_edges": untimed, "pg_enb_edges": enb_edges}


def measure(folder):
    """Figures of every case file in a folder, in case order."""
    results = []
    for case, path in enumerate(case_files(folder), start=1):
        data = waves.read(path)
        try:
            results.append(measure_case(data, case))
        except waves.WaveError as error:
            raise waves.WaveError(f"{path}: {error}") from None
    return results


def report(results):
    """Lines 'name = value', every figure of every case."""
    lines = []
    for figures in results:
        for name in FIGURES:
            values = figures[name] if isinstance(figures[name], tuple) else (figures[name],)
            lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}" for value in values]
    return lines


def main():
    parser = argparse.ArgumentParser(description="wake bench measurement")
    parser.add_argument("folder", nargs="?", help="folder of wake1.dat, wake2.dat and so on (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(folder)
    except waves.WaveError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for line in report(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
