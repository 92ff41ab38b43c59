#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys JSON netlist mapped to the sg13g2 standard cells.

The pin order of every instance is taken from the cell's .subckt line in the
kit cell netlist, which the simulation deck includes on its own.
"""

import argparse
import json
import os
import sys
from pathlib import Path

RAILS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit cell netlist {path}: {error.strerror}")

    # join continuation lines before looking for .subckt cards
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            pins[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    if not pins:
        raise NetlistError(f"no .subckt found in kit cell netlist {path}")
    return pins


def is_top(module):
    flag = module.get("attributes", {}).get("top", 0)
    if isinstance(flag, str):
        return set(flag) <= {"0", "1"} and int(flag, 2) == 1
    return flag == 1


def pick_module(design, top):
    modules = design.get("modules", {})
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} is not in the Yosys netlist")
        return top, modules[top]
    tops = [name for name, module in modules.items() if is_top(module)]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module in the Yosys netlist, found {len(tops)}")
    return tops[0], modules[tops[0]]


def port_nets(ports):
    names = {}
    order = []
    directions = {}
    for port, info in ports.items():
        bits = info["bits"]
        offset = info.get("offset", 0)
        upto = info.get("upto", 0)
        for position, bit in enumerate(bits):
            if len(bits) == 1:
                name = port
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                name = f"{port}{index}"
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
            directions[name] = info["direction"]
    return names, order, directions


def build_subckt(module_name, module, kit_pins):
    names, order, directions = port_nets(module["ports"])
    clash = set(order) & set(RAILS.values())
    if clash:
        raise NetlistError(f"port name {sorted(clash)[0]} is reserved for a supply rail")

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to constant {bit!r}, map constants to tie cells")
        if bit not in names:
            names[bit] = f"n{bit}"
            if names[bit] in order:
                raise NetlistError(f"internal net n{bit} collides with a port name")
        return names[bit]

    driven = set()
    cards = []
    for index, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        cell_type = cell["type"]
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in kit_pins:
            if cell_type.startswith("$"):
                raise NetlistError(f"{where} is an unmapped Yosys cell")
            raise NetlistError(f"{where} is not in the kit cell netlist")
        pins = kit_pins[cell_type]
        connections = cell.get("connections", {})

        for pin, bits in connections.items():
            if pin not in pins:
                raise NetlistError(f"{where}: pin {pin} is not on the kit .subckt line {pins}")
            if pin in RAILS:
                raise NetlistError(f"{where}: supply pin {pin} is connected in the Yosys netlist")
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} carries {len(bits)} bits")
            if cell.get("port_directions", {}).get(pin) == "output":
                driven.add(net(bits[0], f"{where} pin {pin}"))

        nodes = []
        for pin in pins:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin in connections:
                nodes.append(net(connections[pin][0], f"{where} pin {pin}"))
            else:
                raise NetlistError(f"{where}: kit pin {pin} is left unconnected")
        cards.append(f"X{index} {' '.join(nodes)} {cell_type}")

    for name in order:
        if directions[name] == "output" and name not in driven:
            raise NetlistError(f"output {name} is not driven by any cell")
    if not cards:
        raise NetlistError(f"module {module_name} contains no cells")

    header = f".subckt {module_name} {' '.join(list(RAILS.values()) + order)}"
    return [header, *cards, f".ends {module_name}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit standard cell SPICE netlist")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        try:
            design = json.loads(Path(args.json).read_text())
        except OSError as error:
            raise NetlistError(f"cannot read {args.json}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json} is not valid JSON: {error}")
        kit_pins = read_kit_pins(args.cells)
        module_name, module = pick_module(design, args.top)
        body = build_subckt(module_name, module, kit_pins)
    except (NetlistError, KeyError, TypeError) as error:
        message = f"missing field {error}" if isinstance(error, KeyError) else str(error)
        print(f"spice_netlist.py: error: {message}", file=sys.stderr)
        return 1

    lines = [
        f"* generated by logic/spice_netlist.py from {args.json}, do not edit",
        f"* instance pins follow the .subckt lines of {Path(args.cells).name}",
        "",
        *body,
    ]
    output = Path(args.output)
    partial = output.with_name(output.name + ".tmp")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
