"""S-parameter figures of the 64 states"""

import os
import sys
from pathlib import Path

import numpy as np

import measure

STATES = 64
POINTS = 13


def load_states(path, states=STATES, points=POINTS):
    """Frequencies, single-ended S (state, frequency, 4, 4) and mixed-mode S (state, frequency, 4, 4)."""
    frequency, single = measure.read_sparameters(path, states)
    if len(frequency) != points:
        raise measure.MeasureError(f"{path}: {len(frequency)} frequencies a state, not {points}")
    mixed = np.array([measure.mixed_mode_all(each) for each in single])
    return frequency, single, mixed


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"sparam: reading {folder / 'sparam.txt'}", file=sys.stderr)
    try:
        frequency, _, mixed = load_states(folder / "sparam.txt")
        figures = measure.shifter_figures(frequency, mixed[:, :, :2, :2], np.arange(STATES))
        figures["mode_conversion_db"] = measure.mode_conversion_db(mixed)
    except measure.MeasureError as error:
        sys.exit(f"sparam: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
