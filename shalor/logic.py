"""Logic bench"""

import argparse
import contextlib
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("shalor_*.sv"))
TESTS = ROOT / "tests" / "logic"
TOP = "shalor_ctrl"


class LogicError(RuntimeError):
    """The logic bench could not produce its figures."""


def report(text):
    # Report progress on stderr, so stdout carries only figures
    print(f"logic: {text}", file=sys.stderr, flush=True)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reach_cases():
    # Reach the model and the cases, which the runner finds through this process's own path
    for folder in (str(ROOT), str(TESTS)):
        if folder not in sys.path:
            sys.path.append(folder)


def reset_test(folder):
    """Icarus reset test; returns the count of unknown output bits."""
    image = folder / "reset_test.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                       *map(str, RTL), str(TESTS / "reset_test.sv")]
    built = subprocess.run(compile_command, capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise LogicError(f"the reset test does not compile: {built.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    for line in run.stdout.splitlines():
        if line.startswith("reset:"):
            report(line[len("reset: "):])
    return unknown_outputs(run.stdout, run.returncode)


def unknown_outputs(text, returncode):
    """Count printed by the reset test, which must be present and agree with its exit code."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} unknown_outputs lines, 1 expected")
    count = int(found[0])
    if (count == 0) != (returncode == 0):
        raise LogicError(f"the reset test counted {count} unknown bits and exited {returncode}")
    return count


@contextlib.contextmanager
def output_to_stderr():
    # Send the simulator's log to stderr, so stdout carries only figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def run_cocotb(folder, module, testcase=None, extra_env=None):
    """Build the RTL and run one cocotb module on it; returns the results file."""
    from cocotb_tools.runner import get_runner

    reach_cases()
    folder = Path(folder).resolve()
    results = folder / f"{module}.results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    with output_to_stderr():
        try:
            runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim",
                         timescale=("1ps", "1ps"), build_args=["-Wno-timescale"], always=True)
            runner.test(hdl_toplevel=TOP, test_module=module, testcase=testcase,
                        build_dir=folder / "sim", test_dir=folder, results_xml=str(results),
                        extra_env=dict(extra_env or {}))
        except (SystemExit, RuntimeError) as stop:
            raise LogicError(f"the simulator stopped: {stop}") from None
    return results


def case_results(results):
    """Names of the cases run and of those that failed, from the xUnit file."""
    if not Path(results).is_file():
        raise LogicError(f"no results file at {results}")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise LogicError(f"the results file cannot be read: {error}") from None
    run, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError("a result has no case name")
        run.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not run:
        raise LogicError("the results file lists no case")
    return run, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="run one case by name")
    arguments = parser.parse_args()
    folder = work_folder()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Reset test
    report("running the reset test")
    unknown = reset_test(folder)
    failed = [] if unknown == 0 else ["reset_test"]

    # Cases around the model
    report("running the cases around the model")
    results = run_cocotb(folder, "cases", testcase=arguments.case)
    run, missed = case_results(results)
    failed += missed
    for name in missed:
        print(f"logic: failed case {name}", file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    report(f"{len(run) + 1} cases in {cpu:.0f} CPU-seconds")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(run) + 1}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
