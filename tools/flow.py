"""Controller through the OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "controller.sdc"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "controller" / "base"
LOGS = WORK / "logs" / "sky130hd" / "controller" / "base"
TIMING = WORK / "timing"
CORES = 2
DERATE = (0.95, 1.05)

# Each corner is timed alone, with the RC extremes that go with its Liberty.
CORNERS = {"slow": "max", "fast": "min"}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def parse_worst_slack(text, corner):
    """Return (setup, hold) in ns from the report of one corner."""
    names = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if names != [corner]:
        raise FlowError(f"expected a report of the {corner} corner, found corners {names}")
    found = {}
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
        if not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"worst slack {side} is not a number: {values[0]}")
        found[side] = float(values[0])
    return found["max"], found["min"]


def worst_slack(corners):
    """Return the worst (setup, hold) over a {corner: (setup, hold)} table that holds every corner."""
    missing = sorted(set(CORNERS) - set(corners))
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    setup = min(corners[name][0] for name in CORNERS)
    hold = min(corners[name][1] for name in CORNERS)
    return setup, hold


def parse_route_violations(text):
    """Return the DRC errors plus antenna nets left after detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def parse_derates(text):
    """Return the (early, late) derate of an SDC that OpenSTA wrote."""
    found = {}
    for side in ("early", "late"):
        values = re.findall(rf"^set_timing_derate -{side} ({NUMBER})\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one {side} derate, found {len(values)}")
        found[side] = float(values[0])
    return found["early"], found["late"]


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def flow_variable(name):
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"print-{name}"],
        capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not give {name}")
    return match.group(1).split()


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    start = time.monotonic()

    # start from an empty work area
    for folder in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    TIMING.mkdir()

    # run the stock flow
    print(f"flow: running OpenROAD-flow-scripts on {CORES} cores, log in build/flow/make.log", flush=True)
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}"], WORK / "make.log")
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # count what detailed routing left
    violations = parse_route_violations(read(LOGS / "5_2_route.json"))
    print(f"flow: {violations} routing violations after detailed routing", flush=True)

    # time each corner alone
    odb = RESULTS / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"{odb} is missing")
    slacks = {}
    for corner, rc in CORNERS.items():
        env = dict(os.environ,
                   FLOW_ODB=str(odb), FLOW_SDC=str(SDC), FLOW_CORNER=corner, FLOW_REPORT_DIR=str(TIMING),
                   FLOW_LIBERTY=" ".join(flow_variable(f"{corner.upper()}_LIB_FILES")),
                   FLOW_RCX_RULES=str(Path(os.environ["PDK_ROOT"]) / RCX_RULES.format(rc=rc)))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(CORNER_TIMING)],
            TIMING / f"{corner}.log", env)
        derates = parse_derates(read(TIMING / f"{corner}.sdc"))
        if not all(math.isclose(got, want) for got, want in zip(derates, DERATE)):
            raise FlowError(f"the {corner} corner was timed with derates {derates}, not {DERATE}")
        slacks[corner] = parse_worst_slack(read(TIMING / f"{corner}.rpt"), corner)
        print(f"flow: {corner} corner, {rc} RC, derate {derates[0]:g} and {derates[1]:g}: "
              f"setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns", flush=True)
    setup, hold = worst_slack(slacks)
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
