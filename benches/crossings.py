"""Shortest benches at the crossings of the specification's ranges"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

OUT = Path("build/crossings")
CONFIGS = {"phovec": Path("signoff/phovec.toml"), "vm": Path("signoff/vm.toml")}

# Slow MOS with fast passives and the reverse, at the supply that hurts each most, then passives against
# typical MOS. ss_cold with wcs already runs in CI, so the decoder crossing takes ss_cold with bcs.
CORNERS = {
    "ss_cold_1v32_bcs": {"process": "ss", "vdd": 1.32, "temp": -40, "passives": "bcs"},
    "ff_hot_1v08_wcs": {"process": "ff", "vdd": 1.08, "temp": 85, "passives": "wcs"},
    "tt_wcs": {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "wcs"},
    "tt_bcs": {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "bcs"},
    "ss_cold_bcs": {"process": "ss", "vdd": 1.08, "temp": -40, "passives": "bcs"},
}
AC_CROSSINGS = ["ss_cold_1v32_bcs", "ff_hot_1v08_wcs", "tt_wcs", "tt_bcs"]
DECODER_CROSSING = "ss_cold_bcs"
CONFIG_CORNERS = {"phovec": [*AC_CROSSINGS, DECODER_CROSSING], "vm": AC_CROSSINGS}


@dataclass(frozen=True)
class Job:
    config: str
    bench: str
    corner: str

    @property
    def name(self):
        return f"{self.bench}_{self.corner}"


JOBS = [
    *(Job("phovec", "sparam", corner) for corner in AC_CROSSINGS),
    *(Job("vm", "vmcodes", corner) for corner in AC_CROSSINGS),
    Job("phovec", "tran", DECODER_CROSSING),
]


class CrossingsError(RuntimeError):
    pass


@dataclass
class Outcome:
    job: Job
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    fault: str = ""
    log: str = ""
    netlist: str = ""


# Configurations

def corner_table(name):
    corner = CORNERS[name]
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', f"vdd = {corner['vdd']}",
             f"temp = {corner['temp']}"]
    lines += [f'{part} = "{corner["passives"]}"' for part in ("res", "cap", "hbt")]
    return "\n".join(lines)


def write_config(config, folder):
    """A configuration that includes the project's own and adds the crossing corners."""
    text = [f"# {config} with the crossing corners, written by benches/crossings.py", f'include = "{CONFIGS[config]}"',
            f'name = "{config}"', ""]
    text += [corner_table(name) + "\n" for name in CONFIG_CORNERS[config]]
    path = folder / f"{config}.toml"
    path.write_text("\n".join(text))
    return path


def read_rows(path, seen=()):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = Path(path)
    if path.resolve() in seen:
        return []
    try:
        settings = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    included = settings.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += read_rows(other, (*seen, path.resolve()))
    return rows + settings.get("spec", [])


def limit_text(row):
    words = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def rows_at_every_corner(rows, bench):
    """The rows on a bench's figures that hold at every corner, so at a crossing too."""
    return [row for row in rows if row.get("figure", "").startswith(f"{bench}.") and "corners" not in row
            and not row.get("samples")]


# signoff sim output

FIGURES = re.compile(r"\w+=\S+?(, \w+=\S+?)*")


def parse(job, text):
    """Figures, row verdicts, netlist and fault of one signoff sim from what it printed."""
    outcome = Outcome(job)
    label = f"{job.bench} {job.corner}: "
    found = [line[len(label):] for line in text.splitlines() if line.startswith(label)]
    if len(found) != 1:
        tail = " | ".join(text.strip().splitlines()[-3:]) or "nothing"
        outcome.fault = f"signoff printed no result line for {job.bench} at {job.corner} (last lines: {tail})"
        return outcome
    summary = found[0]
    if FIGURES.fullmatch(summary):
        outcome.figures = dict(part.split("=", 1) for part in summary.split(", "))
    else:
        outcome.fault = summary
    for name, status, detail in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", text):
        outcome.rows[name] = (status, detail)
    netlist = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", text)
    outcome.netlist = netlist[1] if netlist else ""
    seen = re.search(r"; see (\S+)$", summary)
    outcome.log = seen[1] if seen else ""
    return outcome


def row_misses(outcome, rows):
    """Rows at every corner that signoff did not find met at this crossing."""
    misses = []
    for row in rows_at_every_corner(rows, outcome.job.bench):
        status, _ = outcome.rows.get(row["name"], ("not judged", ""))
        if not status.startswith("met") and not row.get("stretch"):
            misses.append(f"{row['name']} {status}")
    return misses


# Runs

def command(job, folder, schematic):
    words = ["signoff", "sim", str(folder / f"{job.config}.toml"), job.bench, "--corner", job.corner,
             "--out", str(folder / job.name), "-j", "1"]
    return words + ["--schematic"] * schematic


def run(job, folder, schematic):
    log = folder / f"{job.name}.log"
    words = command(job, folder, schematic)
    print(f"crossings: start {job.bench} at {job.corner}", flush=True)
    try:
        done = subprocess.run(words, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        outcome = Outcome(job, fault=f"signoff did not start: {error}", log=str(log))
        log.write_text(outcome.fault + "\n")
        return outcome
    log.write_text(f"$ {' '.join(words)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    outcome = parse(job, done.stdout + done.stderr)
    outcome.log = outcome.log or str(log)
    if not outcome.fault and done.returncode and not outcome.rows:
        outcome.fault = f"signoff sim exited {done.returncode}"
    state = f"failed: {outcome.fault}" if outcome.fault else f"{len(outcome.figures)} figures"
    print(f"crossings: done {job.bench} at {job.corner}, {state}", flush=True)
    return outcome


# Summary

def summary(outcomes, rows, asked, commit):
    lines = ["# Crossings", "",
             f"Each run is `signoff sim {OUT}/CONFIG.toml BENCH --corner CORNER --out {OUT}/BENCH_CORNER -j 1`"
             f" at commit {commit}. The configurations include signoff/phovec.toml and signoff/vm.toml and add these corners.",
             "", "| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner['passives']} |"
              for name, corner in CORNERS.items()]
    if asked:
        lines += ["", f"Only these runs were made: {', '.join(f'{job.bench}:{job.corner}' for job in asked)}."]
    lines += ["", "## Figures", "", "| Corner | Bench | Netlist | Figure | Value | Row | Limit | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        job = outcome.job
        binding = rows_at_every_corner(rows, job.bench)
        if outcome.fault:
            lines.append(f"| {job.corner} | {job.bench} | {outcome.netlist} | none | | | | run failed |")
        for figure, value in outcome.figures.items():
            judged = [row for row in binding if row["figure"].split(".", 1)[1].lower() == figure.lower()] or [None]
            for row in judged:
                if row is None:
                    cells = ["", "", "no row"]
                else:
                    status = outcome.rows.get(row["name"], ("not judged", ""))[0]
                    cells = [row["name"], limit_text(row), status + " (stretch)" * bool(row.get("stretch"))]
                lines.append("| " + " | ".join([job.corner, job.bench, outcome.netlist, figure, value, *cells]) + " |")
    failed = [outcome for outcome in outcomes if outcome.fault]
    missed = [(outcome, miss) for outcome in outcomes if not outcome.fault for miss in row_misses(outcome, rows)]
    lines += ["", "## Failed runs", ""]
    if failed:
        lines += ["| Corner | Bench | Cause | Log |", "|---|---|---|---|"]
        lines += [f"| {outcome.job.corner} | {outcome.job.bench} | {outcome.fault.replace('|', '/')} | {outcome.log} |"
                  for outcome in failed]
    else:
        lines.append("None.")
    lines += ["", "## Missed rows", ""]
    lines += [f"- {outcome.job.bench} at {outcome.job.corner}: {miss}, see {outcome.log}" for outcome, miss in missed] or ["None."]
    lines += ["", f"{len(outcomes)} runs, {len(failed)} failed, {len(missed)} rows missed."]
    return "\n".join(lines) + "\n", bool(failed or missed)


def select(only):
    """The jobs named as BENCH:CORNER or BENCH, with commas or spaces between them."""
    if not only:
        return JOBS
    chosen = []
    for word in re.split(r"[,\s]+", only.strip()):
        bench, _, corner = word.partition(":")
        matched = [job for job in JOBS if job.bench == bench and corner in ("", job.corner)]
        if not matched:
            known = ", ".join(f"{job.bench}:{job.corner}" for job in JOBS)
            raise CrossingsError(f"--only {word}: no such run; the runs are {known}")
        chosen += [job for job in matched if job not in chosen]
    return chosen


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + " with uncommitted changes" * bool(dirty.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners")
    parser.add_argument("-j", dest="jobs", type=int, default=3, help="runs at once, one ngspice thread each")
    parser.add_argument("--only", default="", help="runs as BENCH:CORNER, with commas between them")
    parser.add_argument("--schematic", action="store_true", help="simulate schematics where a layout is configured")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise CrossingsError("-j needs 1 or more")
        jobs = select(args.only)
        for path in CONFIGS.values():
            if not path.is_file():
                raise CrossingsError(f"{path}: no such configuration; run from the project's root")
        if not shutil.which("signoff"):
            raise CrossingsError("signoff is not on the PATH")
        rows = {config: read_rows(path) for config, path in CONFIGS.items()}
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")

    OUT.mkdir(parents=True, exist_ok=True)
    for config in CONFIGS:
        print(f"crossings: wrote {write_config(config, OUT)}")
    with ThreadPoolExecutor(args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run(job, OUT, args.schematic), jobs))

    text, bad = summary(outcomes, [row for config in rows.values() for row in config], jobs if args.only else [], commit())
    (OUT / "summary.md").write_text(text)
    print(f"crossings: wrote {OUT / 'summary.md'}")
    print(text.rstrip().splitlines()[-1])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
