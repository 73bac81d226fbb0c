"""Code table search over the corners"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import vmpairs  # noqa: E402

CENTRE_HZ = 28e9
SIGNED = np.arange(-63, 64)
ZERO = int(np.flatnonzero(SIGNED == 0)[0])
PHASE_LIMIT_DEG = 4.0
GAIN_LIMIT_DB = 1.5
RADIUS_SLACK = 0.2
AXIS_MARGIN_DEG = 3.0
TABLE_NAME = "code_table.mem"
RECORD_NAME = "code_table_corners.txt"
SWEEP_NAME = "sweep.csv"
VERIFY_NAME = "verify.csv"
IMPEDANCE_NAME = "impedance.csv"


class SearchError(ValueError):
    pass


def code_of(i_net, q_net, choice):
    """Table code of two net codes, each on the pair that the choice gives it."""
    return choice[int(i_net)] + choice[int(q_net)]


# Simulation inside a command bench

def simulate(folder, name, codes):
    """Differential transfer at 28 GHz of the core for each code pair."""
    folder = Path(folder)
    codes_path = folder / f"{name}_codes.spice"
    codes_path.write_text(codetable.spice_vectors(codes))
    enables = " ".join(codetable.node(each) for each in codetable.enable_names())
    deck = folder / f"{name}.sp"
    output = f"{name}.txt"
    deck.write_text(codetable.CORE_DECK.format(
        title=f"code table simulation at {os.environ.get('SIGNOFF_CORNER', '?')}", preamble="",
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, codes=codes_path,
        enables=enables, output=output, count=len(codes), points=1, start=CENTRE_HZ, stop=CENTRE_HZ))
    print(f"code_table: simulating {len(codes)} code pairs ({name})", file=sys.stderr)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or "Error" in text or "error:" in text:
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    _, single = measure.read_sparameters(folder / output, len(codes))
    return np.array([measure.mixed_mode(each)[0, 1, 0] for each in single])


def write_transfers(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["path", "code", "real", "imag"])
        for path_name, code, value in rows:
            writer.writerow([path_name, code, repr(float(value.real)), repr(float(value.imag))])


def read_transfers(path, paths):
    """{path: {code: transfer}} of a transfer file, which must hold every code of every path named."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: missing")
    found = {name: {} for name in paths}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["path", "code", "real", "imag"]:
            raise SearchError(f"{path}: not a transfer file")
        for number, row in enumerate(reader, 2):
            try:
                name, code, real, imag = row
                value = complex(float(real), float(imag))
                code = int(code)
            except ValueError:
                raise SearchError(f"{path}:{number}: unreadable row {row}") from None
            if name not in found or not np.isfinite(value):
                raise SearchError(f"{path}:{number}: unexpected row {row}")
            found[name][code] = value
    return found


def run_sweep(choice_path):
    """Each path through every net code on its chosen pair, the other path at net code 0, and the
    port impedance of each chosen pair on the vm alone between the impedances around it."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    choice = vmpairs.read_choice(choice_path)
    i_sweep = simulate(folder, "sweep_i", [code_of(value, 0, choice) for value in SIGNED])
    q_sweep = simulate(folder, "sweep_q", [code_of(0, value, choice) for value in SIGNED])
    rows = [("i", code, value) for code, value in zip(SIGNED, i_sweep)]
    rows += [("q", code, value) for code, value in zip(SIGNED, q_sweep)]
    write_transfers(folder / SWEEP_NAME, rows)

    # Port impedance of the chosen pairs, simulated one by one rather than superposed
    states = [(f"net_{value}", None, 0.0) for value in SIGNED]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"code_table: simulating the vm alone on {len(states)} chosen pairs", file=sys.stderr)
    model.run_ngspice(folder, "pairs.sp", pair_deck(choice, os.environ["SIGNOFF_HEADER"],
                                                    os.environ["SIGNOFF_NETLIST"], corner))
    _, single = measure.read_sparameters(folder / "pairs.txt", len(SIGNED))
    y_environment = vmpairs.environment(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
    impedances = [vmpairs.port_impedances(model.admittance(each[0]), y_environment) for each in single]
    write_transfers(folder / IMPEDANCE_NAME, [(f"{side}", code, pair[index]) for code, pair in zip(SIGNED, impedances)
                                              for index, side in enumerate(("in", "out"))])
    full_in, full_out = impedances[-1]
    spread = max(max(vmpairs.distance(z_in, full_in), vmpairs.distance(z_out, full_out)) for z_in, z_out in impedances)
    print(f"sweep_full_scale_db = {measure.db(i_sweep[-1]):.4g}")
    print(f"pair_reflection_max = {spread:.4g}")


def pair_deck(choice, header, netlist, corner):
    """The vm alone at 28 GHz on the pair of each net code, -63 to +63, as one S block a pair."""
    runs = []
    for value in SIGNED:
        straight, cross = choice[int(value)]
        lines = []
        for kind, magnitude in (("straight", straight), ("cross", cross)):
            for bit in range(codetable.BITS):
                lines.append(f"alter ve_{kind}_n_{bit} dc = {'0' if (magnitude >> bit) & 1 else 'high'}")
        lines.append(f"sp lin 1 {CENTRE_HZ:.6g} {CENTRE_HZ:.6g}")
        lines.append("wrdata pairs.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 "
                     "S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4")
        runs.append("\n".join(lines))
    sources = "\n".join(f"ve_{name} source_{name} 0 dc 0\nre_{name} source_{name} {name} 1k"
                        for name in model.enable_names())
    return model.BLOCK_DECK.format(corner=corner, header=header, netlist=netlist, sources=sources,
                                   enables=" ".join(model.enable_names()), output="pairs.txt",
                                   runs="\n".join(runs))


def run_verify(table):
    """The 64 states of a candidate table at this corner."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = codetable.read(table)
    measured = simulate(folder, "verify", codes)
    write_transfers(folder / VERIFY_NAME, [("state", state, value) for state, value in enumerate(measured)])
    phase, gain = figures(measured)
    print(f"table_phase_rms_deg = {phase:.4g}")
    print(f"table_gain_rms_db = {gain:.4g}")
    print(f"table_il_mean_db = {np.mean(measure.db(measured)):.4g}")


# Search, outside the simulator

def figures(transfer):
    states = np.arange(len(transfer))
    return measure.rms(measure.phase_errors_deg(transfer, states)), measure.rms(measure.gain_errors_db(transfer))


def cost(transfer):
    phase, gain = figures(transfer)
    return phase / PHASE_LIMIT_DEG + gain / GAIN_LIMIT_DB


def candidate_grid(i_sweep, q_sweep):
    """Superposed transfer of every code pair, index i * 127 + q, from the sweeps of each path alone."""
    return (i_sweep[:, None] + q_sweep[None, :] - i_sweep[ZERO]).ravel()


def pairs(indices, choice):
    count = len(SIGNED)
    return [code_of(SIGNED[index // count], SIGNED[index % count], choice) for index in indices]


def indices_of(codes):
    count = len(SIGNED)
    return np.array([(i_value + 63) * count + (q_value + 63) for i_value, q_value in map(codetable.net, codes)])


class Candidates:
    """Superposed transfers of every code pair at each corner, with their logarithms kept for the search."""

    def __init__(self, transfers):
        self.transfers = np.asarray(transfers, dtype=complex)
        if self.transfers.ndim != 2 or not np.all(np.isfinite(self.transfers)):
            raise SearchError("candidates must be a finite (corners, pairs) array")

        # Leave out pairs with no transmission at some corner, such as both paths off, whose
        # straight and crossed off-state couplings cancel exactly
        usable = np.all(self.transfers != 0, axis=0)
        if not usable.any():
            raise SearchError("no candidate transmits at every corner")
        self.logs = np.log(np.where(usable, self.transfers, 1.0))
        order = np.argsort(self.logs[0].imag)
        self.order = order[usable[order]]
        self.sorted_angles = self.logs[0].imag[self.order]

    def near(self, angle, window):
        """Indices of the candidates whose angle at the first corner lies within window of angle."""
        found = []
        for centre in (angle - 2 * np.pi, angle, angle + 2 * np.pi):
            low, high = np.searchsorted(self.sorted_angles, [centre - window, centre + window])
            found.append(self.order[low:high])
        return np.concatenate(found)


def code_values(indices):
    """Signed I and Q codes of candidate indices."""
    indices = np.asarray(indices)
    return SIGNED[indices // len(SIGNED)], SIGNED[indices % len(SIGNED)]


def quadrants(angle_deg):
    """Quadrants that a nominal angle lies in, both of them within AXIS_MARGIN_DEG of an axis."""
    angle = angle_deg % 360
    found = {int(angle // 90) % 4}
    nearest = round(angle / 90)
    if abs(angle - 90 * nearest) <= AXIS_MARGIN_DEG:
        found |= {(nearest - 1) % 4, nearest % 4}
    return found


def allowed(i_values, q_values, angle_deg):
    """Codes whose signs follow the quadrant and whose larger component follows the larger of |cos| and |sin|."""
    angle = np.deg2rad(angle_deg)
    cosine, sine = np.cos(angle), np.sin(angle)
    margin = np.sin(np.deg2rad(AXIS_MARGIN_DEG))
    keep = np.ones(np.shape(i_values), dtype=bool)
    if abs(cosine) > margin:
        keep &= (i_values == 0) | (np.sign(i_values) == np.sign(cosine))
    if abs(sine) > margin:
        keep &= (q_values == 0) | (np.sign(q_values) == np.sign(sine))
    if abs(abs(np.rad2deg(angle) % 90) - 45) > AXIS_MARGIN_DEG:
        keep &= (np.abs(i_values) > np.abs(q_values)) == (abs(cosine) > abs(sine))
    return keep


def monotonic(first, second, angles_deg):
    """(K, K) mask of the steps from first to second candidates in which |I| and |Q| follow |cos| and |sin|.

    A step whose two states share no quadrant crosses an axis, where either may turn, so any step passes."""
    shared = quadrants(angles_deg[0]) & quadrants(angles_deg[1])
    first_i, first_q = (np.abs(each)[:, None] for each in code_values(first))
    second_i, second_q = (np.abs(each)[None, :] for each in code_values(second))
    if not shared:
        return np.ones((len(first), len(second)), dtype=bool)
    if shared.pop() % 2 == 0:
        return (second_i <= first_i) & (second_q >= first_q)
    return (second_i >= first_i) & (second_q <= first_q)


def ordered(options, costs, angles_deg):
    """Per state, one option around the whole circle, of least total cost, with every step monotonic.

    A cyclic shortest path: each option of state 0 starts a path that must come back to it."""
    states = len(options)
    total = np.full((len(options[0]), len(options[0])), np.inf)
    np.fill_diagonal(total, costs[0])
    back = []
    for state in range(1, states + 1):
        here = state % states
        steps = monotonic(options[state - 1], options[here], angles_deg[[state - 1, here]])
        through = total[:, :, None] + np.where(steps, 0.0, np.inf)[None, :, :]
        back.append(np.argmin(through, axis=1))
        total = np.min(through, axis=1) + (costs[here] if here else 0.0)
    closing = np.diagonal(total)
    start = int(np.argmin(closing))
    if not np.isfinite(closing[start]):
        return None
    path = [start]
    for state in range(states, 0, -1):
        path.append(int(back[state - 1][start, path[-1]]))
    path = path[::-1][:states]
    return np.array([options[state][path[state]] for state in range(states)])


def pick(candidates, targets, corrections, weights, window_deg=20.0, keep_best=40):
    """Per state, the candidate whose weighted phase and gain error over the corners is least, under the
    ordering rules of the code space.

    targets and corrections are (corners, states), weights (corners). Only candidates within window_deg of
    the target at the first corner are weighed, to keep the search quick. The signs follow the quadrant, the
    larger component follows the larger of |cos| and |sin|, and |I| and |Q| move monotonically within each
    quadrant, so that a table error shows in the decoder testbench, which checks exactly these rules."""
    best, scores = [], []
    for state in range(targets.shape[1]):
        target_logs = np.log(targets[:, state:state + 1])
        near = candidates.near(target_logs[0, 0].imag, np.deg2rad(window_deg))
        if near.size == 0:
            raise SearchError(f"no candidate lies within {window_deg} degrees of state {state}")
        if np.any(corrections[:, state]):
            error = np.log(candidates.transfers[:, near] + corrections[:, state:state + 1]) - target_logs
        else:
            error = candidates.logs[:, near] - target_logs
        phase = np.rad2deg((error.imag + np.pi) % (2 * np.pi) - np.pi) / PHASE_LIMIT_DEG
        gain = error.real * (20 / np.log(10)) / GAIN_LIMIT_DB
        score = weights @ (phase ** 2 + gain ** 2)
        best.append(near)
        scores.append(score)

    # Keep the least-cost options that obey the rules at each state's nominal angle, more of them
    # where the few best admit no monotonic table
    angles = np.arange(len(best)) * codetable.STEP_DEG
    for count in (keep_best, 4 * keep_best):
        options, costs = [], []
        for near, score, angle in zip(best, scores, angles):
            keep = allowed(*code_values(near), angle)
            if not keep.any():
                raise SearchError(f"no candidate near {angle:.1f} degrees obeys the sign and order rules")
            order = np.argsort(score[keep])[:count]
            options.append(near[keep][order])
            costs.append(score[keep][order])
        chosen = ordered(options, costs, angles)
        if chosen is not None:
            break
    else:
        raise SearchError(f"no monotonic table among the {4 * keep_best} best candidates of each state")
    return chosen


def search(candidates, corrections=None, rounds=12):
    """Minimax code pairs over the corners: (chosen indices, predicted cost of each corner).

    Each corner's targets follow its own full-scale phase and magnitude, so that a corner which turns or
    shrinks the whole constellation is not charged for it, as the phase and gain rows remove the mean."""
    grid = Candidates(candidates)
    candidates = grid.transfers
    corners = candidates.shape[0]
    if corrections is None:
        corrections = np.zeros((corners, codetable.STATES), dtype=complex)
    angles = np.deg2rad(np.arange(codetable.STATES) * codetable.STEP_DEG)
    reach = np.abs(candidates).max(axis=1)
    full_scale = candidates[:, (63 + 63) * len(SIGNED) + ZERO]

    def predicted(chosen):
        return candidates[:, chosen] + corrections

    def corner_costs(chosen):
        values = predicted(chosen)
        return np.array([cost(values[corner]) for corner in range(corners)])

    equal = np.full(corners, 1.0 / corners)
    # Put state 0 on the full-scale I state, so that state k lies at k steps in code space too
    by_radius = []
    for radius in np.linspace(0.55, 0.95, 9):
        targets = radius * reach[:, None] * np.exp(1j * (np.angle(full_scale)[:, None] + angles[None, :]))
        chosen = pick(grid, targets, corrections, equal)
        by_radius.append((corner_costs(chosen), chosen, targets))

    # Take the largest radius within RADIUS_SLACK of the least worst cost, because a smaller
    # constellation buys little phase error with much insertion loss
    least = min(result[0].max() for result in by_radius)
    best = [result for result in by_radius if result[0].max() <= (1 + RADIUS_SLACK) * least][-1]

    # Lean the weights toward the worst corner, and follow each corner's mean offset and gain
    costs, chosen, targets = best[0], best[1], best[2].copy()
    weights = equal.copy()
    for _ in range(rounds):
        values = predicted(chosen)
        for corner in range(corners):
            ratio = values[corner] / targets[corner]
            targets[corner] *= np.exp(1j * np.angle(np.mean(ratio / np.abs(ratio))))
            targets[corner] *= 10 ** (np.mean(20 * np.log10(np.abs(ratio))) / 20)
        weights = weights * np.exp(2.0 * costs / costs.max())
        weights /= weights.sum()
        chosen = pick(grid, targets, corrections, weights)
        costs = corner_costs(chosen)
        if costs.max() < best[0].max() - 1e-12:
            best = (costs, chosen, targets.copy())
    return best[1], best[0]


def corner_folders(run_folder, bench, corners):
    """Each corner's run folder of a signoff sim output, which must all be there."""
    folders = {}
    for corner in corners:
        folder = Path(run_folder) / "spec" / bench / corner
        if not folder.is_dir():
            raise SearchError(f"{folder}: no run of {bench} at {corner}")
        folders[corner] = folder
    return folders


def load_sweeps(run_folder, corners):
    grids = []
    for corner, folder in corner_folders(run_folder, "codesweep", corners).items():
        sweeps = read_transfers(folder / SWEEP_NAME, ("i", "q"))
        for path_name in ("i", "q"):
            if sorted(sweeps[path_name]) != list(SIGNED):
                raise SearchError(f"{folder / SWEEP_NAME}: path {path_name} lacks codes")
        grids.append(candidate_grid(np.array([sweeps["i"][code] for code in SIGNED]),
                                    np.array([sweeps["q"][code] for code in SIGNED])))
    return np.array(grids)


def load_verify(run_folder, corners):
    measured = []
    for corner, folder in corner_folders(run_folder, "codeverify", corners).items():
        states = read_transfers(folder / VERIFY_NAME, ("state",))["state"]
        if sorted(states) != list(range(codetable.STATES)):
            raise SearchError(f"{folder / VERIFY_NAME}: lacks states")
        measured.append([states[state] for state in range(codetable.STATES)])
    return np.array(measured)


def header(corners, note):
    return [f"Code table of phovec, generated by rtl/code_table.py (make code-table) from simulation of the core at "
            f"{', '.join(corners)}; do not edit.",
            "Each net code sits on the straight and crossed pair whose port impedance lies closest to full scale's.",
            note]


def choose_pairs(run_folder, corners, output):
    """Write the pair of each net code, chosen over the corners from the vmpairs runs."""
    impedances = [vmpairs.read_pairs(folder / vmpairs.PAIRS_NAME)
                  for folder in corner_folders(run_folder, "vmpairs", corners).values()]
    chosen = vmpairs.choose(impedances)
    vmpairs.write_choice(output, chosen, corners)
    worst = max(chosen.items(), key=lambda item: item[1][1])
    print(f"code_table: wrote {output}, worst pair reflection {worst[1][1]:.4f} (net {worst[0]:+d} on {worst[1][0]})")


def load_impedances(run_folder, corners):
    """{corner: (input, output impedance by net code)} of the chosen pairs, from the codesweep runs."""
    found = {}
    for corner, folder in corner_folders(run_folder, "codesweep", corners).items():
        sides = read_transfers(folder / IMPEDANCE_NAME, ("in", "out"))
        for side in ("in", "out"):
            if sorted(sides[side]) != list(SIGNED):
                raise SearchError(f"{folder / IMPEDANCE_NAME}: lacks net codes on the {side} side")
        found[corner] = (sides["in"], sides["out"])
    return found


def choose(sweep_folder, corners, output, choice_path, verify_folder=None, table=None):
    """Write a candidate table chosen over the corners, corrected by a verified table where one is given."""
    choice = vmpairs.read_choice(choice_path)
    candidates = load_sweeps(sweep_folder, corners)
    corrections = None
    if verify_folder is not None:
        measured = load_verify(verify_folder, corners)
        previous = indices_of(codetable.read(table))
        corrections = measured - candidates[:, previous]
        print(f"code_table: superposition missed by up to {np.abs(corrections).max() / np.abs(measured).mean():.1%}",
              file=sys.stderr)
    chosen, costs = search(candidates, corrections)
    note = "Predicted from the sweeps: " + ", ".join(f"{corner} {value:.3f}" for corner, value in zip(corners, costs))
    codetable.write(output, pairs(chosen, choice), header(corners, note + " (phase RMS / 4 deg + gain RMS / 1.5 dB)."))
    print(f"code_table: wrote {output}, predicted worst cost {costs.max():.3f}")


def record(verify_folder, corners, table, output, sweep_folder):
    """The five-corner record of a verified table, with the port impedance of each state's I and Q
    pair, and its worst corner's cost."""
    measured = load_verify(verify_folder, corners)
    impedances = load_impedances(sweep_folder, corners)
    codes = codetable.read(table)
    lines = [f"# Record over the corners of {Path(table).name}, generated by rtl/code_table.py (make code-table) from the",
             f"# codeverify runs in {verify_folder} and the codesweep runs in {sweep_folder}; do not edit.",
             "# corner   phase_rms_deg  gain_rms_db  phase_max_deg  gain_max_db  il_mean_db"]
    worst = 0.0
    for corner, transfer in zip(corners, measured):
        states = np.arange(codetable.STATES)
        phase = measure.phase_errors_deg(transfer, states)
        gain = measure.gain_errors_db(transfer)
        worst = max(worst, cost(transfer))
        lines.append(f"{corner:9s}  {measure.rms(phase):13.3f}  {measure.rms(gain):11.3f}  {np.abs(phase).max():13.3f}"
                     f"  {np.abs(gain).max():11.3f}  {np.mean(measure.db(transfer)):10.2f}")

    # Port impedance of each state's pairs, a side, with the vm alone between the impedances around it
    for corner in corners:
        z_in, z_out = impedances[corner]
        full_in, full_out = z_in[63], z_out[63]
        lines += ["", f"# {corner}: port impedance a side, ohm; full scale {full_in:.2f} in, {full_out:.2f} out",
                  "# state  I ns nc  I in             I out            Q ns nc  Q in             Q out"]
        for state, code in enumerate(codes):
            i_net, q_net = codetable.net(code)
            lines.append(f"{state:7d}  {code[0]:4d} {code[1]:2d}  {z_in[i_net]:15.2f}  {z_out[i_net]:15.2f}  "
                         f"{code[2]:4d} {code[3]:2d}  {z_in[q_net]:15.2f}  {z_out[q_net]:15.2f}")
        spread = max(max(vmpairs.distance(z_in[net], full_in), vmpairs.distance(z_out[net], full_out))
                     for code in codes for net in codetable.net(code))
        lines.append(f"# {corner}: largest reflection of a state's pair against full scale {spread:.4f}")
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"code_table: wrote {output}, worst cost {worst:.3f}")
    return worst


def select(trials, corners, table_out, record_out, sweep_folder):
    """Install the verified trial whose worst corner costs least, with its record."""
    scored = []
    for table, verify_folder in trials:
        measured = load_verify(verify_folder, corners)
        scored.append((max(cost(each) for each in measured), table, verify_folder))
        print(f"code_table: {table} worst cost {scored[-1][0]:.3f}", file=sys.stderr)
    worst, table, verify_folder = min(scored, key=lambda each: each[0])
    codes = codetable.read(table)
    lines = Path(table).read_text().splitlines()
    Path(table_out).write_text("\n".join(lines) + "\n")
    record(verify_folder, corners, table, record_out, sweep_folder)
    print(f"code_table: installed {table} ({len(codes)} states) into {table_out}, worst cost {worst:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the code table over the corners")
    commands = parser.add_subparsers(dest="command", required=True)
    sweeping = commands.add_parser("sweep", help="run inside the codesweep bench")
    sweeping.add_argument("choice", help="pair choice file of make code-table")
    pairing = commands.add_parser("pairs", help="choose the pair of each net code from the vmpairs runs")
    pairing.add_argument("run_folder")
    pairing.add_argument("output")
    pairing.add_argument("--corners", required=True)
    verifying = commands.add_parser("verify", help="run inside the codeverify bench")
    verifying.add_argument("table")
    choosing = commands.add_parser("choose", help="pick a candidate table from the sweeps")
    choosing.add_argument("sweep_folder")
    choosing.add_argument("output")
    choosing.add_argument("--corners", required=True)
    choosing.add_argument("--pairs", required=True, help="pair choice file")
    choosing.add_argument("--verify", nargs=2, metavar=("FOLDER", "TABLE"))
    selecting = commands.add_parser("select", help="install the best verified candidate and its record")
    selecting.add_argument("--corners", required=True)
    selecting.add_argument("--trial", nargs=2, action="append", metavar=("TABLE", "VERIFY_FOLDER"), required=True)
    selecting.add_argument("--sweep", required=True, help="codesweep run folder, for the port impedances")
    selecting.add_argument("table_out")
    selecting.add_argument("record_out")
    args = parser.parse_args(argv)
    try:
        if args.command in ("sweep", "verify"):
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if name not in os.environ:
                    sys.exit(f"code_table: {name} is not set; run this through its signoff bench")
            run_sweep(args.choice) if args.command == "sweep" else run_verify(args.table)
        elif args.command == "pairs":
            choose_pairs(args.run_folder, args.corners.split(","), args.output)
        elif args.command == "choose":
            corners = args.corners.split(",")
            verify_folder, table = args.verify if args.verify else (None, None)
            choose(args.sweep_folder, corners, args.output, args.pairs, verify_folder, table)
        else:
            select(args.trial, args.corners.split(","), args.table_out, args.record_out, args.sweep)
    except (codetable.TableError, measure.MeasureError, SearchError, vmpairs.PairError, model.ModelError,
            RuntimeError) as error:
        sys.exit(f"code_table: {error}")


if __name__ == "__main__":
    main()
