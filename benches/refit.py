"""Hybrid, combiner and matching sections fitted to the vm's ports"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

Q = 15
Z0 = 50.0
F_LOSS = 28e9
BAND = np.linspace(26e9, 32e9, 13)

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


def s_parameters(admittance, reference=Z0):
    """S of a port admittance matrix, each port referred to its own real impedance."""
    identity = np.eye(admittance.shape[0])
    root = np.diag(np.sqrt(np.broadcast_to(np.asarray(reference, dtype=float), (admittance.shape[0],))))
    scaled = root @ admittance @ root
    return (identity - scaled) @ np.linalg.inv(identity + scaled)


def loss_resistance(inductance):
    return 2 * np.pi * F_LOSS * inductance / Q


# Hybrid and combiner with the matching sections, the vm as a port of its node level Zv beside its
# node capacitance

HYBRID_SECTION = {"inductance": 301.2e-12, "coupling": 0.772, "end": 3.0e-15, "line": 91.6e-15,
                  "outer": 51.8e-15, "series": 249e-12, "inner": 0.5e-15}
COMBINER_SECTION = {"inductance": 363.3e-12, "out_end": 128.5e-15, "outer": 75.7e-15, "series": 279e-12,
                    "inner": 5.2e-15}
# The series arm of a section keeps at least the inductance of the line that joins two blocks
SERIES_MINIMUM = 60e-12
# Coupling of the lumped hybrid's lines is held to what its design took, because tighter coupling in
# the model buys a flat split that a drawn pair of lines would not give
COUPLING_MAX = 0.8
WEIGHT_QUADRATURE = 4.0
# The drift enters as its tenth power in the sum of squares, so that the fit lowers its worst frequency,
# which sets the RMS phase error across the band, rather than its mean
DRIFT_POWER = 4
DRIFT_SCALE = 0.05


def section_elements(outer, vm, values, node, tag):
    """A section from the outer node to the vm node: outer shunt, series L with its loss, vm-end shunt
    with the vm's node capacitance."""
    middle = f"s{tag}"
    return [("C", outer, "0", values["outer"]), ("R", outer, middle, loss_resistance(values["series"])),
            ("L", middle, vm, values["series"], f"section_{tag}"), ("C", vm, "0", values["inner"] + node)]


def hybrid_matched(values, node, frequency, level=Z0):
    """Half circuit of the hybrid with an input section at i and q, ports in, vm_i and vm_q."""
    inductance, coupling, end, line = (values[key] for key in ("inductance", "coupling", "end", "line"))
    resistance = loss_resistance(inductance)
    elements = [("R", "in", "la", resistance), ("L", "la", "i", inductance, "through"),
                ("R", "q", "lb", resistance), ("L", "lb", "iso", inductance, "coupled"),
                ("K", "through", "coupled", coupling), ("C", "in", "0", end), ("C", "iso", "0", end),
                ("C", "in", "q", line), ("C", "i", "iso", line), ("R", "iso", "0", ISOLATION_HYBRID)]
    elements += section_elements("i", "vi", values, node, "i") + section_elements("q", "vq", values, node, "q")
    return s_parameters(port_admittance(elements, ["in", "vi", "vq"], frequency), [Z0, level, level])


def combiner_matched(values, node, frequency, level=Z0):
    """Half circuit of the Wilkinson combiner with an output section at each arm, ports out, vm_a and vm_b."""
    inductance, out_end = values["inductance"], values["out_end"]
    resistance = loss_resistance(inductance)
    elements = [("R", "a", "ma", resistance), ("L", "ma", "out", inductance, "arm_a"),
                ("R", "b", "mb", resistance), ("L", "mb", "out", inductance, "arm_b"),
                ("C", "out", "0", out_end), ("R", "a", "b", ISOLATION_COMBINER)]
    elements += section_elements("a", "va", values, node, "a") + section_elements("b", "vb", values, node, "b")
    return s_parameters(port_admittance(elements, ["out", "va", "vb"], frequency), [Z0, level, level])


def hybrid_residuals(values, node, level=Z0):
    """Match at every port, loss, an equal split in quadrature at 28 GHz, and the drift of the i to q
    ratio over the band from its value at 28 GHz, which the code table cannot follow."""
    responses = [hybrid_matched(values, node, f, level) for f in BAND]
    ratio = np.array([s[2, 0] / s[1, 0] for s in responses])
    centre = ratio[np.argmin(np.abs(BAND - F_LOSS))]
    drift = np.log(ratio / centre)
    split = np.log(centre / 1j)
    terms = [s[index, index] for s in responses for index in range(3)]
    terms += [np.sqrt(max(1 - abs(s[1, 0]) ** 2 - abs(s[2, 0]) ** 2, 0.0)) for s in responses]
    terms += list(np.sqrt(WEIGHT_QUADRATURE) * drift * (np.abs(drift) / DRIFT_SCALE) ** DRIFT_POWER)
    terms += [np.sqrt(WEIGHT_QUADRATURE * len(BAND)) * split]
    return terms


def combiner_residuals(values, node, level=Z0):
    """Match at the output and at each arm, isolation between the arms, and loss, over the band."""
    terms = []
    for s in (combiner_matched(values, node, f, level) for f in BAND):
        terms += [s[0, 0], s[1, 1], s[2, 1], np.sqrt(max(1 - 2 * abs(s[0, 1]) ** 2, 0.0))]
    return terms


def cost(kind, values, node, level=Z0):
    terms = (hybrid_residuals if kind == "hybrid" else combiner_residuals)(values, node, level)
    return float(sum(abs(term) ** 2 for term in terms))


def fit_matched(kind, node, level=Z0, start=None):
    """Lines and sections of the hybrid or combiner for the vm node capacitance and level, fitted
    over the band from the values in the schematics and from a section of half their size, the
    better of the two."""
    reference = dict(start or (HYBRID_SECTION if kind == "hybrid" else COMBINER_SECTION))
    for key, value in (HYBRID_SECTION if kind == "hybrid" else COMBINER_SECTION).items():
        if reference.get(key, 0.0) <= 0.0:
            reference[key] = value
    residuals = hybrid_residuals if kind == "hybrid" else combiner_residuals
    keys = list(reference)
    scale = np.array([reference[key] for key in keys])
    lower = np.zeros(len(keys))
    upper = np.full(len(keys), np.inf)
    if "coupling" in keys:
        upper[keys.index("coupling")] = COUPLING_MAX / reference["coupling"]
    lower[keys.index("series")] = SERIES_MINIMUM / reference["series"]

    def values(x):
        return dict(zip(keys, x * scale))

    def vector(x):
        terms = np.asarray(residuals(values(x), node, level), dtype=complex)
        return np.concatenate([terms.real, terms.imag])

    best = None
    for first in (np.ones(len(keys)), np.where([key in ("outer", "series", "inner") for key in keys], 0.5, 1.0)):
        first = np.clip(first, lower * 1.001, np.minimum(upper * 0.999, 1e6))
        result = least_squares(vector, first, bounds=(lower, upper),
                               x_scale=1.0, max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    if not np.isfinite(best.cost):
        raise RefitError(f"{kind}: the fit found no usable values ({best.message})")
    return values(best.x), 2 * float(best.cost)


def matched_response(kind, values, node, level=Z0):
    rows = []
    for frequency in (26e9, 28e9, 30e9, 32e9):
        if kind == "hybrid":
            s = hybrid_matched(values, node, frequency, level)
            rows.append(f"  {frequency / 1e9:.0f} GHz: in match {20 * np.log10(abs(s[0, 0])):6.1f} dB, vm match "
                        f"{20 * np.log10(abs(s[1, 1])):6.1f} dB, i to q {np.degrees(np.angle(s[2, 0] / s[1, 0])):6.2f} deg,"
                        f" {20 * np.log10(abs(s[1, 0] / s[2, 0])):5.2f} dB,"
                        f" loss {-10 * np.log10(abs(s[1, 0]) ** 2 + abs(s[2, 0]) ** 2):.2f} dB")
        else:
            s = combiner_matched(values, node, frequency, level)
            rows.append(f"  {frequency / 1e9:.0f} GHz: out match {20 * np.log10(abs(s[0, 0])):6.1f} dB, vm match "
                        f"{20 * np.log10(abs(s[1, 1])):6.1f} dB, isolation {20 * np.log10(abs(s[2, 1])):6.1f} dB,"
                        f" loss {-10 * np.log10(2 * abs(s[0, 1]) ** 2):.2f} dB")
    return "\n".join(rows)


def vm_ports(pairs_csv):
    """Parallel resistance and capacitance a side of the vm's input and output at full scale, from a
    vmpairs run (the vm on the impedances around it in the core, at 28 GHz)."""
    path = Path(pairs_csv)
    if not path.is_file():
        raise RefitError(f"{path}: missing")
    found = None
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if fields[:2] == ["63", "0"]:
            try:
                found = [float(value) for value in fields[2:6]]
            except ValueError:
                raise RefitError(f"{path}: unreadable full-scale row '{line}'") from None
    if found is None or len(found) != 4:
        raise RefitError(f"{path}: no full-scale row (63, 0)")
    ports = []
    for impedance in (complex(found[0], found[1]), complex(found[2], found[3])):
        admittance = 1 / impedance
        resistance, capacitance = 1 / admittance.real, admittance.imag / (2 * np.pi * F_LOSS)
        if not (5 < resistance < 500 and 0 < capacitance < 500e-15):
            raise RefitError(f"{path}: full-scale port {impedance:.2f} ohm lies out of range")
        ports.append((resistance, capacitance))
    return ports


def schematic_values(folder):
    """The values of the hybrid, combiner and sections as their schematics now hold them, from the
    netlists that xschem wrote into folder."""
    found = {}
    for cell in ("qhyb", "imatch", "wcomb", "omatch"):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise RefitError(f"{path}: missing; run make netlists")
        for line in path.read_text().splitlines():
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "LK":
                found[(cell, fields[0])] = spice_number(fields[3] if fields[0][0] == "L" else fields[3])
            elif len(fields) >= 5 and fields[0].startswith("XC") and fields[4].startswith("C="):
                found[(cell, fields[0])] = spice_number(fields[4][2:])

    def take(cell, name, default=None):
        if (cell, name) in found:
            return found[(cell, name)]
        if default is None:
            raise RefitError(f"{cell}: no {name} in its netlist")
        return default

    hybrid = {"inductance": take("qhyb", "Lp1"), "coupling": take("qhyb", "Kp1"), "end": take("qhyb", "XCp1"),
              "line": take("qhyb", "XCp5"), "outer": take("imatch", "XCp1", 0.0), "series": take("imatch", "Lp1"),
              "inner": take("imatch", "XCp2", 0.0)}
    combiner = {"inductance": take("wcomb", "Lp1"), "out_end": take("wcomb", "XCp2") + take("wcomb", "XCp4"),
                "outer": take("omatch", "XCp1", 0.0), "series": take("omatch", "Lp1"),
                "inner": take("omatch", "XCp2", 0.0)}
    return hybrid, combiner


def spice_number(text):
    """A SPICE value with its scale suffix, such as 293.3p or 13.1f."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    body = text.lower()
    scale = 1.0
    if body and body[-1] in scales:
        body, scale = body[:-1], scales[body[-1]]
    try:
        return float(body) * scale
    except ValueError:
        raise RefitError(f"'{text}' is not a SPICE value") from None


def show(kind, values):
    names = {"inductance": "L", "coupling": "K", "end": "in and iso end", "line": "line to line",
             "out_end": "out end", "outer": "section outer shunt", "series": "section series L",
             "inner": "section vm-end shunt"}
    parts = []
    for key, value in values.items():
        if key == "coupling":
            parts.append(f"{names[key]} {value:.3f}")
        elif key in ("inductance", "series"):
            parts.append(f"{names[key]} {value * 1e12:.1f}p (loss R {loss_resistance(value):.2f})")
        else:
            parts.append(f"{names[key]} {value * 1e15:.1f}f")
    return f"{kind}: " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the hybrid, combiner and matching sections to the vm's ports")
    parser.add_argument("pairs_csv", help="pairs.csv of a vmpairs run at tt (make refit)")
    parser.add_argument("--netlists", default="build/xschem", help="folder of the xschem netlists")
    args = parser.parse_args(argv)
    try:
        now = dict(zip(("hybrid", "combiner"), schematic_values(args.netlists)))
        (r_in, c_in), (r_out, c_out) = vm_ports(args.pairs_csv)
        print(f"refit: vm input {r_in:.1f} ohm beside {c_in * 1e15:.1f} fF, output {r_out:.1f} ohm beside "
              f"{c_out * 1e15:.1f} fF a side, at full scale")
        for kind, level, node in (("hybrid", r_in, c_in), ("combiner", r_out, c_out)):
            reference = now[kind]
            values, residual = fit_matched(kind, node, level, start=reference)
            print(show(kind, values) + f" (cost {residual:.4g})")
            print(matched_response(kind, values, node, level))
            print("  values in the schematics now:")
            print(matched_response(kind, reference, node, level))
    except RefitError as error:
        sys.exit(f"refit: {error}")


if __name__ == "__main__":
    main()
