"""Wiring capacitance of the gate and RF nets of the extracted vm"""

import argparse
import sys
from pathlib import Path

from netlist import PINS, NetlistError, net_of, number

BITS = range(5, -1, -1)
GATES = [f"{kind}_gate_{side}{bit}" for bit in BITS for kind in ("straight", "cross") for side in ("p", "n")]


def wiring(lines):
    """{net: farads} of Magic's wiring capacitors (Cw...), each counted on both of its nets,
    and once where it joins two pieces of one net."""
    totals = {}
    for number_, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number_}: continuation lines are not read")
        fields = line.split()
        if not fields[0].lower().startswith("cw"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number_}: '{line}' is not a capacitor")
        farads = number(fields[3])
        if farads < 0:
            raise NetlistError(f"line {number_}: capacitor of {farads} F")
        for net in {net_of(fields[1]), net_of(fields[2])}:
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise NetlistError("no wiring capacitor (Cw...): extract the vm with signoff")
    return totals


def report(totals):
    missing = [net for net in GATES + list(PINS) if net not in totals]
    if missing:
        raise NetlistError(f"no wiring capacitor on {', '.join(missing)}")
    out = ["net                 wiring fF"]
    for net in GATES + list(PINS):
        out.append(f"{net:<18} {1e15 * totals[net]:>10.2f}")
    for bit in BITS:
        values = [1e15 * totals[net] for net in GATES if net.endswith(str(bit))]
        out.append(f"bit{bit}_gate_min_ff = {min(values):.2f}")
        out.append(f"bit{bit}_gate_max_ff = {max(values):.2f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of each gate and RF net of the vm")
    parser.add_argument("extracted", help="Magic's netlist of the vm, as signoff extracts it")
    args = parser.parse_args(argv)
    source = Path(args.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        print(f"wirecap: reading {source}")
        print(report(wiring(source.read_text().splitlines())))
    except NetlistError as error:
        sys.exit(f"wirecap: {source}: {error}")


if __name__ == "__main__":
    main()
