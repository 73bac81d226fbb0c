#!/usr/bin/env python3
"""Decoder through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "decoder"
REGISTERS = 24
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SOURCES = [ROOT / "rtl/decoder.sv", ROOT / "rtl/code_table.mem", FLOW / "config.mk",
           FLOW / "decoder.sdc", FLOW / "sta.tcl", FLOW / "make_tracks.tcl", FLOW / "fastroute.tcl"]
MARKER = ".decoder-flow"
OWN = ["logs", "objects", "reports", "results", "code_table.mem", "make.log", "sta_slow.log", "sta_fast.log"]


class FlowError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its report and its log, which must agree"""
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log ends with {counts[-1]} violations, its report lists {listed}")
    return listed


def corner_slacks(sta_log, corner):
    """Worst setup and hold slack of one corner from the output of sta.tcl"""
    warnings = [line for line in sta_log.splitlines() if line.startswith("sta-warning")]
    if warnings:
        raise FlowError(f"constraint warnings at {corner}: " + "; ".join(warnings))
    slacks = {}
    for line in sta_log.splitlines():
        if not line.startswith("sta-figure"):
            continue
        match = re.fullmatch(r"sta-figure (\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match or match.group(1) != corner:
            raise FlowError(f"unparsed slack line at {corner}: {line!r}")
        if match.group(2) in slacks:
            raise FlowError(f"two {match.group(2)} slacks at {corner}")
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{match.group(2)} slack at {corner} is {value}, so no path is timed")
        slacks[match.group(2)] = value
    for check in ("setup", "hold"):
        if check not in slacks:
            raise FlowError(f"no {check} slack at {corner}")
    return slacks["setup"], slacks["hold"]


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, each given as (setup, hold)"""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no slacks at {', '.join(missing)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def core_size(sta_log):
    match = re.search(r"(?m)^sta-core (\d+\.\d+) (\d+\.\d+)$", sta_log)
    if not match:
        raise FlowError("no core size in the timing log")
    return float(match.group(1)), float(match.group(2))


def netlist_cells(verilog):
    """Cell and register counts of a gate-level netlist"""
    cells = re.findall(r"(?m)^\s*(sg13g2_\w+)\s+\S+\s*\(", verilog)
    registers = [cell for cell in cells if re.match(r"sg13g2_s?df", cell)]
    if not cells:
        raise FlowError("the final netlist holds no sg13g2 cells")
    return len(cells), len(registers)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def prepare(run):
    """Empty what an earlier run left in the folder, and refuse a folder that this script did not fill"""
    run.mkdir(parents=True, exist_ok=True)
    found = [name for name in OWN if (run / name).exists()]
    if found and not (run / MARKER).exists():
        raise FlowError(f"{run} holds {', '.join(found)} from something else; give a new folder")
    for name in found:
        path = run / name
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()
    (run / MARKER).write_text("decoder flow run folder\n")


def check_tools(flow_home):
    for path in SOURCES:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    if not (flow_home / "Makefile").is_file() or not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME={flow_home} holds no OpenROAD flow for {PLATFORM}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")


def run_flow(run, flow_home):
    """Stock make of the flow, with every output under the run folder"""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={run}", "finish"]
    with open(run / "make.log", "w") as log:
        process = subprocess.Popen(command, cwd=run, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {run / 'make.log'}")


def run_sta(run, flow_home, results, corner):
    """OpenSTA on the routed design with one corner's Liberty loaded"""
    environment = dict(os.environ, FLOW_CORNER=corner,
                       FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]),
                       FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "decoder.sdc"))
    for name in ("FLOW_LIBERTY", "FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    log = run / f"sta_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                                 str(FLOW / "sta.tcl")], cwd=run, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} stopped with exit code {result.returncode}, see {log}")
    return read(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = arguments.run or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    run = Path(folder).resolve()
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    start = time.monotonic()

    # Check and prepare
    check_tools(flow_home)
    prepare(run)
    shutil.copyfile(ROOT / "rtl/code_table.mem", run / "code_table.mem")

    # Place and route
    print(f"flow: running the stock flow in {run}", flush=True)
    run_flow(run, flow_home)
    results = run / "results" / PLATFORM / DESIGN / "base"
    reports = run / "reports" / PLATFORM / DESIGN / "base"
    logs = run / "logs" / PLATFORM / DESIGN / "base"

    # Count the registers
    # A table that fails to load leaves constant enables, which synthesis removes.
    cells, registers = netlist_cells(read(results / "6_final.v"))
    if registers != REGISTERS:
        raise FlowError(f"the routed netlist has {registers} registers, the decoder {REGISTERS}")
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    # Time each corner alone
    slacks = {}
    for corner in CORNERS:
        print(f"flow: timing at the {corner} corner", flush=True)
        log = run_sta(run, flow_home, results, corner)
        slacks[corner] = corner_slacks(log, corner)
        print(f"flow: {corner} setup slack {slacks[corner][0]:.3f} ns, "
              f"hold slack {slacks[corner][1]:.3f} ns", flush=True)
    setup, hold = worst_slacks(slacks)

    # Check the core
    # The platform's power ring does not fit a core under 100 um a side.
    width, height = core_size(log)
    if min(width, height) < 100:
        raise FlowError(f"the core is {width:.2f} um by {height:.2f} um, under 100 um a side")

    # Figures
    print(f"flow: {cells} cells, {registers} registers, core {width:.2f} um by {height:.2f} um, "
          f"{time.monotonic() - start:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
