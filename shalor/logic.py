"""Logic bench"""

import argparse
import contextlib
import copy
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shalor import registered_outputs, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("shalor_*.sv"))
TESTS = ROOT / "tests" / "logic"
TOP = "shalor_ctrl"

# Groups of cases run side by side, about three minutes each
# The last group takes every case that the others leave, so no case can fall between them.
CASE_GROUPS = {
    "across_period": "loss_across_period_",
    "search_window": "loss_in_search_window_",
    "others": "^(?!.*(loss_across_period_|loss_in_search_window_))",
}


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


def registered_outputs_check(folder):
    """Synthesise the logic and count the analog controls that are not taken from flip-flops."""
    netlist = folder / "shalor_ctrl.json"
    try:
        registered_outputs.synthesise(netlist)
        failing = registered_outputs.check(registered_outputs.read_module(netlist))
    except registered_outputs.OutputError as error:
        raise LogicError(str(error)) from None
    for label, reason in failing.items():
        report(f"{label} {reason}")
    return len(failing)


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


def build_rtl(build):
    """Compile the RTL once; returns the runner that holds the build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     build_args=["-Wno-timescale"], always=True)
    except (SystemExit, RuntimeError) as stop:
        raise LogicError(f"the RTL does not build: {stop}") from None
    return runner


def run_module(built, build, folder, module, testcase=None, test_filter=None, extra_env=None):
    """Run one cocotb module on the built RTL in its own folder; returns the results file."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / f"{module}.results.xml"
    if results.exists():
        results.unlink()

    # Copy the runner, because each run keeps its own settings in it
    runner = copy.deepcopy(built)
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, testcase=testcase,
                    test_filter=test_filter, build_dir=build, test_dir=folder,
                    results_xml=str(results), extra_env=dict(extra_env or {}))
    except (SystemExit, RuntimeError) as stop:
        raise LogicError(f"the simulator stopped: {stop}") from None
    return results


def run_cocotb(folder, module, testcase=None, extra_env=None):
    """Build the RTL and run one cocotb module on it; returns the results file."""
    reach_cases()
    folder = Path(folder).resolve()
    with output_to_stderr():
        built = build_rtl(folder / "sim")
        return run_module(built, folder / "sim", folder, module, testcase=testcase,
                          extra_env=extra_env)


def run_groups(folder, module, groups, workers):
    """Build the RTL once and run the groups of cases side by side, workers simulators at once.

    groups maps a folder name to a cocotb test filter. Returns the results files in that order.
    """
    reach_cases()
    folder = Path(folder).resolve()
    with output_to_stderr():
        built = build_rtl(folder / "sim")
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_module, built, folder / "sim", folder / name, module,
                                   test_filter=pattern) for name, pattern in groups.items()]
            return [future.result() for future in futures]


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


def gathered_results(files):
    """Cases run and failed over several results files, each case run exactly once."""
    run, failed = [], []
    for path in files:
        names, missed = case_results(path)
        run += names
        failed += missed
    repeated = sorted({name for name in run if run.count(name) > 1})
    if repeated:
        raise LogicError(f"cases run in more than one group: {', '.join(repeated)}")
    return run, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=spice.worker_count, required=True,
                        help="groups of cases simulated at once")
    parser.add_argument("--case", help="run one case by name")
    arguments = parser.parse_args(argv)
    folder = work_folder()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Reset test
    report("running the reset test")
    unknown = reset_test(folder)
    failed = [] if unknown == 0 else ["reset_test"]

    # Controls to the analog blocks from flip-flops, on the synthesised netlist
    report("checking that the controls to the analog blocks come from flip-flops")
    combinational = registered_outputs_check(folder)
    if combinational:
        failed.append("registered_outputs")

    # Cases around the model, in three groups side by side, or one case alone
    if arguments.case:
        report(f"running the case {arguments.case}")
        files = [run_cocotb(folder, "cases", testcase=arguments.case)]
    else:
        report(f"running the cases around the model in {len(CASE_GROUPS)} groups, "
               f"{arguments.workers} at once")
        files = run_groups(folder, "cases", CASE_GROUPS, arguments.workers)
    run, missed = gathered_results(files)
    failed += missed
    for name in missed:
        print(f"logic: failed case {name}", file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    report(f"{len(run) + 2} cases in {cpu:.0f} CPU-seconds")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(run) + 2}")
    print(f"unknown_outputs = {unknown}")
    print(f"combinational_outputs = {combinational}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
