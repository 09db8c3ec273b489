"""Flow bench"""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "shalor_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
PATH_TYPES = ("max", "min")

# Stage lines of the flow's log
STAGE_LINE = re.compile(r"^Running \S+, stage (\S+)")

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s*(\S+)\s*$")
PERIOD = re.compile(r"^create_clock\b.*\s-period\s+(\S+)")
CLOCK_NAME = re.compile(r"\s-name\s+(\S+)")
CLOCKS = ("pclk", "ref_clk", "div_clk")
DERATE = re.compile(r"^set_timing_derate\b(.*)$")


class FlowError(RuntimeError):
    """The flow bench could not produce its figures."""


def report(text):
    # Report progress on stderr, so stdout carries only figures
    print(f"flow: {text}", file=sys.stderr, flush=True)


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def flow_folder(run, kind):
    """A folder of the flow's work tree: logs, reports or results."""
    return run / "orfs" / kind / PLATFORM / DESIGN / "base"


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(path):
    """Worst slack of each corner and path type in a report_checks report."""
    text = read_report(path)
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise FlowError(f"{path} holds no timing path")
    slacks = {}
    for number, block in enumerate(blocks, start=1):
        corners, types, values = [], [], []
        for line in block.splitlines():
            if found := CORNER_LINE.match(line):
                corners.append(found.group(1))
            elif found := PATH_TYPE_LINE.match(line):
                types.append(found.group(1))
            elif "slack" in line:
                found = SLACK_LINE.match(line)
                if not found:
                    raise FlowError(f"{path}: path {number} has an unparsed slack line: {line.strip()}")
                values.append(float(found.group(1)))
        if len(corners) != 1 or len(types) != 1 or len(values) != 1:
            raise FlowError(f"{path}: path {number} lacks one corner, path type and slack")
        key = (corners[0], types[0])
        slacks[key] = min(values[0], slacks.get(key, values[0]))

    # Require every corner at both setup and hold
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in PATH_TYPES
               if (corner, kind) not in slacks]
    if missing:
        raise FlowError(f"{path} has no path for {', '.join(missing)}")
    return slacks


def worst_slacks(path):
    """Worst setup and hold slack over both corners."""
    slacks = corner_slacks(path)
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold


def route_violations(path):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{path} has no count of router violations")
    return value


def sdc_lines(path):
    # Join continued lines
    return read_report(path).replace("\\\n", " ").splitlines()


def clock_period(path):
    """Longest clock period in the flow's written constraints, with every clock there.

    The row bounds the period that the flow closes, so the slowest clock is the figure. A clock
    left out of the constraints would leave its registers untimed, so each of CLOCKS must be
    created once.
    """
    periods = {}
    for line in sdc_lines(path):
        if found := PERIOD.match(line.strip()):
            name = CLOCK_NAME.search(line)
            if not name:
                raise FlowError(f"{path}: clock without a name: {line.strip()}")
            try:
                period = float(found.group(1))
            except ValueError as error:
                raise FlowError(f"{path}: unparsed clock period: {line.strip()}") from error
            if name.group(1) in periods:
                raise FlowError(f"{path} creates clock {name.group(1)} twice")
            periods[name.group(1)] = period
    missing = [clock for clock in CLOCKS if clock not in periods]
    if missing:
        raise FlowError(f"{path} creates no clock {', '.join(missing)}")
    return max(periods.values())


def derate_pct(path):
    """Least of the early and late derates in the flow's written constraints, in percent."""
    early, late = [], []
    for line in sdc_lines(path):
        found = DERATE.match(line.strip())
        if not found:
            continue
        words = found.group(1).split()
        try:
            factor = float(words[-1])
        except (ValueError, IndexError) as error:
            raise FlowError(f"{path}: unparsed derate: {line.strip()}") from error
        if "-early" in words:
            early.append(100 * (1 - factor))
        elif "-late" in words:
            late.append(100 * (factor - 1))
        else:
            raise FlowError(f"{path}: derate neither early nor late: {line.strip()}")
    if not early or not late:
        raise FlowError(f"{path} lacks an early or a late derate")
    return min(early + late)


def run_flow(run):
    """Run the flow script, its output to a log, its stages to stderr."""
    log = run / "flow.log"
    report(f"running {SCRIPT.relative_to(ROOT)}, log in {log}")
    with open(log, "w") as stream:
        try:
            # Run the flow at the normal priority, because at the lower one its router got
            # two fifths of a core in a whole run and took three quarters of the flow's limit
            process = subprocess.Popen([str(SCRIPT)], stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, cwd=ROOT)
        except OSError as error:
            raise FlowError(f"cannot start {SCRIPT}: {error.strerror}") from error
        for line in process.stdout:
            stream.write(line)
            if found := STAGE_LINE.match(line):
                report(f"stage {found.group(1)}")
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit status {process.returncode}, see {log}")


def figures(run):
    """The five figures from the flow's reports."""
    reports = flow_folder(run, "reports")
    logs = flow_folder(run, "logs")
    results = flow_folder(run, "results")
    setup, hold = worst_slacks(reports / "6_corner_checks.rpt")
    return {
        "setup_slack_ns": f"{setup:.3f}",
        "hold_slack_ns": f"{hold:.3f}",
        "route_violations": f"{route_violations(logs / '5_2_route.json')}",
        "clock_period_ns": f"{clock_period(results / '6_final.sdc'):g}",
        "derate_pct": f"{derate_pct(results / '6_final.sdc'):.2f}",
    }


def main():
    run = run_folder()
    started = time.monotonic()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(run)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    report(f"flow done in {(time.monotonic() - started) / 60:.1f} minutes, "
           f"{cpu / 60:.1f} CPU-minutes")

    # Read every figure before printing any
    values = figures(run)
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
