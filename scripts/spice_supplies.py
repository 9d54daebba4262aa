#!/usr/bin/env python3
"""Write a kit-cell SPICE subcircuit from a Yosys JSON netlist.

Every instance is connected by pin name in the order of the kit's own cell
subcircuit, and its VDD and VSS pins go to the given supply nets. Yosys keeps
aliased nets as one bit number in JSON, so no joining source is needed.
Anything that cannot be mapped stops the script with an error.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def flat_name(name, index, width):
    base = re.sub(r"[^a-z0-9_]", "_", name.lower().lstrip("\\"))
    if not base or base[0].isdigit():
        base = "n_" + base
    return base if width == 1 else f"{base}{index}"


def check_bit(bit, where):
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to the constant '{bit}'")
    if not isinstance(bit, int):
        raise NetlistError(f"{where} has an unreadable bit {bit!r}")
    return bit


def convert(netlist, top, cell_pins, supplies, expect_pins):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} is not in the JSON netlist")
    module = modules[top]

    names = {}
    used = set()

    # subcircuit pins, bus bits msb first
    pins = []
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits", [])
        if not bits:
            raise NetlistError(f"port {port} has no bits")
        width = len(bits)
        for index in reversed(range(width)):
            bit = check_bit(bits[index], f"port {port}[{index}]")
            name = flat_name(port, index, width)
            if bit in names:
                raise NetlistError(
                    f"port {name} is the same net as {names[bit]}, "
                    "which a subcircuit cannot express without a joining element")
            if name in used:
                raise NetlistError(f"two ports map to the name {name}")
            names[bit] = name
            used.add(name)
            pins.append(name)
    for supply in supplies:
        if supply in used:
            raise NetlistError(f"supply {supply} clashes with a port name")
        used.add(supply)
    pins += supplies

    if expect_pins is not None and pins != expect_pins:
        raise NetlistError(
            "pin order differs from the one required\n"
            f"  netlist:  {' '.join(pins)}\n  required: {' '.join(expect_pins)}")

    # named internal nets keep their names where unambiguous
    for netname, info in module.get("netnames", {}).items():
        if info.get("hide_name", 1):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = flat_name(netname, index, len(bits))
            if name not in used:
                names[bit] = name
                used.add(name)

    def net(bit):
        if bit not in names:
            name = f"n{bit}"
            if name in used:
                raise NetlistError(f"generated net name {name} is already taken")
            names[bit] = name
            used.add(name)
        return names[bit]

    lines = [f".subckt {top} {' '.join(pins)}"]
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    for number, (cell_name, cell) in enumerate(cells.items()):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit cell")
        kit_pins = cell_pins[kind]
        connections = cell.get("connections", {})
        signal_pins = [p for p in kit_pins if p not in SUPPLY_PINS]
        if kit_pins[-2:] != list(SUPPLY_PINS) or len(signal_pins) != len(kit_pins) - 2:
            raise NetlistError(f"{kind} does not end in {' '.join(SUPPLY_PINS)}")
        if set(connections) != set(signal_pins):
            raise NetlistError(
                f"cell {cell_name} ({kind}) pins {sorted(connections)} "
                f"do not match the kit subcircuit {signal_pins}")
        nodes = []
        for pin in signal_pins:
            bits = connections[pin]
            where = f"pin {pin} of {cell_name} ({kind})"
            if len(bits) != 1:
                raise NetlistError(f"{where} has {len(bits)} bits")
            nodes.append(net(check_bit(bits[0], where)))
        nodes += supplies
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE")
    parser.add_argument("--supplies", nargs=2, default=["vddp", "vss"],
                        metavar=("POWER", "GROUND"))
    parser.add_argument("--pins", help="required pin order, separated by spaces")
    args = parser.parse_args()

    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        cell_pins = read_cell_pins(args.cells)
        expect = args.pins.split() if args.pins is not None else None
        lines = convert(netlist, args.top, cell_pins, list(args.supplies), expect)
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"spice_supplies: {error}")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} mapped to kit standard cells\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
