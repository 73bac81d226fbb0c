"""Gate driver outputs inside both vms for all 64 words"""

import os
import sys
from pathlib import Path

import numpy as np

import codetable
import measure

# Read 1.0 ns after each clock edge: on the extracted vm the slowest driver output (bit 1) comes
# within 10% of its rail 0.55 ns after the edge at tt, the decoder's clock-to-output delay included.
FIRST_SAMPLE_NS = 2.6
WORD_NS = 1.25
LOGIC_SHARE = 0.1


def read_drivers(path):
    return measure.read_waveforms(path, 24)


def misses(time, drivers, codes, vdd):
    """(word, driver, wanted, volts) of every driver output not at the table's level 1.0 ns after its word's edge.

    A driver inverts its active-low enable, so its output is high where the table turns a pair on."""
    found = []
    names = [codetable.driver_node(name) for name in codetable.enable_names()]
    if time[-1] < (FIRST_SAMPLE_NS + (codetable.STATES - 1) * WORD_NS) * 1e-9:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last word")
    for word in range(codetable.STATES):
        moment = (FIRST_SAMPLE_NS + word * WORD_NS) * 1e-9
        levels = [np.interp(moment, time, column) for column in drivers.T]
        wanted_levels = [1 - level for level in codetable.enable_vector(codes[word])]
        for name, wanted, volts in zip(names, wanted_levels, levels):
            if (volts < (1 - LOGIC_SHARE) * vdd) if wanted else (volts > LOGIC_SHARE * vdd):
                found.append((word, name, wanted, volts))
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parents[1]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"wiring: reading {folder / 'wiring.txt'} at vdd {vdd} V", file=sys.stderr)
    try:
        codes = codetable.read(root / "rtl" / "code_table.mem")
        time, drivers = read_drivers(folder / "wiring.txt")
        found = misses(time, drivers, codes, vdd)
    except (measure.MeasureError, codetable.TableError) as error:
        sys.exit(f"wiring: {error}")
    for word, name, wanted, volts in found[:20]:
        print(f"wiring: word {word} {name} wants {wanted}, reads {volts:.3f} V", file=sys.stderr)
    print(f"enable_mismatches = {len(found)}")
    print(f"words_loaded = {codetable.STATES}")


if __name__ == "__main__":
    main()
