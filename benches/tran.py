"""Phase of eight words loaded through the decoder"""

import os
import sys
from pathlib import Path

import numpy as np

import codetable
import measure

WORDS = (0, 11, 22, 29, 39, 44, 49, 58)
FIRST_CLOCK_NS = 1.6
WORD_NS = 3.6
SETTLE_NS = 3.2
STOP_NS = 30.25
CARRIER_HZ = 28e9
PERIODS = 4
LOGIC_SHARE = 0.1


def windows():
    """Measurement window of each word: from SETTLE_NS after its clock edge, four carrier periods."""
    for index, word in enumerate(WORDS):
        start = (FIRST_CLOCK_NS + index * WORD_NS + SETTLE_NS) * 1e-9
        yield word, start, start + PERIODS / CARRIER_HZ


def read_waveforms(path):
    """Time and the columns carrier_p carrier_n rf_b_p rf_b_n and the 24 enables."""
    return measure.read_waveforms(path, 28)


def enable_misses(time, enables, codes, vdd):
    """Every enable whose level anywhere in a window is not the table's logic level."""
    misses = []
    names = codetable.enable_names()
    for word, start, stop in windows():
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise measure.MeasureError(f"no samples in the window of word {word}")
        for name, wanted, levels in zip(names, codetable.enable_vector(codes[word]), enables[inside].T):
            low, high = levels.min(), levels.max()
            ok = low >= (1 - LOGIC_SHARE) * vdd if wanted else high <= LOGIC_SHARE * vdd
            if not ok:
                misses.append(f"word {word} {name} wants {wanted}, reads {low:.3f} to {high:.3f} V")
    return misses


def gate_settling(time, gates, vdd, tolerance=0.01):
    """Latest time after its word's clock edge at which any gate, averaged over a carrier period, is still
    more than tolerance of vdd from the rail it reaches in the window, in ns."""
    grid, _ = measure.uniform(time, gates[:, 0], 0.5e-12)
    period = int(round(1 / CARRIER_HZ / 0.5e-12))
    kernel = np.ones(period) / period
    levels = [np.convolve(np.interp(grid, time, column), kernel, mode="same") for column in gates.T]
    latest = 0.0
    for index, (word, start, stop) in enumerate(windows()):
        edge = (FIRST_CLOCK_NS + index * WORD_NS) * 1e-9
        inside = (grid >= edge) & (grid <= stop)
        if not inside.any() or grid[-1] < stop:
            raise measure.MeasureError(f"the gates are not recorded through the window of word {word}")
        for level in levels:
            rail = vdd if level[grid <= stop][-1] > vdd / 2 else 0.0
            away = np.flatnonzero(inside & (np.abs(level - rail) > tolerance * vdd))
            if away.size:
                latest = max(latest, grid[away[-1]] - edge)
    return latest * 1e9


def phase_errors(time, signals):
    source = signals[:, 0] - signals[:, 1]
    output = signals[:, 2] - signals[:, 3]
    drives = [measure.phasor(time, source, CARRIER_HZ, start, stop) for _, start, stop in windows()]

    # Refuse a window that the carrier does not fill, as after a change of the deck's timing alone
    strongest = max(abs(drive) for drive in drives)
    for (word, start, _), drive in zip(windows(), drives):
        if abs(drive) < 0.9 * strongest:
            raise measure.MeasureError(f"the carrier is at {abs(drive) / strongest:.0%} in the window of word {word} "
                                       f"at {start * 1e9:.2f} ns, so deck and post disagree on the timing")
    transfer = [measure.phasor(time, output, CARRIER_HZ, start, stop) / drive
                for (_, start, stop), drive in zip(windows(), drives)]
    return measure.phase_errors_deg(np.array(transfer), np.array(WORDS)), np.array(transfer)


def worst_error(errors):
    """The phase error of largest magnitude, either sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise measure.MeasureError("no phase errors")
    return float(np.max(np.abs(errors)))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parents[1]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"tran: reading {folder / 'tran.txt'} at vdd {vdd} V", file=sys.stderr)
    try:
        codes = codetable.read(root / "rtl" / "code_table.mem")
        time, columns = read_waveforms(folder / "tran.txt")
        if time[-1] < 0.999 * STOP_NS * 1e-9:
            raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before {STOP_NS} ns")
        misses = enable_misses(time, columns[:, 4:], codes, vdd)
        errors, transfer = phase_errors(time, columns[:, :4])
        gate_time, gates = measure.read_waveforms(folder / "gates.txt", 12)
        settling = gate_settling(gate_time, gates, vdd)
    except (measure.MeasureError, codetable.TableError) as error:
        sys.exit(f"tran: {error}")
    for word, error, value in zip(WORDS, errors, transfer):
        print(f"tran: word {word:2d} gain {measure.db(value):6.2f} dB, phase error {error:+6.2f} deg", file=sys.stderr)
    print(f"gate_settle_ns = {settling:.4g}")
    if misses:
        print(f"tran: {len(misses)} settled enables differ from the code table, so no phase figure is given")
        for line in misses[:20]:
            print(f"tran: {line}")
        return
    if settling >= SETTLE_NS:
        print(f"tran: the I vm gates settle {settling:.2f} ns after an edge, inside the window at {SETTLE_NS} ns, "
              "so no phase figure is given")
        return
    print(f"phase_error_max_deg = {worst_error(errors):.6g}")


if __name__ == "__main__":
    main()
