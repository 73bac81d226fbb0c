"""Decoder testbenches under Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codetable  # noqa: E402

RTL = "rtl/decoder.sv"
NETLIST = "build/decoder/decoder.v"
TABLE = "rtl/code_table.mem"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CELL_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Icarus parses the kit's specify blocks and says this of each edge path with ifnone. The cells
# have zero delays and the runs take none from specify, so the line is dropped and any other fails.
IFNONE = re.compile(r"^\S+:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
COMPILE_PROBLEM = re.compile(r"error|sorry|syntax|unable|cannot|not found|unknown module", re.I)
RUN_PROBLEM = re.compile(r"^\s*(ERROR|WARNING|FATAL|VVP error|internal error)\b|^Error|Segmentation", re.M)

RESULTS = {
    "check": re.compile(r"result (\S+) failures (\d+) words_checked (\d+)"),
    "reset": re.compile(r"result (\S+) failures (\d+) unknown_bits (\d+)"),
}


class RunError(RuntimeError):
    pass


def parse_result(text, kind, run):
    """(failures, count) from the one result line of a run; words checked or unknown bits by kind."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("result")]
    if not lines:
        raise RunError(f"{run}: no result line in the simulation output")
    if len(lines) > 1:
        raise RunError(f"{run}: {len(lines)} result lines, expected one")
    match = RESULTS[kind].fullmatch(lines[0])
    if not match:
        raise RunError(f"{run}: result line '{lines[0]}' does not parse")
    if match[1] != run:
        raise RunError(f"{run}: result line names run '{match[1]}'")
    return int(match[2]), int(match[3])


def combine(checks, resets):
    """Figures of both runs: failures summed, words checked the least of any run, unknown bits summed."""
    if not checks or not resets:
        raise RunError("a testbench has no runs to combine")
    failures = sum(failed for failed, _ in checks) + sum(failed for failed, _ in resets)
    return {
        "reset_unknown_bits": sum(unknown for _, unknown in resets),
        "failures": failures,
        "words_checked": min(words for _, words in checks),
    }


def compile_problems(text):
    """Lines of an iverilog log that stop the run, the kit's ifnone notes aside."""
    return [line for line in text.splitlines() if COMPILE_PROBLEM.search(line) and not IFNONE.match(line)]


def run_problems(text):
    return [line for line in text.splitlines() if RUN_PROBLEM.search(line)]


def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_FOLDER
    return [kit / name for name in CELL_MODELS]


def need(paths):
    for path in paths:
        if not Path(path).is_file():
            hint = " (make decoder writes it)" if str(path).endswith(NETLIST) else ""
            raise RunError(f"{path}: no such file{hint}")


def check_table(table):
    """Read the table as the benches do, because $readmemh loads words of another width without a warning."""
    try:
        codetable.read(table)
    except codetable.TableError as error:
        raise RunError(str(error)) from None


def simulate(out, top, run, kind, sources, table, netlist):
    """Compile and run one testbench on one view; returns (failures, count)."""
    name = f"{top}_{run}"
    check_table(table)
    image = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image), "-s", top,
               "-P", f'{top}.TABLE_FILE="{table}"', "-P", f'{top}.RUN="{run}"']
    if netlist:
        command.append("-DNETLIST")
    command += [str(ROOT / "tb" / f"{top}.sv")] + [str(source) for source in sources]

    # Compile
    done = subprocess.run(command, cwd=out, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / f"{name}.compile.log").write_text(log)
    problems = compile_problems(log)
    if done.returncode != 0 or problems or not image.is_file():
        shown = problems[0] if problems else f"exit code {done.returncode}"
        raise RunError(f"{name}: iverilog failed: {shown}; see {out / (name + '.compile.log')}")

    # Run
    done = subprocess.run(["vvp", "-n", str(image)], cwd=out, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (out / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("FAIL "):
            print(line)
    problems = run_problems(log)
    if done.returncode != 0 or problems:
        shown = problems[0] if problems else f"exit code {done.returncode}"
        raise RunError(f"{name}: vvp failed: {shown.strip()}; see {out / (name + '.log')}")
    result = parse_result(log, kind, f"{run}-reset" if kind == "reset" else run)
    label = "unknown bits" if kind == "reset" else "words checked"
    print(f"{name}: {result[0]} failures, {result[1]} {label}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the decoder testbench and reset test on the RTL and the netlist.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/tb")),
                        help="run folder (default: $SIGNOFF_DIR, else build/tb)")
    arguments = parser.parse_args(argv)

    try:
        # Check tools and inputs
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise RunError(f"{tool} is not on PATH")
        table = ROOT / TABLE
        rtl = [ROOT / RTL]
        netlist = [ROOT / NETLIST] + cell_models()
        need([table, ROOT / "tb/decoder_tb.sv", ROOT / "tb/reset_tb.sv"] + rtl + netlist)
        out = arguments.out.resolve()
        out.mkdir(parents=True, exist_ok=True)

        # Every testbench on both views
        checks, resets = [], []
        for run, sources, is_netlist in (("rtl", rtl, False), ("netlist", netlist, True)):
            checks.append(simulate(out, "decoder_tb", run, "check", sources, table, is_netlist))
            resets.append(simulate(out, "reset_tb", run, "reset", sources, table, is_netlist))
        figures = combine(checks, resets)
    except RunError as error:
        print(f"tb/run.py: {error}", file=sys.stderr)
        return 1

    # Figures last
    print("decoder: failures summed over both views and both testbenches, words_checked the smaller of the two views")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
