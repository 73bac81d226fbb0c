"""vm view against Magic's full RC extraction"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import sparam  # noqa: E402

FULL = ROOT / "build" / "extracted" / "vm.spice"
START_HZ = 26e9
STOP_HZ = 32e9

# Both runs take KLU, which orders the matrix of an RC extraction in a third of the time of Sparse 1.3
OPTIONS = "klu"


def full_cells(folder, netlist, full):
    """The bench's cells with its vm replaced by Magic's full RC extraction."""
    full = Path(full)
    if not full.is_file():
        raise model.ModelError(f"{full} is missing; run make extracted")
    text = full.read_text()
    if len(re.findall(r"^\.subckt\s+vm\s", text, re.MULTILINE | re.IGNORECASE)) != 1:
        raise model.ModelError(f"{full} holds no single .subckt vm")
    path = Path(folder) / "cells_full.spice"
    path.write_text(f"* {full.name} in place of the view's vm\n" + text + "\n"
                    + model.without_subckt(Path(netlist).read_text(), "vm"))
    return path


def differences(frequency, view, full, centre=model.CENTRE_HZ):
    """The view's Sdd21 at the centre against the full netlist's, state by state, and the worst input and
    output match of each over the band; view and full are differential S (state, frequency, 2, 2)."""
    view, full = np.asarray(view), np.asarray(full)
    if view.shape != full.shape or view.ndim != 4 or view.shape[2:] != (2, 2):
        raise model.ModelError("the two views need differential S of the same states and frequencies")
    states = np.arange(len(view))
    figures = {}
    for name, each in (("view", view), ("full", full)):
        found = measure.shifter_figures(frequency, each, states, centre)
        for key in ("phase_rms_deg", "il_mean_db", "s11_max_db", "s22_max_db"):
            figures[f"{name}_{key}"] = found[key]
    transfer = [np.array([measure.at_frequency(frequency, one[:, 1, 0], centre) for one in each]) for each in (view, full)]
    compared = model.comparison(*transfer)
    figures["phase_diff_rms_deg"] = compared["phase_diff_rms_deg"]
    figures["phase_diff_max_deg"] = compared["phase_diff_max_deg"]
    figures["gain_diff_max_db"] = compared["gain_diff_max_db"]
    figures["s11_diff_db"] = abs(figures["view_s11_max_db"] - figures["full_s11_max_db"])
    figures["s22_diff_db"] = abs(figures["view_s22_max_db"] - figures["full_s22_max_db"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the vm view of the benches to Magic's full RC extraction")
    parser.add_argument("--table", default=str(ROOT / "rtl" / "code_table.mem"))
    parser.add_argument("--full", default=str(FULL))
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"viewcheck: {name} is not set; run this through its signoff bench")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        codes = codetable.read(args.table)
        reference = full_cells(folder, netlist, args.full)
        print(f"viewcheck: the view in {netlist} against {args.full}", file=sys.stderr)
        runs = {}
        for name, cells in (("view", netlist), ("full", reference)):
            frequency, runs[name] = model.core_states(folder, name, header, cells, codes, START_HZ, STOP_HZ,
                                                      sparam.POINTS, OPTIONS)
        figures = differences(frequency, runs["view"], runs["full"])
    except (codetable.TableError, measure.MeasureError, model.ModelError, RuntimeError) as error:
        sys.exit(f"viewcheck: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
