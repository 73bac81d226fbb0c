"""IM3 of the vm against overdrive, one mechanism at a time"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import im3
import measure
from p1db import im3_dbc

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "im3_study.sp"
SQUARE_LAW_DECK = ROOT / "benches" / "im3_ideal.sp"
LIMITS = ROOT / "signoff" / "phovec.limits.toml"
SHARES = (0.8, 0.9, 1.0)
TONE_HZ = 27.5e9
WINDOW = 2e-9
NO_JUNCTIONS = {f"sg13g2_lv_nmos_{name}": 1e-3 for name in ("cjorbot", "cjorsti", "cjorgat")}
NO_OVERLAP = {"sg13g2_lv_nmos_toxovo": 100}
FIXED_GATE = {"ground": 10e-12}
MODEL = {**NO_JUNCTIONS, **NO_OVERLAP, **FIXED_GATE}
QUASI_STATIC = {"frequency": 1 / 56, "amp": 0.3561 / 4}
# Zero length terms of the kit's velocity saturation about halve the channel's compression with Vds.
LESS_SATURATION = {f"sg13g2_lv_nmos_{name}": 0 for name in ("thesatl", "thesatw", "thesatlw")}

# Each variant changes one mechanism from the vm in situ, or adds one back to the model's own conditions.
# "held" scales the whole external network with Ron, so that Ron / (Ron + R_ext) stays as at full drive.
VARIANTS = [
    ("in_situ", "vm straight half as in the im3 bench", {}, False),
    ("no_junctions", "source and drain junctions scaled by 1e-3", NO_JUNCTIONS, False),
    ("no_overlap", "overlap oxide 100 times thicker", NO_OVERLAP, False),
    ("no_gate_wire", "gate-wire estimates removed", {"wire": 0}, False),
    ("gate_resistor_half", "gate resistors half as long", {"rgate": 0.5}, False),
    ("gate_resistor_triple", "gate resistors three times as long", {"rgate": 3}, False),
    ("fixed_gate", "on gates held at AC ground, as the model assumes", FIXED_GATE, False),
    ("divider_held", "external network scaled with Ron", {}, True),
    ("model", "fixed gate, no junctions, no overlap, divider held", MODEL, True),
    ("model_with_junctions", "model conditions with the junctions back", {**NO_OVERLAP, **FIXED_GATE}, True),
    ("model_with_overlap", "model conditions with the overlap back", {**NO_JUNCTIONS, **FIXED_GATE}, True),
    ("model_with_bootstrap", "model conditions with the gate free behind its resistor", {**NO_JUNCTIONS, **NO_OVERLAP}, True),
    ("model_with_divider", "model conditions with the in-situ divider", MODEL, False),
    ("small_tones", "vm in situ, tones 12 dB lower", {"amp": 0.3561 / 4}, False),
    ("model_small_tones", "model conditions, tones 12 dB lower", {**MODEL, "amp": 0.3561 / 4}, True),
    ("low_frequency", "vm in situ, tones at 1/56 of 27.5 and 28.5 GHz", {"frequency": 1 / 56}, False),
    ("model_low_frequency", "model conditions, tones at 1/56", {**MODEL, "frequency": 1 / 56}, True),
    ("model_low_frequency_small", "model conditions, tones at 1/56 and 12 dB lower", {**MODEL, **QUASI_STATIC}, True),
    ("less_saturation", "vm in situ, velocity saturation halved", LESS_SATURATION, False),
    ("model_less_saturation", "model conditions at 1/56 and 12 dB lower, velocity saturation halved",
     {**MODEL, **QUASI_STATIC, **LESS_SATURATION}, True),
    ("width_4_3", "vm in situ, switches 4/3 as wide (0.4 um unit)", {"width": 4 / 3}, False),
    ("width_2", "vm in situ, switches twice as wide (0.6 um unit)", {"width": 2}, False),
    ("length_18", "vm in situ, switches 0.18 um long and 1.155 times as wide, for the same Ron",
     {"length": 0.18 / 0.13, "width": 1.155}, False),
    ("length_26", "vm in situ, switches 0.26 um long and 1.42 times as wide, for the same Ron",
     {"length": 2, "width": 1.42}, False),
    ("length_50", "vm in situ, switches 0.5 um long and 2.31 times as wide, for the same Ron",
     {"length": 0.5 / 0.13, "width": 2.31}, False),
    ("large_external", "vm with the external network 20 times the in-situ one, as the model assumes",
     {"external": 20}, False),
    ("square_law", "the model's own switch in the vm's place, in situ", {}, False),
    ("square_law_large_external", "the model's own switch, external network 20 times the in-situ one",
     {"external": 20}, False),
]
SQUARE_LAW = {"square_law", "square_law_large_external"}


def header(corner):
    """Model and corner lines as the sign-off benches get them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f".lib {kit / name} {section}" for name, section in sections]
    lines += [".option seed=1 reltol=1e-4 method=gear", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def corners(names):
    found = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{LIMITS}: no corner {', '.join(missing)}")
    return [found[name] for name in names]


def run(folder, corner, params, deck=DECK):
    """One ngspice run of a study deck; its .param line comes last, so it overrides the deck's defaults."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title, body = deck.read_text().split("\n", 1)
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    body = body.replace("\n.control\n", f"\n.param {values}\n\n.control\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(corner)}{body}")
    (folder / ".spiceinit").write_text(spiceinit())
    log = folder / "run.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                timeout=600)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise measure.MeasureError(f"{log}: ngspice failed")
    found = re.findall(r"(?m)^ron\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: {len(found)} Ron lines, not one")
    return float(found[0])


def figures(time, drive, output, node, gate):
    """IM3 in dBc, the channel swing, the share of the source voltage across the switch, and the gate's
    follow ratio, all at the lower tone over the last 2 ns."""
    start, stop = time[-1] - WINDOW, time[-1]
    source = measure.phasor(time, drive, TONE_HZ, start, stop) / 2
    input_side = measure.phasor(time, node, TONE_HZ, start, stop)
    output_side = measure.phasor(time, output, TONE_HZ, start, stop) / 2
    channel = (input_side + output_side) / 2
    if abs(source) == 0 or abs(channel) == 0:
        raise measure.MeasureError("no tone at the source or in the channel")
    return {
        "im3_dbc": im3_dbc(time, output),
        "channel_v": float(abs(channel)),
        "divider": float(abs(input_side - output_side) / abs(source)),
        "gate_follow": float(abs(measure.phasor(time, gate, TONE_HZ, start, stop) / channel)),
    }


def model_prediction_db(overdrive, channel_v, divider):
    """The Ron-modulation term in situ: (A / Vov)^2 times the share of the loop across the switch, in dB."""
    overdrive, channel_v, divider = (np.asarray(value, dtype=float) for value in (overdrive, channel_v, divider))
    if np.any(overdrive <= 0) or np.any(channel_v <= 0) or np.any(divider <= 0):
        raise measure.MeasureError("a model prediction needs positive overdrive, swing and divider")
    return 20 * np.log10((channel_v / overdrive) ** 2 * divider)


def overdrive_slope_ratio(overdrive, values_db):
    """Slope against overdrive in dB a dB, as a share of the model's -3."""
    return measure.slope(20 * np.log10(np.asarray(overdrive, dtype=float)), values_db) / im3.MODEL_OVERDRIVE_SLOPE


def study(corner, out, names):
    print(f"im3_study: {corner['name']}, {len(names)} variants of {len(SHARES)} gate levels", file=sys.stderr)
    folder = out / corner["name"]
    vdd = float(corner["vdd"])
    rows, full_drive_ron, in_situ_threshold = [], {}, None
    for name, about, params, held in VARIANTS:
        if name not in names:
            continue
        if (held or name in SQUARE_LAW) and in_situ_threshold is None:
            raise measure.MeasureError(f"{name} needs the in_situ variant first")
        points = []
        for share in SHARES:
            values = {"share": share, **params}
            if held:
                values["external"] = full_drive_ron[share] / full_drive_ron[1.0]
            if name in SQUARE_LAW:
                values["overdrive"] = share * vdd - in_situ_threshold
                values["beta"] = 1 / (full_drive_ron[1.0] * (vdd - in_situ_threshold))
            run_folder = folder / f"{name}_{round(share * 100)}"
            ron = run(run_folder, corner, values, SQUARE_LAW_DECK if name in SQUARE_LAW else DECK)
            time, data = measure.read_waveforms(run_folder / "im3_study.txt", 5)
            time = time * values.get("frequency", 1.0)
            drive, out_p, out_n, node, gate = data.T
            point = figures(time, drive, out_p - out_n, node, gate)
            point.update(share=share, ron=ron, external=values.get("external", 1.0))
            if name == "in_situ":
                full_drive_ron[share] = ron
            points.append(point)
            print(f"im3_study: {corner['name']} {name} gate {share:.1f} vdd: IM3 {point['im3_dbc']:.2f} dBc, "
                  f"Ron {ron:.2f} ohm, divider {point['divider']:.3f}, gate follow {point['gate_follow']:.3f}",
                  file=sys.stderr)
        if name in SQUARE_LAW:
            threshold = in_situ_threshold
        else:
            threshold = im3.extrapolated_threshold(*im3.read_sweep(folder / f"{name}_100" / "im3_threshold_10mv.txt"))
        if name == "in_situ":
            in_situ_threshold = threshold
        overdrive = [point["share"] * vdd - threshold for point in points]
        measured = overdrive_slope_ratio(overdrive, [point["im3_dbc"] for point in points])
        predicted = overdrive_slope_ratio(overdrive, model_prediction_db(
            overdrive, [point["channel_v"] for point in points], [point["divider"] for point in points]))
        rows.append({"corner": corner["name"], "variant": name, "about": about, "threshold_v": threshold,
                     "slope_ratio": measured, "model_in_situ_ratio": predicted,
                     **{f"im3_{round(point['share'] * 100)}_dbc": point["im3_dbc"] for point in points},
                     **{f"ron_{round(point['share'] * 100)}_ohm": point["ron"] for point in points},
                     **{f"divider_{round(point['share'] * 100)}": point["divider"] for point in points},
                     **{f"follow_{round(point['share'] * 100)}": point["gate_follow"] for point in points}})
        print(f"im3_study: {corner['name']} {name}: slope ratio {measured:.3f}, model in situ {predicted:.3f}",
              file=sys.stderr)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss_cold", "ff_cold"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "im3_study")
    parser.add_argument("--variants", nargs="*", default=[name for name, *_ in VARIANTS])
    arguments = parser.parse_args()
    unknown = set(arguments.variants) - {name for name, *_ in VARIANTS}
    if unknown:
        sys.exit(f"im3_study: unknown variants {', '.join(sorted(unknown))}")
    try:
        rows = [row for corner in corners(arguments.corners) for row in study(corner, arguments.out, arguments.variants)]
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"im3_study: {error}")
    table = arguments.out / "im3_study.csv"
    with table.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'corner':8} {'variant':22} {'slope ratio':>11} {'model in situ':>13} {'IM3 at 0.8, 0.9, 1.0 vdd (dBc)':>32}")
    for row in rows:
        print(f"{row['corner']:8} {row['variant']:22} {row['slope_ratio']:11.3f} {row['model_in_situ_ratio']:13.3f} "
              f"{row['im3_80_dbc']:10.2f} {row['im3_90_dbc']:10.2f} {row['im3_100_dbc']:10.2f}")
    print(f"im3_study: wrote {table}", file=sys.stderr)


if __name__ == "__main__":
    main()
