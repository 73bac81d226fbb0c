"""Hybrid and combiner refitted for the vm's node capacitance"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

Q = 15
Z0 = 50.0
F_LOSS = 28e9
BAND = np.linspace(26e9, 32e9, 13)

# Lines of the design before the vm was drawn anew, and the vm load that each absorbed
HYBRID = {"inductance": 306e-12, "coupling": 0.762, "end": 9.6e-15, "line": 91.6e-15}
HYBRID_LOAD = 38.2e-15
COMBINER = {"inductance": 374e-12, "arm_end": 64e-15, "out_end": 126e-15}
ISOLATION_HYBRID = 50.0
ISOLATION_COMBINER = 105.0


class RefitError(ValueError):
    pass


def port_admittance(elements, ports, frequency):
    """Admittance matrix at the ports of a network of R, C, L and K elements, by modified nodal
    analysis with the inner nodes eliminated. Node "0" is ground."""
    omega = 2 * np.pi * frequency
    nodes = list(ports)
    for element in elements:
        if element[0] in "RCL":
            nodes += [node for node in element[1:3] if node != "0" and node not in nodes]
    index = {node: i for i, node in enumerate(nodes)}
    inductors = [element for element in elements if element[0] == "L"]
    size = len(nodes) + len(inductors)
    matrix = np.zeros((size, size), complex)

    def stamp(a, b, admittance):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "0" and q != "0":
                matrix[index[p], index[q]] += sign * admittance

    for kind, a, b, value, *_ in elements:
        if kind == "R":
            stamp(a, b, 1 / value)
        elif kind == "C":
            stamp(a, b, 1j * omega * value)
    names = []
    for row, (_, a, b, value, name) in enumerate(inductors, len(nodes)):
        names.append(name)
        for node, sign in ((a, 1), (b, -1)):
            if node != "0":
                matrix[index[node], row] += sign
                matrix[row, index[node]] += sign
        matrix[row, row] -= 1j * omega * value
    for kind, first, second, coupling, *_ in elements:
        if kind == "K":
            i, j = names.index(first), names.index(second)
            mutual = coupling * np.sqrt(inductors[i][3] * inductors[j][3])
            matrix[len(nodes) + i, len(nodes) + j] -= 1j * omega * mutual
            matrix[len(nodes) + j, len(nodes) + i] -= 1j * omega * mutual

    count = len(ports)
    inner = matrix[count:, count:]
    return matrix[:count, :count] - matrix[:count, count:] @ np.linalg.solve(inner, matrix[count:, :count])


def s_parameters(admittance):
    identity = np.eye(admittance.shape[0])
    return (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)


def loss_resistance(inductance):
    return 2 * np.pi * F_LOSS * inductance / Q


def hybrid(values, load, frequency):
    """Half circuit of the coupled-line hybrid, ports in, i and q, with the vm load at i and q and
    the isolated port terminated inside. A load under the earlier one is made up by a drawn end
    capacitor at i and q."""
    load = max(load, HYBRID_LOAD)
    inductance, coupling, end, line = (values[key] for key in ("inductance", "coupling", "end", "line"))
    resistance = loss_resistance(inductance)
    elements = [("R", "in", "la", resistance), ("L", "la", "i", inductance, "through"),
                ("R", "q", "lb", resistance), ("L", "lb", "iso", inductance, "coupled"),
                ("K", "through", "coupled", coupling), ("C", "in", "0", end), ("C", "iso", "0", end),
                ("C", "in", "q", line), ("C", "i", "iso", line), ("R", "iso", "0", ISOLATION_HYBRID),
                ("C", "i", "0", load), ("C", "q", "0", load)]
    return s_parameters(port_admittance(elements, ["in", "i", "q"], frequency))


def combiner(values, load, frequency):
    """Half circuit of the Wilkinson combiner, ports out, a and b. The arm ends hold the vm load and
    the drawn end capacitor together, so only their sum counts here."""
    inductance, arm_end, out_end = (values[key] for key in ("inductance", "arm_end", "out_end"))
    if load > arm_end:
        arm_end = load
    resistance = loss_resistance(inductance)
    elements = [("R", "a", "ma", resistance), ("L", "ma", "out", inductance, "arm_a"),
                ("R", "b", "mb", resistance), ("L", "mb", "out", inductance, "arm_b"),
                ("C", "a", "0", arm_end), ("C", "b", "0", arm_end), ("C", "out", "0", out_end),
                ("R", "a", "b", ISOLATION_COMBINER)]
    return s_parameters(port_admittance(elements, ["out", "a", "b"], frequency))


def fit(kind, load):
    """Lines that give the response of the earlier design, over the band, with this vm load."""
    if kind == "hybrid":
        if load <= HYBRID_LOAD:
            return dict(HYBRID), 0.0
        model, reference, keys = hybrid, HYBRID, ("inductance", "coupling", "end", "line")
        target = [hybrid(HYBRID, HYBRID_LOAD, f) for f in BAND]
    else:
        if load <= COMBINER["arm_end"]:
            return dict(COMBINER), 0.0
        model, reference, keys = combiner, COMBINER, ("inductance", "out_end")
        target = [combiner(COMBINER, COMBINER["arm_end"], f) for f in BAND]
    scale = np.array([reference[key] for key in keys])

    def values(x):
        found = dict(reference)
        found.update(zip(keys, x * scale))
        if kind == "combiner":
            found["arm_end"] = max(load, COMBINER["arm_end"])
        return found

    def cost(x):
        trial = values(x)
        if any(trial[key] < 0 for key in keys) or trial.get("coupling", 0.5) >= 0.95:
            return 1e9
        return sum(np.sum(np.abs(model(trial, load, f) - s) ** 2) for f, s in zip(BAND, target))

    result = minimize(cost, np.ones(len(keys)), method="Nelder-Mead",
                      options={"maxiter": 8000, "xatol": 1e-6, "fatol": 1e-14})
    if not result.success:
        raise RefitError(f"{kind}: the fit did not converge ({result.message})")
    return values(result.x), result.fun


def response(kind, values, load):
    rows = []
    for frequency in (26e9, 28e9, 30e9, 32e9):
        if kind == "hybrid":
            s = hybrid(values, load, frequency)
            rows.append(f"  {frequency / 1e9:.0f} GHz: S11 {20 * np.log10(abs(s[0, 0])):6.1f} dB, i to q "
                        f"{np.degrees(np.angle(s[2, 0] / s[1, 0])):6.2f} deg, {20 * np.log10(abs(s[1, 0] / s[2, 0])):5.2f} dB,"
                        f" loss {-10 * np.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2):.2f} dB")
        else:
            s = combiner(values, load, frequency)
            rows.append(f"  {frequency / 1e9:.0f} GHz: out match {20 * np.log10(abs(s[0, 0])):6.1f} dB, arm match "
                        f"{20 * np.log10(abs(s[1, 1])):6.1f} dB, isolation {20 * np.log10(abs(s[2, 1])):6.1f} dB,"
                        f" loss {-10 * np.log10(2 * abs(s[0, 1]) ** 2):.2f} dB")
    return "\n".join(rows)


def node_capacitance(run_log):
    """Mean in and out node capacitance over codes 0 and +63 from a vmnode run log, in farads."""
    path = Path(run_log)
    if not path.is_file():
        raise RefitError(f"{path}: missing")
    found = dict(re.findall(r"^(in_ff_code[01]|out_ff_code[01]) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M))
    missing = {"in_ff_code0", "in_ff_code1", "out_ff_code0", "out_ff_code1"} - set(found)
    if missing:
        raise RefitError(f"{path}: no {', '.join(sorted(missing))}")
    values = {key: float(value) for key, value in found.items()}
    if not all(5 < value < 500 for value in values.values()):
        raise RefitError(f"{path}: node capacitance out of range: {values}")
    return ((values["in_ff_code0"] + values["in_ff_code1"]) / 2e15,
            (values["out_ff_code0"] + values["out_ff_code1"]) / 2e15)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Refit the hybrid and combiner lines for the vm's node capacitance")
    parser.add_argument("vmnode_log", help="run.log of the vmnode bench (make vm-nodes)")
    args = parser.parse_args(argv)
    try:
        input_load, output_load = node_capacitance(args.vmnode_log)
        print(f"refit: vm node capacitance {input_load * 1e15:.1f} fF in, {output_load * 1e15:.1f} fF out")

        # Hybrid against its response with the earlier load
        values, residual = fit("hybrid", input_load)
        drawn = max(HYBRID_LOAD - input_load, 0.0)
        print(f"hybrid: L {values['inductance'] * 1e12:.1f}p, loss R {loss_resistance(values['inductance']):.2f},"
              f" K {values['coupling']:.3f}, in and iso end {values['end'] * 1e15:.1f}f,"
              f" i and q end {drawn * 1e15:.1f}f drawn,"
              f" line to line {values['line'] * 1e15:.1f}f (residual {residual:.3g})")
        print(response("hybrid", values, input_load))
        print("  earlier design with its load:")
        print(response("hybrid", HYBRID, HYBRID_LOAD))

        # Combiner against its response with the earlier arm ends
        values, residual = fit("combiner", output_load)
        drawn = values["arm_end"] - output_load
        print(f"combiner: L {values['inductance'] * 1e12:.1f}p, loss R {loss_resistance(values['inductance']):.2f},"
              f" arm end {values['arm_end'] * 1e15:.1f}f ({drawn * 1e15:.1f}f drawn),"
              f" out end {values['out_end'] * 1e15:.1f}f (residual {residual:.3g})")
        print(response("combiner", values, output_load))
        print("  earlier design:")
        print(response("combiner", COMBINER, COMBINER["arm_end"]))
    except RefitError as error:
        sys.exit(f"refit: {error}")


if __name__ == "__main__":
    main()
