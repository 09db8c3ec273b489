"""Decks shared between benches"""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

# Folder of the shared runs, beside the benches' folders of one signoff run
FOLDER_NAME = "shared_decks"

# Background decks of one run at once
# Three closed loop runs need three cores for most of a whole run, and the blocks, bank and loop
# benches' other decks share the rest. Twenty of them at the lower priority once held each closed
# run to about half a core.
BACKGROUND_SLOTS = 5

# Spare slots for the head of the queue while a core stands idle
# The closed runs start in the first twelve minutes and hold three cores until the last ten, when
# cores stood idle while decks waited for the five slots. The head of the queue takes a spare slot
# only after it has seen an idle core at every poll for a second, so a dip between two decks does
# not count.
SPARE_SLOTS = 3
IDLE_POLLS = 5
POLL_S = 0.2

# Kernel's line of running tasks
LOAD_LINE = Path("/proc/loadavg")

# Match an absolute path, but not a division such as {vdd/2}
PATH = re.compile(r"(?<![\w)}\]./])/(?:[\w.+-]+/)*[\w.+-]+")

# Match a command that writes a file, and its target
WRITE = re.compile(r"^\s*(?:wrdata|write|wrs2p)\s+(\S+)", re.IGNORECASE)

# Match an include or library line with a relative path
RELATIVE_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?(?![\"']?/)\S", re.IGNORECASE)

# Digests of files already read, by path, size and time
_digests = {}


def share_folder():
    """The share's folder under signoff, or None outside signoff.

    signoff gives each bench and corner a folder NAME/BENCH/CORNER, so the share sits beside the
    benches of one run and is emptied with them.
    """
    if "SIGNOFF_DIR" not in os.environ:
        return None
    return Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent / FOLDER_NAME


@contextmanager
def background_slot(share, slots=BACKGROUND_SLOTS, key=0.0, hint=None, spare=SPARE_SLOTS):
    """Hold one of the run's background slots while a deck runs.

    Decks wait in the order of key, the time by which each should start, and the first takes the
    next slot that frees. A sooner time in the hint file, left there by another bench that waits
    for the same deck, moves the deck up the queue.
    """
    queue = Path(share) / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / ticket_name(min(key, read_hint(hint)))
    ticket.touch()
    try:
        handle, index, ticket = _wait_for_slot(Path(share), queue, ticket, slots, spare, hint)
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def ticket_name(key):
    """A waiting deck's ticket, which sorts by key and then by arrival."""
    return f"{key:016.3f}-{time.time_ns()}-{os.getpid()}-{threading.get_ident()}"


def _wait_for_slot(share, queue, ticket, slots, spare, hint):
    # Wait to head the queue, then for a free slot, or a spare one beside an idle core
    idle_polls = 0
    while True:
        ticket = _follow_hint(ticket, hint)
        if first_waiting(queue) == ticket.name:
            taken = _take_slot(share, range(slots))
            if taken:
                return (*taken, ticket)
            idle_polls = idle_polls + 1 if idle_core() else 0
            if idle_polls >= IDLE_POLLS:
                taken = _take_slot(share, range(slots, slots + spare))
                if taken:
                    return (*taken, ticket)
        else:
            idle_polls = 0
        time.sleep(POLL_S)


def _take_slot(share, indices):
    # Lock the first free slot of indices
    for index in indices:
        handle = open(share / f"slot{index}.lock", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle, index
    return None


def _follow_hint(ticket, hint):
    # Move the ticket to a sooner key that another bench left for the same deck
    key = float(ticket.name.split("-")[0])
    sooner = read_hint(hint)
    if sooner >= key:
        return ticket
    moved = ticket.with_name(f"{sooner:016.3f}-" + ticket.name.split("-", 1)[1])
    os.replace(ticket, moved)
    return moved


def read_hint(hint):
    """The soonest start time left in a hint file, or infinity without one."""
    if hint is None:
        return math.inf
    try:
        return float(Path(hint).read_text())
    except (OSError, ValueError):
        return math.inf


def leave_hint(hint, key):
    """Keep the sooner of key and the hint file's time in the file."""
    hint = Path(hint)
    hint.parent.mkdir(parents=True, exist_ok=True)
    with open(hint.with_suffix(".hint_lock"), "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if key < read_hint(hint):
            partial = hint.with_suffix(".partial")
            partial.write_text(f"{key:.3f}")
            os.replace(partial, hint)


def runnable_tasks(path=LOAD_LINE):
    """Tasks running or ready to run now, from the kernel's load line, or None when unreadable."""
    try:
        return int(Path(path).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return None


def idle_core(cores=None, path=LOAD_LINE):
    """Whether a core stands idle beside the task that asks, which counts itself as running."""
    tasks = runnable_tasks(path)
    cores = cores or os.cpu_count() or 1
    return tasks is not None and tasks <= cores - 1


def first_waiting(queue):
    """The first ticket in the queue, with those of ended processes removed."""
    for name in sorted(path.name for path in Path(queue).iterdir()):
        try:
            os.kill(int(name.split("-")[2]), 0)
        except ProcessLookupError:
            (Path(queue) / name).unlink(missing_ok=True)
            continue
        return name
    return None


def file_digest(path, visiting=()):
    """Digest of a file's text without its comment lines, with the files it names digested too."""
    path = Path(path)
    status = path.stat()
    memo = (str(path), status.st_size, status.st_mtime_ns)
    if memo in _digests:
        return _digests[memo]
    data = path.read_bytes()

    # Digest a binary file as it is
    try:
        text = data.decode()
    except UnicodeDecodeError:
        digest = hashlib.sha256(data).hexdigest()
    else:
        kept = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
        digest = hashlib.sha256(
            _with_digests("\n".join(kept), visiting + (str(path),)).encode()).hexdigest()
    _digests[memo] = digest
    return digest


def _with_digests(text, visiting):
    # Replace each named file by its digest
    def replace(match):
        name = match.group(0)
        if name in visiting or not Path(name).is_file():
            return name
        return "file:" + file_digest(name, visiting)

    return PATH.sub(replace, text)


def deck_key(deck_path, folder, outputs):
    """Key of a run from what it reads, or None when it may write a file outside outputs.

    Outputs count by their names within folder, so one deck written by two benches into their
    own folders gives one key. Every other file that the deck names counts by its content. The
    outputs must already be removed, so that a name that no file holds is an output or unknown.
    """
    folder = Path(folder).resolve()
    text = Path(deck_path).read_text()
    try:
        names = dict(zip((str((folder / name).resolve()) for name in outputs),
                         relative_outputs(folder, outputs)))
    except ValueError:
        return None

    # Refuse a relative include, whose file the key cannot see
    lines = text.splitlines()
    if any(RELATIVE_INCLUDE.match(line) for line in lines):
        return None

    # Refuse a write to a file that is not an output
    for line in lines:
        match = WRITE.match(line)
        if match and str((folder / match.group(1)).resolve()) not in names:
            return None

    # Name outputs by their place in folder, and read every other file
    def replace(match):
        name = match.group(0)
        if name in names:
            return "output:" + names[name]
        if Path(name).is_file():
            return "file:" + file_digest(name)
        raise _Unknown(name)

    try:
        normalised = PATH.sub(replace, text)
    except _Unknown:
        return None
    written = sorted(names.values())
    return hashlib.sha256(json.dumps([normalised, written]).encode()).hexdigest()


class _Unknown(Exception):
    """A path in a deck that is neither an output nor a file."""


class Entry:
    """One shared run: its lock, its outputs and its text."""

    def __init__(self, share, key):
        self.folder = Path(share) / key
        self.lock_path = Path(share) / f"{key}.lock"
        self.handle = None

    def __enter__(self):
        self.lock_path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.lock_path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exception):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        return False

    def record(self):
        """The finished run's record, or None when no run has finished."""
        path = self.folder / "record.json"
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def copy_out(self, folder, outputs):
        """Copy the kept outputs into folder, each written beside its name and moved over it."""
        folder = Path(folder)
        for name in outputs:
            source = self.folder / "outputs" / name
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            with tempfile.NamedTemporaryFile(dir=target.parent, prefix=f".{target.name}.",
                                             delete=False) as handle:
                pass
            shutil.copyfile(source, handle.name)
            os.replace(handle.name, target)

    def keep(self, folder, outputs, text, cpu, origin):
        """Keep a finished run's outputs, text, CPU and folder."""
        folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for name in outputs:
            target = self.folder / "outputs" / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / name, target)
        record = {"text": text, "cpu": cpu, "origin": str(origin), "outputs": list(outputs)}
        partial = self.folder / "record.json.partial"
        partial.write_text(json.dumps(record))
        os.replace(partial, self.folder / "record.json")


def relative_outputs(folder, outputs):
    """Output names relative to folder."""
    folder = Path(folder).resolve()
    return [(folder / name).resolve().relative_to(folder).as_posix() for name in outputs]
