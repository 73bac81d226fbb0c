"""Order of the vm's signed codes"""

import os
import sys
from pathlib import Path

import numpy as np

import measure

CODES = np.arange(-63, 64)
FREQUENCY = 28e9


def read_sweep(path):
    """Differential transmission of each code from -63 to +63, from wrdata of transfer and code_column."""
    data = measure.read_columns(path, 6)
    if len(data) != len(CODES):
        raise measure.MeasureError(f"{path}: {len(data)} rows, not one for each of the {len(CODES)} codes")
    if not np.allclose(data[:, [0, 3]], FREQUENCY, rtol=1e-9, atol=0):
        raise measure.MeasureError(f"{path}: a row is not at {FREQUENCY / 1e9:g} GHz")
    if not np.array_equal(data[:, 4], CODES) or np.any(data[:, 5] != 0):
        raise measure.MeasureError(f"{path}: the code column does not run from -63 to +63 in steps of 1")
    return data[:, 1] + 1j * data[:, 2]


def projections(transfer):
    """Each transmission projected on that of code +63, in V/V."""
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != CODES.shape:
        raise measure.MeasureError(f"{transfer.size} transmissions, not {len(CODES)}")
    if not np.all(np.isfinite(transfer)):
        raise measure.MeasureError("a transmission is not finite")
    full_scale = transfer[-1]
    if abs(full_scale) == 0:
        raise measure.MeasureError("code +63 transmits nothing, so there is no full-scale direction")
    return np.real(transfer * np.conj(full_scale)) / abs(full_scale)


def order_errors(projection):
    """Codes whose projection does not rise above that of the code below."""
    return int(np.count_nonzero(np.diff(projection) <= 0))


def figures(transfer):
    projection = projections(transfer)
    steps = np.diff(projection)
    smallest = int(np.argmin(steps))
    return {
        "order_errors": order_errors(projection),
        "full_scale_db": float(20 * np.log10(projection[-1])),
        "projection_min_v_per_v": float(projection.min()),
        "projection_max_v_per_v": float(projection.max()),
        "step_min_v_per_v": float(steps[smallest]),
        "step_min_pct": float(100 * steps[smallest] / projection[-1]),
        "step_min_code": int(CODES[smallest + 1]),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"vmcodes: reading {folder / 'vmcodes.txt'}", file=sys.stderr)
    try:
        found = figures(read_sweep(folder / "vmcodes.txt"))
    except measure.MeasureError as error:
        sys.exit(f"vmcodes: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
