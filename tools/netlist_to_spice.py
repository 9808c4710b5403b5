#!/usr/bin/env python3
"""Yosys JSON to SPICE subcircuit of sky130_fd_sc_hd cells."""

# yosys's write_spice is not used, because it takes the Liberty pin order and drops the supply pins
# (VPWR, VGND, VPB, VNB), so its instances do not fit the kit's SPICE subcircuits.

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    if not os.path.isfile(path):
        raise NetlistError(f"kit netlist not found: {path}")
    ports = {}
    logical = []

    # join continuation lines
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)

    # keep the pin order of each subcircuit
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no subcircuits in kit netlist: {path}")
    return ports


def read_design(path, top):
    if not os.path.isfile(path):
        raise NetlistError(f"netlist not found: {path}")
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot parse {path}: {error}") from None

    # find the top module and the directions of library pins
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} not in {path}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no {key}")
    library = {
        name: {port: info.get("direction") for port, info in entry.get("ports", {}).items()}
        for name, entry in design["modules"].items()
        if name != top and isinstance(entry, dict)
    }
    return module, library


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"


def name_nets(module):
    names = {}
    used = {"VDD", "VSS"}

    # name port bits first
    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to a constant, map it to a cell first")
            name = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net, buffer one of them")
            if name in used:
                raise NetlistError(f"port name {name} clashes with a supply or another port")
            names[bit] = name
            used.add(name)

    # name the remaining nets from public names where there are any
    netnames = sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 1))
    for net, info in netnames:
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            if info.get("hide_name", 1):
                base = f"n{bit}"
            names[bit] = unique(base, used)
    return names, used


def unique(base, used):
    """base, or base with the first free suffix, marked as used."""
    name, suffix = base, 0
    while name in used:
        suffix += 1
        name = f"{base}_{suffix}"
    used.add(name)
    return name


def net_for(bit, names, used):
    if isinstance(bit, str):
        return CONSTANTS[bit]
    if bit not in names:
        names[bit] = unique(f"n{bit}", used)
    return names[bit]


def convert(module, kit_ports, library=None):
    names, used = name_nets(module)
    cells = module["cells"]

    # collect drivers so that an input on a floating net is caught
    driven = {bit for info in module["ports"].values() if info.get("direction") == "input" for bit in info["bits"]}
    for cell, info in cells.items():
        directions = info.get("port_directions")
        if not isinstance(directions, dict):
            raise NetlistError(f"cell {cell} has no port directions")
        for pin, bits in info.get("connections", {}).items():
            if directions.get(pin) == "output":
                driven.update(bit for bit in bits if not isinstance(bit, str))

    # reject undriven output ports
    for port, info in module["ports"].items():
        if info.get("direction") == "output":
            for bit in info["bits"]:
                if bit not in driven:
                    raise NetlistError(f"output port {port} is not driven by any cell")

    # write one instance a cell, pins in kit order
    lines = []
    counts = {}
    for cell, info in cells.items():
        kind = info.get("type", "")
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell} is of type {kind}, which the kit does not have")
        connections = info.get("connections", {})
        directions = {**(library or {}).get(kind, {}), **info["port_directions"]}
        for pin in connections:
            if pin not in kit_ports[kind]:
                raise NetlistError(f"cell {cell} ({kind}) has pin {pin}, which the kit cell does not have")
        short = kind.replace("sky130_fd_sc_hd__", "")
        label = spice_name(cell) if not info.get("hide_name", 1) else f"{short}_{len(lines)}"
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            direction = directions.get(pin)
            if direction is None:
                raise NetlistError(f"cell {cell} ({kind}) gives no direction for pin {pin}")
            if not bits:
                if direction == "output":
                    nodes.append(f"{label}_{pin}_open")
                    continue
                raise NetlistError(f"input {pin} of cell {cell} ({kind}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell} has {len(bits)} bits")
            bit = bits[0]
            if direction == "input":
                if bit in ("x", "z"):
                    raise NetlistError(f"input {pin} of cell {cell} ({kind}) is unconnected ({bit})")
                if not isinstance(bit, str) and bit not in driven:
                    raise NetlistError(f"input {pin} of cell {cell} ({kind}) is on an undriven net")
            nodes.append(net_for(bit, names, used))
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1

    # list the ports in module order, supplies last
    ports = []
    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        ports.extend([port] if len(bits) == 1 else [f"{port}_{index}" for index in range(len(bits))])
    return ports + ["VDD", "VSS"], lines, counts


def write_spice(path, source, top, ports, lines):
    text = [
        f"* Generated by tools/netlist_to_spice.py from {source}, do not edit",
        f".subckt {top} {' '.join(ports)}",
        *lines,
        f".ends {top}",
        "",
    ]
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by yosys write_json")
    parser.add_argument("spice", nargs="?", help="SPICE file to write")
    parser.add_argument("-o", "--output", help="SPICE file to write, in place of the second argument")
    parser.add_argument("--top", default="controller")
    parser.add_argument("--kit", help="kit cell netlist (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    args.spice = args.output or args.spice
    if not args.spice:
        parser.error("no SPICE file to write")

    try:
        kit = args.kit
        if kit is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise NetlistError("PDK_ROOT is not set and --kit is not given")
            kit = os.path.join(root, KIT_SPICE)
        kit_ports = read_kit_ports(kit)
        print(f"netlist_to_spice: {len(kit_ports)} kit cells in {kit}")
        module, library = read_design(args.json, args.top)
        try:
            ports, lines, counts = convert(module, kit_ports, library)
        except (AttributeError, KeyError, TypeError) as error:
            raise NetlistError(f"malformed netlist {args.json}: {error!r}") from None
        write_spice(args.spice, args.json, args.top, ports, lines)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    print(f"netlist_to_spice: wrote {args.spice} with {len(lines)} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
