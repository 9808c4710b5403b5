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
from function_measure import thresholds  # noqa: E402
from wake_measure import DECISIONS  # noqa: E402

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
POINTS_HEADER = ["code", "ideal_v", "model_v", "model_release_v", "transistor_v"]
TRANSISTOR_CODES = (0, 32, 63)
PARAMETER_KEYS = ("corner", "process", "vdd", "temp", "netlist", "vref", "weights_units", "ctotal_units",
                  "offset_top_mv", "offset_code", "noise_top_uvrms", "energy_pj", "dnl_lsb", "inl_lsb",
                  "trip_model_error_mv", "run")
NANOAMPS = {"pA": 1e-3, "nA": 1.0, "uA": 1e3, "mA": 1e6}
CURRENT_ROWS = (("idd_avg", "VDD"), ("iref_avg", "VREF"), ("irail_avg", "VIN"))
FIGURE_SIZE = (8.0, 4.8)
FIGURE_DPI = 100


class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


# Inputs

def need_file(path, hint=""):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file{hint}")
    return path


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_report(folder):
    """Name, verdict, date and open rows of a sign-off run."""
    path = need_file(Path(folder) / "report.json", "; run make signoff first")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        name, verdict = report["name"], report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    pending = {item["name"]: item.get("pending", item.get("text", "")) for item in items
               if item.get("status") != "pass"}
    return {"name": name, "verdict": verdict, "date": stamp.strftime("%Y-%m-%d %H:%M UTC"),
            "pending": pending, "not_run": list(report.get("not_run", []))}


def load_toml(path):
    try:
        return tomllib.loads(need_file(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root):
    """Rows, corners and the core's netlist of a sign-off configuration and its includes."""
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
    core_drawn = any(cell.get("name") == "core" and "layout" in cell for cell in top.get("cell", []))
    return {"specs": specs, "corners": corners, "core_drawn": core_drawn}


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


def read_model(folder):
    """{corner: (parameters, points)} for the model's three corners."""
    model = {}
    for corner in MODEL_CORNERS:
        hint = f"; run make model CORNER={corner} first"
        path = need_file(Path(folder) / corner / "parameters.json", hint)
        try:
            parameters = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        missing = [key for key in PARAMETER_KEYS if key not in parameters]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        if parameters["corner"] != corner:
            raise DatasheetError(f"{path}: corner {parameters['corner']!r} in the folder of {corner}")
        for key in PARAMETER_KEYS:
            if key not in ("corner", "process", "netlist", "run", "weights_units"):
                number(parameters[key], f"{path}: {key}")
        weights = parameters["weights_units"]
        if not isinstance(weights, dict) or set(weights) != set(UNITS):
            raise DatasheetError(f"{path}: weights_units must name {', '.join(UNITS)}")
        for key, value in weights.items():
            number(value, f"{path}: weights_units.{key}")
        model[corner] = (parameters, read_points(need_file(Path(folder) / corner / "trip_points.csv", hint)))
    return model


def read_points(path):
    """Array of (code, ideal_v, model_v, model_release_v, transistor_v), nan where no transistor point."""
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != POINTS_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(POINTS_HEADER)}")
    if len(lines) != CODES + 1:
        raise DatasheetError(f"{path}: {len(lines) - 1} codes, {CODES} expected")
    points = []
    for code, line in enumerate(lines[1:]):
        where = f"{path}:{code + 2}"
        if len(line) != len(POINTS_HEADER):
            raise DatasheetError(f"{where}: garbled line {','.join(line)!r}")
        if number(line[0], where) != code:
            raise DatasheetError(f"{where}: code {line[0]} out of order")
        if (line[4] != "") != (code in TRANSISTOR_CODES):
            raise DatasheetError(f"{where}: transistor_v is given at codes {TRANSISTOR_CODES} only, and at each")
        points.append([code] + [number(text, where) for text in line[1:4]]
                      + [number(line[4], where) if line[4] else math.nan])
    return np.array(points)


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
    elif text.startswith("not met"):
        plain = "not met"
    elif text.startswith("met"):
        plain = "met"
    elif text.startswith("measured"):
        plain = "reported"
    else:
        raise DatasheetError(f"status {text!r} is not met, not met, measured or not measured")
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


def read_ports(readme):
    """Port table of the README, as (port, direction, function) rows."""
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
    return [(port, direction, function) for port, direction, _, function in rows]


# Plots

def save(figure, path):
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_trip_points(model, path):
    figure, (volts_axis, error_axis) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    for corner, (parameters, points) in model.items():
        code, ideal, modelled, transistor = points[:, 0], points[:, 1], points[:, 2], points[:, 4]
        line, = volts_axis.plot(code, modelled, label=f"{corner} model")
        error_axis.plot(code, (modelled - ideal) * 1e3, color=line.get_color())
        known = ~np.isnan(transistor)
        label = f"{corner} transistors ({parameters['netlist']})"
        volts_axis.plot(code[known], transistor[known], "o", color=line.get_color(), label=label)
        error_axis.plot(code[known], (transistor[known] - ideal[known]) * 1e3, "o", color=line.get_color())
    volts_axis.plot(code, ideal, "k:", linewidth=1, label="ideal")
    volts_axis.set_ylabel("rising trip point (V)")
    volts_axis.legend(fontsize=7, ncol=2)
    error_axis.axhline(0, color="k", linewidth=0.5)
    error_axis.set_ylabel("error to ideal (mV)")
    error_axis.set_xlabel("CODE")
    runs = ", ".join(model)
    volts_axis.set_title(f"Trip point, model and transistors (make model CORNER={runs})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def dnl(points):
    """DNL of each step from code k - 1 to k, with the end points as the line."""
    modelled = points[:, 2]
    step = (modelled[-1] - modelled[0]) / (len(modelled) - 1)
    return np.diff(modelled) / step - 1


def plot_dnl(model, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, (_, points) in model.items():
        axis.plot(points[1:, 0], dnl(points), marker=".", label=corner)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("CODE (step from CODE - 1)")
    axis.set_ylabel("DNL (LSB)")
    axis.legend(fontsize=8)
    axis.set_title(f"Trip-point DNL, model (make model CORNER={', '.join(model)})", fontsize=10)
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
    axis.plot(numbers, errors, "o", label=f"codes {spoken(TRANSISTOR_CODES)}")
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


def currents(values):
    """{corner: {VDD, VREF, VIN: nA}} from the current rows, at tt and at every corner where present."""
    found = {}
    for row, pin in CURRENT_ROWS:
        for name in (row, f"{row}_corners"):
            for where, value, unit in values.get(name, []):
                if unit not in NANOAMPS:
                    raise DatasheetError(f"row {name}: unit {unit!r} is not a current")
                found.setdefault(where, {}).setdefault(pin, value * NANOAMPS[unit])
    if not found:
        raise DatasheetError("values.csv has no idd_avg, iref_avg or irail_avg row")
    return found


def plot_currents(found, tag, run, path):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    corners = list(found)
    width = 0.8 / len(CURRENT_ROWS)
    for index, (_, pin) in enumerate(CURRENT_ROWS):
        heights = [found[corner].get(pin, math.nan) for corner in corners]
        bars = axis.bar(np.arange(len(corners)) + (index - 1) * width, heights, width, label=f"{pin} pin")
        axis.bar_label(bars, fmt=f"%.3g", fontsize=7)
    axis.set_xticks(np.arange(len(corners)), corners)
    axis.set_xlim(-1, len(corners))
    axis.set_ylabel("average current (nA)")
    axis.legend(fontsize=8)
    axis.set_title(f"Average current by pin, {tag} (sign-off run {run})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_wake(data, tag, run, path):
    time = data["time"] * 1e6
    cases = [case for case in range(1, 100) if f"v(en{case})" in data or f"en{case}" in data]
    if not cases:
        raise DatasheetError("the wake record has no EN vector (en1, en2 and so on)")
    figure, axes = plt.subplots(3, 1, figsize=FIGURE_SIZE, sharex=True)
    axes[0].plot(time, waves.signal(data, "clk"), color="k", linewidth=0.8, label="CLK")
    axes[0].plot(time, waves.signal(data, "vdd"), color="0.5", linestyle="--", linewidth=0.8, label="VDD")
    axes[0].set_ylabel("CLK, VDD (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    for case in cases:
        rail = float(np.median(waves.signal(data, f"vin{case}")))
        label = f"case {case}, rail {rail:.2f} V"
        line, = axes[1].plot(time, waves.signal(data, f"en{case}"), linewidth=0.8, label=label)
        axes[2].plot(time, waves.signal(data, f"pg{case}"), linewidth=0.8, color=line.get_color())
    axes[1].set_ylabel("EN (V)")
    axes[1].legend(fontsize=7, loc="upper left")
    axes[2].set_ylabel("PG (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Wake-up at tt, {tag} (sign-off run {run})", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# Document

def corner_table(corners):
    rows = []
    for corner in corners:
        passives = f"{corner['res']} R and {corner['cap']} C" if "res" in corner else "typical"
        rows.append((corner["name"], corner["process"], fmt(corner["vdd"]), fmt(corner["temp"]), passives))
    return markdown_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], rows)


def model_table(model):
    corners = list(model)

    def line(label, key, digits=None):
        cells = [model[corner][0][key] for corner in corners]
        return [label] + [cell if digits is None else f"{cell:.{digits}f}" for cell in cells]

    rows = [[f"Weight of the {bank} bank (units)"] + [f"{model[corner][0]['weights_units'][bank]:.3f}"
                                                     for corner in corners] for bank in UNITS]
    rows += [line("C_total at TOP (units)", "ctotal_units", 2),
             line("Comparator offset referred to TOP (mV)", "offset_top_mv", 2),
             line("Code of the offset measurement", "offset_code"),
             line("Noise at TOP, an estimate from .noise (uVrms)", "noise_top_uvrms", 0),
             line("Energy a decision, one conversion of the analog top from VDD (pJ)", "energy_pj", 3),
             line(f"DNL, largest over {CODES} codes (LSB)", "dnl_lsb", 3),
             line(f"INL, largest over {CODES} codes (LSB)", "inl_lsb", 3),
             line(f"Model against transistors at codes {spoken(TRANSISTOR_CODES)} (mV)", "trip_model_error_mv", 2),
             line("Netlist of the measured parameters", "netlist"),
             ["Run"] + [f"`make model CORNER={corner}`" for corner in corners]]
    return markdown_table(["Parameter"] + corners, rows)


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

    text = [f"# seventh-rail datasheet", "",
            f"This file and its plots in doc/figures, all but the layout picture, are generated by `make datasheet` (tools/datasheet.py) from the {run} and the model's runs. Do not edit them by hand.",
            "",
            f"seventh-rail is a power-good macro for one output rail of a buck converter. Once a clock cycle it "
            f"samples the rail (VIN) on a {RAIL_UNITS}-unit capacitor bank while the shared top plate (TOP) is held "
            f"at VREF. The rail bank then falls to VSS while an offset bank of {reference_units} units and a binary "
            f"bank of {bits[0]} to {bits[-1]} units selected by CODE rise to VREF, so the charge on TOP compares "
            f"{RAIL_UNITS} x VIN with (N x VREF), where N = {reference_units} + CODE. A dynamic preamplifier and a "
            f"StrongARM latch resolve the sign of TOP against a reference plate of equal capacitance, and the "
            f"controller raises PG after {DECISIONS} agreeing decisions.",
            "",
            f"The rising trip point is {vref:g} V x ({reference_units} + CODE) / {RAIL_UNITS}, which runs from "
            f"{low:.2f} V at code 0 to {high:.2f} V at code {CODES - 1} in steps of {step_mv:.2f} mV. While PG is "
            f"high, {HYSTERESIS_UNITS} units of the offset bank stay at VSS, so the release threshold is "
            f"{HYSTERESIS_UNITS * step_mv:.2f} mV lower. The macro draws no bias current. Every analog block is "
            f"dynamic, so the supply current is switching charge and leakage.",
            "",
            "## Ports", "",
            markdown_table(["Port", "Direction", "Function"], context["ports"]), "",
            "## Operating conditions", "",
            markdown_table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
                ("Supply VDD", fmt(min(supply)), fmt(typical["vdd"]), fmt(max(supply)), "V"),
                ("Temperature", fmt(min(temps)), fmt(typical["temp"]), fmt(max(temps)), "C"),
                ("CLK frequency", "", f"{clock_khz:.3f}", "", "kHz"),
                ("VREF", "", f"{vref:g}", "", "V"),
                ("VIN, monitored range of the rising trip point", f"{low:.2f}", "", f"{high:.2f}", "V")]),
            "",
            "The results below are taken at these corners:", "",
            corner_table(context["corners"]), "",
            "## Port rules", "",
            "Settle VREF before you raise EN, as the port table gives, because the first decisions after wake "
            "use it. Hold EN low while VDD ramps, so that the controller starts from power-down. CODE may change "
            "at any time. A change during a strobe can upset one decision, which the vote absorbs.",
            "",
            "## Electrical characteristics", "",
            f"The figures come from the {run} (configuration {report['name']}, verdict {report['verdict']}). "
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
    corners = ", ".join(model)
    codes = spoken(TRANSISTOR_CODES)
    text += ["## Model", "",
             f"The real-number model takes its parameters from block simulations at each corner "
             f"(`make model CORNER=...` for {corners}), on the netlist that the table names. The noise at TOP "
             "is an estimate from .noise, because ngspice has no periodic noise analysis.",
             "",
             model_table(model), "",
             "## Plots", "",
             f"![Trip point against code]({figures['trip_points']})", "",
             f"The trip point of the model at {corners}, with the transistor trip points that the model bench "
             f"bisects at codes {codes}. The lower panel gives the error against the ideal trip point.", "",
             f"![DNL against code]({figures['dnl']})", "",
             f"The DNL of the model's rising trip point over the {CODES} codes, with the end points as the line.", "",
             f"![Trip-point error over mismatch samples]({figures['trip_mismatch']})", "",
             f"The trip-point error at codes {codes} in each mismatch sample of the trip bench, "
             f"{context['mismatch_tag']}, {run}.", "",
             f"![Average current by pin]({figures['currents']})", "",
             f"The average current of each pin, {context['current_tag']}, {run}. {context['current_note']}", "",
             f"![Wake-up]({figures['wake']})", "",
             f"VDD, CLK, EN and PG of the wake bench at tt, {context['wake_tag']}, {run}. The cases raise EN at "
             "different clock phases, with the rail above or below the threshold as the legend gives.", "",
             "## Layout", "",
             f"![Core layout]({figures['layout']})", "",
             "The core (the capacitor array and its sampling switches) is drawn in common centroid. The picture "
             "is generated by `make layout-png` from the layout that `make layout` draws.", ""]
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
    try:
        wake = waves.read(need_file(signoff_folder / "spec" / "wake" / "tt" / "wake.dat"))
    except waves.WaveError as error:
        raise DatasheetError(str(error)) from None

    # Read the model and the design constants
    print(f"datasheet: reading the model in {model_folder}")
    model = read_model(model_folder)
    vrefs = {parameters["vref"] for parameters, _ in model.values()}
    if len(vrefs) != 1:
        raise DatasheetError(f"the model's corners disagree on VREF: {sorted(vrefs)}")
    ports = read_ports(readme or root / "README.md")
    try:
        period = bench_clock.period()
    except (OSError, ValueError) as error:
        raise DatasheetError(str(error)) from None

    figures_folder = out / "figures"
    layout = need_file(figures_folder / "core_layout.png", "; run make layout-png first")
    figures_folder.mkdir(parents=True, exist_ok=True)
    if "trip_error_mismatch" not in values:
        raise DatasheetError("values.csv has no trip_error_mismatch row")
    mismatch_limit = next((row["greatest"] for row in rows if row["name"] == "trip_error_mismatch"), None)
    found = currents(values)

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
    plot_wake(wake, tags["wake"], run, paths["wake"])

    # Write the document
    figures = {key: os.path.relpath(path, out) for key, path in paths.items()}
    figures["layout"] = os.path.relpath(layout, out)
    current_note = ("The current bench runs at tt only." if list(found) == ["tt"]
                    else "Reference and rail charge are drawn apart from the VDD current.")
    context = {"report": report, "model": model, "rows": rows, "corners": config["corners"],
               "vref": vrefs.pop(), "period": period, "ports": ports,
               "figures": figures, "mismatch_tag": tags["trip"], "current_tag": tags["current"],
               "wake_tag": tags["wake"], "current_note": current_note,
               "netlist_note": ("Every bench that includes the core simulates its extracted layout, while the "
                                "preamplifier, the latch, the phase generator and the controller (in kit cells) "
                                "are simulated from their netlists, so the netlist column names the core's."
                                if config["core_drawn"] else "Every block is simulated from its schematic.")}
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
