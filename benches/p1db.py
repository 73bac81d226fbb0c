"""Input P1dB from the power ramp, and the Ron-modulation estimate beside it"""

import os
import sys
from pathlib import Path

import numpy as np

import measure

STATES = (0, 16, 8)
# file prefix of each input port
PORTS = {"a": "p1db", "b": "p1db_reverse"}
CARRIER_HZ = 28e9
TONES_HZ = (27.5e9, 28.5e9)
PRODUCTS_HZ = (26.5e9, 29.5e9)
TONE_DBM = 0.0
SKIP_SECONDS = 0.2e-9


def read_run(path):
    time, values = measure.read_waveforms(path, 3)
    return time, values[:, 0], values[:, 1] - values[:, 2]


def available_dbm(drive_volts):
    """Available power of a 100 ohm differential source of this open-circuit peak voltage."""
    return 10 * np.log10(np.abs(drive_volts) ** 2 / (8 * measure.SOURCE_OHMS) / 1e-3)


def output_dbm(volts):
    return 10 * np.log10(np.abs(volts) ** 2 / (2 * measure.SOURCE_OHMS) / 1e-3)


def sweep(time, drive, output, periods=2):
    """Available input and output power, period by period, over the ramp."""
    length = periods / CARRIER_HZ
    starts = np.arange(SKIP_SECONDS, time[-1] - length, 1 / CARRIER_HZ)
    if starts.size < 10:
        raise measure.MeasureError("the ramp holds too few periods")
    pin = np.array([available_dbm(measure.phasor(time, drive, CARRIER_HZ, start, start + length)) for start in starts])
    pout = np.array([output_dbm(measure.phasor(time, output, CARRIER_HZ, start, start + length)) for start in starts])
    return pin, pout


def im3_dbc(time, output, window=2e-9, settle=0.3e-9):
    """Third-order products against the tones, over the last 2 ns, which hold whole periods of all four."""
    stop = time[-1]
    start = stop - window
    if start < time[0] + settle:
        raise measure.MeasureError("the two-tone run is shorter than its settling time and window")
    tones = np.mean([abs(measure.phasor(time, output, tone, start, stop)) for tone in TONES_HZ])
    products = np.mean([abs(measure.phasor(time, output, product, start, stop)) for product in PRODUCTS_HZ])
    return float(20 * np.log10(products / tones))


def worst_state(points):
    """The state of lowest input P1dB, keyed as the points are."""
    if not points:
        raise measure.MeasureError("no compression points")
    return min(points, key=points.get)


def compression(folder, prefix, state):
    """Input P1dB of one ramp run, or the top of the sweep where it does not compress by 1 dB."""
    pin, pout = sweep(*read_run(folder / f"{prefix}_{state}.txt"))
    point = measure.compression_point(pin, pout)
    if point is None:
        print(f"p1db: {prefix} state {state} is not compressed by 1 dB at {pin[-1]:.1f} dBm, the top of the sweep, "
              "which stands as its figure", file=sys.stderr)
        return float(pin[-1])
    return point


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"p1db: reading {folder}", file=sys.stderr)
    try:
        points = {}
        for port, prefix in PORTS.items():
            for state in STATES:
                points[port, state] = compression(folder, prefix, state)
                print(f"p1db: state {state} from port {port}, input P1dB {points[port, state]:.2f} dBm", file=sys.stderr)
        time, _, output = read_run(folder / "twotone.txt")
        im3 = im3_dbc(time, output)
    except measure.MeasureError as error:
        sys.exit(f"p1db: {error}")
    port, state = worst_state(points)
    print(f"p1db: worst is state {state} from port {port}", file=sys.stderr)
    print(f"ip1db_dbm = {points[port, state]:.4g}")
    print(f"worst_state = {state}")
    for each in PORTS:
        print(f"ip1db_port_{each}_dbm = {min(points[each, state] for state in STATES):.4g}")
    print(f"im3_dbc = {im3:.4g}")
    print(f"ip1db_ron_model_dbm = {measure.ron_model_ip1db(TONE_DBM, im3):.4g}")


if __name__ == "__main__":
    main()
