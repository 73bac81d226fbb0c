"""IM3 slopes of one vm against the Ron-modulation model"""

import os
import sys
from pathlib import Path

import numpy as np

import measure
from p1db import im3_dbc, read_run

AMPLITUDE_RUNS = {-15: "im3_amplitude_15.txt", -11: "im3_amplitude_11.txt", -7: "im3_amplitude_7.txt"}
OVERDRIVE_RUNS = {0.8: "im3_overdrive_80.txt", 0.9: "im3_overdrive_90.txt", 1.0: "im3_amplitude_11.txt"}
OVERDRIVE_TONE_DBM = -11
# IM3 = (1/4) (n A0 / Vov)^2 Ron Cp w0, with Ron = 1 / (beta Vov): 2 dB a dB of amplitude, -3 dB a dB of overdrive.
MODEL_AMPLITUDE_SLOPE = 2.0
MODEL_OVERDRIVE_SLOPE = -3.0
# 100 nA a square for the 1 um by 0.13 um device, drain at 50 mV
THRESHOLD_AMPS = 100e-9 / 0.13
RON_DRAIN_VOLTS = 0.01


def read_sweep(path):
    """Gate voltage and drain current of a DC gate sweep written by wrdata."""
    data = measure.read_columns(path, 2)
    gate, drain = data[:, 0], data[:, 1]
    if gate.size < 20 or np.any(np.diff(gate) <= 0):
        raise measure.MeasureError(f"{path}: not a rising gate sweep of 20 points or more")
    return gate, drain


def constant_current_threshold(gate, drain, amps=THRESHOLD_AMPS):
    """Gate voltage where the drain current first reaches amps, interpolated in log current."""
    above = np.nonzero(drain >= amps)[0]
    if above.size == 0:
        raise measure.MeasureError(f"the drain current never reaches {amps:.3g} A")
    index = above[0]
    if index == 0 or drain[index - 1] <= 0:
        raise measure.MeasureError(f"the drain current starts at or above {amps:.3g} A, or is not positive below it")
    low, high = np.log(drain[index - 1]), np.log(drain[index])
    return float(gate[index - 1] + (np.log(amps) - low) / (high - low) * (gate[index] - gate[index - 1]))


def extrapolated_threshold(gate, drain, drain_volts=RON_DRAIN_VOLTS):
    """Linear-extrapolated threshold: the tangent at peak transconductance meets zero current, less half the drain bias."""
    transconductance = np.gradient(drain, gate)
    index = int(np.argmax(transconductance))
    if index in (0, gate.size - 1) or transconductance[index] <= 0:
        raise measure.MeasureError("the transconductance peaks at an end of the sweep, so there is no tangent")
    return float(gate[index] - drain[index] / transconductance[index] - drain_volts / 2)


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
        constant_current = constant_current_threshold(*read_sweep(folder / "im3_threshold_50mv.txt"))
        vth = extrapolated_threshold(*read_sweep(folder / "im3_threshold_10mv.txt"))

        def im3(name):
            time, _, output = read_run(folder / name)
            return im3_dbc(time, output)

        amplitude_im3 = {level: im3(name) for level, name in AMPLITUDE_RUNS.items()}
        overdrive_im3 = {share: im3(name) for share, name in OVERDRIVE_RUNS.items()}
        amplitude, overdrive = slopes(amplitude_im3, overdrive_im3, vdd, vth)
        _, overdrive_constant_current = slopes(amplitude_im3, overdrive_im3, vdd, constant_current)
    except measure.MeasureError as error:
        sys.exit(f"im3: {error}")
    for level, value in amplitude_im3.items():
        print(f"im3: {level} dBm a tone, full drive: IM3 {value:.2f} dBc", file=sys.stderr)
    for share, value in overdrive_im3.items():
        print(f"im3: {OVERDRIVE_TONE_DBM} dBm a tone, gate at {share:.1f} vdd (overdrive {share * vdd - vth:.3f} V): IM3 {value:.2f} dBc", file=sys.stderr)
    print(f"im3: overdrive from the extrapolated threshold {vth:.4f} V; against the constant-current one "
          f"({constant_current:.4f} V) the overdrive slope ratio would read {overdrive_constant_current:.4f}", file=sys.stderr)
    print(f"amplitude_slope_ratio = {amplitude:.4g}")
    print(f"overdrive_slope_ratio = {overdrive:.4g}")
    print(f"threshold_extrapolated_v = {vth:.4g}")
    print(f"threshold_constant_current_v = {constant_current:.4g}")


if __name__ == "__main__":
    main()
