#!/usr/bin/env python3
"""Standard-cell netlist to SPICE"""

# Yosys's own write_spice takes the pin order from the Liberty cells and has no supply pins,
# so the subcircuit is written here from the kit's cell subcircuits instead.

import argparse
import json
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_cell_pins(path):
    pins = {}
    statement = []
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    for line in lines + [""]:
        if line.startswith("+"):
            statement.extend(line[1:].split())
            continue
        if statement and statement[0].lower() == ".subckt":
            pins[statement[1]] = [word for word in statement[2:] if "=" not in word]
        statement = line.split()
    return pins


def bit_names(module):
    names = {}

    # Name port bits first, MSB first
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            names.setdefault(bits[0], name)
        else:
            for index, bit in enumerate(bits):
                names.setdefault(bit, f"{name}[{index}]")

    # Then single-bit public nets
    for name, net in module["netnames"].items():
        if net["hide_name"] or len(net["bits"]) != 1:
            continue
        names.setdefault(net["bits"][0], name)
    return names


def port_list(module):
    ports = []
    seen = set()
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            labels = [name]
        else:
            labels = [f"{name}[{index}]" for index in reversed(range(len(bits)))]
            bits = list(reversed(bits))

        # Refuse ports that share a net, which a subcircuit pin list cannot express
        for bit in bits:
            if bit in seen or isinstance(bit, str):
                sys.exit(f"error: port {name} shares a net or is a constant, insert a buffer or tie cell")
            seen.add(bit)
        ports.extend(labels)
    return ports


def instance_line(name, cell, cell_pins, names):
    line = [f"X{name}"]
    connections = cell["connections"]
    signal_pins = [pin for pin in cell_pins if pin not in SUPPLY_PINS]

    # Match the cell's pins against its subcircuit
    extra = set(connections) - set(signal_pins)
    if extra:
        sys.exit(f"error: {name} ({cell['type']}) has pins {sorted(extra)} that its subcircuit lacks")

    for pin in cell_pins:
        if pin in SUPPLY_PINS:
            line.append(SUPPLY_PINS[pin])
            continue
        bits = connections.get(pin, [])
        if not bits:
            if cell["port_directions"].get(pin, "output") != "output":
                sys.exit(f"error: input {pin} of {name} ({cell['type']}) is not connected")
            line.append(f"{name}_{pin}_open")
            continue
        if len(bits) != 1:
            sys.exit(f"error: pin {pin} of {name} is {len(bits)} bits wide")
        bit = bits[0]
        if isinstance(bit, str):
            sys.exit(f"error: pin {pin} of {name} is tied to constant {bit}, map constants to tie cells")
        line.append(names.get(bit, f"net{bit}"))

    line.append(cell["type"])
    return " ".join(line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="the kit's standard-cell subcircuits")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="decoder")
    args = parser.parse_args()

    print(f"reading {args.cells}")
    pins = read_cell_pins(args.cells)
    print(f"reading {args.netlist}")
    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]

    # Collect the subcircuit and its instances
    names = bit_names(module)
    lines = [f"* {args.top}, synthesised to sg13g2 standard cells",
             f".subckt {args.top} {' '.join(port_list(module))} vdd vss"]
    for name, cell in sorted(module["cells"].items(), key=lambda item: (len(item[0]), item[0])):
        if cell["type"] not in pins:
            sys.exit(f"error: cell type {cell['type']} of {name} has no subcircuit in {args.cells}")
        lines.append(instance_line(name, cell, pins[cell["type"]], names))
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {args.output} with {len(module['cells'])} instances")


if __name__ == "__main__":
    main()
