"""Code table search from simulations of the core"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402
import measure  # noqa: E402

CENTRE_HZ = 28e9
SIGNED = np.arange(-63, 64)
PHASE_LIMIT_DEG = 4.0
GAIN_LIMIT_DB = 1.5
TABLE_NAME = "code_table.mem"

DECK = """* code table search at {corner}
.include {header}
.include {netlist}
.include {root}/spice/phovec_core.spice
.include {root}/benches/enables.spice
.include {codes}

vpa_p rf_a_p 0 dc 0 ac 1 portnum 1 z0 50
vpa_n rf_a_n 0 dc 0 ac 1 portnum 2 z0 50
vpb_p rf_b_p 0 dc 0 ac 1 portnum 3 z0 50
vpb_n rf_b_n 0 dc 0 ac 1 portnum 4 z0 50
vsup vdd 0 {{vdd}}
xdut rf_a_p rf_a_n rf_b_p rf_b_n {enables} vdd 0 phovec_core

.control
shell rm -f {output}
set appendwrite
let vsupply = @vsup[dc]
let state = 0
while state < {count}
  foreach enable $table_enables
    let level = table_{{$enable}}[state] * vsupply
    alter ve_{{$enable}} dc = level
  end
  sp lin 1 {frequency} {frequency}
  wrdata {output} S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  let state = state + 1
end
.endc
.end
"""


def code_of(i_value, q_value):
    return (int(i_value < 0), abs(int(i_value)), int(q_value < 0), abs(int(q_value)))


def simulate(folder, name, codes):
    """Differential transfer at 28 GHz of the core for each code pair."""
    folder = Path(folder)
    codes_path = folder / f"{name}_codes.spice"
    codes_path.write_text(codetable.spice_vectors(codes))
    enables = " ".join(codetable.node(each) for each in codetable.enable_names())
    deck = folder / f"{name}.sp"
    output = f"{name}.txt"
    deck.write_text(DECK.format(corner=os.environ.get("SIGNOFF_CORNER", "?"), header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, codes=codes_path, enables=enables,
                                output=output, count=len(codes), frequency=CENTRE_HZ))
    print(f"code_table: simulating {len(codes)} code pairs ({name})", file=sys.stderr)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or "Error" in text or "error:" in text:
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    _, single = measure.read_sparameters(folder / output, len(codes))
    return np.array([measure.mixed_mode(each)[0, 1, 0] for each in single])


def errors(transfer, targets):
    """Phase error in degrees and gain error in dB of each transfer against its target."""
    ratio = transfer / targets
    with np.errstate(divide="ignore"):
        return np.rad2deg(np.angle(ratio)), 20 * np.log10(np.abs(ratio))


def pick(candidates, targets):
    """Index of the candidate nearest each target, phase and gain each weighed by its limit."""
    chosen = []
    for target in targets:
        phase, gain = errors(candidates, target)
        cost = (phase / PHASE_LIMIT_DEG) ** 2 + (gain / GAIN_LIMIT_DB) ** 2
        chosen.append(int(np.argmin(cost)))
    return np.array(chosen)


def search(i_sweep, q_sweep, zero):
    """Radius, offset and code pairs that fit the superposed sweeps best."""
    candidates = (i_sweep[:, None] + q_sweep[None, :] - zero).ravel()
    angles = np.deg2rad(np.arange(64) * codetable.STEP_DEG)
    reach = np.abs(candidates).max()
    best = None
    for offset in np.deg2rad(np.arange(0, codetable.STEP_DEG, 0.375)):
        for radius in np.linspace(0.55, 0.98, 24) * reach:
            targets = radius * np.exp(1j * (offset + angles))
            chosen = pick(candidates, targets)
            phase, gain = errors(candidates[chosen], targets)
            cost = measure.rms(phase) / PHASE_LIMIT_DEG + measure.rms(gain) / GAIN_LIMIT_DB
            if best is None or cost < best[0] - 1e-9 or abs(cost - best[0]) <= 1e-9 and radius > best[1]:
                best = (cost, radius, offset, chosen)
    return best[1], best[2], candidates


def pairs(indices):
    count = len(SIGNED)
    return [code_of(SIGNED[index // count], SIGNED[index % count]) for index in indices]


def figures(transfer):
    states = np.arange(64)
    return measure.rms(measure.phase_errors_deg(transfer, states)), measure.rms(measure.gain_errors_db(transfer))


def run_search():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Sweep each path alone
    i_sweep = simulate(folder, "sweep_i", [code_of(value, 0) for value in SIGNED])
    q_sweep = simulate(folder, "sweep_q", [code_of(0, value) for value in SIGNED])
    zero = i_sweep[63]

    # Fit the superposed sweeps
    radius, offset, candidates = search(i_sweep, q_sweep, zero)
    targets = radius * np.exp(1j * (offset + np.deg2rad(np.arange(64) * codetable.STEP_DEG)))
    chosen = pick(candidates, targets)
    first = pairs(chosen)
    measured = simulate(folder, "verify_1", first)
    trials = [(figures(measured), first, measured)]

    # Correct each state by what superposition missed, and keep the better table
    corrected = pick(candidates, targets - (measured - candidates[chosen]))
    second = pairs(corrected)
    measured = simulate(folder, "verify_2", second)
    trials.append((figures(measured), second, measured))
    (phase, gain), codes, measured = min(trials, key=lambda trial: trial[0][0] / PHASE_LIMIT_DEG + trial[0][1] / GAIN_LIMIT_DB)

    header = [f"Code table of phovec, generated by rtl/code_table.py from simulation of the core at {os.environ.get('SIGNOFF_CORNER', '?')}; do not edit.",
              "Line k holds state k (k times 5.625 degrees): bit 13 I sign, 12:7 I magnitude, 6 Q sign, 5:0 Q magnitude.",
              f"Simulated at 28 GHz: RMS phase error {phase:.3f} deg, RMS gain error {gain:.3f} dB, mean gain {np.mean(measure.db(measured)):.2f} dB."]
    codetable.write(folder / TABLE_NAME, codes, header)
    print(f"table_phase_rms_deg = {phase:.4g}")
    print(f"table_gain_rms_db = {gain:.4g}")
    print(f"table_il_mean_db = {np.mean(measure.db(measured)):.4g}")


def install(run_folder, destination):
    source = Path(run_folder) / TABLE_NAME
    codes = codetable.read(source)
    text = source.read_text()
    Path(destination).write_text(text)
    print(f"code_table: installed {len(codes)} states from {source} into {destination}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search or install the code table")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("search", help="run inside the codesearch bench")
    installing = commands.add_parser("install", help="copy a searched table into place")
    installing.add_argument("run_folder")
    installing.add_argument("destination")
    args = parser.parse_args(argv)
    try:
        if args.command == "search":
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if name not in os.environ:
                    sys.exit(f"code_table: {name} is not set; run the search through the codesearch bench")
            run_search()
        else:
            install(args.run_folder, args.destination)
    except (codetable.TableError, measure.MeasureError, RuntimeError) as error:
        sys.exit(f"code_table: {error}")


if __name__ == "__main__":
    main()
