"""ngspice runner"""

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

from shalor import shared_decks

KIT = "ihp-sg13g2"

# Match lines that void a run
ERROR_LINE = re.compile(
    r"\bError\b|\bERROR\b|\berror:|\bFatal\b|\bfailed!|^\s*\.?meas\S*\s.*\bfailed\b"
    r"|Timestep too small|simulation\(s\) aborted|interrupted due to error|iteration limit reached"
    r"|no such vector|no such command|Unable to open|Undefined parameter|can't find model"
    r"|Too (?:few|many) parameters"
)

# Match a transient analysis, in a control block or as a dot card
TRANSIENT_LINE = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)

# Flag dropped lines too, since ngspice only warns and then simulates the circuit without them
DROPPED_LINE = re.compile(r"is not a valid .* line, ignored")

# Match name = number at the start of a line
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#]*)\s*=\s*(\S+)")


# CPU seconds of the last run in each thread
_last = threading.local()

# Niceness of the decks off a bench's critical path
# A whole run shares the eight cores among about twenty simulations. The loop bench's closed run is
# one long serial chain, so the decks that can wait run at a lower priority and fill the cores
# around it, instead of stretching it. At niceness 10 the blocks bench's sweep got a fifth of a core
# for the first 20 minutes of a whole run and would have passed its limit, so the step is milder.
BACKGROUND_NICENESS = 4

# Niceness of the decks that each thread starts
_niceness = threading.local()

# Minutes of work that each thread's chain of decks still holds
_lead = threading.local()

# Time by which the bench should end, at three quarters of its limit
_deadline = None


class SimulationError(RuntimeError):
    """An ngspice run that failed, printed an error or left out a figure."""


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


def niceness():
    """Niceness of the decks that this thread starts."""
    return getattr(_niceness, "value", 0)


@contextlib.contextmanager
def background():
    """Start this thread's decks at the lower priority within the block."""
    previous = niceness()
    _niceness.value = BACKGROUND_NICENESS
    try:
        yield
    finally:
        _niceness.value = previous


def set_deadline(limit_minutes, share=0.75):
    """Set the time by which this bench should end, a share of its limit from now."""
    global _deadline
    _deadline = time.time() + share * limit_minutes * 60


def lead():
    """Minutes of work in this thread's chain of decks."""
    return getattr(_lead, "value", 0.0)


@contextlib.contextmanager
def chain(minutes):
    """Give this thread's decks a chain of about minutes of work, so that they start sooner."""
    previous = lead()
    _lead.value = minutes
    try:
        yield
    finally:
        _lead.value = previous


def chained(minutes, function):
    """The function, with its decks given a chain of about minutes of work."""

    def call(*arguments, **keywords):
        with chain(minutes):
            return function(*arguments, **keywords)

    return call


def start_by():
    """Time by which this thread's next background deck should start."""
    return (_deadline if _deadline is not None else time.time()) - 60 * lead()


def carried(function):
    """The function, to be run in another thread at this thread's niceness and lead."""
    level, minutes = niceness(), lead()

    def call(*arguments, **keywords):
        previous = niceness(), lead()
        _niceness.value, _lead.value = level, minutes
        try:
            return function(*arguments, **keywords)
        finally:
            _niceness.value, _lead.value = previous

    return call


def in_background(function):
    """The function, to be run in another thread with its decks at the lower priority."""

    def call(*arguments, **keywords):
        with background():
            return function(*arguments, **keywords)

    return call


def transient(deck_path):
    """Whether a deck runs a transient."""
    return bool(TRANSIENT_LINE.search(Path(deck_path).read_text()))


def slot(deck_path, share_key=None):
    """One of the run's background slots for a transient at the lower priority, or nothing.

    An AC, noise, DC or operating-point deck takes a few seconds of CPU, and once waited 17 minutes
    for a slot at the head of its bench's chain, so it runs at once.
    """
    share = shared_decks.share_folder()
    if niceness() == 0 or share is None or not transient(deck_path):
        return contextlib.nullcontext()
    hint = None if share_key is None else share / f"{share_key}.start_by"
    return shared_decks.background_slot(share, key=start_by(), hint=hint)


def command(deck_path):
    """ngspice's command line for a deck, behind nice when this thread runs in the background."""
    line = ["ngspice", "-b", str(deck_path)]
    level = niceness()
    return ["nice", "-n", str(level), *line] if level else line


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

    # Run the deck here, unless another bench of this signoff run shares it
    share = shared_decks.share_folder()
    key = None if share is None else shared_decks.deck_key(deck_path, folder, outputs)
    if key is None:
        return _run(deck_path, folder, expected)
    names = shared_decks.relative_outputs(folder, outputs)

    # Leave this bench's start time for the deck, so that a run of it that waits in the queue for
    # another bench with a later time moves up to this one's
    shared_decks.leave_hint(share / f"{key}.start_by", start_by() if niceness() else 0.0)
    with shared_decks.Entry(share, key) as entry:
        record = entry.record()
        if record is None:
            text = _run(deck_path, folder, expected, key)
            entry.keep(folder, names, text, _last.cpu, folder)
            return text

        # Take the outputs of the same deck's finished run
        entry.copy_out(folder, names)
        (folder / f"{deck_path.stem}.log").write_text(record["text"])
        _last.cpu = record["cpu"]
        print(f"ngspice {deck_path.name} in {folder}: the same deck's outputs from "
              f"{record['origin']}, {record['cpu']:.1f} s of CPU there", file=sys.stderr, flush=True)
        return record["text"]


def _run(deck_path, folder, expected, share_key=None):
    # Run ngspice
    print(f"ngspice {deck_path.name} in {folder}", file=sys.stderr, flush=True)
    environment = dict(os.environ, PDK=KIT)
    began = time.monotonic()

    # Capture stdout and stderr apart, because a message on stderr can otherwise land
    # inside a printed figure. Wait with wait4 for this child's own CPU time, which stays
    # right while other threads run simulations too.
    try:
        with tempfile.TemporaryFile("w+", errors="replace") as out, \
                tempfile.TemporaryFile("w+", errors="replace") as err, \
                slot(deck_path, share_key):
            process = subprocess.Popen(command(deck_path), cwd=folder,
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
    """Run independent tasks, each a function that calls run, a few at a time.

    Results come back in the order of tasks. Every task runs to its end, and the first failure is
    raised after all have finished, so no simulation is left running behind an error.
    """
    tasks = list(tasks)
    if workers < 1:
        raise ValueError("workers must be at least 1")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(carried(task)) for task in tasks]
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
