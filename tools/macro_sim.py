"""Whole-macro threshold sweep at one corner"""

import argparse
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from bench_clock import period  # noqa: E402
from function_measure import decode, thresholds  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = period()
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    """The kit cannot be found."""


def kit_folder(environment=os.environ):
    """The sky130A folder under $PDK_ROOT."""
    root = environment.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    kit = Path(root, "sky130A")
    for part in ("libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"):
        if not (kit / part).is_file():
            raise KitError(f"{kit / part}: no such file under PDK_ROOT")
    return kit


def staircase(rising, release, step, count, cycles):
    """PWL points of a rail stepped up across rising, then down across release."""
    upward = rising + step * (np.arange(count) - count // 2)
    downward = release - step * (np.arange(count) - count // 2)
    levels = [release - 0.05, *upward, rising + 0.05, *downward]
    points, now = [], 0.0
    for index, volts in enumerate(levels):
        hold = (8 if index == 0 else cycles) * PERIOD
        points += [(now + (1e-6 if index else 0.0), volts), (now + hold, volts)]
        now += hold
    return points, now


def found_thresholds(time, rail, pg, vdd):
    """Rail levels at which PG rose and fell, in order."""
    rises = waves.crossings(time, pg, vdd / 2, "rise")
    falls = waves.crossings(time, pg, vdd / 2, "fall")
    at = lambda moments: [waves.value_at(time, rail, moment) for moment in moments]  # noqa: E731
    return at(rises), at(falls)


def deck(kit, corner, vdd, temp, code, points, stop):
    """Deck text for the sweep."""
    rail = " ".join(f"{moment:.9g} {volts:.6f}" for moment, volts in points)
    return f"""seventh-rail threshold sweep
.lib {kit}/libs.tech/combined/sky130.lib.spice {corner}
.include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/netlist/seventh_rail.sp
.include {ROOT}/benches/sources.sp
.include {ROOT}/benches/fine_steps.sp
.temp {temp}
.option reltol=1e-4 method=gear bypass=1 trtol=1
.param vdd={vdd} code={code}
Vdd VDD 0 {{vdd}}
Ven enable_source 0 pwl(0 0 {{1.5*period}} 0 {{1.5*period+edge}} {{vdd}})
Ren enable_source EN 1k
Vvin vin_source 0 pwl({rail})
Rvin vin_source VIN 10k
* channel B off, its rail parked above its threshold
Renb 0 ENB 1k
Vvinb vinb_source 0 1.2
Rvinb vinb_source VINB 10k
xdut VIN VREF CLK EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PG
+ VINB ENB CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 PGB VDD 0 seventh_rail
xload PG 0 0 VDD VDD pg_buffered sky130_fd_sc_hd__inv_1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(vin_source) v(pg) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1u {stop:.9g}
let vin = v(vin_source)
wrdata sweep.dat v(vdd) v(vref) vin v(pg) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--code", type=int, default=32)
    parser.add_argument("--step-mv", type=float, default=2.0)
    parser.add_argument("--steps", type=int, default=9)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--record", default=str(ROOT / "doc" / "sim_results.md"))
    args = parser.parse_args()
    if not 0 <= args.code <= 63:
        parser.error("code runs from 0 to 63")

    try:
        kit = kit_folder()
    except KitError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1

    name = f"{args.corner}_{args.vdd:g}V_{args.temp:g}C_code{args.code}"
    folder = ROOT / "build" / "sim" / name
    folder.mkdir(parents=True, exist_ok=True)
    rising, release = thresholds(args.code, 0.6)
    points, stop = staircase(rising, release, args.step_mv / 1000, args.steps, args.cycles)
    (folder / "sweep.sp").write_text(deck(kit, args.corner, args.vdd, args.temp, args.code, points, stop))

    # Simulate the sweep
    print(f"sim: {name}, {stop * 1e3:.2f} ms of rail steps, running ngspice in {folder}")
    started = clock.process_time()
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    seconds = clock.process_time() - started + os.times().children_user
    if done.returncode != 0 or "error" in done.stdout.lower():
        print(f"sim: ngspice failed, see {folder / 'sweep.log'}", file=sys.stderr)
        return 1

    # Read the thresholds off the flag
    data = waves.read(folder / "sweep.dat")
    time, vdd = data["time"], float(np.median(waves.signal(data, "vdd")))
    code = decode([waves.logic_at(time, waves.signal(data, f"code{bit}"), time[-1], vdd) for bit in range(6)])
    if code != args.code:
        print(f"sim: the bench applied code {code}, not {args.code}", file=sys.stderr)
        return 1
    rises, falls = found_thresholds(time, waves.signal(data, "vin"), waves.signal(data, "pg"), vdd)
    print(f"sim: PG rose at {', '.join(f'{volts:.4f}' for volts in rises) or 'no level'} V, "
          f"fell at {', '.join(f'{volts:.4f}' for volts in falls) or 'no level'} V")
    step = args.step_mv / 1000
    if len(rises) != 1 or len(falls) != 1:
        verdict = f"PG rose {len(rises)} and fell {len(falls)} times, once each expected"
    else:
        verdict = (f"rising threshold from {rises[0] - step:.4f} to {rises[0]:.4f} V (ideal {rising:.4f} V), "
                   f"release from {falls[0]:.4f} to {falls[0] + step:.4f} V (ideal {release:.4f} V)")
    command = f"make sim CORNER={args.corner} VDD={args.vdd:g} TEMP={args.temp:g}"
    line = (f"| `{command}` | code {args.code}, {args.step_mv:g} mV steps of {args.cycles} cycles | {verdict} "
            f"| schematic | {seconds:.0f} s |\n")
    record = Path(args.record)
    if not record.exists():
        record.write_text("# Threshold sweeps of the whole macro\n\n"
                          "tools/macro_sim.py appends a row here at each run of make sim. Each row is one run of the command in its first column, on the schematic netlists with the "
                          "controller in kit cells. CORNER sets the transistor corner, with resistors and capacitors at "
                          "their nominal values. PG changes on the first step past a threshold, so each threshold is bracketed "
                          "by that step and the one before it.\n\n"
                          "| Command | Sweep | Result | Netlist | CPU |\n|---|---|---|---|---|\n")
    with record.open("a") as stream:
        stream.write(line)
    print(f"sim: {verdict}; recorded in {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
