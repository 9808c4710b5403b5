#!/usr/bin/env python3
"""seventh-rail model fit"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from banks import HYSTERESIS_UNITS, OFFSET_UNITS, RAIL_UNITS, UNITS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TRANSISTOR_CODES = [0, 32, 63]
OFFSET_CODE = 21
MODEL_FILES = ["model/seventh_rail.sv", "rtl/controller.sv"]


class BenchError(Exception):
    pass


def log(message):
    print(f"model_bench: {message}", flush=True)


# Deck composition

def subcircuits(text):
    """Lower-case names of the subcircuits that a netlist text defines."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def provided_cells(netlist):
    """Names of the subcircuits in signoff's netlist of the bench's cells."""
    return subcircuits(Path(netlist).read_text())


def inline(path, cells, seen=None):
    """Deck text with its includes inlined, and the files that define a listed cell dropped."""
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    text = path.read_text()
    if subcircuits(text) & cells:
        return []
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match:
            lines.extend(inline(path.parent / match.group(1).strip("'\""), cells, seen))
        else:
            lines.append(line)
    return lines


def compose(template, header, netlist, replace=None):
    """Bench deck: title, signoff's header and cells, then the template's body."""
    cells = provided_cells(netlist)
    body = inline(template, cells)
    if not body:
        raise BenchError(f"{template} is empty")
    title, body = body[0], body[1:]
    replace = dict(replace or {})
    for number, line in enumerate(body):
        for key in list(replace):
            if line.startswith(key):
                body[number] = replace.pop(key)
    if replace:
        raise BenchError(f"{template} has no line starting with {sorted(replace)}")
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(text, folder, name):
    """Run one deck in ngspice and return its log."""
    deck = Path(folder) / f"{name}.sp"
    output = Path(folder) / f"{name}.log"
    deck.write_text(text)
    log(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {output}")
    if re.search(r"^\s*(Error|error)\b", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice reported an error on {deck.name}, see {output}")
    return result.stdout


# Parsing

FLOAT = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def parse_transfers(text):
    """(code, hys, rail V, TOP - REFP V) of each conversion of the core transfer deck."""
    pattern = rf"core_transfer: code (\d+), HYS (\d+), rail ({FLOAT}) V, TOP - REFP ({FLOAT}) mV"
    rows = [(int(code), int(hys), float(rail), float(transfer) / 1000)
            for code, hys, rail, transfer in re.findall(pattern, text)]
    if not rows:
        raise BenchError("the core transfer deck printed no conversion")
    return rows


def parse_figure(text, name):
    """Last value printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({FLOAT})\s*$", text, re.M)
    if not values:
        raise BenchError(f"no {name} in the log")
    return float(values[-1])


def parse_trips(text):
    """{code: rail V} of each search of the trip deck."""
    pattern = rf"model_trip: code (\d+) trips at ({FLOAT}) V"
    found = {int(code): float(value) for code, value in re.findall(pattern, text)}
    if not found:
        raise BenchError("the trip deck printed no trip point")
    return found


def parse_sweep(text):
    """Rising and release trip points of the 64 codes from the model sweep."""
    pattern = rf"^trip code (\d+) rising ({FLOAT}) release ({FLOAT})$"
    rows = re.findall(pattern, text, re.M)
    codes = [int(row[0]) for row in rows]
    if codes != list(range(64)):
        raise BenchError(f"the model sweep gave {len(codes)} codes, not 0 to 63 in order")
    rising = np.array([float(row[1]) for row in rows])
    release = np.array([float(row[2]) for row in rows])
    if np.any(rising <= 0) or np.any(release <= 0):
        raise BenchError("the model sweep found no threshold for some code")
    return rising, release


# Fit

def fit_weights(conversions, vref):
    """Bank weights in measured units from the steps of TOP minus REFP.

    C_total comes from a straight line through every conversion against its nominal charge, so a
    unit is measured, not taken from the capacitor's nominal value. Each CODE bit and the hysteresis
    bank are weighed by the step when that one pin toggles at a fixed rail, the rail bank by the
    step between two rail levels at one code, and the offset bank by the mean of what is left."""
    table = {(code, hys, round(rail, 6)): transfer for code, hys, rail, transfer in conversions}

    def charge(code, hys, rail):
        bits = sum(UNITS[f"bit{i}"] for i in range(6) if code >> i & 1)
        return (OFFSET_UNITS + HYSTERESIS_UNITS * (1 - hys) + bits) * vref - RAIL_UNITS * rail

    charges = np.array([charge(code, hys, rail) for code, hys, rail, _ in conversions])
    transfers = np.array([transfer for _, _, _, transfer in conversions])
    if np.ptp(charges) == 0:
        raise BenchError("the conversions do not span any charge")
    slope = np.polyfit(charges, transfers, 1)[0]
    if slope <= 0:
        raise BenchError("TOP minus REFP does not rise with the charge")
    ctotal = 1 / slope

    def step(high, low):
        if high not in table or low not in table:
            raise BenchError(f"the deck has no conversion pair {low} and {high}")
        return table[high] - table[low]

    weights = {}
    for bit in range(6):
        level = [rail for code, hys, rail, _ in conversions if code == 1 << bit and hys == 0]
        if not level:
            raise BenchError(f"the deck never toggles CODE{bit}")
        rail = round(level[0], 6)
        weights[f"bit{bit}"] = step((1 << bit, 0, rail), (0, 0, rail)) * ctotal / vref
    levels = [rail for code, hys, rail, _ in conversions if hys == 1]
    if not levels:
        raise BenchError("the deck never toggles HYS")
    rail = round(levels[0], 6)
    weights["hysteresis"] = step((0, 0, rail), (0, 1, rail)) * ctotal / vref
    pair = sorted(rail for code, hys, rail, _ in conversions if code == 32 and hys == 0)
    if len(pair) < 2 or pair[0] == pair[-1]:
        raise BenchError("the deck has no two rail levels at code 32")
    low, high = round(pair[0], 6), round(pair[-1], 6)
    weights["rail"] = -step((32, 0, high), (32, 0, low)) / (high - low) * ctotal

    # The offset bank carries what is left, which takes the core's own static offset with it.
    rest = []
    for code, hys, rail, transfer in conversions:
        bits = sum(weights[f"bit{i}"] for i in range(6) if code >> i & 1)
        rest.append((transfer * ctotal + weights["rail"] * rail) / vref
                    - weights["hysteresis"] * (1 - hys) - bits)
    weights["offset"] = float(np.mean(rest))
    return {key: float(value) for key, value in weights.items()}, float(ctotal)


def model_trip(weights, ctotal, offset_top, vref, code, hys=0):
    """The model's equation for the rail where DEC changes."""
    bits = sum(weights[f"bit{i}"] for i in range(6) if code >> i & 1)
    reference = weights["offset"] + weights["hysteresis"] * (1 - hys) + bits
    return (vref * reference - offset_top * ctotal) / weights["rail"]


def offset_from_trip(weights, ctotal, vref, code, trip):
    """Offset at TOP that puts the model's trip point of one code at a measured rail."""
    return (model_trip(weights, ctotal, 0.0, vref, code) - trip) * weights["rail"] / ctotal


def linearity(rising):
    """Largest DNL and INL in LSB over the 64 rising trip points, end points as the line."""
    rising = np.asarray(rising, dtype=float)
    if rising.shape != (64,):
        raise BenchError("linearity needs 64 trip points")
    lsb = (rising[-1] - rising[0]) / 63
    if lsb <= 0:
        raise BenchError("the trip points do not rise with the code")
    dnl = np.diff(rising) / lsb - 1
    inl = (rising - (rising[0] + lsb * np.arange(64))) / lsb
    return dnl, inl


# Model sweep in Icarus

def plusargs(parameters):
    weights = parameters["weights_units"]
    values = {
        "weight_rail": weights["rail"],
        "weight_offset": weights["offset"],
        "weight_hysteresis": weights["hysteresis"],
        "ctotal": parameters["ctotal_units"],
        "offset_top": parameters.get("offset_top_mv", 0.0) / 1000,
        "noise_top": parameters.get("noise_top_uvrms", 0.0) / 1e6,
        "energy_conversion": parameters.get("energy_pj", 0.0) * 1e-12,
    }
    for bit in range(6):
        values[f"weight_bit{bit}"] = weights[f"bit{bit}"]
    return [f"+{name}={value:.12g}" for name, value in values.items()]


def sweep_model(parameters, folder):
    """Trip points of the 64 codes, found by bisection on the model."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is missing")
    image = Path(folder) / "model_sweep.vvp"
    sources = [str(BENCHES / "model_sweep.sv")] + [str(ROOT / name) for name in MODEL_FILES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = plusargs(parameters)
    (Path(folder) / "model.plusargs").write_text("\n".join(arguments) + "\n")
    log("sweeping the model over 64 codes")
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    (Path(folder) / "model_sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode})")
    return parse_sweep(result.stdout)


# Transistor runs

def measure_weights(environment, folder, vref):
    text = compose(BENCHES / "core_transfer.sp", environment["header"], environment["netlist"])
    output = run_deck(text, folder, "weights")
    weights, ctotal = fit_weights(parse_transfers(output), vref)
    log("weights in units: " + ", ".join(f"{key} {value:.4f}" for key, value in weights.items())
        + f", C_total {ctotal:.2f}")
    return weights, ctotal


def search_trips(environment, folder, name, centres):
    """Transistor trip points of the analog top, each bisected within the deck's span of a centre."""
    if not 0 < len(centres) <= 8:
        raise BenchError("the trip deck searches one to eight thresholds")
    settings = "\n".join(f"let search_codes[{index}] = {code}\nlet search_centres[{index}] = {centres[code]:.6f}"
                         for index, code in enumerate(centres))
    text = compose(BENCHES / "model_trip.sp", environment["header"], environment["netlist"], {
        "let search_count =": f"let search_count = {len(centres)}",
        "let search_codes[0] =": settings,
        "let search_centres[0] =": "",
    })
    output = run_deck(text, folder, name)
    trips = parse_trips(output)
    missing = set(centres) - set(trips)
    if missing:
        raise BenchError(f"the trip deck found no trip point at codes {sorted(missing)}")
    unresolved = parse_figure(output, "unresolved_trials")
    if unresolved:
        raise BenchError(f"{unresolved:.0f} trials of {name} left the latch unresolved")
    return trips, parse_figure(output, "energy_pj")


def measure_noise(environment, folder):
    text = compose(BENCHES / "noise.sp", environment["header"], environment["netlist"])
    return parse_figure(run_deck(text, folder, "noise"), "noise_top_mvrms")


# Bench

def environment_from_signoff():
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    environment = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("corner", "process", "vdd", "temp", "seed"):
        environment[key] = os.environ.get(f"SIGNOFF_{key.upper()}", "")
    return environment


def describe(environment):
    def number(text):
        return float(text) if text not in ("", None) else None
    return {
        "corner": environment["corner"],
        "process": environment["process"],
        "vdd": number(environment["vdd"]),
        "temp": number(environment["temp"]),
        "seed": int(environment["seed"]) if environment["seed"] else None,
        "netlist": "extracted core",
    }


def write_trip_points(path, vref, rising, release, transistor):
    with open(path, "w") as table:
        table.write("code,ideal_v,model_v,model_release_v,transistor_v\n")
        for code in range(64):
            ideal = vref * (OFFSET_UNITS + HYSTERESIS_UNITS + code) / RAIL_UNITS
            measured = f"{transistor[code]:.6f}" if code in transistor else ""
            table.write(f"{code},{ideal:.6f},{rising[code]:.6f},{release[code]:.6f},{measured}\n")


def run(mode, environment, vref=0.6):
    folder = Path(environment["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    parameters = describe(environment)
    parameters["vref"] = vref
    log(f"{mode} at {parameters['corner']}, seed {parameters['seed']}")

    # weigh the banks of the extracted core
    weights, ctotal = measure_weights(environment, folder, vref)
    parameters["weights_units"] = weights
    parameters["ctotal_units"] = ctotal
    offset_top = 0.0
    transistor = {}

    if mode == "model":
        # find the comparator's offset term on the analog top at a code the rows do not use
        guess = model_trip(weights, ctotal, 0.0, vref, OFFSET_CODE)
        trips, energy_offset = search_trips(environment, folder, "offset", {OFFSET_CODE: guess})
        offset_top = offset_from_trip(weights, ctotal, vref, OFFSET_CODE, trips[OFFSET_CODE])
        log(f"code {OFFSET_CODE} trips at {trips[OFFSET_CODE]:.6f} V against {guess:.6f} V "
            f"without offset, so {offset_top * 1000:.3f} mV at TOP")
        parameters["offset_top_mv"] = offset_top * 1000
        parameters["offset_code"] = OFFSET_CODE

        # predict the transistor trip points and search near each
        predicted = {code: model_trip(weights, ctotal, offset_top, vref, code) for code in TRANSISTOR_CODES}
        transistor, energy = search_trips(environment, folder, "trip", predicted)
        parameters["energy_pj"] = (energy + energy_offset) / 2
        parameters["noise_top_uvrms"] = measure_noise(environment, folder) * 1000

    rising, release = sweep_model(parameters, folder)
    dnl, inl = linearity(rising)
    parameters["dnl_lsb"] = float(np.max(np.abs(dnl)))
    parameters["inl_lsb"] = float(np.max(np.abs(inl)))
    print(f"dnl_lsb = {parameters['dnl_lsb']:.6f}")
    print(f"inl_lsb = {parameters['inl_lsb']:.6f}")
    for key, value in weights.items():
        print(f"weight_{key}_units = {value:.6f}")
    print(f"ctotal_units = {ctotal:.4f}")

    if mode == "model":
        errors = []
        for code in TRANSISTOR_CODES:
            error = (transistor[code] - rising[code]) * 1000
            errors.append(abs(error))
            log(f"code {code}: transistors {transistor[code]:.6f} V, model {rising[code]:.6f} V, "
                f"{error:+.3f} mV")
        parameters["trip_model_error_mv"] = max(errors)
        parameters["run"] = f"signoff sim signoff/seventh_rail.toml model --corner {parameters['corner']}"
        print(f"trip_model_error_mv = {parameters['trip_model_error_mv']:.4f}")
        print(f"offset_top_mv = {parameters['offset_top_mv']:.4f}")
        print(f"noise_top_mvrms = {parameters['noise_top_uvrms'] / 1000:.4f}")
        print(f"energy_pj = {parameters['energy_pj']:.4f}")

    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    write_trip_points(folder / "trip_points.csv", vref, rising, release, transistor)
    log(f"wrote parameters.json and trip_points.csv in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model to the extracted core.")
    parser.add_argument("mode", choices=["weights", "model"])
    arguments = parser.parse_args(argv)
    try:
        run(arguments.mode, environment_from_signoff())
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
