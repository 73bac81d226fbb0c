"""Gate driver outputs inside both vms for all 64 words"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import codetable
import measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "wiring.sp"

# Read 1.0 ns after each clock edge: on the extracted vm the slowest driver output (bit 1) comes
# within 10% of its rail 0.55 ns after the edge at tt, the decoder's clock-to-output delay included.
FIRST_SAMPLE_NS = 2.6
WORD_NS = 1.25
LOGIC_SHARE = 0.1

# phase_5 and phase_4 are held in each run, so the four quarters of the words simulate side by side
QUARTER = codetable.STATES // 4
QUARTERS = tuple((f"words_{first}", first) for first in range(0, codetable.STATES, QUARTER))


def read_drivers(path):
    return measure.read_waveforms(path, 24)


def misses(time, drivers, codes, vdd, first=0, count=codetable.STATES):
    """(word, driver, wanted, volts) of every driver output not at the table's level 1.0 ns after its word's edge,
    for words first to first + count - 1, loaded from the first clock edge on.

    A driver inverts its active-low enable, so its output is high where the table turns a pair on."""
    found = []
    names = [codetable.driver_node(name) for name in codetable.enable_names()]
    if time[-1] < (FIRST_SAMPLE_NS + (count - 1) * WORD_NS) * 1e-9:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last word")
    for index in range(count):
        word = first + index
        moment = (FIRST_SAMPLE_NS + index * WORD_NS) * 1e-9
        levels = [np.interp(moment, time, column) for column in drivers.T]
        wanted_levels = [1 - level for level in codetable.enable_vector(codes[word])]
        for name, wanted, volts in zip(names, wanted_levels, levels):
            if (volts < (1 - LOGIC_SHARE) * vdd) if wanted else (volts > LOGIC_SHARE * vdd):
                found.append((word, name, wanted, volts))
    return found


def quarter_deck(first, header, netlist):
    """The bench deck for words first to first + QUARTER - 1."""
    if first not in (start for _, start in QUARTERS):
        raise ValueError(f"no quarter of the words starts at {first}")
    high = {bit: "{vdd}" if (first >> bit) & 1 else "0" for bit in (5, 4)}
    return DECK.read_text().format(first=first, last=first + QUARTER - 1, header=header, netlist=netlist,
                                   root=ROOT, phase_5_volts=high[5], phase_4_volts=high[4])


def simulate(folder, header, netlist):
    """Run the four quarters at once, each in its own folder; the folders of the runs that failed."""
    runs = []
    for name, first in QUARTERS:
        run_folder = Path(folder) / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "wiring.txt").unlink(missing_ok=True)
        (run_folder / "run.sp").write_text(quarter_deck(first, header, netlist))
        log = open(run_folder / "run.log", "w")
        print(f"wiring: simulating words {first} to {first + QUARTER - 1} in {run_folder}", file=sys.stderr)
        runs.append((run_folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder,
                                                        stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for run_folder, log, process in runs:
        process.wait()
        log.close()
        text = (run_folder / "run.log").read_text(errors="replace")
        if process.returncode or re.search(r"\berror\b", text, re.IGNORECASE):
            failed.append(run_folder)
    return failed


def judge(folder, codes, vdd):
    """Misses over the four quarters and the number of words read."""
    found, words = [], 0
    for name, first in QUARTERS:
        time, drivers = read_drivers(Path(folder) / name / "wiring.txt")
        found += misses(time, drivers, codes, vdd, first, QUARTER)
        words += QUARTER
    return found, words


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"wiring: {name} is not set; run this through its signoff bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        codes = codetable.read(ROOT / "rtl" / "code_table.mem")
        failed = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        if failed:
            sys.exit("wiring: ngspice failed in " + ", ".join(str(each) for each in failed) + "; see run.log there")
        print(f"wiring: reading both halves in {folder} at vdd {vdd} V", file=sys.stderr)
        found, words = judge(folder, codes, vdd)
    except (measure.MeasureError, codetable.TableError, OSError) as error:
        sys.exit(f"wiring: {error}")
    for word, name, wanted, volts in found[:20]:
        print(f"wiring: word {word} {name} wants {wanted}, reads {volts:.3f} V", file=sys.stderr)
    print(f"enable_mismatches = {len(found)}")
    print(f"words_loaded = {words}")


if __name__ == "__main__":
    main()
