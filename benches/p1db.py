"""Input P1dB from the power ramp, and the Ron-modulation estimate beside it"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "p1db.sp"

# The state of each port that compresses most at +10 dBm at ss_hot, from make p1db-scan (doc/p1db_scan.txt)
STATES = {"a": (52,), "b": (52,)}
# file prefix of each input port
PORTS = {"a": "p1db", "b": "p1db_reverse"}
OUTPUTS = {"a": ("rf_b_p", "rf_b_n"), "b": ("rf_a_p", "rf_a_n")}

# Two tones of 0 dBm each in full-scale I, for the Ron-modulation estimate, after the port A ramps
TWO_TONE = """alter vramp_on dc = 0
alter vtone_on dc = 1
foreach enable $table_enables
  let level = table_{$enable}[0] * vsupply
  alter ve_{$enable} dc = level
end
tran 0.5p 2.5n 0 1p
wrdata twotone.txt v(drive) v(rf_b_p) v(rf_b_n)"""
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


def port_deck(port, header, netlist):
    """The bench deck of one input port."""
    out_p, out_n = OUTPUTS[port]
    return DECK.read_text().format(port=port.upper(), header=header, netlist=netlist, root=ROOT,
                                   port_a=int(port == "a"), port_b=int(port == "b"), prefix=PORTS[port],
                                   states=" ".join(str(state) for state in STATES[port]), out_p=out_p, out_n=out_n,
                                   twotone=TWO_TONE if port == "a" else "")


def simulate(folder, header, netlist):
    """Each port in its own folder, one after the other, because signoff already fills every core with
    the runs of the other benches; the logs of the runs that failed."""
    failed = []
    for port in PORTS:
        run_folder = Path(folder) / f"port_{port}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "run.sp").write_text(port_deck(port, header, netlist))
        print(f"p1db: ramping states {', '.join(map(str, STATES[port]))} from port {port} in {run_folder}",
              file=sys.stderr)
        with open(run_folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
        text = (run_folder / "run.log").read_text(errors="replace")
        if done.returncode or re.search(r"\berror\b|too small|aborted", text, re.IGNORECASE):
            failed.append(str(run_folder / "run.log"))
    return failed


def measure_folder(folder):
    """Every ramp's compression point and the two-tone IM3 of a run folder."""
    points = {}
    for port, prefix in PORTS.items():
        for state in STATES[port]:
            points[port, state] = compression(Path(folder) / f"port_{port}", prefix, state)
            print(f"p1db: state {state} from port {port}, input P1dB {points[port, state]:.2f} dBm", file=sys.stderr)
    time, _, output = read_run(Path(folder) / "port_a" / "twotone.txt")
    return points, im3_dbc(time, output)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"p1db: {name} is not set; run this through its signoff bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        failed = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        if failed:
            sys.exit("p1db: ngspice failed; see " + ", ".join(failed))
        print(f"p1db: reading {folder}", file=sys.stderr)
        points, im3 = measure_folder(folder)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"p1db: {error}")
    report(points, im3)


def report(points, im3):
    """The figures of the bench: the worst input P1dB and where it lies, each port's worst, and the
    Ron-model estimate from the two-tone IM3."""
    port, state = worst_state(points)
    print(f"p1db: worst is state {state} from port {port}", file=sys.stderr)
    print(f"ip1db_dbm = {points[port, state]:.4g}")
    print(f"worst_state = {state}")
    for each in PORTS:
        print(f"ip1db_port_{each}_dbm = {min(points[each, state] for state in STATES[each]):.4g}")
    print(f"im3_dbc = {im3:.4g}")
    print(f"ip1db_ron_model_dbm = {measure.ron_model_ip1db(TONE_DBM, im3):.4g}")


if __name__ == "__main__":
    main()
