"""Decks shared between benches"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

# Folder of the shared runs, beside the benches' folders of one signoff run
FOLDER_NAME = "shared_decks"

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
        for name in outputs:
            target = self.folder / "outputs" / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / name, target)
        record = {"text": text, "cpu": cpu, "origin": str(origin), "outputs": list(outputs)}

        # Make the entry's folder here too, since a deck that only prints has no outputs to make it
        self.folder.mkdir(parents=True, exist_ok=True)
        partial = self.folder / "record.json.partial"
        partial.write_text(json.dumps(record))
        os.replace(partial, self.folder / "record.json")


def relative_outputs(folder, outputs):
    """Output names relative to folder."""
    folder = Path(folder).resolve()
    return [(folder / name).resolve().relative_to(folder).as_posix() for name in outputs]
