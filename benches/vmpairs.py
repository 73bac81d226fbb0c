"""Port impedance of the vm over its straight and crossed codes"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CODES = 64
NETS = np.arange(-63, 64)
FULL_SCALE = (63, 0)
CHARACTERISE_NAME = "vm_states.txt"
ENVIRONMENT_NAME = "environment.txt"
PAIRS_NAME = "pairs.csv"
CHOICE_HEADER = ["net", "straight", "cross"]

# The core with its I vm taken out and that vm's four RF nets brought out as ports, so that the
# impedances around the vm always follow spice/phovec_core.spice
ENVIRONMENT_DECK = """* impedances around the I vm at {corner}
.include {header}
.include {netlist}
{environment}

vpi_p vm_in_p 0 dc 0 ac 1 portnum 1 z0 50
vpi_n vm_in_n 0 dc 0 ac 1 portnum 2 z0 50
vpo_p vm_out_p 0 dc 0 ac 1 portnum 3 z0 50
vpo_n vm_out_n 0 dc 0 ac 1 portnum 4 z0 50
rta_p rf_a_p 0 50
rta_n rf_a_n 0 50
rtb_p rf_b_p 0 50
rtb_n rf_b_n 0 50
vsup vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0
xaround rf_a_p rf_a_n rf_b_p rf_b_n {enables} vdd 0 vm_in_p vm_in_n vm_out_p vm_out_n phovec_around_vm
.option klu

.control
shell rm -f {output}
sp lin 1 {frequency:.6g} {frequency:.6g}
wrdata {output} S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
"""


class PairError(ValueError):
    pass


def environment_subckt(core_text):
    """phovec_core with the instance xvm_i left out and its first four nets added as ports."""
    found = re.search(r"^\.subckt\s+phovec_core\b(.*?)^\.ends\b[^\n]*", core_text, re.M | re.S | re.I)
    if not found:
        raise PairError("no .subckt phovec_core in the core netlist")
    lines = []
    for line in found.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    vm = [line for line in lines if line.split() and line.split()[0].lower() == "xvm_i"]
    if len(vm) != 1:
        raise PairError("the core holds no single instance xvm_i")
    pins = vm[0].split()[1:5]
    kept = [line for line in lines if line is not vm[0]]
    kept[0] = kept[0].replace("phovec_core", "phovec_around_vm", 1) + " " + " ".join(pins)
    return "\n".join(kept) + "\n", pins


def core_ports(core_text):
    """Port names of phovec_core, in order."""
    subckt, _ = environment_subckt(core_text)
    return subckt.splitlines()[0].split()[2:-4]


def environment_enables(ports, straight=FULL_SCALE[0], cross=FULL_SCALE[1]):
    """Nets for the enables of the core around the I vm: the Q vm at one pair, the I enables off."""
    nets = []
    for name in ports:
        found = re.fullmatch(r"([iq])_(straight|cross)_n_([0-5])", name)
        if not found:
            continue
        path, kind, bit = found.group(1), found.group(2), int(found.group(3))
        magnitude = straight if kind == "straight" else cross
        on = path == "q" and (magnitude >> bit) & 1
        nets.append("low" if on else "high")
    if len(nets) != 24:
        raise PairError(f"the core has {len(nets)} enable ports, not 24")
    return nets


def characterisation_states():
    """(name, switch, bias) of the vm-alone runs: every switch off, then each pair alone."""
    return [("off", None, 0.0)] + [(f"{kind}_{bit}", (kind, bit), 0.0) for kind in model.KINDS for bit in range(6)]


def superposed(y_off, y_on, straight, cross):
    """Y of the vm with the bits of straight and cross on, from the change each pair makes alone."""
    total = np.array(y_off, dtype=complex)
    for bit in range(6):
        if (straight >> bit) & 1:
            total = total + y_on[("straight", bit)] - y_off
        if (cross >> bit) & 1:
            total = total + y_on[("cross", bit)] - y_off
    return total


def port_impedances(y_vm, y_environment):
    """Differential impedance a side looking into the vm's inputs with its outputs on the
    environment, and into its outputs with its inputs on the environment."""
    y_vm, y_environment = np.asarray(y_vm, dtype=complex), np.asarray(y_environment, dtype=complex)
    if y_vm.shape != (4, 4) or y_environment.shape != (4, 4):
        raise PairError("port impedances need 4x4 admittance matrices")
    found = []
    for near, far in (([0, 1], [2, 3]), ([2, 3], [0, 1])):
        loaded = y_vm[np.ix_(far, far)] + y_environment[np.ix_(far, far)]
        seen = y_vm[np.ix_(near, near)] - y_vm[np.ix_(near, far)] @ np.linalg.solve(loaded, y_vm[np.ix_(far, near)])
        differential = (seen[0, 0] - seen[0, 1] + seen[1, 1] - seen[1, 0]) / 2
        found.append(1 / differential)
    return found[0], found[1]


def distance(impedance, reference):
    """Reflection between an impedance and the reference."""
    return abs((impedance - reference) / (impedance + reference))


def characterise(folder, header, netlist, corner):
    """Y of the vm alone with every switch off and with each pair alone."""
    folder = Path(folder)
    states = characterisation_states()
    print(f"vmpairs: simulating the vm alone in {len(states)} states", file=sys.stderr)
    model.run_ngspice(folder, "vm_states.sp", model.block_deck(states, header, netlist, CHARACTERISE_NAME, corner))
    _, single = measure.read_sparameters(folder / CHARACTERISE_NAME, len(states))
    admittances = {name: model.admittance(each[0]) for (name, _, _), each in zip(states, single)}
    y_on = {(kind, bit): admittances[f"{kind}_{bit}"] for kind in model.KINDS for bit in range(6)}
    return admittances["off"], y_on


def environment(folder, header, netlist, corner, frequency=model.CENTRE_HZ):
    """Y at the I vm's four RF nets of the core around it, with the Q vm at full scale."""
    folder = Path(folder)
    core = (ROOT / "spice" / "phovec_core.spice").read_text()
    subckt, _ = environment_subckt(core)
    print("vmpairs: simulating the core around the I vm", file=sys.stderr)
    model.run_ngspice(folder, "environment.sp", ENVIRONMENT_DECK.format(
        corner=corner, header=header, netlist=netlist, environment=subckt,
        enables=" ".join(environment_enables(core_ports(core))), output=ENVIRONMENT_NAME, frequency=frequency))
    _, found = measure.read_sparameters(folder / ENVIRONMENT_NAME)
    return model.admittance(found[0, 0])


def every_pair(y_off, y_on, y_environment):
    """Rows (straight, cross, input impedance, output impedance) of every pair, superposed."""
    rows = []
    for straight in range(CODES):
        for cross in range(CODES):
            z_in, z_out = port_impedances(superposed(y_off, y_on, straight, cross), y_environment)
            rows.append((straight, cross, z_in, z_out))
    return rows


def write_pairs(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["straight", "cross", "in_real", "in_imag", "out_real", "out_imag"])
        for straight, cross, z_in, z_out in rows:
            writer.writerow([straight, cross] + [repr(float(value)) for value in (z_in.real, z_in.imag, z_out.real, z_out.imag)])


def read_pairs(path):
    """{(straight, cross): (input impedance, output impedance)} of a pairs file, which must hold every pair."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["straight", "cross", "in_real", "in_imag", "out_real", "out_imag"]:
            raise PairError(f"{path}: not a pairs file")
        for number, row in enumerate(reader, 2):
            try:
                straight, cross = int(row[0]), int(row[1])
                z_in, z_out = complex(float(row[2]), float(row[3])), complex(float(row[4]), float(row[5]))
            except (ValueError, IndexError):
                raise PairError(f"{path}:{number}: unreadable row {row}") from None
            if not (0 <= straight < CODES and 0 <= cross < CODES) or not np.isfinite([z_in, z_out]).all():
                raise PairError(f"{path}:{number}: unexpected row {row}")
            found[(straight, cross)] = (z_in, z_out)
    if len(found) != CODES * CODES:
        raise PairError(f"{path}: {len(found)} pairs, not {CODES * CODES}")
    return found


def choose(impedances):
    """Per net code, the pair whose input and output impedance lie closest to full scale's at its
    worst corner; impedances is a list, one {pair: (in, out)} a corner. Returns {net: (pair, worst)}."""
    if not impedances:
        raise PairError("no corner to choose pairs at")
    chosen = {}
    for net in NETS:
        candidates = [(straight, straight - net) for straight in range(CODES) if 0 <= straight - net < CODES]
        worst = []
        for pair in candidates:
            worst.append(max(max(distance(corner[pair][0], corner[FULL_SCALE][0]),
                                 distance(corner[pair][1], corner[FULL_SCALE][1])) for corner in impedances))
        best = int(np.argmin(worst))
        chosen[int(net)] = (tuple(int(value) for value in candidates[best]), float(worst[best]))
    return chosen


def write_choice(path, chosen, corners):
    lines = [f"# Pair of each net code, generated by benches/vmpairs.py (make code-table) from the vmpairs runs at",
             f"# {', '.join(corners)}; worst is the largest reflection of the pair's port impedance against full",
             "# scale's over the corners, input or output, with the vm on the impedances around it in the core.",
             "net,straight,cross,worst"]
    lines += [f"{net},{pair[0]},{pair[1]},{worst:.5f}" for net, (pair, worst) in sorted(chosen.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_choice(path):
    """{net: (straight, cross)} of a choice file, which must hold every net code once."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: missing")
    found = {}
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "net,straight,cross,worst":
        raise PairError(f"{path}: not a pair choice file")
    for row in rows[1:]:
        try:
            net, straight, cross, _ = row.split(",")
            net, straight, cross = int(net), int(straight), int(cross)
        except ValueError:
            raise PairError(f"{path}: unreadable row '{row}'") from None
        if straight - cross != net or not (0 <= straight < CODES and 0 <= cross < CODES) or net in found:
            raise PairError(f"{path}: row '{row}' is not one pair of its net code")
        found[net] = (straight, cross)
    if sorted(found) != list(NETS):
        raise PairError(f"{path}: {len(found)} net codes, not {len(NETS)}")
    return found


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"vmpairs: {name} is not set; run this through its signoff bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        y_off, y_on = characterise(folder, header, netlist, corner)
        y_environment = environment(folder, header, netlist, corner)
        rows = every_pair(y_off, y_on, y_environment)
        write_pairs(folder / PAIRS_NAME, rows)
        table = {(straight, cross): (z_in, z_out) for straight, cross, z_in, z_out in rows}
        chosen = choose([table])
    except (PairError, measure.MeasureError, model.ModelError, RuntimeError) as error:
        sys.exit(f"vmpairs: {error}")
    z_in, z_out = table[FULL_SCALE]
    print(f"vmpairs: full scale {z_in.real:.2f}{z_in.imag:+.2f}j ohm in, {z_out.real:.2f}{z_out.imag:+.2f}j ohm out",
          file=sys.stderr)
    print(f"full_scale_in_real_ohm = {z_in.real:.5g}")
    print(f"full_scale_in_imag_ohm = {z_in.imag:.5g}")
    print(f"full_scale_out_real_ohm = {z_out.real:.5g}")
    print(f"full_scale_out_imag_ohm = {z_out.imag:.5g}")
    print(f"pair_reflection_max = {max(worst for _, worst in chosen.values()):.5g}")


if __name__ == "__main__":
    main()
