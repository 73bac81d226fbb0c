"""Pin-to-unit wiring resistance of the extracted vm"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from netlist import PINS, NetlistError, net_of, number

GATE = re.compile(r"(straight|cross)_gate_([pn])([0-5])$")


def read(lines):
    """Wire resistors [(a, b, ohms)] of the RF nets and switch fingers
    [(gate net, terminal a, terminal b, width)] of a flat extracted vm."""
    resistors = []
    switches = []
    for number_, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number_}: continuation lines are not read")
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise NetlistError(f"line {number_}: '{line}' is not a resistor")
            a, b = fields[1], fields[2]
            value = number(fields[3].split("=")[-1])
            if value <= 0:
                raise NetlistError(f"line {number_}: resistor of {value} ohm")
            if net_of(a) == net_of(b) and net_of(a) in PINS:
                resistors.append((a, b, value))
        elif kind == "X" and len(fields) > 5 and fields[5] == "sg13_lv_nmos":
            drain, gate, source = fields[1], fields[2], fields[3]
            found = GATE.match(net_of(gate))
            if not found:
                continue
            width = None
            for field in fields[6:]:
                key, _, value = field.partition("=")
                if key == "w":
                    width = number(value)
            if width is None:
                raise NetlistError(f"line {number_}: switch finger without w")
            switches.append((net_of(gate), drain, source, width))
    return resistors, switches


def groups(switches):
    """{(pin, bit, kind): [(terminal node, width)]}: the units that each pin reaches in each bit.
    A straight switch joins in_p to out_p or in_n to out_n, a crossed one in_p to out_n or
    in_n to out_p."""
    found = {}
    for gate, drain, source, width in switches:
        kind, _, bit = GATE.match(gate).groups()
        for terminal in (drain, source):
            pin = net_of(terminal)
            if pin in PINS:
                found.setdefault((pin, int(bit), kind), []).append((terminal, width))
    return found


def resistance_matrix(pin, resistors, terminals, networks):
    """Resistances among the terminals with the pin node grounded, from the net's wire network."""
    if pin not in networks:
        networks[pin] = network(pin, resistors)
    nodes, inverse = networks[pin]
    for terminal in terminals:
        if terminal not in nodes:
            raise NetlistError(f"{terminal} is joined to no wire resistor of {pin}")
    index = [nodes[terminal] - 1 for terminal in terminals]
    full = np.zeros((len(terminals), len(terminals)))
    for row, i in enumerate(index):
        for column, j in enumerate(index):
            if i >= 0 and j >= 0:
                full[row, column] = inverse[i, j]
    return full


def network(pin, resistors):
    """Node numbers of a net's wire network and its resistance matrix with the pin grounded."""
    nodes = {pin: 0}
    for a, b, _ in resistors:
        if net_of(a) == pin:
            for node in (a, b):
                nodes.setdefault(node, len(nodes))
    size = len(nodes)
    laplacian = np.zeros((size, size))
    for a, b, ohms in resistors:
        if net_of(a) != pin:
            continue
        i, j = nodes[a], nodes[b]
        conductance = 1.0 / ohms
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance

    # Ground the pin; a piece of the net that no resistor joins to it leaves the matrix singular
    reduced = laplacian[1:, 1:]
    try:
        inverse = np.linalg.inv(reduced)
    except np.linalg.LinAlgError:
        raise NetlistError(f"the wire network of {pin} is not joined to its pin") from None
    if not np.all(np.isfinite(inverse)) or np.linalg.cond(reduced) > 1e14:
        raise NetlistError(f"the wire network of {pin} is not joined to its pin")
    return nodes, inverse


def effective(pin, resistors, units, networks=None):
    """Series resistance of a bit's units with the current split by finger width, as their
    on-resistance, far above the wiring's, sets it; and the mean of the units taken one at a time."""
    terminals = [terminal for terminal, _ in units]
    weights = np.array([width for _, width in units])
    weights = weights / weights.sum()
    matrix = resistance_matrix(pin, resistors, terminals, {} if networks is None else networks)
    return float(weights @ matrix @ weights), float(np.diag(matrix).mean())


def table(lines):
    resistors, switches = read(lines)
    if not switches:
        raise NetlistError("no switch finger of the vm (sg13_lv_nmos on a straight_gate or cross_gate net)")
    for pin in PINS:
        if not any(net_of(a) == pin for a, _, _ in resistors):
            raise NetlistError(f"no wire resistor on {pin}: extract with parasitics = \"rc\"")
    found = groups(switches)
    networks = {}
    rows = []
    for pin in PINS:
        for bit in range(5, -1, -1):
            row = {"pin": pin, "bit": bit}
            for kind in ("straight", "cross"):
                units = found.get((pin, bit, kind))
                if not units:
                    raise NetlistError(f"no {kind} unit of bit {bit} on {pin}")
                row[kind] = effective(pin, resistors, units, networks) + (len(units),)
            rows.append(row)
    return rows


PAIRS = (("in_p", "in_n"), ("out_p", "out_n"))


def pair_differences(rows):
    """Largest difference in series wiring resistance between the two pins of a pair (in_p against
    in_n, out_p against out_n) to the units of the same bit and kind, and where it lies as
    (pin, other pin, bit, kind). A differential path sees such a difference as imbalance."""
    series = {}
    for row in rows:
        for kind in ("straight", "cross"):
            series[(row["pin"], row["bit"], kind)] = row[kind][0]
    worst, where = None, None
    for pin, other in PAIRS:
        for bit, kind in sorted({(bit, kind) for name, bit, kind in series if name in (pin, other)}):
            for one, two in ((pin, other), (other, pin)):
                if (one, bit, kind) not in series:
                    raise NetlistError(f"no {kind} unit of bit {bit} on {one} to set against {two}")
            difference = abs(series[(pin, bit, kind)] - series[(other, bit, kind)])
            if worst is None or difference > worst:
                worst, where = difference, (pin, other, bit, kind)
    if worst is None:
        raise NetlistError("no pair of pins with units of the same bit and kind")
    return worst, where


def report(rows, unit_ron):
    """The table, and each bit's series wiring as a share of its own on-resistance, which is what
    weights it: a share common to every bit and both kinds only scales the whole vm. Then the
    largest difference between the two pins of a pair, which no common scale hides."""
    out = ["pin    bit  fingers   series ohm: straight  crossed   share of the bit's Ron: straight  crossed"]
    shares = {}
    for row in rows:
        straight, cross = row["straight"], row["cross"]
        bit_ron = unit_ron / 2 ** row["bit"]
        share = (100 * straight[0] / bit_ron, 100 * cross[0] / bit_ron)
        shares[(row["pin"], row["bit"])] = share
        out.append(f"{row['pin']:<6} {row['bit']:>3}  {straight[2]:>3} {cross[2]:>3}  {straight[0]:>20.2f}"
                   f"  {cross[0]:>7.2f}  {share[0]:>32.2f}% {share[1]:>7.2f}%")
    spread = max(max(max(share) for (pin, _), share in shares.items() if pin == name)
                 - min(min(share) for (pin, _), share in shares.items() if pin == name) for name in PINS)
    unequal = max(abs(share[0] - share[1]) for share in shares.values())
    worst = max(max(share) for share in shares.values())
    out.append(f"share_max_percent = {worst:.3f}")
    out.append(f"share_spread_percent = {spread:.3f}")
    out.append(f"straight_cross_difference_max_percent = {unequal:.3f}")
    difference, (pin, other, bit, kind) = pair_differences(rows)
    out.append(f"pair_difference_max_ohm = {difference:.3f}")
    out.append(f"largest pair difference: {pin} against {other}, bit {bit}, {'crossed' if kind == 'cross' else kind}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance from each vm pin to the units of each bit")
    parser.add_argument("extracted", help="Magic's RC netlist of the vm")
    parser.add_argument("--unit-ron", type=float, default=38.5 * 63,
                        help="on-resistance of one unit switch, ohm (default: 38.5 ohm full scale a side, tt)")
    args = parser.parse_args(argv)
    source = Path(args.extracted)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        print(f"resistance: reading {source}")
        print(report(table(source.read_text().splitlines()), args.unit_ron))
    except NetlistError as error:
        sys.exit(f"resistance: {source}: {error}")


if __name__ == "__main__":
    main()
