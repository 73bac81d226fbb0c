"""RMS current of the vm pins and terminations"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

STATES = 64
PORTS = ("a", "b")
PATHS = ("i", "q")
PINS = ("in_p", "in_n", "out_p", "out_n")
KINDS = ("pin", "termination", "switches")
CELL = "vm"
GROUND_NETS = ("0", "gnd")

# Replica terminations of the deck, by instance, and the rppd parameters each stands for
REPLICAS = {
    "xreplica_in_post": {"w": 5.4e-6, "l": 2.59e-6, "postsim": 1.0},
    "xreplica_out_post": {"w": 5.4e-6, "l": 2.56e-6, "postsim": 1.0},
    "xreplica_in_schematic": {"w": 5.4e-6, "l": 2.59e-6, "postsim": 0.0},
    "xreplica_out_schematic": {"w": 5.4e-6, "l": 2.56e-6, "postsim": 0.0},
}
RPPD_DEFAULTS = {"b": 0.0, "m": 1.0, "postsim": 0.0}
RPPD_TERMINALS = ("1", "2", "b")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.lower())
    if not found:
        raise measure.MeasureError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    lines = []
    for raw in path.read_text(errors="replace").lower().split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Netlists

def cell_terminations(path, cell=CELL):
    """Ports of the cell and its rppd instances as (name, nets, parameters), from the netlist of the run."""
    ports, devices, inside = None, [], False
    for line in spice_lines(path):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise measure.MeasureError(f"{path}: {cell} is defined twice")
            ports, inside = words[2:], True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "rppd" in words:
            model = words.index("rppd")
            if model != 4:
                raise measure.MeasureError(f"{path}: '{line}' is not an rppd with three nets")
            parameters = {}
            for word in words[5:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise measure.MeasureError(f"{path}: '{line}': '{word}' is not key=value")
                parameters[key] = number(value)
            devices.append((words[0], tuple(words[1:4]), parameters))
    if ports is None:
        raise measure.MeasureError(f"{path}: no .subckt {cell}")
    return ports, devices


def instance_nodes(path, instance, cell=CELL):
    """The nodes that the deck gives an instance of the cell."""
    for line in spice_lines(path):
        words = line.split()
        if words[0] == instance:
            if words[-1] != cell:
                raise measure.MeasureError(f"{path}: {instance} is not an instance of {cell}")
            return words[1:-1]
    raise measure.MeasureError(f"{path}: no instance {instance}")


def replica_for(parameters):
    """The replica of the deck with the same rppd parameters, else an error."""
    given = {**RPPD_DEFAULTS, **parameters}
    extra = set(given) - {"w", "l", *RPPD_DEFAULTS}
    if extra or given["b"] != 0 or given["m"] != 1:
        raise measure.MeasureError(f"an rppd with {parameters}, which no replica of the deck stands for")
    for name, replica in REPLICAS.items():
        if all(math.isclose(given[key], value, rel_tol=1e-6, abs_tol=1e-12) for key, value in replica.items()):
            return name
    raise measure.MeasureError(f"no replica of the deck has w {given['w']:g}, l {given['l']:g}, postsim {given['postsim']:g}")


def on_net(net, name):
    """True where a net is the named one or, in an extraction with resistance, one of its pieces (NAME__*)."""
    return net == name or net.startswith(name + "__")


def terminations(ports, devices):
    """For each RF pin: (name, nets, pin-side terminal index, replica) of every rppd from that pin to vss."""
    found = {pin: [] for pin in PINS}
    for name, nets, parameters in devices:
        pins = [pin for pin in PINS if on_net(nets[0], pin) or on_net(nets[1], pin)]
        if not pins:
            continue
        pin = pins[0]
        head = 0 if on_net(nets[0], pin) else 1
        if not (on_net(nets[1 - head], "vss") and on_net(nets[2], "vss")):
            raise measure.MeasureError(f"rppd {name} runs from {nets[head]} to {nets[1 - head]} (bulk {nets[2]}), not to vss")
        found[pin].append((name, nets, head, replica_for(parameters)))
    for pin in PINS:
        if pin not in ports:
            raise measure.MeasureError(f"{CELL} has no port {pin}")
        if not found[pin]:
            raise measure.MeasureError(f"no rppd from {pin} to vss in {CELL}")
    return found


# Raw files

def read_raw(path):
    """Plots of an ASCII ngspice raw file of single-point complex analyses, each as {vector: value}."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").split("\n")
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise measure.MeasureError(f"{path}: line {index + 1} '{lines[index][:60]}' is outside a plot")
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise measure.MeasureError(f"{path}: plot {len(plots) + 1} has no readable variable and point counts") from None
        if header.get("Flags") != "complex" or points != 1:
            raise measure.MeasureError(f"{path}: plot {len(plots) + 1} is not one complex point")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            fields = line.split("\t")
            if len(fields) < 3:
                raise measure.MeasureError(f"{path}: unreadable variable line '{line}'")
            names.append(fields[2].lower())
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise measure.MeasureError(f"{path}: plot {len(plots) + 1} is cut short")
        values = []
        for offset, line in enumerate(lines[index + 1:index + 1 + count]):
            fields = line.split()
            if len(fields) != (2 if offset == 0 else 1):
                raise measure.MeasureError(f"{path}: unreadable value line '{line}'")
            real, comma, imaginary = fields[-1].partition(",")
            try:
                values.append(complex(float(real), float(imaginary)))
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable value '{fields[-1]}'") from None
            if not comma or not np.isfinite(values[-1]):
                raise measure.MeasureError(f"{path}: value '{fields[-1]}' is not a finite complex number")
        if len(values) != count:
            raise measure.MeasureError(f"{path}: plot {len(plots) + 1} is cut short")
        plots.append(dict(zip(names, values)))
        index += 1 + count
    if not plots:
        raise measure.MeasureError(f"{path}: holds no plot")
    return plots


def vector(plot, name):
    if name not in plot:
        raise measure.MeasureError(f"the plot has no vector {name}")
    return plot[name]


def voltage(plot, net, instance, ports, nodes):
    """Phasor of a net inside an instance: a port takes the deck's node, and ground is 0."""
    node = nodes[ports.index(net)] if net in ports else f"{instance}.{net}"
    return 0j if node in GROUND_NETS else vector(plot, f"v({node})")


def admittance(plot, replica):
    """Rows: current into rppd terminal 1 and 2. Columns: 1 V on terminal 1, 2 and bulk."""
    # i(v) runs into the source's positive node, out of the rppd
    return np.array([[-vector(plot, f"i(v.{replica}.vdrive{drive}_at{terminal})") for drive in RPPD_TERMINALS]
                     for terminal in ("1", "2")])


# Currents

def state_currents(plot, found, path, ports, nodes):
    """Phasors (pin, kind) of one vm in one plot: into the pin, into its terminations, and the rest."""
    instance = f"xvm_{path}"
    currents = np.zeros((len(PINS), len(KINDS)), dtype=complex)
    for row, pin in enumerate(PINS):
        into_pin = vector(plot, f"i(vpin_{path}_{pin})")
        into_termination = 0j
        for _, nets, head, replica in found[pin]:
            volts = np.array([voltage(plot, net, instance, ports, nodes) for net in nets])
            into_termination += admittance(plot, replica)[head] @ volts
        currents[row] = (into_pin, into_termination, into_pin - into_termination)
    return currents


def drive_dbm(plot, port):
    """Available power of the differential source at a port, from its two drive nodes."""
    volts = vector(plot, f"v(drive_{port}_p)") - vector(plot, f"v(drive_{port}_n)")
    return 10 * math.log10(abs(volts) ** 2 / (8 * measure.SOURCE_OHMS) / 1e-3) if volts else -math.inf


def port_currents(plots, port, found, ports, nodes_of):
    """RMS currents in mA (state, path, pin, kind) of one port's plots, and the available power."""
    if len(plots) != STATES:
        raise measure.MeasureError(f"port {port}: {len(plots)} plots, not one for each of the {STATES} states")
    levels = set()
    rms = np.zeros((STATES, len(PATHS), len(PINS), len(KINDS)))
    for state, plot in enumerate(plots):
        for other in PORTS:
            power = drive_dbm(plot, other)
            if (other == port) != math.isfinite(power):
                raise measure.MeasureError(f"port {port}, state {state}: port {other} is {'idle' if other == port else 'driven'}")
        levels.add(round(drive_dbm(plot, port), 6))
        for column, path in enumerate(PATHS):
            rms[state, column] = np.abs(state_currents(plot, found, path, ports, nodes_of[path])) / math.sqrt(2) * 1e3
    if len(levels) != 1:
        raise measure.MeasureError(f"port {port}: the drive changes between states ({sorted(levels)} dBm)")
    return rms, levels.pop()


def worst(values):
    """Largest value and its state, the first where two are equal."""
    values = np.asarray(values, dtype=float)
    if values.shape != (STATES,) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a worst case needs {STATES} finite values")
    state = int(np.argmax(values))
    return float(values[state]), state


def figures(rms_of):
    """name = number for every port, path, pin and kind, then the largest of all."""
    found, largest = {}, (-1.0, "")
    for port in PORTS:
        for column, path in enumerate(PATHS):
            for row, pin in enumerate(PINS):
                for depth, kind in enumerate(KINDS):
                    name = f"{port}_{path}_{pin}_{kind}"
                    value, state = worst(rms_of[port][:, column, row, depth])
                    found[f"{name}_ma"], found[f"{name}_state"] = value, state
                    if value > largest[0]:
                        largest = (value, f"{name} in state {state}")
    found["current_max_ma"] = largest[0]
    return found, largest[1]


def measure_folder(folder):
    ports, devices = cell_terminations(folder / "cells.spice")
    found = terminations(ports, devices)
    nodes_of = {}
    for path in PATHS:
        nodes_of[path] = instance_nodes(folder / "run.sp", f"xvm_{path}")
        if len(nodes_of[path]) != len(ports):
            raise measure.MeasureError(f"xvm_{path} has {len(nodes_of[path])} nodes, and {CELL} {len(ports)} ports")
    rms_of, levels = {}, {}
    for port in PORTS:
        print(f"currents: reading {folder / f'currents_{port}.raw'}", file=sys.stderr)
        rms_of[port], levels[port] = port_currents(read_raw(folder / f"currents_{port}.raw"), port, found, ports, nodes_of)
    if levels["a"] != levels["b"]:
        raise measure.MeasureError(f"ports A and B are driven at {levels['a']} and {levels['b']} dBm")
    values, where = figures(rms_of)
    return {"available_dbm": levels["a"], **values}, where


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, where = measure_folder(folder)
    except measure.MeasureError as error:
        sys.exit(f"currents: {error}")
    print(f"currents: the largest is {where}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if name.endswith("_state") else f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
