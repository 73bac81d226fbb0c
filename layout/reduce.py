"""Reduced RC extraction"""

import argparse
import sys
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np

from netlist import PINS, NetlistError, net_of, number

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
ORDER = ("w", "l", "ng")
MERGE_OHMS = 2.0
MERGE_GATE_OHMS = 100.0
JOIN_OHMS = 0.05
JOIN_OTHER_OHMS = 100.0
CARRIERS = PINS + ("vss",)


# Reading

class Netlist:
    def __init__(self, header, devices, wires, capacitors, others, footer):
        self.header = header
        self.devices = devices
        self.wires = wires
        self.capacitors = capacitors
        self.others = others
        self.footer = footer


def parse_device(line):
    """(name, nodes, model, [(key, value text)]) of an X instance."""
    fields = line.split()
    keyed = [index for index, field in enumerate(fields) if "=" in field]
    first = keyed[0] if keyed else len(fields)
    if first < 3 or any("=" not in field for field in fields[first:]):
        raise NetlistError(f"'{line}': not an instance with its parameters last")
    parameters = [tuple(field.split("=", 1)) for field in fields[first:]]
    if any(not key or not value for key, value in parameters):
        raise NetlistError(f"'{line}': an empty parameter")
    return fields[0], fields[1:first - 1], fields[first - 1], parameters


def read(lines):
    """A flat extracted subcircuit: its devices, its wiring resistors (between pieces of one net), its
    capacitors and any other resistor, such as the ties of floating metal."""
    header, footer = [], []
    devices, wires, capacitors, others = [], [], [], []
    inside = False
    for count, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            raise NetlistError(f"line {count}: continuation lines are not read")
        lower = text.lower()
        if lower.startswith(".subckt"):
            if header and header[-1].lower().startswith(".subckt"):
                raise NetlistError(f"line {count}: a second .subckt")
            header.append(text)
            inside = True
        elif lower.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {count}: .ends without .subckt")
            footer.append(text)
            inside = False
        elif lower.startswith(".global") and not header:
            header.append(text)
        elif not inside:
            raise NetlistError(f"line {count}: '{text}' outside the subcircuit")
        elif text[0] in "Xx":
            devices.append(parse_device(text))
        elif text[0] in "RrCc":
            fields = text.split()
            if len(fields) != 4:
                raise NetlistError(f"line {count}: '{text}' is not NAME NODE NODE VALUE")
            element = (fields[0], fields[1], fields[2], number(fields[3]))
            if text[0] in "Cc":
                capacitors.append(element)
            elif fields[1] != fields[2] and net_of(fields[1]) == net_of(fields[2]):
                if element[3] <= 0:
                    raise NetlistError(f"line {count}: a wiring resistor of {fields[3]} ohm")
                wires.append(element)
            else:
                others.append(element)
        else:
            raise NetlistError(f"line {count}: '{text}' is no instance, resistor or capacitor")
    if not footer or inside or not header[-1].lower().startswith(".subckt"):
        raise NetlistError("no complete .subckt")
    return Netlist(header, devices, wires, capacitors, others, footer)


# Wiring of each net

class Joins:
    """Disjoint sets of nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        parent = self.parent
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def nodes(self):
        return list(self.parent)


def components(wires):
    """{node: representative} over the nodes joined by wiring resistors."""
    joins = Joins()
    for _, a, b, _ in wires:
        joins.join(a, b)
    return {node: joins.find(node) for node in joins.nodes()}


class Wiring:
    """Resistance between the nodes of one connected piece of wiring."""

    def __init__(self, nodes, wires):
        self.index = {node: n for n, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for _, a, b, ohms in wires:
            i, j = self.index[a], self.index[b]
            matrix[[i, j], [i, j]] += 1 / ohms
            matrix[[i, j], [j, i]] -= 1 / ohms
        self.inverse = np.linalg.pinv(matrix)

    def between(self, a, b):
        i, j = self.index[a], self.index[b]
        return float(self.inverse[i, i] + self.inverse[j, j] - 2 * self.inverse[i, j])


# Fingers

def finger_key(name, nodes, model, parameters, place):
    """A MOS finger turned so that its drain lies on the first of its two channel nets, its junction
    areas and perimeters, and the key that like fingers share: model, other parameters, which areas are
    left to the model, and the wiring of each terminal's net."""
    if len(nodes) != 4:
        raise NetlistError(f"{name}: a MOS device needs four nodes")
    values = dict(parameters)
    if "m" in values:
        raise NetlistError(f"{name}: m={values['m']} is already set")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{name}: no {key}")
        number(values[key])
    drain, gate, source, body = nodes
    if place(drain) > place(source):
        drain, source = source, drain
        values = {TURNED.get(key, key): value for key, value in values.items()}
    areas = {key: number(values.pop(key, "0")) for key in TURNED}
    others = tuple(sorted(values.items(), key=lambda pair: (ORDER.index(pair[0]) if pair[0] in ORDER else len(ORDER), pair[0])))
    zero = tuple(areas[key] == 0 for key in sorted(areas))
    return (drain, gate, source, body), areas, (model, others, zero, place(drain), place(gate), place(source), place(body))


def clusters(fingers, wiring_of, limits):
    """Indices of the fingers (drain, gate, source, body) of one key in clusters. A drain or source
    joins a cluster when its resistance from its net's own node is within the limit of the first
    finger's, so that fingers behind equal contacts merge; a gate or body when it lies within its
    limit of the first finger's."""
    def close(a, b, limit, channel):
        wiring = wiring_of(a)
        if a == b:
            return True
        if wiring is None or wiring is not wiring_of(b):
            return False
        net = net_of(a)
        if channel and net in wiring.index:
            return abs(wiring.between(net, a) - wiring.between(net, b)) < limit
        return wiring.between(a, b) < limit

    found = []
    for index, nodes in enumerate(fingers):
        for cluster in found:
            if all(close(a, b, limit, terminal in (0, 2))
                   for terminal, (a, b, limit) in enumerate(zip(nodes, fingers[cluster[0]], limits))):
                cluster.append(index)
                break
        else:
            found.append([index])
    return found


# Reduction

def reduce(netlist, merge_ohms=MERGE_OHMS, merge_gate_ohms=MERGE_GATE_OHMS, join_ohms=JOIN_OHMS,
           join_other_ohms=JOIN_OTHER_OHMS):
    """The reduced lines of a netlist, and counts for the report. Like fingers cluster where their drains
    and sources lie within merge_ohms of each other in resistance from their net's own node, and their
    gates and bodies within merge_gate_ohms of each other. The pieces of each terminal of a cluster are
    joined into one node, and fingers that then share every node become one device of m fingers.

    Each finger's own contact and vias stay between its joined piece and the wiring, so a cluster of N
    fingers sees its N contacts in parallel and the wiring beyond them as extracted. Joining pieces adds
    paths of two contacts in series between the wiring points, which are small beside the wiring."""
    home = components(netlist.wires)
    members = defaultdict(list)
    for node, root in home.items():
        members[root].append(node)
    wirings = {root: Wiring(sorted(nodes), [wire for wire in netlist.wires if home[wire[1]] == root])
               for root, nodes in members.items()}

    def place(node):
        return home.get(node, node)

    def wiring_of(node):
        return wirings.get(home.get(node))

    # Cluster like fingers
    keyed, singles = defaultdict(list), []
    for name, nodes, model, parameters in netlist.devices:
        if model in MOS_MODELS:
            turned, areas, key = finger_key(name, nodes, model, parameters, place)
            keyed[key].append((name, turned, areas))
        else:
            singles.append((name, nodes, model, parameters))
    limits = (merge_ohms, merge_gate_ohms, merge_ohms, merge_gate_ohms)
    joins = Joins()

    for fingers in keyed.values():
        for cluster in clusters([nodes for _, nodes, _ in fingers], wiring_of, limits):
            for index in cluster[1:]:
                for a, b in zip(fingers[index][1], fingers[cluster[0]][1]):
                    joins.join(a, b)

    # Join the wiring nodes of a net that lie within a small resistance of a first one. The RF nets and
    # vss carry the signal and keep a tight limit; gate, driver and supply nets carry almost none.
    for root, nodes in members.items():
        limit = join_ohms if net_of(root) in CARRIERS else join_other_ohms
        wiring, firsts = wirings[root], []
        for node in sorted(nodes):
            for first in firsts:
                if wiring.between(node, first) < limit:
                    joins.join(node, first)
                    break
            else:
                firsts.append(node)

    # Name each joined node after its net's own node where it holds it
    groups = defaultdict(list)
    for node in joins.nodes():
        groups[joins.find(node)].append(node)
    taken = set(home) | {node for _, nodes, _, _ in netlist.devices for node in nodes}
    name_of, serial = {}, defaultdict(int)
    for root, nodes in groups.items():
        if len(nodes) == 1:
            continue
        net = net_of(nodes[0])
        if net in nodes:
            chosen = net
        else:
            while f"{net}__merged{serial[net]}" in taken:
                serial[net] += 1
            chosen = f"{net}__merged{serial[net]}"
            taken.add(chosen)
        for node in nodes:
            name_of[node] = chosen

    def mapped(node):
        return name_of.get(node, node)

    # Fingers that share every node become one device
    devices = {}
    for (model, others, zero, *_), fingers in keyed.items():
        for name, nodes, areas in fingers:
            key = (model, others, zero, tuple(map(mapped, nodes)))
            device = devices.setdefault(key, {"name": name, "count": 0, "areas": Counter()})
            device["count"] += 1
            device["areas"].update(areas)
    lines = []
    for (model, others, _, nodes), device in devices.items():
        parameters = [f"{key}={value}" for key, value in others]
        parameters += [f"{key}={device['areas'][key] / device['count']:.6g}" for key in TURNED]
        lines.append(" ".join([device["name"], *nodes, model, *parameters]
                              + ([f"m={device['count']}"] if device["count"] > 1 else [])))
    for name, nodes, model, parameters in singles:
        lines.append(" ".join([name, *map(mapped, nodes), model, *(f"{key}={value}" for key, value in parameters)]))

    # Wiring between joined nodes, parallel pieces summed
    conductance = Counter()
    for _, a, b, ohms in netlist.wires:
        a, b = mapped(a), mapped(b)
        if a != b:
            conductance[tuple(sorted((a, b)))] += 1 / ohms
    lines += [f"Rw{n} {a} {b} {1 / siemens:.9g}" for n, ((a, b), siemens) in enumerate(conductance.items())]

    summed, lost = Counter(), 0.0
    for _, a, b, farads in netlist.capacitors:
        a, b = mapped(a), mapped(b)
        if a == b:
            lost += farads
        else:
            summed[tuple(sorted((a, b)))] += farads
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(summed.items())]
    lines += [f"{name} {mapped(a)} {mapped(b)} {ohms:.6g}" for name, a, b, ohms in netlist.others]

    counts = {
        "fingers": sum(len(fingers) for fingers in keyed.values()), "mos": len(devices),
        "wires_before": len(netlist.wires), "wires_after": len(conductance),
        "capacitors_before": len(netlist.capacitors), "capacitors_after": len(summed),
        "farads": sum(farads for *_, farads in netlist.capacitors), "lost_farads": lost,
    }
    return netlist.header + lines + netlist.footer, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce an RC extraction: merge like fingers that lie close "
                                                 "together, and keep the wiring that each merged device sees")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--merge-ohms", type=float, default=MERGE_OHMS,
                        help="merge like fingers whose drains and sources lie within this resistance of each "
                             "other (default %(default)s)")
    parser.add_argument("--merge-gate-ohms", type=float, default=MERGE_GATE_OHMS,
                        help="and whose gates and bodies lie within this one (default %(default)s)")
    parser.add_argument("--join-ohms", type=float, default=JOIN_OHMS,
                        help="join the nodes of an RF or vss net within this resistance (default %(default)s)")
    parser.add_argument("--join-other-ohms", type=float, default=JOIN_OTHER_OHMS,
                        help="and of any other net within this one (default %(default)s)")
    args = parser.parse_args(argv)
    source = Path(args.extracted)
    try:
        if not source.is_file():
            raise NetlistError("missing")
        netlist = read(source.read_text().splitlines())
        if not any(model in MOS_MODELS for _, _, model, _ in netlist.devices):
            raise NetlistError(f"no MOS device of {', '.join(MOS_MODELS)}")
        if not netlist.wires:
            raise NetlistError("no wiring resistor, so not an RC extraction")
        lines, counts = reduce(netlist, args.merge_ohms, args.merge_gate_ohms, args.join_ohms, args.join_other_ohms)
    except NetlistError as error:
        sys.exit(f"reduce: {source}: {error}")
    header = [f"* Generated by layout/reduce.py from {source.name}, fingers merged within {args.merge_ohms:g} ohm "
              f"(gates and bodies {args.merge_gate_ohms:g} ohm); do not edit"]
    Path(args.output).write_text("\n".join(header + lines) + "\n")
    print(f"reduce: {counts['fingers']} MOS fingers into {counts['mos']} devices, {counts['wires_before']} wiring "
          f"resistors into {counts['wires_after']}, {counts['capacitors_before']} "
          f"capacitors into {counts['capacitors_after']}, {(counts['farads'] - counts['lost_farads']) * 1e15:.2f} of "
          f"{counts['farads'] * 1e15:.2f} fF kept; wrote {args.output}")


if __name__ == "__main__":
    main()
