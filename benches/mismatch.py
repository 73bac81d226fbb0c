"""Phase and gain error of the cardinal and diagonal states, one mismatch sample"""

import os
import sys
from pathlib import Path

import numpy as np

import measure

STATES = np.arange(0, 64, 8)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"mismatch: reading {folder / 'mismatch.txt'}", file=sys.stderr)
    try:
        _, single = measure.read_sparameters(folder / "mismatch.txt", len(STATES))
        transfer = np.array([measure.mixed_mode(each)[0, 1, 0] for each in single])
        phase = measure.rms(measure.phase_errors_deg(transfer, STATES))
        gain = measure.rms(measure.gain_errors_db(transfer))
    except measure.MeasureError as error:
        sys.exit(f"mismatch: {error}")
    print(f"phase_rms_deg = {phase:.6g}")
    print(f"gain_rms_db = {gain:.6g}")


if __name__ == "__main__":
    main()
