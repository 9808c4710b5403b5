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
MODEL_FILES = ["model/seventh_rail.sv", "rtl/controller.sv"]
CHANNELS = ("a", "b")
SUFFIX = {"a": "", "b": "_b"}

# The offset search runs at a code that no compared point uses, on both channels at once.
OFFSET_CODE = 21
OFFSET_SPAN = 0.008
OFFSET_STEPS = 6

# Codes of channel A and channel B in each compared search. Each channel covers 0, 32 and 63, and
# between them the carries 15 to 16 and 47 to 48, where no fit conversion sits.
CHECK_PAIRS = [(0, 63), (63, 0), (32, 47), (15, 32), (16, 48)]

# A compared search spans 6 mV either side of the model in four steps. A trip point outside the
# span ends 5.6 mV from the centre, so it still reads as a miss of the 5 mV agreement.
CHECK_SPAN = 0.006
CHECK_STEPS = 4

# Strobes with less than this left at the preamp after the offset are not used for the latch
# terms, because the offset's own bisection uncertainty (about 35 uV at TOP) would dominate.
LATCH_FLOOR = 100e-6
LATCH_REFERENCE = 1e-3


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
TRANSFER = re.compile(rf"core_transfer: code (\d+), HYS (\d+), rail ({FLOAT}) V, "
                      rf"TOP - REFP ({FLOAT}) mV, TOPB - REFPB ({FLOAT}) mV")
TRIAL = re.compile(rf"model_trip: trial (\d+), codes (\d+) and (\d+), rails ({FLOAT}) and ({FLOAT}) V, "
                   rf"DECA ({FLOAT}) DECB ({FLOAT}) V, strobe A ({FLOAT}) ns at ({FLOAT}) mV, "
                   rf"strobe B ({FLOAT}) ns at ({FLOAT}) mV, TOPB - REFPB ({FLOAT}) mV, energy ({FLOAT}) pJ")
UNRESOLVED = re.compile(rf"model_trip: trial (\d+), codes (\d+) and (\d+), rails ({FLOAT}) and ({FLOAT}) V, "
                        r"DONE did not rise in both slots")
SEARCH = re.compile(rf"model_trip: search (\d+), channel A code (\d+) trips at ({FLOAT}) V about ({FLOAT}) V, "
                    rf"channel B code (\d+) trips at ({FLOAT}) V about ({FLOAT}) V")
LATCH = re.compile(rf"model_latch: ({FLOAT}) mV at TOP, DONE after ({FLOAT}) ns, DEC ({FLOAT}) V")
ALONE = re.compile(rf"model_trip: channel A alone, energy ({FLOAT}) pJ")
SWEEP = re.compile(rf"(trip|trip_b) code (\d+) rising ({FLOAT}) release ({FLOAT})")


def lines_of(text, prefix):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]


def parse_transfers(text):
    """{channel: [(code, hys, rail V, TOP - REFP V)]} of each conversion of the core transfer deck."""
    rows = {channel: [] for channel in CHANNELS}
    for line in lines_of(text, "core_transfer:"):
        if "HYS" not in line and "REFP" not in line:
            continue
        match = TRANSFER.fullmatch(line)
        if not match:
            raise BenchError(f"garbled conversion line {line!r}")
        code, hys, rail = int(match[1]), int(match[2]), float(match[3])
        rows["a"].append((code, hys, rail, float(match[4]) / 1000))
        rows["b"].append((code, hys, rail, float(match[5]) / 1000))
    if not rows["a"]:
        raise BenchError("the core transfer deck printed no conversion")
    return rows


def parse_figure(text, name):
    """Last value printed as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({FLOAT})\s*$", text, re.M)
    if not values:
        raise BenchError(f"no {name} in the log")
    return float(values[-1])


def parse_trials(text):
    """Resolved trials of the trip deck as dicts, and the number of unresolved ones."""
    trials, unresolved = [], 0
    for line in lines_of(text, "model_trip: trial"):
        if UNRESOLVED.fullmatch(line):
            unresolved += 1
            continue
        match = TRIAL.fullmatch(line)
        if not match:
            raise BenchError(f"garbled trial line {line!r}")
        values = [float(value) for value in match.groups()]
        trials.append({
            "trial": int(values[0]), "codes": (int(values[1]), int(values[2])),
            "rails": (values[3], values[4]), "decisions": (values[5], values[6]),
            "time_ns": (values[7], values[9]),
            "top_v": values[8] / 1000, "inputs_b_v": values[10] / 1000, "top_b_v": values[11] / 1000,
            "energy_pj": values[12],
        })
    return trials, unresolved


def parse_searches(text):
    """[{channel: (code, trip V, centre V)}] of each search of the trip deck, in order."""
    searches = []
    for line in lines_of(text, "model_trip: search"):
        match = SEARCH.fullmatch(line)
        if not match:
            raise BenchError(f"garbled search line {line!r}")
        if int(match[1]) != len(searches):
            raise BenchError(f"search {match[1]} out of order")
        searches.append({"a": (int(match[2]), float(match[3]), float(match[4])),
                         "b": (int(match[5]), float(match[6]), float(match[7]))})
    if not searches:
        raise BenchError("the trip deck printed no trip point")
    return searches


def parse_alone(text):
    lines = lines_of(text, "model_trip: channel A alone")
    if len(lines) != 1 or not ALONE.fullmatch(lines[0]):
        raise BenchError("the trip deck gave no single energy of channel A alone")
    return float(ALONE.fullmatch(lines[0])[1])


def parse_sweep(text):
    """{channel: (rising, release)} of the 64 codes from the model sweep."""
    rows = {"trip": [], "trip_b": []}
    for line in text.splitlines():
        line = line.strip()
        if not (line.startswith("trip code") or line.startswith("trip_b code")):
            continue
        match = SWEEP.fullmatch(line)
        if not match:
            raise BenchError(f"garbled sweep line {line!r}")
        rows[match[1]].append((int(match[2]), float(match[3]), float(match[4])))
    sweep = {}
    for channel, name in (("a", "trip"), ("b", "trip_b")):
        codes = [row[0] for row in rows[name]]
        if codes != list(range(64)):
            raise BenchError(f"the model sweep gave {len(codes)} codes of channel {channel.upper()}, "
                             "not 0 to 63 in order")
        rising = np.array([row[1] for row in rows[name]])
        release = np.array([row[2] for row in rows[name]])
        if np.any(rising <= 0) or np.any(release <= 0):
            raise BenchError(f"the model sweep found no threshold for some code of channel {channel.upper()}")
        sweep[channel] = (rising, release)
    return sweep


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


def reference_weight(weights, code, hys=0):
    bits = sum(weights[f"bit{i}"] for i in range(6) if code >> i & 1)
    return weights["offset"] + weights["hysteresis"] * (1 - hys) + bits


def model_transfer(weights, ctotal, vref, rail, code, hys=0):
    """The model's TOP minus REFP after the transfer."""
    return (vref * reference_weight(weights, code, hys) - rail * weights["rail"]) / ctotal


def model_trip(weights, ctotal, offset_top, vref, code, hys=0):
    """The model's equation for the rail where DEC changes."""
    return (vref * reference_weight(weights, code, hys) - offset_top * ctotal) / weights["rail"]


def offset_from_trip(weights, ctotal, vref, code, trip):
    """Offset at TOP that puts the model's trip point of one code at a measured rail."""
    return (model_trip(weights, ctotal, 0.0, vref, code) - trip) * weights["rail"] / ctotal


def at_span_end(trip, centre, span, steps):
    """True where a bisection kept moving one way and ended at the last step next to its span's end."""
    return abs(trip - centre) >= span * (1 - 2.0 ** -steps) - 2e-5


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


def fit_attenuation(plates, inputs):
    """Gain and residue of a straight line from channel B's plate difference to INP minus INN at strobe B."""
    plates, inputs = np.asarray(plates, dtype=float), np.asarray(inputs, dtype=float)
    if plates.size != inputs.size or plates.size < 3 or np.ptp(plates) < 1e-4:
        raise BenchError("the trials do not span 0.1 mV at TOPB, so the attenuation cannot be fitted")
    slope, intercept = np.polyfit(plates, inputs, 1)

    # Allow a little above 1, because the plates are the model's, fitted to the core alone, and at
    # ss_cold and ff_hot the selector's charge sharing is within 0.5% of them (1.004 was read).
    if not 0.5 < slope <= 1.02:
        raise BenchError(f"channel B reaches the preamp with a gain of {slope:.3f}, outside 0.5 to 1.02")
    return float(slope), float(intercept)


def fit_regeneration(levels, times_ns):
    """Regeneration time of the latch in ns, from single strobes of the comparator on kit capacitors
    at known levels of both signs: t = delay(sign) + latch_tau * ln(1 mV / |level|).

    Each sign gets its own delay, because the two sides of the latch are loaded differently."""
    levels = np.asarray(levels, dtype=float)
    times_ns = np.asarray(times_ns, dtype=float)
    if levels.size != times_ns.size or levels.size < 4:
        raise BenchError(f"the latch deck gave {levels.size} strobes, too few for the regeneration time")
    signs = [levels > 0, levels < 0]
    if any(int(np.sum(side)) < 2 for side in signs):
        raise BenchError("the latch deck needs two strobes of each sign")
    logs = np.log(LATCH_REFERENCE / np.abs(levels))
    if np.ptp(logs) < 1.0:
        raise BenchError("the latch deck's strobes span less than a factor e of input")
    design = np.column_stack(signs + [logs]).astype(float)
    solution, *_ = np.linalg.lstsq(design, times_ns, rcond=None)
    tau = float(solution[-1])
    if tau <= 0:
        raise BenchError(f"the decision time does not grow as the input shrinks (latch_tau {tau:.3f} ns)")
    residual = times_ns - design @ solution
    return tau, float(np.sqrt(np.mean(residual ** 2)))


def fit_latch(times_ns, levels, channels, tau):
    """Decision delay of each strobe at 1 mV, in ns, with the regeneration time tau (ns) measured
    apart: t = decision_delay + latch_tau * ln(1 mV / |level|).

    Strobe B resolves about 2 ns sooner than strobe A at the same level, so each strobe gets its own
    delay. The bisection trials sit at a few levels near the threshold, too narrow a spread to fit
    the regeneration time itself (at ff_hot it is about 0.1 ns, under their timing scatter)."""
    times_ns = np.asarray(times_ns, dtype=float)
    levels = np.abs(np.asarray(levels, dtype=float))
    channels = np.asarray(channels)
    if not tau > 0:
        raise BenchError(f"the regeneration time must be positive, not {tau} ns")
    used = levels >= LATCH_FLOOR
    delays, residuals = {}, []
    for channel in CHANNELS:
        chosen = used & (channels == channel)
        count = int(np.sum(chosen))
        if count < 3:
            raise BenchError(f"only {count} strobes of channel {channel.upper()} had "
                             f"{LATCH_FLOOR * 1e6:.0f} uV or more at the preamp")
        delay = times_ns[chosen] - tau * np.log(LATCH_REFERENCE / levels[chosen])
        delays[channel] = float(np.mean(delay))
        residuals += list(delay - delays[channel])
    return delays, float(np.sqrt(np.mean(np.square(residuals)))), int(used.sum())


def parse_latch(text, vdd):
    """Levels (V) and decision times (ns) of the latch deck, each strobe's DEC checked for its sign."""
    levels, times = [], []
    for line in lines_of(text, "model_latch:"):
        match = LATCH.fullmatch(line)
        if not match:
            raise BenchError(f"cannot read the latch deck's line: {line}")
        level, time, dec = (float(value) / scale for value, scale in zip(match.groups(), (1000, 1, 1)))
        # DEC is low while TOP is above REFP
        if (dec < vdd / 2) != (level > 0):
            raise BenchError(f"the comparator decided wrongly at {level * 1000:.4f} mV (DEC {dec:.3f} V)")
        levels.append(level)
        times.append(time)
    return levels, times


# Model sweep in Icarus

def plusargs(parameters):
    values = {}
    for channel in CHANNELS:
        suffix = SUFFIX[channel]
        weights = parameters[f"weights{suffix}_units"]
        values[f"weight_rail{suffix}"] = weights["rail"]
        values[f"weight_offset{suffix}"] = weights["offset"]
        values[f"weight_hysteresis{suffix}"] = weights["hysteresis"]
        for bit in range(6):
            values[f"weight_bit{bit}{suffix}"] = weights[f"bit{bit}"]
        values[f"ctotal{suffix}"] = parameters[f"ctotal{suffix}_units"]
        values[f"offset_top{suffix}"] = parameters.get(f"offset_top{suffix}_mv", 0.0) / 1000
    values["energy_conversion"] = parameters.get("energy_a_pj", 0.0) * 1e-12
    values["energy_conversion_b"] = parameters.get("energy_b_pj", 0.0) * 1e-12
    for name in ("attenuation_b", "decision_delay_ns", "latch_tau_ns"):
        if name in parameters:
            values[name.removesuffix("_ns")] = parameters[name]
    values["noise_top"] = parameters.get("noise_top_uvrms", 0.0) / 1e6
    return [f"+{name}={value:.12g}" for name, value in values.items()]


def sweep_model(parameters, folder):
    """Trip points of the 64 codes of both channels, found by bisection on the model."""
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
    log("sweeping the model over 64 codes of each channel")
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    (Path(folder) / "model_sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode})")
    return parse_sweep(result.stdout)


# Transistor runs

def measure_weights(environment, folder, vref):
    """Weights and C_total of both cores, from one run of the core transfer deck."""
    text = compose(BENCHES / "core_transfer.sp", environment["header"], environment["netlist"])
    conversions = parse_transfers(run_deck(text, folder, "weights"))
    fits = {}
    for channel in CHANNELS:
        weights, ctotal = fit_weights(conversions[channel], vref)
        log(f"core {channel.upper()} weights in units: "
            + ", ".join(f"{key} {value:.4f}" for key, value in weights.items()) + f", C_total {ctotal:.2f}")
        fits[channel] = (weights, ctotal)
    return fits


def trip_settings(searches, energy_trial):
    """Replacements for the trip deck's search lines."""
    if not 0 < len(searches) <= 8:
        raise BenchError("the trip deck runs one to eight searches")
    settings = []
    for index, search in enumerate(searches):
        settings += [f"let search_codes[{index}] = {search['codes'][0]}",
                     f"let search_codes_b[{index}] = {search['codes'][1]}",
                     f"let search_centres[{index}] = {search['centres'][0]:.7f}",
                     f"let search_centres_b[{index}] = {search['centres'][1]:.7f}",
                     f"let search_spans[{index}] = {search['span']:.6f}",
                     f"let search_steps[{index}] = {search['steps']}",
                     f"let search_shifted[{index}] = {int(search['shifted'])}"]
    replace = {"let search_count =": f"let search_count = {len(searches)}",
               "let search_codes[0] =": "\n".join(settings),
               "let energy_trial =": f"let energy_trial = {int(energy_trial)}"}
    for key in ("search_codes_b", "search_centres", "search_centres_b", "search_spans", "search_steps",
                "search_shifted"):
        replace[f"let {key}[0] ="] = ""
    return replace


def search_trips(environment, folder, name, searches, energy_trial):
    """Run the trip deck's searches and return its trials, searches and energy of channel A alone."""
    text = compose(BENCHES / "model_trip.sp", environment["header"], environment["netlist"],
                   trip_settings(searches, energy_trial))
    output = run_deck(text, folder, name)
    trials, unresolved = parse_trials(output)
    if unresolved or parse_figure(output, "unresolved_trials"):
        raise BenchError(f"{max(unresolved, parse_figure(output, 'unresolved_trials')):.0f} trials of {name} "
                         "left the latch unresolved")
    expected = sum(search["steps"] for search in searches)
    if len(trials) != expected:
        raise BenchError(f"the trip deck printed {len(trials)} trials, not {expected}")
    found = parse_searches(output)
    if len(found) != len(searches):
        raise BenchError(f"the trip deck ran {len(found)} searches, not {len(searches)}")
    for search, result in zip(searches, found):
        if (result["a"][0], result["b"][0]) != tuple(search["codes"]):
            raise BenchError(f"the trip deck searched codes {result['a'][0]} and {result['b'][0]}, "
                             f"not {search['codes']}")
    alone = parse_alone(output) if energy_trial else None
    return trials, found, alone


def measure_regeneration(environment, folder):
    """The latch's regeneration time in ns, from single strobes of the comparator on kit capacitors."""
    text = compose(BENCHES / "model_latch.sp", environment["header"], environment["netlist"])
    output = run_deck(text, folder, "latch")
    if not environment.get("vdd"):
        raise BenchError("signoff gave no supply voltage, which the latch deck's DEC check needs")
    levels, times = parse_latch(output, float(environment["vdd"]))
    if len(levels) != 8:
        raise BenchError(f"the latch deck printed {len(levels)} strobes, not 8")
    tau, residual = fit_regeneration(levels, times)
    log(f"latch regeneration {tau:.3f} ns a factor e from 8 strobes of 0.03 to 1 mV, {residual:.3f} ns rms residual")
    return tau, residual


def measure_noise(environment, folder):
    text = compose(BENCHES / "noise.sp", environment["header"], environment["netlist"])
    output = run_deck(text, folder, "noise")
    return parse_figure(output, "noise_top_mvrms"), parse_figure(output, "noise_rail_mvrms")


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


def write_trip_points(path, vref, sweep, transistor):
    with open(path, "w") as table:
        table.write("code,ideal_v,model_v,model_release_v,transistor_v,"
                    "model_b_v,model_b_release_v,transistor_b_v\n")
        for code in range(64):
            ideal = vref * (OFFSET_UNITS + HYSTERESIS_UNITS + code) / RAIL_UNITS
            fields = [str(code), f"{ideal:.6f}"]
            for channel in CHANNELS:
                rising, release = sweep[channel]
                measured = transistor[channel].get(code)
                fields += [f"{rising[code]:.6f}", f"{release[code]:.6f}",
                           "" if measured is None else f"{measured:.6f}"]
            table.write(",".join(fields) + "\n")


def worst(figures):
    """(channel, value) of the larger magnitude, channel A on a tie."""
    channel = max(CHANNELS, key=lambda name: (abs(figures[name]), name == "a"))
    return channel, figures[channel]


def check_searches(plain):
    """Compared searches, each centred on the model's prediction without offset and shifted in the deck."""
    return [{"codes": pair, "centres": tuple(plain[channel][code] for channel, code in zip(CHANNELS, pair)),
             "span": CHECK_SPAN, "steps": CHECK_STEPS, "shifted": True} for pair in CHECK_PAIRS]


def fit_model(fits, vref, trials, found, alone, tau):
    """Offsets, attenuation, latch terms and energies from the trip deck's output."""
    fitted = {}
    offset = found[0]
    for channel in CHANNELS:
        code, trip, centre = offset[channel]
        if code != OFFSET_CODE:
            raise BenchError(f"the offset search ran at code {code}, not {OFFSET_CODE}")
        if at_span_end(trip, centre, OFFSET_SPAN, OFFSET_STEPS):
            raise BenchError(f"channel {channel.upper()} trips at {trip:.6f} V, at the end of the offset "
                             f"search about {centre:.6f} V")
        weights, ctotal = fits[channel]
        fitted[f"offset_top{SUFFIX[channel]}_mv"] = offset_from_trip(weights, ctotal, vref, code, trip) * 1000
        log(f"channel {channel.upper()} code {code} trips at {trip:.6f} V against {centre:.6f} V without "
            f"offset, so {fitted[f'offset_top{SUFFIX[channel]}_mv']:.3f} mV at its plates")

    # Fit channel B's attenuation against the model's own TOPB minus REFPB, whose C_total was
    # measured with a preamp on the core, so that the model's level at the preamp is right. The
    # plates' own ratio is kept for the record.
    weights_b, ctotal_b = fits["b"]
    transfers_b = [model_transfer(weights_b, ctotal_b, vref, trial["rails"][1], trial["codes"][1])
                   for trial in trials]
    inputs_b = [trial["inputs_b_v"] for trial in trials]
    attenuation, residue = fit_attenuation(transfers_b, inputs_b)
    fitted["attenuation_b"] = attenuation
    fitted["attenuation_b_plates"] = fit_attenuation([trial["top_b_v"] for trial in trials], inputs_b)[0]
    log(f"channel B reaches the preamp with a gain of {attenuation:.4f} from the model's plates and "
        f"{fitted['attenuation_b_plates']:.4f} from its own, with {residue * 1e6:.1f} uV of residue")

    # fit the latch terms to the level that each strobe saw at the preamp beyond its threshold
    threshold_b = attenuation * fitted["offset_top_b_mv"] / 1000 + residue
    times, levels = [], []
    for trial in trials:
        times += list(trial["time_ns"])
        levels += [trial["top_v"] - fitted["offset_top_mv"] / 1000, trial["inputs_b_v"] - threshold_b]
    delays, residual, used = fit_latch(times, levels, list(CHANNELS) * len(trials), tau)
    fitted["decision_delay_ns"] = delays["a"]
    fitted["decision_delay_b_ns"] = delays["b"]
    fitted["latch_tau_ns"] = tau
    fitted["latch_fit_rms_ns"] = residual
    fitted["latch_fit_strobes"] = used
    log(f"latch delays from {used} of {len(times)} strobes: {delays['a']:.2f} ns (strobe A) and {delays['b']:.2f} ns "
        f"(strobe B) at 1 mV, with {tau:.3f} ns a factor e, {residual:.3f} ns rms residual")

    # split the energy of a conversion between the channels
    both = float(np.mean([trial["energy_pj"] for trial in trials]))
    fitted["energy_pj"] = both
    fitted["energy_a_pj"] = alone
    fitted["energy_b_pj"] = both - alone
    return fitted


def run(mode, environment, vref=0.6):
    folder = Path(environment["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    parameters = describe(environment)
    parameters["vref"] = vref
    log(f"{mode} at {parameters['corner']}, seed {parameters['seed']}")

    # weigh the banks of both extracted cores
    fits = measure_weights(environment, folder, vref)
    for channel in CHANNELS:
        parameters[f"weights{SUFFIX[channel]}_units"], parameters[f"ctotal{SUFFIX[channel]}_units"] = fits[channel]
    transistor = {channel: {} for channel in CHANNELS}

    if mode == "model":
        # search code 21 on both channels, then every compared pair about the shifted prediction
        plain = {channel: {code: model_trip(*fits[channel], 0.0, vref, code) for code in range(64)}
                 for channel in CHANNELS}
        searches = [{"codes": (OFFSET_CODE, OFFSET_CODE),
                     "centres": (plain["a"][OFFSET_CODE], plain["b"][OFFSET_CODE]),
                     "span": OFFSET_SPAN, "steps": OFFSET_STEPS, "shifted": False}]
        searches += check_searches(plain)
        trials, found, alone = search_trips(environment, folder, "trip", searches, energy_trial=True)
        tau, parameters["latch_regeneration_rms_ns"] = measure_regeneration(environment, folder)
        parameters.update(fit_model(fits, vref, trials, found, alone, tau))
        parameters["offset_code"] = OFFSET_CODE
        for result in found[1:]:
            for channel in CHANNELS:
                code, trip, centre = result[channel]
                transistor[channel][code] = trip
                if at_span_end(trip, centre, CHECK_SPAN, CHECK_STEPS):
                    log(f"channel {channel.upper()} code {code}: the trip point lies outside "
                        f"{CHECK_SPAN * 1000:.0f} mV of {centre:.6f} V")
        noise_top, noise_rail = measure_noise(environment, folder)
        parameters["noise_top_uvrms"] = noise_top * 1000
        parameters["noise_rail_mvrms"] = noise_rail

    sweep = sweep_model(parameters, folder)
    for channel in CHANNELS:
        dnl, inl = linearity(sweep[channel][0])
        parameters[f"dnl_{channel}_lsb"] = float(np.max(np.abs(dnl)))
        parameters[f"inl_{channel}_lsb"] = float(np.max(np.abs(inl)))
    parameters["dnl_lsb"] = worst({channel: parameters[f"dnl_{channel}_lsb"] for channel in CHANNELS})[1]
    parameters["inl_lsb"] = worst({channel: parameters[f"inl_{channel}_lsb"] for channel in CHANNELS})[1]
    print(f"dnl_lsb = {parameters['dnl_lsb']:.6f}")
    print(f"inl_lsb = {parameters['inl_lsb']:.6f}")
    print(f"dnl_b_lsb = {parameters['dnl_b_lsb']:.6f}")
    for channel in CHANNELS:
        suffix = SUFFIX[channel]
        for key, value in parameters[f"weights{suffix}_units"].items():
            print(f"weight_{key}{suffix}_units = {value:.6f}")
        print(f"ctotal{suffix}_units = {parameters[f'ctotal{suffix}_units']:.4f}")

    if mode == "model":
        errors = {}
        for channel in CHANNELS:
            rising = sweep[channel][0]
            for code, trip in sorted(transistor[channel].items()):
                error = (trip - rising[code]) * 1000
                log(f"channel {channel.upper()} code {code}: transistors {trip:.6f} V, model {rising[code]:.6f} V, "
                    f"{error:+.3f} mV")
                errors[channel] = max(errors.get(channel, 0.0), abs(error))
        parameters["transistor_codes"] = {channel: sorted(transistor[channel]) for channel in CHANNELS}
        parameters["trip_model_error_a_mv"] = errors["a"]
        parameters["trip_model_error_b_mv"] = errors["b"]
        parameters["trip_model_error_mv"] = worst(errors)[1]
        parameters["run"] = f"signoff sim signoff/seventh_rail.toml model --corner {parameters['corner']}"
        print(f"trip_model_error_mv = {parameters['trip_model_error_mv']:.4f}")
        print(f"trip_model_error_b_mv = {parameters['trip_model_error_b_mv']:.4f}")
        print(f"offset_top_mv = {parameters['offset_top_mv']:.4f}")
        print(f"offset_top_b_mv = {parameters['offset_top_b_mv']:.4f}")
        print(f"attenuation_b = {parameters['attenuation_b']:.4f}")
        print(f"noise_top_mvrms = {parameters['noise_top_uvrms'] / 1000:.4f}")
        print(f"energy_pj = {parameters['energy_pj']:.4f}")
        print(f"energy_b_pj = {parameters['energy_b_pj']:.4f}")
        print(f"decision_delay_ns = {parameters['decision_delay_ns']:.3f}")
        print(f"decision_delay_b_ns = {parameters['decision_delay_b_ns']:.3f}")
        print(f"latch_tau_ns = {parameters['latch_tau_ns']:.4f}")

    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    write_trip_points(folder / "trip_points.csv", vref, sweep, transistor)
    log(f"wrote parameters.json and trip_points.csv in {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the real-number model to both extracted cores.")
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
