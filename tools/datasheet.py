"""Datasheet generator"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_clock  # noqa: E402
import waves  # noqa: E402
from banks import HYSTERESIS_UNITS, OFFSET_UNITS, RAIL_UNITS, UNITS  # noqa: E402
from function_measure import read_code, thresholds  # noqa: E402
from wake_measure import DECISIONS, case_files  # noqa: E402

MACRO = "seventh_rail"
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
CODE_BITS = 6

# Netlist that each bench simulates. The benches marked True include the core, which is
# simulated as extracted wherever the configuration gives the core a layout.
BENCH_NETLISTS = {
    "function": True,
    "current": True,
    "powerdown": True,
    "wake": True,
    "trip": True,
    "decision": True,
    "crosstalk": True,
    "comparator": "schematic",
    "offset": "schematic",
    "noise": "schematic",
    "model": "model",
    "weights": "model",
    "logic": "model",
    "flow": "routed controller",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NANOAMPS = {"pA": 1e-3, "nA": 1.0, "uA": 1e3, "mA": 1e6}
FIGURE_SIZE = (8.0, 4.8)
FIGURE_DPI = 100

# Pins of each channel
CHANNELS = {"A": {"rail": "VIN", "code": "CODE", "enable": "EN"},
            "B": {"rail": "VINB", "code": "CODEB", "enable": "ENB"}}

# Columns of trip_points.csv: channel A's, then channel B's where the fit holds both
POINTS_COLUMNS = {"A": ["model_v", "model_release_v", "transistor_v"],
                  "B": ["model_b_v", "model_b_release_v", "transistor_b_v"]}
POINTS_HEADERS = {("A",): ["code", "ideal_v"] + POINTS_COLUMNS["A"],
                  ("A", "B"): ["code", "ideal_v"] + POINTS_COLUMNS["A"] + POINTS_COLUMNS["B"]}

# Keys of parameters.json. The fit is unusable without the first set. Any other figure
# that the fit leaves out is shown as not in the fit.
REQUIRED_KEYS = ("corner", "process", "vdd", "temp", "netlist", "vref", "run", "weights_units", "ctotal_units")
CHANNEL_KEYS = {
    "A": {"weights": "weights_units", "ctotal": "ctotal_units", "offset": "offset_top_mv", "gain": None,
          "dnl": "dnl_a_lsb", "inl": "inl_a_lsb", "error": "trip_model_error_a_mv", "codes": "a"},
    "B": {"weights": "weights_b_units", "ctotal": "ctotal_b_units", "offset": "offset_top_b_mv",
          "gain": "attenuation_b", "dnl": "dnl_b_lsb", "inl": "inl_b_lsb", "error": "trip_model_error_b_mv",
          "codes": "b"},
}
WORST_KEYS = {"dnl_lsb": "dnl", "inl_lsb": "inl", "trip_model_error_mv": "error"}
# Rows of the comparator and energy table: label, key, digits, and the channel that the row needs
SHARED_ROWS = (
    ("Noise at the preamplifier inputs, an estimate from .noise (uVrms)", "noise_top_uvrms", 0, None),
    ("Decision delay with 1 mV at the preamplifier (ns)", "decision_delay_ns", 2, None),
    ("Latch regeneration time for each factor of e less input (ns)", "latch_tau_ns", 3, None),
    ("Energy a cycle from VDD, every channel running (pJ)", "energy_pj", 3, None),
    ("Energy a cycle from VDD, channel A alone with RUNB low (pJ)", "energy_a_pj", 3, "B"),
    ("Energy added by channel B's slot (pJ)", "energy_b_pj", 3, "B"),
    ("Code of the offset measurement", "offset_code", None, None),
)
NOT_IN_FIT = "not in the fit"

# The trip points are printed to 1 uV, so the fit's own DNL, INL and model error agree
# with the ones recomputed from trip_points.csv to within these.
DNL_TOLERANCE = 0.005
ERROR_TOLERANCE_MV = 0.005

# Current rows by the bench figure they report, and the label of each bar
CURRENT_FIGURES = (("current.idd_avg_ua", "VDD"), ("current.idd_enb_low_na", "VDD, ENB low"),
                   ("current.iref_avg_na", "VREF"), ("current.irail_avg_na", "VIN"),
                   ("current.irail_b_avg_na", "VINB"))

WAKE_VECTORS = (["vdd", "vref", "clk", "en", "enb", "vin", "vinb", "pg", "pgb", "hys", "hysb", "tick"]
                + [f"code{bit}" for bit in range(CODE_BITS)] + [f"codeb{bit}" for bit in range(CODE_BITS)])


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


# Inputs

def need_file(path, hint=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file{hint}")
    return path


def number(text, where):
    if isinstance(text, bool):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def stamp(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def read_report(folder):
    """Name, verdict, date and open rows of a sign-off run."""
    path = need_file(Path(folder) / "report.json", "; run make signoff first")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        name, verdict = report["name"], report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    pending = {item["name"]: item.get("pending", item.get("text", "")) for item in items
               if item.get("status") != "pass"}
    return {"name": name, "verdict": verdict, "date": stamp(path),
            "pending": pending, "not_run": list(report.get("not_run", []))}


def load_toml(path):
    try:
        return tomllib.loads(need_file(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root):
    """Rows, corners and cells of a sign-off configuration and its includes."""
    top = load_toml(path)
    sources = []
    for include in ([top["include"]] if isinstance(top.get("include"), str) else top.get("include", [])):
        sources.append(("specification", load_toml(Path(root) / include)))
    sources.append(("project", top))

    specs, corners = [], []
    for origin, data in sources:
        corners += data.get("corner", [])
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] without a name or a figure")
            specs.append({**spec, "origin": origin, "bench": spec["figure"].split(".")[0]})
    if not specs or not corners:
        raise DatasheetError(f"{path}: no [[spec]] rows or no [[corner]] in the configuration")
    drawn = [cell["name"] for cell in top.get("cell", []) if "layout" in cell]
    cells = list(top.get("library", {}).get("cells", []))
    return {"specs": specs, "corners": corners, "core_drawn": "core" in drawn,
            "schematic_cells": [cell for cell in cells if cell not in drawn]}


def read_table(path):
    """Rows of signoff's spec/table.md, by their text."""
    lines = [line.strip() for line in need_file(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {TABLE_HEADER}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: garbled line {line!r}")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's spec/values.csv."""
    path = need_file(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{number_}: garbled line {','.join(line)!r}")
        row, where, value, unit, _ = line
        found.setdefault(row, []).append((where, number(value, f"{path}:{number_}"), unit))
    return found


def parse_limit(text):
    """(least, greatest) allowed, either None, from 'at least A, at most B' or 'no limit'."""
    if text == "no limit":
        return None, None
    least = greatest = None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most) (-?[0-9.]+(?:e-?[0-9]+)?)\s*", part)
        if not match:
            raise DatasheetError(f"limit {text!r} is not 'at least A', 'at most B' or both")
        if match.group(1) == "least":
            least = float(match.group(2))
        else:
            greatest = float(match.group(2))
    return least, greatest


def pick_worst(values, least, greatest):
    """(where, value) nearest its limit, or the largest where there is none. The first of equals wins."""
    if not values:
        raise DatasheetError("no values to pick a worst from")

    def margin(item):
        value = item[1]
        if least is not None and greatest is not None:
            return min(value - least, greatest - value)
        if least is not None:
            return value - least
        return -value if greatest is None else greatest - value

    where, value, *_ = min(values, key=margin)
    return where, value


# Model fit

def read_model(folder):
    """{corner: fit} for the model's three corners, each with its parameters, trip points, date and absent keys."""
    model = {}
    for corner in MODEL_CORNERS:
        hint = f"; run make model CORNER={corner} first"
        path = need_file(Path(folder) / corner / "parameters.json", hint)
        try:
            parameters = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if not isinstance(parameters, dict):
            raise DatasheetError(f"{path}: not an object of parameters")
        missing = [key for key in REQUIRED_KEYS if key not in parameters]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        if parameters["corner"] != corner:
            raise DatasheetError(f"{path}: corner {parameters['corner']!r} in the folder of {corner}")
        check_parameters(parameters, path)
        points = read_points(need_file(Path(folder) / corner / "trip_points.csv", hint))
        check_fit(parameters, points, path)
        absent = [key for key in shown_keys(points) if key not in parameters]
        for key in absent:
            print(f"datasheet: {path} has no {key}")
        model[corner] = {"parameters": parameters, "points": points, "date": stamp(path), "absent": absent}

    layouts = {tuple(fit["points"]) for fit in model.values()}
    if len(layouts) != 1:
        raise DatasheetError(f"the model's corners disagree on the channels of trip_points.csv: {sorted(layouts)}")
    return model


def shown_keys(channels):
    """Keys of the figures that the model tables show for these channels."""
    keys = [key for channel in channels for name, key in CHANNEL_KEYS[channel].items() if key and name != "codes"]
    return keys + [key for _, key, _, needs in SHARED_ROWS if needs is None or needs in channels]


def check_parameters(parameters, path):
    """Fail on a figure of the fit that is not a number."""
    for key in ("vdd", "temp", "vref"):
        number(parameters[key], f"{path}: {key}")
    figures = [key for channel in CHANNEL_KEYS.values() for name, key in channel.items()
               if key and name not in ("weights", "codes")]
    for key in figures + list(WORST_KEYS) + [key for _, key, _, _ in SHARED_ROWS]:
        if key in parameters:
            number(parameters[key], f"{path}: {key}")
    for key in (channel["weights"] for channel in CHANNEL_KEYS.values() if channel["weights"] in parameters):
        weights = parameters[key]
        if not isinstance(weights, dict) or set(weights) != set(UNITS):
            raise DatasheetError(f"{path}: {key} must name {', '.join(UNITS)}")
        for bank, value in weights.items():
            number(value, f"{path}: {key}.{bank}")


def check_fit(parameters, points, path):
    """Hold the fit's linearity, model error and transistor codes to its own trip points."""
    codes = parameters.get("transistor_codes")
    for channel, table in points.items():
        keys = CHANNEL_KEYS[channel]
        measured = table[~np.isnan(table[:, 4])]
        if codes is not None:
            listed = codes.get(keys["codes"]) if isinstance(codes, dict) else None
            if not isinstance(listed, list) or sorted(listed) != [int(code) for code in measured[:, 0]]:
                raise DatasheetError(f"{path}: transistor_codes of channel {channel} are {listed}, while "
                                     f"trip_points.csv has transistor points at {[int(c) for c in measured[:, 0]]}")
        recomputed = {"dnl": float(np.max(np.abs(dnl(table)))), "inl": float(np.max(np.abs(inl(table)))),
                      "error": float(np.max(np.abs(measured[:, 4] - measured[:, 2]))) * 1e3}
        for name, tolerance in (("dnl", DNL_TOLERANCE), ("inl", DNL_TOLERANCE), ("error", ERROR_TOLERANCE_MV)):
            key = keys[name]
            if key in parameters and abs(parameters[key] - recomputed[name]) > tolerance:
                raise DatasheetError(f"{path}: {key} is {parameters[key]:.4f}, but trip_points.csv gives "
                                     f"{recomputed[name]:.4f}; the two files are not of one fit")
    for key, name in WORST_KEYS.items():
        parts = [CHANNEL_KEYS[channel][name] for channel in points]
        if key in parameters and all(part in parameters for part in parts):
            worst = max(abs(parameters[part]) for part in parts)
            if abs(abs(parameters[key]) - worst) > 1e-9:
                raise DatasheetError(f"{path}: {key} is {parameters[key]}, not the worse of {', '.join(parts)}")


def read_points(path):
    """{channel: array of (code, ideal_v, model_v, model_release_v, transistor_v)}, nan where no transistor point."""
    with Path(path).open(newline="") as handle:
        lines = list(csv.reader(handle))
    channels = next((names for names, header in POINTS_HEADERS.items() if lines and lines[0] == header), None)
    if channels is None:
        headers = " or ".join(",".join(header) for header in POINTS_HEADERS.values())
        raise DatasheetError(f"{path}: the header is not {headers}")
    header = lines[0]
    if len(lines) != CODES + 1:
        raise DatasheetError(f"{path}: {len(lines) - 1} codes, {CODES} expected")

    points = {channel: [] for channel in channels}
    for code, line in enumerate(lines[1:]):
        where = f"{path}:{code + 2}"
        if len(line) != len(header):
            raise DatasheetError(f"{where}: garbled line {','.join(line)!r}")
        cells = dict(zip(header, line))
        if number(cells["code"], where) != code:
            raise DatasheetError(f"{where}: code {cells['code']} out of order")
        ideal = number(cells["ideal_v"], where)
        for channel in channels:
            rising, release, transistor = (cells[name] for name in POINTS_COLUMNS[channel])
            points[channel].append([code, ideal, number(rising, where), number(release, where),
                                    number(transistor, where) if transistor else math.nan])
    tables = {channel: np.array(rows) for channel, rows in points.items()}
    for channel, table in tables.items():
        if np.all(np.isnan(table[:, 4])):
            raise DatasheetError(f"{path}: no transistor trip point of channel {channel}")
    return tables


def dnl(points):
    """DNL of each step from code k - 1 to k, with the end points as the line."""
    modelled = points[:, 2]
    step = (modelled[-1] - modelled[0]) / (len(modelled) - 1)
    return np.diff(modelled) / step - 1


def inl(points):
    """INL of each code against the line through the end points."""
    modelled = points[:, 2]
    step = (modelled[-1] - modelled[0]) / (len(modelled) - 1)
    return (modelled - modelled[0]) / step - np.arange(len(modelled))


def transistor_codes(model, channel):
    codes = set()
    for fit in model.values():
        table = fit["points"][channel]
        codes |= {int(code) for code in table[~np.isnan(table[:, 4]), 0]}
    return sorted(codes)


# Wake record

def read_wake(folder):
    """[(case, data)] of every case file of the wake bench, each with the vectors the datasheet reads."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such file or folder of wake cases")
    try:
        paths = case_files(folder)
    except waves.WaveError as error:
        raise DatasheetError(str(error)) from None
    cases = []
    for case, path in enumerate(paths, start=1):
        try:
            data = waves.read(path)
            for name in WAKE_VECTORS:
                waves.signal(data, name)
        except waves.WaveError as error:
            raise DatasheetError(f"{path}: {error}") from None
        cases.append((case, data))
    return cases


def wake_events(data):
    """Enable edges, rails and codes of one wake case."""
    time = data["time"]
    vdd = float(waves.signal(data, "vdd")[-1])
    vref = float(np.median(waves.signal(data, "vref")))
    events = {}
    for channel, pins in CHANNELS.items():
        enable = waves.signal(data, pins["enable"])
        rises = waves.crossings(time, enable, vdd / 2, "rise")
        if not len(rises):
            raise DatasheetError(f"{pins['enable']} never rises in the wake case")
        falls = waves.crossings(time, enable, vdd / 2, "fall")
        try:
            code = read_code(data, pins["code"].lower(), vdd)
        except waves.WaveError as error:
            raise DatasheetError(str(error)) from None
        rail = float(np.median(waves.signal(data, pins["rail"])))
        rising, release = thresholds(code, vref)
        side = "above" if rail >= rising else "below" if rail <= release else "between"
        events[channel] = {"rise": float(rises[0]), "fall": waves.first_after(falls, rises[0]), "code": code,
                           "rail": rail, "side": side}
    return events


def pick_case(cases, period):
    """The first case in which ENB rises half a clock period or more after EN, else the first case."""
    described = []
    for case, data in cases:
        try:
            described.append((case, data, wake_events(data)))
        except DatasheetError as error:
            raise DatasheetError(f"wake case {case}: {error}") from None
    for item in described:
        if item[2]["B"]["rise"] - item[2]["A"]["rise"] >= period / 2:
            return item
    return described[0]


# Tables

def fmt(value):
    """Three significant figures, or a whole number."""
    if value == round(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:#.3g}"


def netlist_tag(bench, core_drawn):
    if bench not in BENCH_NETLISTS:
        raise DatasheetError(f"bench {bench} has no netlist tag in the datasheet generator")
    tag = BENCH_NETLISTS[bench]
    if tag is True:
        return "extracted core" if core_drawn else "schematic"
    return tag


def conditions(spec, corners):
    names = spec.get("corners") or [corner["name"] for corner in corners]
    text = ", ".join(names)
    if "samples" in spec:
        text = f"{names[0]}, {spec['samples']} mismatch samples"
        if "statistic" in spec:
            text += f", {spec['statistic']}"
    return text


def status(text, stretch):
    """Plain status from signoff's; a row that is not measured is not met."""
    if text.startswith("not measured"):
        plain = "not met (not measured)"
    elif text.startswith("not met") or text.startswith("missed"):
        plain = "not met"
    elif text.startswith("met"):
        plain = "met"
    elif text.startswith("measured"):
        plain = "reported"
    else:
        raise DatasheetError(f"status {text!r} is not met, not met, missed, measured or not measured")
    return f"{plain}, stretch" if stretch else plain


def characteristics(config, table, values):
    """One row a [[spec]]: parameter, conditions, result, worst at, limit, status, netlist."""
    specs_by_about = {}
    for spec in config["specs"]:
        specs_by_about[spec.get("about", spec["name"])] = spec
    unknown = [text for text in table if text not in specs_by_about]
    if unknown:
        raise DatasheetError(f"table rows with no [[spec]] in the configuration: {'; '.join(unknown)}")
    names = {spec["name"] for spec in config["specs"]}
    strays = sorted(set(values) - names)
    if strays:
        raise DatasheetError(f"values of rows that the configuration does not have: {', '.join(strays)}")

    rows = []
    for spec in config["specs"]:
        about = spec.get("about", spec["name"])
        if about not in table:
            raise DatasheetError(f"row {spec['name']} is missing from the sign-off table")
        cells = table[about]
        least, greatest = parse_limit(cells["Limit"])
        unit = cells["Unit"]
        stretch = bool(spec.get("stretch"))
        measured = values.get(spec["name"], [])
        if measured and any(item[2] != unit for item in measured):
            raise DatasheetError(f"row {spec['name']}: values.csv and table.md disagree on the unit")
        if cells["Status"].startswith("not measured") == bool(measured):
            raise DatasheetError(f"row {spec['name']}: table.md and values.csv disagree on whether it was measured")
        if measured:
            where, worst = pick_worst(measured, least, greatest)
            numbers = [item[1] for item in measured]
            result = f"{fmt(worst)} {unit}"
            if fmt(min(numbers)) != fmt(max(numbers)):
                result += f" ({fmt(min(numbers))} to {fmt(max(numbers))})"
            if len(numbers) > 1 and min(numbers) == max(numbers):
                where = "all"
        else:
            where, result = "", "not measured"
        kinds = (["project row"] if spec["origin"] == "project" else []) + (["stretch"] if stretch else [])
        parameter = about[0].upper() + about[1:] + (f" ({', '.join(kinds)})" if kinds else "")
        limit = "none" if cells["Limit"] == "no limit" else f"{cells['Limit']} {unit}"
        rows.append({"name": spec["name"], "parameter": parameter, "conditions": conditions(spec, config["corners"]),
                     "result": result, "where": where, "limit": limit, "greatest": greatest,
                     "status": status(cells["Status"], stretch),
                     "netlist": netlist_tag(spec["bench"], config["core_drawn"])})
    return rows


def spoken(items):
    """'a, b and c'."""
    words = [str(item) for item in items]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def macro_ports(netlist):
    """Port names of the macro's subcircuit, in order."""
    statements = []
    for line in need_file(netlist).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    for statement in statements:
        words = statement.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == MACRO:
            return [word.upper() for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{netlist}: no .subckt {MACRO}")


def port_names(text):
    """Pin names of a port cell such as 'VDD, VSS' or 'CODE0 to CODE5'."""
    names = []
    for part in text.split(","):
        part = part.strip()
        span = re.fullmatch(r"([A-Za-z_]+)(\d+) to \1(\d+)", part)
        if span:
            names += [f"{span.group(1)}{index}" for index in range(int(span.group(2)), int(span.group(3)) + 1)]
        elif re.fullmatch(r"[A-Za-z_]\w*", part):
            names.append(part)
        else:
            raise DatasheetError(f"port cell {text!r} is not a list of pins or a span 'X0 to X5'")
    return [name.upper() for name in names]


def read_ports(readme, netlist):
    """Port table of the README as (port, direction, function) rows, holding each port of the macro once."""
    text = need_file(readme).read_text()
    match = re.search(r"^## Ports\n+((?:\|.*\n)+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{readme}: no table under ## Ports")
    lines = match.group(1).splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != ["Port", "Direction", "Range", "Function"]:
        raise DatasheetError(f"{readme}: the port table's header is {header}")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if any(len(row) != 4 for row in rows) or not rows:
        raise DatasheetError(f"{readme}: garbled port table")

    # Hold the table to the macro's subcircuit
    listed = [name for row in rows for name in port_names(row[0])]
    pins = macro_ports(netlist)
    missing = [pin for pin in pins if pin not in listed]
    strays = [name for name in listed if name not in pins]
    doubled = sorted({name for name in listed if listed.count(name) > 1})
    if missing or strays or doubled:
        problems = []
        if missing:
            problems.append(f"lacks {', '.join(missing)}")
        if strays:
            problems.append(f"names {', '.join(strays)}, which the macro does not have")
        if doubled:
            problems.append(f"lists {', '.join(doubled)} twice")
        raise DatasheetError(f"{readme}: the port table {' and '.join(problems)} (ports of {netlist.name})")
    return [(port, direction, function) for port, direction, _, function in rows]


def weights_cells(parameters, key):
    if key not in parameters:
        return [NOT_IN_FIT] * 4
    weights = parameters[key]
    bits = ", ".join(f"{weights[f'bit{bit}']:.3f}" for bit in range(CODE_BITS))
    return [f"{weights['rail']:.3f}", f"{weights['offset']:.3f}", f"{weights['hysteresis']:.3f}", bits]


def figure_cell(parameters, key, digits):
    if key not in parameters:
        return NOT_IN_FIT
    value = parameters[key]
    return str(value) if digits is None else f"{float(value):.{digits}f}"


def channel_table(model):
    """A row for each corner and channel."""
    header = ["Corner", "Channel", "Rail bank", "Offset bank", "Hysteresis bank", "CODE banks 0 to 5", "C_total",
              "Offset at its plates (mV)", "Gain to the preamplifier", "DNL (LSB)", "INL (LSB)",
              "Model against transistors (mV)", "Transistor codes"]
    rows = []
    for corner, fit in model.items():
        parameters = fit["parameters"]
        for channel, table in fit["points"].items():
            keys = CHANNEL_KEYS[channel]
            codes = [int(code) for code in table[~np.isnan(table[:, 4]), 0]]
            gain = "1 (fixed in the model)" if keys["gain"] is None else figure_cell(parameters, keys["gain"], 3)
            rows.append([corner, channel, *weights_cells(parameters, keys["weights"]),
                         figure_cell(parameters, keys["ctotal"], 2), figure_cell(parameters, keys["offset"], 2),
                         gain, figure_cell(parameters, keys["dnl"], 3), figure_cell(parameters, keys["inl"], 3),
                         figure_cell(parameters, keys["error"], 2), spoken(codes)])
    return markdown_table(header, rows)


def shared_table(model):
    """Comparator and energy terms and the provenance of each corner's fit."""
    corners = list(model)
    channels = list(next(iter(model.values()))["points"])
    rows = [[label] + [figure_cell(model[corner]["parameters"], key, digits) for corner in corners]
            for label, key, digits, needs in SHARED_ROWS if needs is None or needs in channels]
    rows.append(["Netlist of the measured parameters"] + [model[corner]["parameters"]["netlist"] for corner in corners])
    rows.append(["Fit"] + [f"`make model CORNER={corner}`, {model[corner]['date']}" for corner in corners])
    return markdown_table(["Parameter"] + corners, rows)


def absent_note(model):
    keys = {}
    for corner, fit in model.items():
        for key in fit["absent"]:
            keys.setdefault(key, []).append(corner)
    if not keys:
        return []
    listed = [f"{key} ({', '.join(corners)})" for key, corners in keys.items()]
    return [f"The fit does not give these figures, so their cells read \"{NOT_IN_FIT}\": {spoken(listed)}.", ""]


# Plots

def save(figure, path):
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_trip_points(model, path):
    channels = list(next(iter(model.values()))["points"])
    figure, axes = plt.subplots(2, len(channels), figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    for column, channel in enumerate(channels):
        volts_axis, error_axis = axes[0, column], axes[1, column]
        for index, (corner, fit) in enumerate(model.items()):
            points = fit["points"][channel]
            code, ideal, modelled, transistor = points[:, 0], points[:, 1], points[:, 2], points[:, 4]
            color = f"C{index}"
            volts_axis.plot(code, modelled, color=color, label=f"{corner} model")
            error_axis.plot(code, (modelled - ideal) * 1e3, color=color)
            known = ~np.isnan(transistor)
            label = f"{corner} transistors ({fit['parameters']['netlist']})"
            volts_axis.plot(code[known], transistor[known], "o", markersize=4, color=color, label=label)
            error_axis.plot(code[known], (transistor[known] - ideal[known]) * 1e3, "o", markersize=4, color=color)
        volts_axis.plot(code, ideal, "k:", linewidth=1, label="ideal")
        volts_axis.set_title(f"channel {channel} ({CHANNELS[channel]['rail']})", fontsize=9)
        error_axis.axhline(0, color="k", linewidth=0.5)
        error_axis.set_xlabel(CHANNELS[channel]["code"])
    axes[0, 0].set_ylabel("rising trip point (V)")
    axes[1, 0].set_ylabel("error to ideal (mV)")
    axes[0, 0].legend(fontsize=6, ncol=1)
    figure.suptitle(f"Trip point, model and transistors (make model CORNER={', '.join(model)})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_dnl(model, path):
    channels = list(next(iter(model.values()))["points"])
    figure, axes = plt.subplots(1, len(channels), figsize=FIGURE_SIZE, sharey=True, squeeze=False)
    for axis, channel in zip(axes[0], channels):
        for corner, fit in model.items():
            points = fit["points"][channel]
            axis.plot(points[1:, 0], dnl(points), marker=".", label=corner)
        axis.axhline(0, color="k", linewidth=0.5)
        axis.set_xlabel(f"{CHANNELS[channel]['code']} (step from code - 1)")
        axis.set_title(f"channel {channel}", fontsize=9)
    axes[0, 0].set_ylabel("DNL (LSB)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"Trip-point DNL, model (make model CORNER={', '.join(model)})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_trip_mismatch(samples, limit, tag, run, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    numbers, errors = [], []
    for where, value, _ in samples:
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise DatasheetError(f"trip_error_mismatch at {where!r} is not 'CORNER sample N'")
        numbers.append(int(match.group(2)))
        errors.append(value)
    axis.plot(numbers, errors, "o", label="each code, worse channel")
    if limit is not None:
        axis.axhline(limit, color="r", linestyle="--", label=f"limit {fmt(limit)} mV")
    axis.set_xticks(sorted(set(numbers)))
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("trip-point error (mV)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8)
    axis.set_title(f"Trip-point error over mismatch samples, {tag} (sign-off run {run})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def currents(values, specs):
    """{corner: {label: nA}} from the rows of the current bench's figures, at every corner where present."""
    labels = dict(CURRENT_FIGURES)
    found = {}
    for spec in specs:
        label = labels.get(spec["figure"])
        if label is None:
            continue
        for where, value, unit in values.get(spec["name"], []):
            if unit not in NANOAMPS:
                raise DatasheetError(f"row {spec['name']}: unit {unit!r} is not a current")
            found.setdefault(where, {}).setdefault(label, value * NANOAMPS[unit])
    if not found:
        raise DatasheetError(f"values.csv has no row of {', '.join(figure for figure, _ in CURRENT_FIGURES)}")
    return found


def plot_currents(found, tag, run, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    corners = list(found)
    labels = [label for _, label in CURRENT_FIGURES if any(label in found[corner] for corner in corners)]
    width = 0.8 / len(labels)
    for index, label in enumerate(labels):
        heights = [found[corner].get(label, math.nan) for corner in corners]
        offset = (index - (len(labels) - 1) / 2) * width
        bars = axis.bar(np.arange(len(corners)) + offset, heights, width, label=f"{label} pin" if "," not in label
                        else label.replace(",", " pin,"))
        axis.bar_label(bars, fmt="%.3g", fontsize=6)
    axis.set_xticks(np.arange(len(corners)), corners)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylabel("average current (nA)")
    axis.legend(fontsize=7)
    axis.set_title(f"Average current by pin, {tag} (sign-off run {run})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_wake(data, case, tag, run, path):
    time = data["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=FIGURE_SIZE, sharex=True)
    axes[0].plot(time, waves.signal(data, "clk"), color="k", linewidth=0.8, label="CLK")
    axes[0].plot(time, waves.signal(data, "vdd"), color="0.5", linestyle="--", linewidth=0.8, label="VDD")
    axes[0].set_ylabel("CLK, VDD (V)")
    for axis, names in ((axes[1], ("en", "enb")), (axes[2], ("pg", "pgb"))):
        for name, style in zip(names, ("-", "--")):
            axis.plot(time, waves.signal(data, name), linestyle=style, linewidth=0.9, label=name.upper())
    axes[1].set_ylabel("EN, ENB (V)")
    axes[2].set_ylabel("PG, PGB (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_title(f"Wake-up at tt, case {case}, {tag} (sign-off run {run})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# Document

def corner_table(corners):
    rows = []
    for corner in corners:
        passives = f"{corner['res']} R and {corner['cap']} C" if "res" in corner else "typical"
        rows.append((corner["name"], corner["process"], fmt(corner["vdd"]), fmt(corner["temp"]), passives))
    return markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], rows)


def wake_caption(case, events, period):
    parts = []
    for channel, pins in CHANNELS.items():
        event = events[channel]
        side = f"{event['side']} its rising threshold" if event["side"] != "between" else "between its thresholds"
        text = (f"{pins['enable']} rises at {event['rise'] * 1e6:.1f} us with {pins['rail']} at "
                f"{event['rail']:.2f} V, {side} at code {event['code']}")
        if not math.isnan(event["fall"]):
            text += f", and falls at {event['fall'] * 1e6:.1f} us"
        parts.append(text)
    later = (events["B"]["rise"] - events["A"]["rise"]) / period
    if later >= 0.5:
        order = f"ENB rises {later:.2f} clock periods after EN"
    elif later <= -0.5:
        order = f"ENB rises {-later:.2f} clock periods before EN"
    else:
        order = "EN and ENB rise together"
    return f"Case {case} of the wake bench, in which {order}. {parts[0]}. {parts[1]}."


def write_document(path, context):
    report, model, rows = context["report"], context["model"], context["rows"]
    run = f"sign-off run of {report['date']}"
    vref = context["vref"]
    step_mv = vref / RAIL_UNITS * 1e3
    low, high = thresholds(0, vref)[0], thresholds(CODES - 1, vref)[0]
    bits = [UNITS[f"bit{bit}"] for bit in range(CODE_BITS)]
    supply = [corner["vdd"] for corner in context["corners"]]
    temps = [corner["temp"] for corner in context["corners"]]
    typical = next((corner for corner in context["corners"] if corner["name"] == "tt"), context["corners"][0])
    clock_khz = 1e-3 / context["period"]
    reference_units = OFFSET_UNITS + HYSTERESIS_UNITS
    figures = context["figures"]
    channels = list(next(iter(model.values()))["points"])

    text = ["# seventh-rail datasheet", "",
            f"This file and its plots in doc/figures, all but the layout picture, are generated by `make datasheet` (tools/datasheet.py) from the {run} and the model's runs. Do not edit them by hand.",
            "",
            "seventh-rail is a power-good macro for two output rails of a buck converter. Channel A watches VIN "
            "against CODE and drives PG, and channel B watches VINB against CODEB and drives PGB. Each channel "
            f"has its own core. Once a clock cycle the core samples its rail on a {RAIL_UNITS}-unit capacitor bank "
            "while its top plate (TOP, or TOPB for channel B) is held at VREF. The rail bank then falls to VSS "
            f"while an offset bank of {reference_units} units and a binary bank of {bits[0]} to {bits[-1]} units "
            f"selected by the channel's code rise to VREF, so the charge on the top plate compares {RAIL_UNITS} x "
            f"VIN with N x VREF, where N = {reference_units} + CODE.",
            "",
            "Both channels share one dynamic preamplifier and StrongARM latch. An input selector connects the "
            "preamplifier to core A for the first strobe, as CLK falls, then resets its inputs to VREF and "
            "connects core B for a second strobe in the same low half of CLK. Each strobe is resolved against "
            "the core's own reference plate of equal capacitance, and the controller raises a channel's flag "
            f"after {DECISIONS} agreeing decisions of that channel.",
            "",
            f"The rising trip point of each channel is {vref:g} V x ({reference_units} + CODE) / {RAIL_UNITS}, "
            f"which runs from {low:.2f} V at code 0 to {high:.2f} V at code {CODES - 1} in steps of "
            f"{step_mv:.2f} mV. While a flag is high, {HYSTERESIS_UNITS} units of its channel's offset bank stay "
            f"at VSS, so the release threshold is {HYSTERESIS_UNITS * step_mv:.2f} mV lower. The macro draws no "
            "bias current. Every analog block is dynamic, so the supply current is switching charge and leakage. "
            "With ENB low, core B stays in its sample state and the second strobe is skipped, so channel B draws "
            "no switching charge.",
            "",
            "## Ports", "",
            markdown_table(["Port", "Direction", "Function"], context["ports"]), "",
            "## Operating conditions", "",
            markdown_table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
                ("Supply VDD", fmt(min(supply)), fmt(typical["vdd"]), fmt(max(supply)), "V"),
                ("Temperature", fmt(min(temps)), fmt(typical["temp"]), fmt(max(temps)), "C"),
                ("CLK frequency", "", f"{clock_khz:.3f}", "", "kHz"),
                ("VREF", "", f"{vref:g}", "", "V"),
                ("VIN and VINB, monitored range of the rising trip point", f"{low:.2f}", "", f"{high:.2f}",
                 "V")]),
            "",
            "The results below are taken at these corners:", "",
            corner_table(context["corners"]), "",
            "## Port rules", "",
            "Drive VREF and settle it before you raise EN, as the port table gives, because the first decisions "
            "after wake use it. Hold EN and ENB low while VDD ramps, so that the controller starts from "
            "power-down. EN low powers down both channels and clears both flags.",
            "",
            f"EN passes a two-flop synchroniser on rising CLK edges, and the flag takes {DECISIONS} decisions, so "
            "PG is valid half a cycle after the fourth rising edge that follows EN: 3.5 to 4.5 cycles by EN's phase, "
            "the most when EN rises just after a rising CLK edge. PGB counts the same way from the later of EN "
            "and ENB. The wake rows below give the wake bench's phases.",
            "",
            "ENB can rise or fall at any time while EN is high, and PG is not disturbed. After ENB rises, channel "
            "B counts only decisions made after its two-flop synchroniser on CLK has passed ENB, so PGB needs "
            f"{DECISIONS} fresh decisions. When ENB falls, PGB falls at once, and core B stops at the next TICK, "
            "so that it never leaves its transfer state early. PGB is also low whenever EN is low.",
            "",
            "CODE and CODEB may change at any time. A change during a strobe can upset one decision of that "
            "channel, which the vote absorbs.",
            "",
            "## Electrical characteristics", "",
            f"The figures come from the {run} (configuration {report['name']}, verdict {report['verdict']}). "
            "Where a bench runs both channels, its row gives the worse of the two. Every figure holds with VREF "
            "driven as the port table gives. "
            f"{context['netlist_note']} A row whose bench has not run is shown as not met. Stretch rows gate "
            "nothing.",
            "",
            markdown_table(["Parameter", "Conditions", "Result", "Worst at", "Limit", "Status", "Netlist"],
                           [(row["parameter"], row["conditions"], row["result"], row["where"], row["limit"],
                             row["status"], row["netlist"]) for row in rows]),
            ""]
    open_rows = [row for row in rows if row["status"].startswith("not met")]
    if open_rows:
        text += ["These rows are not met in this run:", ""]
        text += [f"- {row['name']}: {report['pending'].get(row['name'], 'not met')}" for row in open_rows]
        text.append("")
    if report["not_run"]:
        text += [f"These checks did not run: {spoken(report['not_run'])}.", ""]

    corners = spoken(list(model))
    codes = {channel: spoken(transistor_codes(model, channel)) for channel in channels}
    compared = spoken([f"channel {channel} at codes {codes[channel]}" for channel in channels])
    if channels == ["A"]:
        one_channel = " The fit's trip_points.csv holds channel A only, so channel B has no row and no curve."
    else:
        one_channel = ""
    text += ["## Model", "",
             f"The real-number model takes its parameters from block simulations at each corner "
             f"(`make model CORNER=...` for {corners}), on the netlist that the tables name, with the other "
             "blocks as schematics. Each channel has its own bank weights, C_total and offset at its plates, in "
             "measured units of its own core. The model carries channel A's plates to the preamplifier with a "
             "gain of 1 and channel B's with the fitted gain of the input selector. The comparator is shared, so "
             "its noise and latch terms are one set for both channels. The noise is an estimate from .noise, "
             f"because ngspice has no periodic noise analysis.{one_channel}",
             "",
             channel_table(model), "",
             shared_table(model), ""]
    text += absent_note(model)
    text += ["## Plots", "",
             f"![Trip point against code]({figures['trip_points']})", "",
             f"The rising trip point of the model against code at {corners}, with the transistor trip points "
             f"that the model bench bisects ({compared}). The lower panels give the error against the ideal "
             "trip point.", "",
             f"![DNL against code]({figures['dnl']})", "",
             f"The DNL of the model's rising trip point over the {CODES} codes of each channel, with the end "
             "points as the line.", "",
             f"![Trip-point error over mismatch samples]({figures['trip_mismatch']})", "",
             "The trip-point error in each mismatch sample of the trip bench, one point for each code, the "
             f"worse of the two channels, {context['mismatch_tag']}, {run}.", "",
             f"![Average current by pin]({figures['currents']})", "",
             f"The average current of each pin, {context['current_tag']}, {run}. {context['current_note']}", "",
             f"![Wake-up]({figures['wake']})", "",
             f"VDD, CLK, both enables and both flags of the wake bench at tt, {context['wake_tag']}, {run}. "
             f"{context['wake_caption']}", "",
             "## Layout", "",
             f"![Core layout]({figures['layout']})", "",
             "The core (the capacitor array and its sampling switches) is drawn in common centroid, and each "
             "channel has its own instance. The picture is generated by `make layout-png` from the layout that "
             "`make layout` draws.", ""]
    path.write_text("\n".join(text))
    print(f"datasheet: wrote {path}")


def generate(signoff_folder, model_folder, out, root=ROOT, config_path=None, readme=None):
    """Read every input, then write the plots and the datasheet into out."""
    signoff_folder, model_folder, out, root = Path(signoff_folder), Path(model_folder), Path(out), Path(root)

    # Read the sign-off run
    if not signoff_folder.is_dir():
        raise DatasheetError(f"{signoff_folder}: no sign-off run; run make signoff first")
    print(f"datasheet: reading the sign-off run in {signoff_folder}")
    report = read_report(signoff_folder)
    config = read_config(config_path or root / "signoff" / f"{report['name']}.toml", root)
    table = read_table(signoff_folder / "spec" / "table.md")
    values = read_values(signoff_folder / "spec" / "values.csv")
    rows = characteristics(config, table, values)
    cases = read_wake(signoff_folder / "spec" / "wake" / "tt")
    print(f"datasheet: read {len(cases)} wake cases")

    # Read the model and the design constants
    print(f"datasheet: reading the model in {model_folder}")
    model = read_model(model_folder)
    vrefs = {fit["parameters"]["vref"] for fit in model.values()}
    if len(vrefs) != 1:
        raise DatasheetError(f"the model's corners disagree on VREF: {sorted(vrefs)}")
    ports = read_ports(readme or root / "README.md", root / "netlist" / f"{MACRO}.sp")
    try:
        period = bench_clock.period()
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None
    case, wake, events = pick_case(cases, period)

    figures_folder = out / "figures"
    layout = need_file(figures_folder / "core_layout.png", "; run make layout-png first")
    figures_folder.mkdir(parents=True, exist_ok=True)
    if "trip_error_mismatch" not in values:
        raise DatasheetError("values.csv has no trip_error_mismatch row")
    mismatch_limit = next((row["greatest"] for row in rows if row["name"] == "trip_error_mismatch"), None)
    found = currents(values, config["specs"])
    order = [corner["name"] for corner in config["corners"]]
    found = dict(sorted(found.items(), key=lambda item: order.index(item[0]) if item[0] in order else len(order)))

    # Plot each figure
    run = report["date"]
    tags = {bench: netlist_tag(bench, config["core_drawn"]) for bench in ("trip", "current", "wake")}
    names = {"trip_points": "trip_points.png", "dnl": "dnl.png", "trip_mismatch": "trip_mismatch.png",
             "currents": "supply_current.png", "wake": "wake.png"}
    paths = {key: figures_folder / name for key, name in names.items()}
    plot_trip_points(model, paths["trip_points"])
    plot_dnl(model, paths["dnl"])
    plot_trip_mismatch(values["trip_error_mismatch"], mismatch_limit, tags["trip"], run, paths["trip_mismatch"])
    plot_currents(found, tags["current"], run, paths["currents"])
    plot_wake(wake, case, tags["wake"], run, paths["wake"])

    # Write the document
    figures = {key: os.path.relpath(path, out) for key, path in paths.items()}
    figures["layout"] = os.path.relpath(layout, out)
    current_note = ("The current bench runs at tt only." if list(found) == ["tt"]
                    else "Reference and rail charge are drawn apart from the VDD current.")
    if any("VDD, ENB low" in pins for pins in found.values()):
        current_note += " The bars marked ENB low give the VDD current with channel B disabled."
    others = spoken(config["schematic_cells"]) if config["schematic_cells"] else "the other cells"
    netlist_note = (f"Every bench that includes the core simulates its extracted layout, one instance for each "
                    f"channel, while {others} are simulated from their netlists, so the netlist column names the "
                    "core's." if config["core_drawn"] else "Every block is simulated from its schematic.")
    netlist_note += (" The kit cells of the logic (the phase generator's, the StrongARM latch's and the "
                     "controller's) are simulated from the kit's netlists, which carry no junction areas and no "
                     "internal wiring, so drawn cells draw more supply current than the current rows give, most "
                     "of all in power-down at tt.")
    context = {"report": report, "model": model, "rows": rows, "corners": config["corners"],
               "vref": vrefs.pop(), "period": period, "ports": ports,
               "figures": figures, "mismatch_tag": tags["trip"], "current_tag": tags["current"],
               "wake_tag": tags["wake"], "current_note": current_note, "netlist_note": netlist_note,
               "wake_caption": wake_caption(case, events, period)}
    write_document(out / "datasheet.md", context)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", nargs="?", default="build/signoff/seventh_rail", help="folder of the sign-off run")
    parser.add_argument("model", nargs="?", default="build/model", help="folder of the model's corners")
    parser.add_argument("--out", default="doc", help="folder of datasheet.md and its figures")
    parser.add_argument("--config", help="sign-off configuration (default: signoff/NAME.toml of the run)")
    args = parser.parse_args()
    try:
        generate(args.signoff, args.model, args.out, config_path=args.config)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
