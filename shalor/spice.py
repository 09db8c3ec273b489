"""ngspice runner"""

import argparse
import contextlib
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"

# Match lines that void a run
ERROR_LINE = re.compile(
    r"\bError\b|\bERROR\b|\berror:|\bFatal\b|\bfailed!|^\s*\.?meas\S*\s.*\bfailed\b"
    r"|Timestep too small|simulation\(s\) aborted|interrupted due to error|iteration limit reached"
    r"|no such vector|no such command|Unable to open|Undefined parameter|can't find model"
    r"|Too (?:few|many) parameters"
)

# Flag dropped lines too, since ngspice only warns and then simulates the circuit without them
DROPPED_LINE = re.compile(r"is not a valid .* line, ignored")

# Match name = number at the start of a line
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#]*)\s*=\s*(\S+)")


# CPU seconds of the last run in each thread
_last = threading.local()

# Whether this thread's decks take the next free worker first
_foremost = threading.local()

# Workers of this bench, or None outside a bench
_workers = None


class SimulationError(RuntimeError):
    """An ngspice run that failed, printed an error or left out a figure."""


class Workers:
    """A fixed number of ngspice runs at once, taken first by the decks of a foremost thread."""

    def __init__(self, count):
        if count < 1:
            raise ValueError("a bench needs at least one worker")
        self.count = count
        self.busy = 0
        self.foremost_waiting = 0
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def taken(self, foremost=False):
        """Hold one worker while the block runs."""
        with self.condition:
            self.foremost_waiting += foremost
            try:
                self.condition.wait_for(
                    lambda: self.busy < self.count and (foremost or not self.foremost_waiting))
            finally:
                self.foremost_waiting -= foremost
            self.busy += 1

            # Wake the others, since a foremost thread no longer waits
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.busy -= 1
                self.condition.notify_all()


def set_workers(count):
    """Run at most count decks of this bench at once."""
    global _workers
    _workers = Workers(count)


def worker():
    """One of the bench's workers for a deck, or nothing outside a bench."""
    if _workers is None:
        return contextlib.nullcontext()
    return _workers.taken(getattr(_foremost, "value", False))


@contextlib.contextmanager
def foremost():
    """Give this thread's decks the next free worker before the decks of other threads.

    A bench whose critical path is one serial chain, such as the loop bench's preset and closed
    runs, marks that chain, so that it never waits behind a queue of decks off the path.
    """
    previous = getattr(_foremost, "value", False)
    _foremost.value = True
    try:
        yield
    finally:
        _foremost.value = previous


def worker_count(text):
    """A count of workers from the command line, at least 1."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"workers must be a whole number, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"workers must be at least 1, not {count}")
    return count


def bench_parser(description):
    """A parser of a bench's command line, which must give the bench's number of workers."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--workers", type=worker_count, required=True,
                        help="decks of this bench run at once, one ngspice thread each")
    return parser


def bench_arguments(description, argv=None):
    """Parse a bench's command line and set its workers."""
    arguments = bench_parser(description).parse_args(argv)
    set_workers(arguments.workers)
    return arguments


def errors(text):
    """The lines of ngspice output that mark an error."""
    return [
        line.strip()
        for line in text.splitlines()
        if ERROR_LINE.search(line) or DROPPED_LINE.search(line)
    ]


def copy_start_up(init, folder):
    """Place the kit's start-up file in folder without ever leaving it part-written.

    Runs that share a folder start side by side, and ngspice reads .spiceinit as it starts, so a
    copy made in place can be read while it is still empty. The file is written beside its name and
    moved over it in one step, and left alone when it already holds the kit's text.
    """
    target = Path(folder) / ".spiceinit"
    text = Path(init).read_bytes()
    if target.is_file() and target.read_bytes() == text:
        return

    # Write beside the name, then move over it
    with tempfile.NamedTemporaryFile(dir=folder, prefix=".spiceinit.", delete=False) as handle:
        handle.write(text)
    os.replace(handle.name, target)


def run(deck_path, folder, outputs=()):
    """Run `ngspice -b` on a deck in folder and return its text output.

    outputs names files, relative to folder, that the deck must write. They are removed before the
    run so that a file left by an earlier run cannot pass for a new one.
    """
    deck_path = Path(deck_path).resolve()
    folder = Path(folder)
    if not deck_path.is_file():
        raise SimulationError(f"deck {deck_path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the kit's start-up file
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    init = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"kit start-up file {init} does not exist")
    copy_start_up(init, folder)

    # Remove stale outputs
    expected = [folder / name for name in outputs]
    for path in expected:
        path.unlink(missing_ok=True)

    # Wait for one of the bench's workers
    with worker():
        return _run(deck_path, folder, expected)


def _run(deck_path, folder, expected):
    # Run ngspice
    print(f"ngspice {deck_path.name} in {folder}", file=sys.stderr, flush=True)
    environment = dict(os.environ, PDK=KIT)
    began = time.monotonic()

    # Capture stdout and stderr apart, because a message on stderr can otherwise land
    # inside a printed figure. Wait with wait4 for this child's own CPU time, which stays
    # right while other threads run simulations too.
    try:
        with tempfile.TemporaryFile("w+", errors="replace") as out, \
                tempfile.TemporaryFile("w+", errors="replace") as err:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=folder,
                                       env=environment, stdin=subprocess.DEVNULL, stdout=out,
                                       stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            out.seek(0)
            err.seek(0)
            text = out.read() + err.read()
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from error
    _last.cpu = usage.ru_utime + usage.ru_stime

    # Save the log
    log = folder / f"{deck_path.stem}.log"
    log.write_text(text)
    print(
        f"ngspice {deck_path.name} exit {process.returncode} after "
        f"{time.monotonic() - began:.1f} s, {_last.cpu:.1f} s of CPU",
        file=sys.stderr,
        flush=True,
    )

    # Collect every problem
    problems = []
    if process.returncode != 0:
        problems.append(f"exit code {process.returncode}")
    problems += errors(text)
    problems += [f"output {path} is missing or empty" for path in expected if not _written(path)]
    if problems:
        shown = "; ".join(problems[:6])
        raise SimulationError(f"ngspice {deck_path.name} failed: {shown} (log in {log})")
    return text


def last_cpu():
    """CPU seconds of the last ngspice run made in this thread."""
    cpu = getattr(_last, "cpu", None)
    if cpu is None:
        raise SimulationError("no ngspice run has finished in this thread")
    return cpu


def run_all(tasks, workers=2):
    """Run independent tasks, each a function that calls run, up to workers at a time.

    The bench's own workers still bound the decks that run at once across every such call. Results
    come back in the order of tasks. Every task runs to its end, and the first failure is
    raised after all have finished, so no simulation is left running behind an error.
    """
    tasks = list(tasks)
    if workers < 1:
        raise ValueError("workers must be at least 1")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task) for task in tasks]
        outcomes = []
        for future in futures:
            try:
                outcomes.append((future.result(), None))
            except Exception as error:  # re-raised below, after the others have finished
                outcomes.append((None, error))
    for _, error in outcomes:
        if error is not None:
            raise error
    return [result for result, _ in outcomes]


def _written(path):
    # Check a non-empty file
    return path.is_file() and path.stat().st_size > 0


def figures(text, names=None):
    """Parse lines of the form `name = number` into a dict.

    With names, returns exactly those and raises when one is missing, printed twice or not a finite
    number. Without names, every such line counts as requested.
    """
    wanted = None if names is None else list(names)
    if wanted is not None and not wanted:
        raise SimulationError("no figure names requested")

    # Parse requested lines
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if wanted is not None and name not in wanted:
            continue
        if name in found:
            raise SimulationError(f"figure {name} is printed twice")
        found[name] = _finite(name, value)

    # Check every requested figure
    if wanted is not None:
        missing = [name for name in wanted if name not in found]
        if missing:
            raise SimulationError(f"figures not printed: {', '.join(missing)}")
        return {name: found[name] for name in wanted}
    if not found:
        raise SimulationError("no figures printed")
    return found


def _finite(name, value):
    # Parse one value
    try:
        number = float(value)
    except ValueError:
        raise SimulationError(f"figure {name} = {value} is not a number") from None
    if not math.isfinite(number):
        raise SimulationError(f"figure {name} = {value} is not finite")
    return number


def signoff_inputs(bench):
    """Header, cells netlist, run folder and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run this bench through signoff")
