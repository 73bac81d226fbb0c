"""Reduced RC extraction"""

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
ORDER = ("w", "l", "ng")
MERGE_OHMS = 2.0
MERGE_GATE_OHMS = 100.0
SHORT_OHMS = 0.01


class NetlistError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg]?)", text.lower())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def net_of(node):
    return node.split("__")[0]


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

def components(wires):
    """{node: representative} over the nodes joined by wiring resistors."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, a, b, _ in wires:
        parent[find(a)] = find(b)
    return {node: find(node) for node in list(parent)}


class Wiring:
    """Resistance between weightings of the nodes of one connected piece of wiring."""

    def __init__(self, nodes, wires):
        self.index = {node: n for n, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for _, a, b, ohms in wires:
            i, j = self.index[a], self.index[b]
            matrix[[i, j], [i, j]] += 1 / ohms
            matrix[[i, j], [j, i]] -= 1 / ohms
        self.inverse = np.linalg.pinv(matrix)

    def vector(self, weights):
        values = np.zeros(len(self.index))
        for node, weight in weights.items():
            values[self.index[node]] += weight
        return values / values.sum()

    def between(self, a, b):
        i, j = self.index[a], self.index[b]
        return float(self.inverse[i, i] + self.inverse[j, j] - 2 * self.inverse[i, j])

    def ohms(self, first, second):
        difference = first - second
        return float(difference @ self.inverse @ difference)


def reduce_wiring(wiring, slots, attached, short_ohms):
    """The wiring seen from its slots, each a weighting of its nodes, with every attached node (the end
    of a capacitor, say) moved to its nearest slot.

    A merged device draws its fingers' currents in equal shares from their pieces, so what it sees is
    the weighted mean of their voltages. Slots closer than short_ohms to an earlier one are joined to it.
    Returns the kept slot of each slot and of each attached node, and the branches (kept i, kept j, ohms)."""
    vectors = [wiring.vector(weights) for weights in slots]
    kept, owner = [], []

    def nearest(values):
        distances = [wiring.ohms(values, vectors[slot]) for slot in kept]
        return int(np.argmin(distances)), min(distances)

    # Join slots that lie within short_ohms of a kept one
    for values in vectors:
        best, distance = nearest(values) if kept else (0, np.inf)
        if distance < short_ohms:
            owner.append(best)
        else:
            owner.append(len(kept))
            kept.append(len(owner) - 1)
    near = [nearest(wiring.vector({node: 1.0}))[0] for node in attached]
    if len(kept) < 2:
        return owner, near, []

    # Conductance matrix of the kept slots from their mutual resistance, referred to their mean
    weights = np.array([vectors[slot] for slot in kept]).T
    resistance = weights.T @ wiring.inverse @ weights
    centre = np.eye(len(kept)) - 1 / len(kept)
    conductance = np.linalg.pinv(centre @ resistance @ centre)
    floor = 1e-9 * np.max(np.abs(np.diag(conductance)))
    branches = [(i, j, -1 / conductance[i, j]) for i in range(len(kept)) for j in range(i + 1, len(kept))
                if abs(conductance[i, j]) > floor]
    return owner, near, branches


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
    """Indices of the fingers (drain, gate, source, body) of one key in clusters, each within the limit
    of its terminal (ohms) of its first finger."""
    def close(a, b, limit):
        wiring = wiring_of(a)
        return a == b or (wiring is not None and wiring is wiring_of(b) and wiring.between(a, b) < limit)

    found = []
    for index, nodes in enumerate(fingers):
        for cluster in found:
            if all(close(a, b, limit) for a, b, limit in zip(nodes, fingers[cluster[0]], limits)):
                cluster.append(index)
                break
        else:
            found.append([index])
    return found


# Reduction

def reduce(netlist, merge_ohms=MERGE_OHMS, merge_gate_ohms=MERGE_GATE_OHMS, short_ohms=SHORT_OHMS):
    """The reduced lines of a netlist, and counts for the report. Like fingers merge where their drains and
    sources lie within merge_ohms of each other, and their gates and bodies within merge_gate_ohms."""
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

    # Merge like fingers that lie close together into one device of m fingers
    keyed, singles = defaultdict(list), []
    for name, nodes, model, parameters in netlist.devices:
        if model in MOS_MODELS:
            turned, areas, key = finger_key(name, nodes, model, parameters, place)
            keyed[key].append((name, turned, areas))
        else:
            singles.append((name, nodes, model, parameters))
    devices, limits = [], (merge_ohms, merge_gate_ohms, merge_ohms, merge_gate_ohms)
    for (model, others, *_), fingers in keyed.items():
        for cluster in clusters([nodes for _, nodes, _ in fingers], wiring_of, limits):
            chosen = [fingers[index] for index in cluster]
            weights = [Counter(nodes[terminal] for _, nodes, _ in chosen) for terminal in range(4)]
            areas = {key: sum(finger[2][key] for finger in chosen) / len(chosen) for key in TURNED}
            devices.append({"name": chosen[0][0], "model": model, "others": others, "areas": areas,
                            "weights": weights, "count": len(chosen)})

    # Slots of each wired piece that merging touches: the net's own node, then every device terminal
    slots, attached = defaultdict(dict), defaultdict(list)
    merged = {home[node] for device in devices for weights in device["weights"] if len(weights) > 1
              for node in weights}
    for root in merged:
        if net_of(root) in members[root]:
            slots[root][("node", net_of(root))] = {net_of(root): 1.0}
    for number_, device in enumerate(devices):
        for terminal, weights in enumerate(device["weights"]):
            root = home.get(next(iter(weights)))
            if root in merged:
                slots[root][("device", number_, terminal)] = dict(weights)
    for _, nodes, _, _ in singles:
        for node in nodes:
            if home.get(node) in merged:
                slots[home[node]].setdefault(("node", node), {node: 1.0})
    for _, a, b, _ in netlist.capacitors + netlist.others:
        for node in (a, b):
            root = home.get(node)
            if root in merged and ("node", node) not in slots[root] and node not in attached[root]:
                attached[root].append(node)

    # Reduce each such piece, naming the new nodes as pieces of the net; keep the others as extracted
    taken = set(home) | {node for _, nodes, _, _ in netlist.devices for node in nodes}
    where, resistors = {}, []
    for root in sorted(members):
        if root not in merged:
            resistors += [(a, b, ohms) for _, a, b, ohms in netlist.wires if home[a] == root]
            continue
        keys = list(slots[root])
        owner, near, branches = reduce_wiring(wirings[root], [slots[root][key] for key in keys], attached[root],
                                              short_ohms)
        names = {}
        for key, kept in zip(keys, owner):
            if kept not in names:
                pieces = slots[root][key]
                if len(pieces) == 1:
                    names[kept] = next(iter(pieces))
                else:
                    serial = 0
                    while f"{net_of(root)}__merged{serial}" in taken:
                        serial += 1
                    names[kept] = f"{net_of(root)}__merged{serial}"
                    taken.add(names[kept])
            where[key] = names[kept]
        for node, kept in zip(attached[root], near):
            where[("node", node)] = names[kept]
        resistors += [(names[i], names[j], ohms) for i, j, ohms in branches]

    def mapped(node):
        return where.get(("node", node), node)

    lines = []
    for number_, device in enumerate(devices):
        nodes = [where.get(("device", number_, terminal), next(iter(weights)))
                 for terminal, weights in enumerate(device["weights"])]
        parameters = [f"{key}={value}" for key, value in device["others"]]
        parameters += [f"{key}={value:.6g}" for key, value in device["areas"].items()]
        lines.append(" ".join([device["name"], *nodes, device["model"], *parameters]
                              + ([f"m={device['count']}"] if device["count"] > 1 else [])))
    for name, nodes, model, parameters in singles:
        lines.append(" ".join([name, *map(mapped, nodes), model, *(f"{key}={value}" for key, value in parameters)]))
    lines += [f"Rw{n} {a} {b} {ohms:.9g}" for n, (a, b, ohms) in enumerate(resistors)]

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
        "wires_before": len(netlist.wires), "wires_after": len(resistors),
        "capacitors_before": len(netlist.capacitors), "capacitors_after": len(summed),
        "farads": sum(farads for *_, farads in netlist.capacitors), "lost_farads": lost,
        "negative": sum(1 for *_, ohms in resistors if ohms < 0),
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
    parser.add_argument("--short-ohms", type=float, default=SHORT_OHMS,
                        help="join the nodes of merged wiring within this resistance (default %(default)s)")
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
        lines, counts = reduce(netlist, args.merge_ohms, args.merge_gate_ohms, args.short_ohms)
    except NetlistError as error:
        sys.exit(f"reduce: {source}: {error}")
    header = [f"* Generated by layout/reduce.py from {source.name}, fingers merged within {args.merge_ohms:g} ohm "
              f"(gates and bodies {args.merge_gate_ohms:g} ohm); do not edit"]
    Path(args.output).write_text("\n".join(header + lines) + "\n")
    print(f"reduce: {counts['fingers']} MOS fingers into {counts['mos']} devices, {counts['wires_before']} wiring "
          f"resistors into {counts['wires_after']} ({counts['negative']} negative), {counts['capacitors_before']} "
          f"capacitors into {counts['capacitors_after']}, {(counts['farads'] - counts['lost_farads']) * 1e15:.2f} of "
          f"{counts['farads'] * 1e15:.2f} fF kept; wrote {args.output}")


if __name__ == "__main__":
    main()
