"""Compression of every state at one input level, from either port"""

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

LEVEL_DBM = 10.0
CARRIER_HZ = 28e9
PERIODS = 16
WINDOW_PERIODS = 4
PORTS = {"a": ("rf_a_p", "rf_a_n", "rf_b_p", "rf_b_n"), "b": ("rf_b_p", "rf_b_n", "rf_a_p", "rf_a_n")}
SCAN_NAME = "scan.csv"
WORST_COUNT = 3

# The source starts at full amplitude, and the window is the last four of sixteen periods, after the
# gates have followed their channels for about four gate time constants
DECK = """* compression scan from port {port}, states {first} to {last}, {level_dbm:g} dBm available
.include {header}
.include {netlist}
.include {root}/spice/phovec_core.spice
.include {root}/benches/enables.spice
.include {codes}

vcarrier_p carrier_p 0 dc 0 ac 0.5 sin(0 {half_volts:.6g} {carrier:.6g} 0 0 0)
vcarrier_n carrier_n 0 dc 0 ac 0.5 180 sin(0 {minus_half_volts:.6g} {carrier:.6g} 0 0 0)
rsource_p carrier_p {in_p} 50
rsource_n carrier_n {in_n} 50
rload_p {out_p} 0 50
rload_n {out_n} 0 50
vsup vdd 0 {{vdd}}
xdut rf_a_p rf_a_n rf_b_p rf_b_n {enables} vdd 0 phovec_core

.control
shell rm -f small.txt large_*.txt
set appendwrite
let vsupply = @vsup[dc]
save {out_p} {out_n}
foreach state {states}
  foreach enable $table_enables
    let level = table_{{$enable}}[$state] * vsupply
    alter ve_{{$enable}} dc = level
  end
  ac lin 1 {carrier:.6g} {carrier:.6g}
  let small = v({out_p}) - v({out_n})
  wrdata small.txt small
  tran 0.5p {stop:.6g} 0 1p
  wrdata large_{{$state}}.txt v({out_p}) v({out_n})
end
.endc
.end
"""


class ScanError(ValueError):
    pass


def source_volts(level_dbm):
    """Peak differential EMF of a 100 ohm source with this available power."""
    return float(np.sqrt(8 * measure.SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10)))


def groups():
    """(port, first state, last state) of each ngspice run: each port's states in two halves."""
    half = codetable.STATES // 2
    return [(port, first, first + half - 1) for port in PORTS for first in (0, half)]


def deck(port, first, last, header, netlist, codes):
    in_p, in_n, out_p, out_n = PORTS[port]
    volts = source_volts(LEVEL_DBM)
    enables = " ".join(codetable.node(each) for each in codetable.enable_names())
    return DECK.format(port=port, first=first, last=last, level_dbm=LEVEL_DBM, header=header, netlist=netlist,
                       root=ROOT, codes=codes, half_volts=volts / 2, minus_half_volts=-volts / 2, carrier=CARRIER_HZ,
                       in_p=in_p, in_n=in_n, out_p=out_p, out_n=out_n, enables=enables,
                       states=" ".join(str(state) for state in range(first, last + 1)), stop=PERIODS / CARRIER_HZ)


def compression_db(small, time, difference, level_dbm=LEVEL_DBM):
    """Gain at the level below the small-signal gain, both against the source EMF, in dB."""
    stop = PERIODS / CARRIER_HZ
    start = stop - WINDOW_PERIODS / CARRIER_HZ
    large = measure.phasor(time, difference, CARRIER_HZ, start, stop)
    if not np.isfinite(small) or small == 0 or large == 0:
        raise ScanError("a state transmits nothing")
    return float(measure.db(small) - measure.db(large / source_volts(level_dbm)))


def simulate(folder, header, netlist, codes_path):
    runs = []
    for port, first, last in groups():
        run_folder = Path(folder) / f"port_{port}_{first}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "run.sp").write_text(deck(port, first, last, header, netlist, codes_path))
        log = open(run_folder / "run.log", "w")
        print(f"p1dbscan: states {first} to {last} from port {port} in {run_folder}", file=sys.stderr)
        runs.append((run_folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log,
                                                       stderr=subprocess.STDOUT)))
    failed = []
    for run_folder, log, process in runs:
        process.wait()
        log.close()
        text = (run_folder / "run.log").read_text(errors="replace")
        if process.returncode or "Error" in text or "too small" in text or "aborted" in text:
            failed.append(str(run_folder / "run.log"))
    if failed:
        raise RuntimeError(f"ngspice failed; see {', '.join(failed)}")


def judge(folder):
    """{(port, state): compression in dB} from the runs' files."""
    found = {}
    for port, first, last in groups():
        run_folder = Path(folder) / f"port_{port}_{first}"
        small = measure.read_columns(run_folder / "small.txt", 3)
        if len(small) != last - first + 1:
            raise ScanError(f"{run_folder / 'small.txt'}: {len(small)} rows, not {last - first + 1}")
        for index, state in enumerate(range(first, last + 1)):
            time, values = measure.read_waveforms(run_folder / f"large_{state}.txt", 2)
            gain = complex(small[index, 1], small[index, 2])
            found[port, state] = compression_db(gain, time, values[:, 0] - values[:, 1])
    return found


def worst(found, port, count=WORST_COUNT):
    """The count states of one port that compress most, most first."""
    states = [state for each, state in found if each == port]
    if len(states) < count:
        raise ScanError(f"port {port} has {len(states)} states, fewer than {count}")
    return sorted(states, key=lambda state: -found[port, state])[:count]


def write(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["port", "state", "compression_db"])
        for (port, state), value in sorted(found.items()):
            writer.writerow([port, state, f"{value:.4f}"])


def read(path):
    """{(port, state): compression} of a scan file, which must hold every state from both ports."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["port", "state", "compression_db"]:
            raise ScanError(f"{path}: not a scan file")
        for number, row in enumerate(reader, 2):
            try:
                port, state, value = row[0], int(row[1]), float(row[2])
            except (ValueError, IndexError):
                raise ScanError(f"{path}:{number}: unreadable row {row}") from None
            if port not in PORTS or not 0 <= state < codetable.STATES or not np.isfinite(value):
                raise ScanError(f"{path}:{number}: unexpected row {row}")
            found[port, state] = value
    if len(found) != len(PORTS) * codetable.STATES:
        raise ScanError(f"{path}: {len(found)} states, not {len(PORTS) * codetable.STATES}")
    return found


def record(scan_path, output, command):
    """The record of a scan: every state's compression from both ports, and the worst of each port."""
    found = read(scan_path)
    lines = [f"# Compression of every state at {LEVEL_DBM:g} dBm available at 28 GHz, ss_hot, generated by",
             f"# benches/p1dbscan.py from {command}; do not edit.",
             "# state  from port A (dB)  from port B (dB)"]
    lines += [f"{state:7d}  {found['a', state]:16.3f}  {found['b', state]:16.3f}" for state in range(codetable.STATES)]
    for port in PORTS:
        states = worst(found, port)
        lines.append(f"# port {port.upper()} compresses most in states {', '.join(map(str, states))}")
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"p1dbscan: wrote {output}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "record":
        if len(sys.argv) != 5:
            sys.exit("p1dbscan: record needs the scan file, the record to write and the command that ran")
        try:
            record(sys.argv[2], sys.argv[3], sys.argv[4])
        except ScanError as error:
            sys.exit(f"p1dbscan: {error}")
        return
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"p1dbscan: {name} is not set; run this through its signoff bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = codetable.read(ROOT / "rtl" / "code_table.mem")
        codes_path = folder / "codes.spice"
        codes_path.write_text(codetable.spice_vectors(codes))
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], codes_path.resolve())
        found = judge(folder)
        write(folder / SCAN_NAME, found)
    except (codetable.TableError, measure.MeasureError, ScanError, RuntimeError, OSError) as error:
        sys.exit(f"p1dbscan: {error}")
    for port in PORTS:
        states = worst(found, port)
        print(f"p1dbscan: port {port} compresses most in states {', '.join(map(str, states))} "
              f"({', '.join(f'{found[port, state]:.2f}' for state in states)} dB at {LEVEL_DBM:g} dBm)", file=sys.stderr)
        print(f"compression_port_{port}_max_db = {found[port, states[0]]:.4g}")
        print(f"worst_port_{port} = {states[0]}")


if __name__ == "__main__":
    main()
