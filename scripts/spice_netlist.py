#!/usr/bin/env python3
"""Write a yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def load_kit(text):
    """Return the pin order of every .subckt in a SPICE library."""
    # join continuation lines first
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("no .subckt found in the cell library")
    return cells


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not cleaned:
        raise NetlistError(f"net name {name!r} has no usable characters")
    return cleaned


def pick_module(netlist, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("the JSON holds no modules")
    if top is None:
        tops = [name for name, body in modules.items()
                if str(body.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError("name the top module, the JSON does not mark exactly one")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top!r} is not in the JSON")
    return top, modules[top]


def net_names(module):
    """Map every bit number to a SPICE node name, ports first."""
    names = {}
    taken = set(SUPPLY_PINS.values())
    ports = module.get("ports", {})
    for port, body in ports.items():
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to the constant {bit!r}")
            name = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are the same net, buffer one of them")
            if name in taken:
                raise NetlistError(f"port name {name} clashes with another node")
            names[bit] = name
            taken.add(name)
    netnames = sorted(module.get("netnames", {}).items(), key=lambda item: item[1].get("hide_name", 0))
    for netname, body in netnames:
        bits = body["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            if body.get("hide_name", 0):
                base = f"n{bit}"
            name = base
            while name in taken:
                name = f"{base}_{bit}"
            names[bit] = name
            taken.add(name)
    return names


def node(bit, names, where):
    if isinstance(bit, str):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        raise NetlistError(f"{where} is tied to {bit!r}, which has no supply to tie to")
    if bit not in names:
        raise NetlistError(f"{where} connects to bit {bit}, which no net name covers")
    return names[bit]


def port_order(module, names, order):
    """Return the port nodes, in the given order when there is one."""
    found = [names[bit] for body in module.get("ports", {}).values() for bit in body["bits"]]
    if order is None:
        return found
    if sorted(order) != sorted(found):
        raise NetlistError(f"port order {' '.join(order)} does not match the module ports {' '.join(found)}")
    return list(order)


def convert(netlist, kit, top=None, order=None):
    """Return the SPICE text of one module."""
    if not isinstance(netlist, dict):
        raise NetlistError("the JSON is not a yosys netlist")
    top, module = pick_module(netlist, top)
    names = net_names(module)
    ports = ["VDD", "VSS"] + port_order(module, names, order)
    lines = [f".subckt {top} {' '.join(ports)}"]
    for count, (instance, cell) in enumerate(module.get("cells", {}).items(), start=1):
        kind = cell.get("type")
        if kind not in kit:
            raise NetlistError(f"cell {instance} is of type {kind!r}, which the library lacks")
        connections = cell.get("connections", {})
        for pin, bits in connections.items():
            if pin not in kit[kind]:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not on the library cell")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} is {len(bits)} bits wide")
        nodes = []
        for pin in kit[kind]:
            if pin in connections:
                nodes.append(node(connections[pin][0], names, f"pin {pin} of {instance}"))
            elif pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"X{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by yosys write_json")
    parser.add_argument("library", help="SPICE file of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write, by default the one marked top")
    parser.add_argument("--ports", nargs="+", help="port order after VDD VSS, by default the JSON order")
    args = parser.parse_args(argv)
    try:
        with open(args.library) as handle:
            kit = load_kit(handle.read())
        print(f"spice_netlist: {len(kit)} cells in {args.library}")
        with open(args.json) as handle:
            try:
                netlist = json.load(handle)
            except json.JSONDecodeError as error:
                raise NetlistError(f"{args.json} is not valid JSON: {error}") from error
        text = convert(netlist, kit, args.top, args.ports)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"spice_netlist: wrote {text.count(chr(10)) - 2} instances to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
