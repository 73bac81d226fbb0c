"""Verilog-A vm against the extracted vm"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402
import measure  # noqa: E402
import p1db  # noqa: E402

CENTRE_HZ = 28e9
Z0 = 50.0
BITS = 6
KINDS = ("straight", "cross")
PORTS = ("in_p", "in_n", "out_p", "out_n")
OSDI = ROOT / "build" / "model" / "vm.osdi"
MODEL_NAME = "vm_behavioural"

# Band of the long sweeps, and the specification's limits that their record is read against
SWEEP_START_HZ = 26e9
SWEEP_STOP_HZ = 32e9
SWEEP_POINTS = 25
SWEEP_NAME = "sweep.csv"
COMPRESSION_NAME = "compression.csv"
P1DB_LIMIT_DBM = 5.0
PHASE_LIMIT_DEG = 4.0
GAIN_LIMIT_DB = 1.5
PHASE_BAND_LIMIT_DEG = 2.6

# DC levels of the RF nodes for the Ron-modulation fit, and the bit that it is taken on
BIAS_VOLTS = (-0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
MODULATION_BIT = 5

# Pairs of ports (index into PORTS) of each switch: p side, then n side
SWITCH_PORTS = {"straight": ((0, 2), (1, 3)), "cross": ((0, 3), (1, 2))}
QUANTITIES = ("gon", "goff", "con", "coff", "cin", "cout", "cgate")

BLOCK_DECK = """* vm alone at {corner}
.include {header}
.include {netlist}

vin_p in_p 0 dc 0 ac 1 portnum 1 z0 50
vin_n in_n 0 dc 0 ac 1 portnum 2 z0 50
vout_p out_p 0 dc 0 ac 1 portnum 3 z0 50
vout_n out_n 0 dc 0 ac 1 portnum 4 z0 50
vsup vdd 0 {{vdd}}
{sources}
xdut in_p in_n out_p out_n {enables} vdd 0 vm

.control
shell rm -f {output}
set appendwrite
let high = @vsup[dc]
{runs}
.endc
.end
"""

COMPRESSION_DECK = """* core with the model vm, input compression at 28 GHz at {corner}
{preamble}
.include {header}
.include {netlist}
.include {root}/spice/phovec_core.spice
.include {root}/benches/enables.spice
.include {codes}

* Available power rises from -10 to +25 dBm over 5 ns, as in the p1db bench
.param ramp_start_volts=0.2828 ramp_decades=1.75 ramp_seconds=5n
bdrive drive 0 v = ramp_start_volts * pwr(10, ramp_decades * time / ramp_seconds) * sin(2 * pi * 28e9 * time)
bcarrier_p carrier_p 0 v = 0.5 * v(drive)
bcarrier_n carrier_n 0 v = -0.5 * v(drive)
rsource_p carrier_p rf_a_p 50
rsource_n carrier_n rf_a_n 50
rload_p rf_b_p 0 50
rload_n rf_b_n 0 50
vsup vdd 0 {{vdd}}
xdut rf_a_p rf_a_n rf_b_p rf_b_n {enables} vdd 0 phovec_core

.control
shell rm -f compression_*.txt
let vsupply = @vsup[dc]
save drive rf_b_p rf_b_n
foreach state {states}
  foreach enable $table_enables
    let level = table_{{$enable}}[$state] * vsupply
    alter ve_{{$enable}} dc = level
  end
  tran 0.5p 5.2n 0 1p
  wrdata compression_{{$state}}.txt v(drive) v(rf_b_p) v(rf_b_n)
end
.endc
.end
"""

OSDI_PREAMBLE = """.control
pre_osdi {osdi}
.endc"""


class ModelError(ValueError):
    pass


def enable_names():
    return [f"{kind}_n_{bit}" for kind in KINDS for bit in range(BITS - 1, -1, -1)]


# Block simulation of the vm alone

def block_states():
    """(name, enabled switch or None, RF bias) of every block run."""
    states = [("off", None, 0.0)]
    states += [(f"{kind}_{bit}", (kind, bit), 0.0) for kind in KINDS for bit in range(BITS)]
    for volts in BIAS_VOLTS:
        states.append((f"off_bias_{volts:+.2f}", None, volts))
        states.append((f"straight_{MODULATION_BIT}_bias_{volts:+.2f}", ("straight", MODULATION_BIT), volts))
    return states


def block_deck(states, header, netlist, output, corner):
    sources = "\n".join(f"ve_{name} source_{name} 0 dc 0\nre_{name} source_{name} {name} 1k" for name in enable_names())
    runs = []
    for _, switch, volts in states:
        lines = []
        for name in enable_names():
            on = switch is not None and name == f"{switch[0]}_n_{switch[1]}"
            lines.append(f"alter ve_{name} dc = {'0' if on else 'high'}")
        lines += [f"alter v{port} dc = {volts:.4g}" for port in PORTS]
        lines.append(f"sp lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}")
        lines.append(f"wrdata {output} S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 "
                     "S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4")
        runs.append("\n".join(lines))
    return BLOCK_DECK.format(corner=corner, header=header, netlist=netlist, sources=sources,
                             enables=" ".join(enable_names()), output=output, runs="\n".join(runs))


def admittance(scattering, z0=Z0):
    """Y (S) of an S matrix, or of a stack of them, with equal real reference impedances."""
    scattering = np.asarray(scattering, dtype=complex)
    if scattering.shape[-2:] != (len(PORTS), len(PORTS)) or not np.all(np.isfinite(scattering)):
        raise ModelError("admittance needs finite 4x4 S matrices")
    unit = np.eye(len(PORTS))
    return np.linalg.solve((unit + scattering).swapaxes(-1, -2), (unit - scattering).swapaxes(-1, -2)).swapaxes(-1, -2) / z0


def branches(admittance_matrix):
    """Branch admittance between each pair of nodes and shunt admittance of each node to ground."""
    y = np.asarray(admittance_matrix, dtype=complex)
    return -y + np.diag(np.diag(y)), y.sum(axis=1)


def switch_basis(kind):
    """Y (4x4) of a unit series branch, input node, output node and gate coupling of one pair of switches."""
    (in_p, out_p), (in_n, out_n) = SWITCH_PORTS[kind]
    series = np.zeros((len(PORTS), len(PORTS)))
    for a, b in SWITCH_PORTS[kind]:
        series[[a, b], [a, b]] += 1
        series[[a, b], [b, a]] -= 1
    node_in = np.zeros_like(series)
    node_in[[in_p, in_n], [in_p, in_n]] = 1
    node_out = np.zeros_like(series)
    node_out[[out_p, out_n], [out_p, out_n]] = 1
    middle = np.zeros(len(PORTS))
    middle[[in_p, out_p]] = 0.5
    middle[[in_n, out_n]] = -0.5
    return np.array([series, node_in, node_out, np.outer(middle, middle)])


def fit_switch(kind, change):
    """Series, input node, output node and gate coupling admittances of a pair of switches turned on,
    fitted to the change in Y, with the share of that change that they leave unexplained."""
    change = np.asarray(change, dtype=complex)
    if not np.all(np.isfinite(change)) or not np.any(change):
        raise ModelError(f"a {kind} pair changes nothing when it turns on")
    basis = switch_basis(kind).reshape(4, -1).T
    values, _, _, _ = np.linalg.lstsq(basis, change.ravel(), rcond=None)
    left = np.linalg.norm(change.ravel() - basis @ values) / np.linalg.norm(change)
    return values, float(left)


def fit_parameters(y_off, y_on, frequency=CENTRE_HZ):
    """Model parameters from the vm's Y with every switch off and with each pair on alone.

    y_on maps (kind, bit) to Y. The off conductance and capacitance of a pair are only seen as a sum
    over the bits, so they are shared out in proportion to each bit's on conductance."""
    omega = 2 * np.pi * frequency
    y_off = np.asarray(y_off, dtype=complex)
    off_branch, off_shunt = branches(y_off)
    if set(y_on) != {(kind, bit) for kind in KINDS for bit in range(BITS)}:
        raise ModelError("every pair of every bit needs its own on state")
    parameters = {
        "gnode_in": np.mean(off_shunt[:2].real), "cnode_in": np.mean(off_shunt[:2].imag) / omega,
        "gnode_out": np.mean(off_shunt[2:].real), "cnode_out": np.mean(off_shunt[2:].imag) / omega,
        "gpair_in": off_branch[0, 1].real, "cpair_in": off_branch[0, 1].imag / omega,
        "gpair_out": off_branch[2, 3].real, "cpair_out": off_branch[2, 3].imag / omega,
    }
    unexplained = {}
    for kind in KINDS:
        total_off = np.mean([off_branch[a, b] for a, b in SWITCH_PORTS[kind]])
        fitted = {}
        for bit in range(BITS):
            fitted[bit], unexplained[(kind, bit)] = fit_switch(kind, np.asarray(y_on[(kind, bit)]) - y_off)
        # A pair that conducts no better on than off takes no share of the off branch
        conductance = np.clip([fitted[bit][0].real for bit in range(BITS)], 0.0, None)
        if conductance.sum() <= 0:
            raise ModelError(f"no {kind} pair conducts better on than off")
        share = conductance / conductance.sum()
        for bit in range(BITS):
            series, node_in, node_out, gate = fitted[bit]
            goff = share[bit] * total_off.real
            coff = share[bit] * total_off.imag / omega
            parameters[f"gon_{kind}_{bit}"] = goff + series.real
            parameters[f"goff_{kind}_{bit}"] = goff
            parameters[f"con_{kind}_{bit}"] = coff + series.imag / omega
            parameters[f"coff_{kind}_{bit}"] = coff
            parameters[f"cin_{kind}_{bit}"] = node_in.imag / omega
            parameters[f"cout_{kind}_{bit}"] = node_out.imag / omega
            parameters[f"cgate_{kind}_{bit}"] = gate.imag / omega
    return {name: float(value) for name, value in parameters.items()}, unexplained


def fit_modulation(volts, conductance):
    """(linear, square) of the on conductance's share 1 + linear v + square v^2 over RF bias v."""
    volts = np.asarray(volts, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if volts.size < 3 or volts.shape != conductance.shape or not np.all(np.isfinite(conductance)):
        raise ModelError("the modulation fit needs three biases or more, each with its conductance")
    if not np.any(np.isclose(volts, 0.0)) or np.any(conductance <= 0):
        raise ModelError("the modulation fit needs a positive conductance at zero bias")
    share = conductance / conductance[np.flatnonzero(np.isclose(volts, 0.0))[0]]
    square, linear, _ = np.polyfit(volts, share, 2)
    return float(linear), float(square)


def model_card(parameters):
    unknown = set(parameters) - set(parameter_names())
    if unknown:
        raise ModelError(f"not parameters of the model: {sorted(unknown)}")
    values = " ".join(f"{name}={parameters[name]:.6e}" for name in parameter_names() if name in parameters)
    ports = "in_p in_n out_p out_n " + " ".join(enable_names()) + " vdd vss"
    return (f".model {MODEL_NAME} vm_va {values}\n"
            f".subckt vm {ports}\n"
            f"nvm {ports} {MODEL_NAME}\n"
            ".ends vm\n")


def parameter_names():
    names = ["gnode_in", "cnode_in", "gnode_out", "cnode_out", "gpair_in", "cpair_in", "gpair_out", "cpair_out",
             "modulation_linear", "modulation_square", "enable_width"]
    for kind in KINDS:
        for bit in range(BITS):
            names += [f"{quantity}_{kind}_{bit}" for quantity in QUANTITIES]
    return names


def without_subckt(text, name):
    """A netlist with one subcircuit left out, which must be there once."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"the netlist holds {len(found)} definitions of {name}, not one")
    return pattern.sub("", text)


# Simulation

def run_ngspice(folder, deck_name, text):
    folder = Path(folder)
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode or re.search(r"\berror\b", output, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")


def characterise(folder, header, netlist, corner):
    """Fitted parameters of the vm at this corner, and the Y of every block run."""
    states = block_states()
    output = "block.txt"
    print(f"model: simulating the vm alone in {len(states)} states", file=sys.stderr)
    run_ngspice(folder, "block.sp", block_deck(states, header, netlist, output, corner))
    _, single = measure.read_sparameters(Path(folder) / output, len(states))
    admittances = {name: admittance(each[0]) for (name, _, _), each in zip(states, single)}
    y_on = {(kind, bit): admittances[f"{kind}_{bit}"] for kind in KINDS for bit in range(BITS)}
    parameters, unexplained = fit_parameters(admittances["off"], y_on)
    worst = max(unexplained, key=unexplained.get)
    print(f"model: the fit leaves {unexplained[worst]:.2%} of a pair's change in Y unexplained at most "
          f"({worst[0]} bit {worst[1]})", file=sys.stderr)

    # Ron modulation from the on conductance of one bit against the RF nodes' DC level
    conductance = []
    for volts in BIAS_VOLTS:
        change, _ = branches(admittances[f"straight_{MODULATION_BIT}_bias_{volts:+.2f}"]
                             - admittances[f"off_bias_{volts:+.2f}"])
        conductance.append(np.mean([change[a, b].real for a, b in SWITCH_PORTS["straight"]]))
    parameters["modulation_linear"], parameters["modulation_square"] = fit_modulation(BIAS_VOLTS, conductance)
    return parameters, admittances


def model_netlist(folder, netlist, parameters):
    """Cells of the run with the extracted vm replaced by the Verilog-A vm."""
    path = Path(folder) / "cells_model.spice"
    text = without_subckt(Path(netlist).read_text(), "vm")
    path.write_text(f"* {Path(netlist).name} with the Verilog-A vm\n" + model_card(parameters) + text)
    return path


def core_states(folder, view, header, netlist, codes, start=CENTRE_HZ, stop=CENTRE_HZ, points=1, options=""):
    """Differential S (state, frequency, 2, 2) of the core in each state of codes; options go into the
    deck as an .option line."""
    folder = Path(folder)
    codes_path = folder / f"core_{view}_codes.spice"
    codes_path.write_text(codetable.spice_vectors(codes))
    preamble = OSDI_PREAMBLE.format(osdi=OSDI) if view == "model" else ""
    preamble += f"\n.option {options}" if options else ""
    output = f"core_{view}.txt"
    enables = " ".join(codetable.node(each) for each in codetable.enable_names())
    print(f"model: simulating the core with the {view} vm in {len(codes)} states", file=sys.stderr)
    run_ngspice(folder, f"core_{view}.sp", codetable.CORE_DECK.format(
        title=f"core with the {view} vm at {os.environ.get('SIGNOFF_CORNER', '?')}", preamble=preamble,
        header=header, netlist=netlist, root=ROOT, codes=codes_path, enables=enables, output=output,
        count=len(codes), points=points, start=f"{start:.6g}", stop=f"{stop:.6g}"))
    frequency, single = measure.read_sparameters(folder / output, len(codes))
    if len(frequency) != points:
        raise ModelError(f"{output}: {len(frequency)} frequencies a state, not {points}")
    return frequency, np.array([measure.mixed_mode(each) for each in single])


# Figures

def comparison(model, transistors):
    """Phase difference (deg) and gain difference (dB) of the model's transfer against the transistors'."""
    model = np.asarray(model, dtype=complex)
    transistors = np.asarray(transistors, dtype=complex)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("the model and the transistors need one transfer each per state")
    if np.any(model == 0) or np.any(transistors == 0) or not np.all(np.isfinite(model * transistors)):
        raise ModelError("a transfer is zero or not finite")
    ratio = model / transistors
    phase = np.rad2deg(np.angle(ratio))
    gain = 20 * np.log10(np.abs(ratio))
    worst = int(np.argmax(np.abs(phase)))
    return {
        "phase_diff_rms_deg": measure.rms(phase),
        "phase_diff_mean_deg": float(np.mean(phase)),
        "phase_diff_max_deg": float(np.abs(phase[worst])),
        "phase_diff_worst_state": worst,
        "gain_diff_rms_db": measure.rms(gain),
        "gain_diff_max_db": float(np.max(np.abs(gain))),
    }


def report_parameters(parameters, stream=sys.stderr):
    print("model: fitted parameters (S, fF)", file=stream)
    for kind in KINDS:
        for bit in range(BITS):
            values = [parameters[f"{quantity}_{kind}_{bit}"] for quantity in QUANTITIES]
            print(f"model:   {kind:8s} bit {bit}  gon {values[0] * 1e3:8.3f} mS  goff {values[1] * 1e6:8.3f} uS"
                  f"  con {values[2] * 1e15:6.2f}  coff {values[3] * 1e15:6.2f}  cin {values[4] * 1e15:5.2f}"
                  f"  cout {values[5] * 1e15:5.2f}  cgate {values[6] * 1e15:5.2f}", file=stream)
    print(f"model:   nodes  in {parameters['gnode_in'] * 1e3:.3f} mS {parameters['cnode_in'] * 1e15:.2f} fF"
          f"  out {parameters['gnode_out'] * 1e3:.3f} mS {parameters['cnode_out'] * 1e15:.2f} fF"
          f"  pairs in {parameters['cpair_in'] * 1e15:.2f} fF out {parameters['cpair_out'] * 1e15:.2f} fF", file=stream)
    print(f"model:   modulation {parameters['modulation_linear']:+.4f} /V {parameters['modulation_square']:+.4f} /V2",
          file=stream)


def bench_inputs(table):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing; run make model")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], codetable.read(table)


def fitted_model(folder, header, netlist):
    parameters, _ = characterise(folder, header, netlist, os.environ.get("SIGNOFF_CORNER", "?"))
    report_parameters(parameters)
    return model_netlist(folder, netlist, parameters)


def run_compare(table):
    """The 64 states at 28 GHz with the Verilog-A vm and with the extracted vm."""
    folder, header, netlist, codes = bench_inputs(table)
    model_cells = fitted_model(folder, header, netlist)
    _, model = core_states(folder, "model", header, model_cells, codes)
    _, transistors = core_states(folder, "extracted", header, netlist, codes)
    figures = comparison(model[:, 0, 1, 0], transistors[:, 0, 1, 0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# Long sweeps with the model

def band_errors(frequency, transfer):
    """Phase RMS (deg, mean offset removed), gain RMS (dB, against the mean) and mean gain (dB) at each
    frequency, from the transfer (state, frequency) of the 64 states."""
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.ndim != 2 or transfer.shape[0] != codetable.STATES or transfer.shape[1] != len(frequency):
        raise ModelError("band errors need one transfer per state and frequency")
    states = np.arange(codetable.STATES)
    rows = []
    for index, hertz in enumerate(frequency):
        column = transfer[:, index]
        rows.append((float(hertz), measure.rms(measure.phase_errors_deg(column, states)),
                     measure.rms(measure.gain_errors_db(column)), float(np.mean(measure.db(column)))))
    return rows


def write_band(path, rows):
    lines = ["frequency_hz,phase_rms_deg,gain_rms_db,gain_mean_db"]
    lines += [f"{hertz:.6g},{phase:.6g},{gain:.6g},{mean:.6g}" for hertz, phase, gain, mean in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_band(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "frequency_hz,phase_rms_deg,gain_rms_db,gain_mean_db":
        raise ModelError(f"{path}: not a band record")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = tuple(float(value) for value in line.split(","))
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable row '{line}'") from None
        if len(row) != 4 or not np.all(np.isfinite(row)):
            raise ModelError(f"{path}:{number}: unreadable row '{line}'")
        rows.append(row)
    if len(rows) < 2 or np.any(np.diff([row[0] for row in rows]) <= 0):
        raise ModelError(f"{path}: needs two rising frequencies or more")
    return rows


def run_sweep(table):
    """The 64 states across the band with the Verilog-A vm."""
    folder, header, netlist, codes = bench_inputs(table)
    model_cells = fitted_model(folder, header, netlist)
    frequency, model = core_states(folder, "model", header, model_cells, codes, SWEEP_START_HZ, SWEEP_STOP_HZ,
                                   SWEEP_POINTS)
    rows = band_errors(frequency, model[:, :, 1, 0])
    write_band(folder / SWEEP_NAME, rows)
    points, top = run_compression(folder, header, model_cells, codes)
    write_compression(folder / COMPRESSION_NAME, points, top)
    compressed = {state: value for state, value in points.items() if value is not None}
    if compressed:
        worst = min(compressed, key=compressed.get)
        print(f"sweep_ip1db_worst_dbm = {compressed[worst]:.6g}")
        print(f"sweep_ip1db_worst_state = {worst}")
    print(f"sweep_uncompressed_states = {len(points) - len(compressed)}")
    centre = min(rows, key=lambda row: abs(row[0] - CENTRE_HZ))
    print(f"sweep_phase_rms_centre_deg = {centre[1]:.6g}")
    print(f"sweep_gain_rms_centre_db = {centre[2]:.6g}")
    print(f"sweep_phase_rms_band_deg = {max(row[1] for row in rows):.6g}")
    print(f"sweep_gain_rms_band_db = {max(row[2] for row in rows):.6g}")


def run_compression(folder, header, model_cells, codes):
    """Input P1dB (dBm) of every state, or None where the ramp does not compress it by 1 dB."""
    folder = Path(folder)
    codes_path = folder / "compression_codes.spice"
    codes_path.write_text(codetable.spice_vectors(codes))
    enables = " ".join(codetable.node(each) for each in codetable.enable_names())
    states = range(len(codes))
    print(f"model: input compression of {len(codes)} states with the model vm", file=sys.stderr)
    run_ngspice(folder, "compression.sp", COMPRESSION_DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", "?"), preamble=OSDI_PREAMBLE.format(osdi=OSDI), header=header,
        netlist=model_cells, root=ROOT, codes=codes_path, enables=enables, states=" ".join(map(str, states))))
    points = {}
    for state in states:
        pin, pout = p1db.sweep(*p1db.read_run(folder / f"compression_{state}.txt"))
        points[state] = measure.compression_point(pin, pout)
    return points, float(pin[-1])


def write_compression(path, points, top_dbm):
    lines = ["state,ip1db_dbm"]
    lines += [f"{state},{'above ' + format(top_dbm, '.2f') if value is None else format(value, '.4g')}"
              for state, value in sorted(points.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_compression(path):
    """{state: P1dB} of a compression record, with the top of the ramp as text where a state did not compress."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "state,ip1db_dbm":
        raise ModelError(f"{path}: not a compression record")
    points = {}
    for number, line in enumerate(lines[1:], 2):
        match = re.fullmatch(r"(\d+),(above )?(-?[0-9.eE+-]+)", line)
        if not match or not np.isfinite(float(match.group(3))):
            raise ModelError(f"{path}:{number}: unreadable row '{line}'")
        points[int(match.group(1))] = (float(match.group(3)), bool(match.group(2)))
    if sorted(points) != list(range(codetable.STATES)):
        raise ModelError(f"{path}: lacks states")
    return points


def verdict(value, limit):
    return "meets" if value <= limit else "MISSES"


def record(run_folder, corners, text_path, plot_path, command):
    """Text record and plot of the sweeps of every corner, read against the specification's limits."""
    bands, compression = {}, {}
    for corner in corners:
        folder = Path(run_folder) / "spec" / "modelsweep" / corner
        bands[corner] = read_band(folder / SWEEP_NAME)
        compression[corner] = read_compression(folder / COMPRESSION_NAME)
    frequencies = [row[0] for row in bands[corners[0]]]
    for corner in corners:
        if not np.allclose([row[0] for row in bands[corner]], frequencies):
            raise ModelError(f"{corner}: the sweep's frequencies differ from {corners[0]}'s")

    lines = [f"# Generated by benches/model.py ({command}); do not edit.",
             "# The Verilog-A vm in both paths of the core, its parameters fitted at each corner, every state of",
             "# the code table. Phase RMS removes the mean offset; gain RMS is taken against the mean gain.",
             "",
             "Worst of the band and the centre, against the specification's limits:",
             "",
             f"{'corner':8s}  {'phase 28 GHz':>12s}  {'gain 28 GHz':>11s}  {'phase band':>10s}  {'at GHz':>6s}"
             f"  {'gain band':>9s}  {'at GHz':>6s}  verdict"]
    for corner in corners:
        rows = bands[corner]
        centre = min(rows, key=lambda row: abs(row[0] - CENTRE_HZ))
        phase_worst = max(rows, key=lambda row: row[1])
        gain_worst = max(rows, key=lambda row: row[2])
        verdicts = (f"phase {verdict(centre[1], PHASE_LIMIT_DEG)} {PHASE_LIMIT_DEG:g} deg, "
                    f"gain {verdict(centre[2], GAIN_LIMIT_DB)} {GAIN_LIMIT_DB:g} dB, "
                    f"band {verdict(phase_worst[1], PHASE_BAND_LIMIT_DEG)} {PHASE_BAND_LIMIT_DEG:g} deg (stretch)")
        lines.append(f"{corner:8s}  {centre[1]:12.3f}  {centre[2]:11.3f}  {phase_worst[1]:10.3f}  "
                     f"{phase_worst[0] / 1e9:6.2f}  {gain_worst[2]:9.3f}  {gain_worst[0] / 1e9:6.2f}  {verdicts}")
    lines += ["", "Phase RMS (deg) and gain RMS (dB) against frequency:", ""]
    lines.append(f"{'GHz':>6s}  " + "  ".join(f"{corner + ' deg':>12s}  {corner + ' dB':>11s}" for corner in corners))
    for index, hertz in enumerate(frequencies):
        lines.append(f"{hertz / 1e9:6.2f}  " + "  ".join(
            f"{bands[corner][index][1]:12.3f}  {bands[corner][index][2]:11.3f}" for corner in corners))

    lines += ["", "Input P1dB at 28 GHz, every state, from an available-power ramp to +25 dBm. The model's Ron",
              "modulation is fitted to the on conductance against the DC level of the RF nodes, with the gate held",
              "at its driver. The model leaves out the off switches turning on and the junctions at large swing,",
              "so these figures are not the product's input P1dB, which the p1db bench gives on the extracted vm.",
              "",
              f"{'corner':8s}  {'worst dBm':>9s}  {'state':>5s}  {'median dBm':>10s}  {'not compressed':>14s}  verdict"]
    for corner in corners:
        points = compression[corner]
        compressed = {state: value for state, (value, above) in points.items() if not above}
        if compressed:
            worst = min(compressed, key=compressed.get)
            worst_text = f"{compressed[worst]:9.2f}  {worst:5d}"
            verdicts = f"p1db {'meets' if compressed[worst] >= P1DB_LIMIT_DBM else 'MISSES'} {P1DB_LIMIT_DBM:g} dBm"
        else:
            worst_text = f"{'none':>9s}  {'-':>5s}"
            verdicts = f"p1db meets {P1DB_LIMIT_DBM:g} dBm"
        median = np.median([value for value, _ in points.values()])
        lines.append(f"{corner:8s}  {worst_text}  {median:10.2f}  {len(points) - len(compressed):14d}  {verdicts}")
    lines += ["", "Input P1dB (dBm) of each state; 'above' marks the top of the ramp where a state did not compress:", ""]
    lines.append(f"{'state':>5s}  " + "  ".join(f"{corner:>13s}" for corner in corners))
    for state in range(codetable.STATES):
        cells = []
        for corner in corners:
            value, above = compression[corner][state]
            cells.append(f"{('above ' if above else '') + format(value, '.2f'):>13s}")
        lines.append(f"{state:5d}  " + "  ".join(cells))
    Path(text_path).write_text("\n".join(lines) + "\n")
    print(f"model: wrote {text_path}", file=sys.stderr)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (phase_axis, gain_axis, compression_axis) = plt.subplots(1, 3, figsize=(13, 3.6))
    gigahertz = np.array(frequencies) / 1e9
    states = np.arange(codetable.STATES)
    for corner in corners:
        phase_axis.plot(gigahertz, [row[1] for row in bands[corner]], label=corner)
        gain_axis.plot(gigahertz, [row[2] for row in bands[corner]], label=corner)
        compression_axis.plot(states, [compression[corner][state][0] for state in states], ".", label=corner)
    compression_axis.axhline(P1DB_LIMIT_DBM, color="grey", linestyle="--", linewidth=0.8)
    compression_axis.set(xlabel="state", ylabel="input P1dB at 28 GHz (dBm)", title="Model, every state")
    phase_axis.axhline(PHASE_BAND_LIMIT_DEG, color="grey", linestyle="--", linewidth=0.8)
    gain_axis.axhline(GAIN_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    phase_axis.set(xlabel="frequency (GHz)", ylabel="RMS phase error (deg)", title="Model, 64 states")
    gain_axis.set(xlabel="frequency (GHz)", ylabel="RMS gain error (dB)", title="Model, 64 states")
    phase_axis.set_ylim(bottom=0)
    gain_axis.set_ylim(bottom=0)
    phase_axis.legend(fontsize=8)
    figure.tight_layout()
    Path(plot_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot_path, dpi=80)
    print(f"model: wrote {plot_path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A vm: comparison with the extracted vm and long sweeps")
    commands = parser.add_subparsers(dest="action", required=True)
    for name, text in (("compare", "run inside the model bench"), ("sweep", "run inside the modelsweep bench")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--table", default=str(ROOT / "rtl" / "code_table.mem"))
    recording = commands.add_parser("record", help="write the record of the modelsweep runs")
    recording.add_argument("run_folder")
    recording.add_argument("text")
    recording.add_argument("plot")
    recording.add_argument("--corners", required=True)
    recording.add_argument("--command", default="make model-sweep")
    args = parser.parse_args(argv)
    try:
        if args.action == "record":
            record(args.run_folder, args.corners.split(","), args.text, args.plot, args.command)
            return
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                sys.exit(f"model: {name} is not set; run this through its signoff bench")
        run_compare(args.table) if args.action == "compare" else run_sweep(args.table)
    except (codetable.TableError, measure.MeasureError, ModelError, RuntimeError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
