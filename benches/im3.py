"""IM3 slopes of one vm against the Ron-modulation model"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
from p1db import im3_dbc, read_run

AMPLITUDE_RUNS = {-12: "im3_amplitude_12.txt", -8: "im3_amplitude_8.txt", -4: "im3_amplitude_4.txt"}
OVERDRIVE_RUNS = {0.8: "im3_overdrive_80.txt", 0.9: "im3_overdrive_90.txt", 1.0: "im3_amplitude_8.txt"}
# IM3 = (1/4) (n A0 / Vov)^2 Ron Cp w0, with Ron = 1 / (beta Vov): 2 dB a dB of amplitude, -3 dB a dB of overdrive.
MODEL_AMPLITUDE_SLOPE = 2.0
MODEL_OVERDRIVE_SLOPE = -3.0


def threshold(log_path):
    path = Path(log_path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    found = re.findall(r"(?m)^vth\s*=\s*([-+0-9.eE]+)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} threshold lines, not one")
    return float(found[0])


def slopes(amplitude_im3, overdrive_im3, vdd, vth):
    """Measured slopes, as shares of the model's, from {dBm: IM3 dBc} and {share of vdd: IM3 dBc}."""
    if vth <= 0 or vth >= 0.8 * vdd:
        raise measure.MeasureError(f"threshold {vth:.3f} V leaves no overdrive at 0.8 of {vdd} V")
    levels = sorted(amplitude_im3)
    amplitude = measure.slope(levels, [amplitude_im3[level] for level in levels])
    shares = sorted(overdrive_im3)
    overdrive_db = [20 * np.log10(share * vdd - vth) for share in shares]
    overdrive = measure.slope(overdrive_db, [overdrive_im3[share] for share in shares])
    return amplitude / MODEL_AMPLITUDE_SLOPE, overdrive / MODEL_OVERDRIVE_SLOPE


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"im3: reading {folder} at vdd {vdd} V", file=sys.stderr)
    try:
        vth = threshold(folder / "run.log")

        def im3(name):
            time, _, output = read_run(folder / name)
            return im3_dbc(time, output)

        amplitude_im3 = {level: im3(name) for level, name in AMPLITUDE_RUNS.items()}
        overdrive_im3 = {share: im3(name) for share, name in OVERDRIVE_RUNS.items()}
        amplitude, overdrive = slopes(amplitude_im3, overdrive_im3, vdd, vth)
    except measure.MeasureError as error:
        sys.exit(f"im3: {error}")
    for level, value in amplitude_im3.items():
        print(f"im3: {level} dBm a tone, full drive: IM3 {value:.2f} dBc", file=sys.stderr)
    for share, value in overdrive_im3.items():
        print(f"im3: -8 dBm a tone, gate at {share:.1f} vdd (overdrive {share * vdd - vth:.3f} V): IM3 {value:.2f} dBc", file=sys.stderr)
    print(f"amplitude_slope_ratio = {amplitude:.4g}")
    print(f"overdrive_slope_ratio = {overdrive:.4g}")
    print(f"threshold_v = {vth:.4g}")


if __name__ == "__main__":
    main()
