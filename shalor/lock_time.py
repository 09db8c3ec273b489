"""Lock and relock times of the logic around the model"""

import pickle
from pathlib import Path

from shalor import logic

EVENTS = ("enable", "lock", "return")
COUNT = "count"


class LockTimeError(logic.LogicError):
    """The trace gave no lock or relock time."""


def _fields(path):
    """Numbered fields of each line of a trace file."""
    path = Path(path)
    if not path.is_file():
        raise LockTimeError(f"no trace at {path}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        yield number, line, line.split()


def _number(path, number, line, text):
    try:
        return float(text)
    except ValueError:
        raise LockTimeError(f"line {number} of {Path(path).name} has no number: {line!r}") from None


def read_trace(path):
    """Events as (name, time in s) from a trace file, without its count line."""
    events = []
    for number, line, fields in _fields(path):
        if len(fields) == 3 and fields[0] == COUNT:
            continue
        if len(fields) != 2 or fields[0] not in EVENTS:
            raise LockTimeError(f"line {number} of {Path(path).name} cannot be read: {line!r}")
        time = _number(path, number, line, fields[1])
        if events and time < events[-1][1]:
            raise LockTimeError(f"line {number} of {Path(path).name} goes back in time")
        events.append((fields[0], time))
    return events


def read_first_count(path):
    """Time in s and vctrl in V at the start of the search's first count, from its one count line."""
    counts = []
    for number, line, fields in _fields(path):
        if fields and fields[0] == COUNT:
            if len(fields) != 3:
                raise LockTimeError(f"line {number} of {Path(path).name} cannot be read: {line!r}")
            counts.append((_number(path, number, line, fields[1]), _number(path, number, line, fields[2])))
    if len(counts) != 1:
        raise LockTimeError(f"{Path(path).name} holds {len(counts)} count lines, not one")
    return counts[0]


def first_count_figures(events, count, vmid):
    """Enable to the first count in us, vctrl there in V, and its error from vmid in mV."""
    if not events or events[0][0] != "enable":
        raise LockTimeError("the trace does not start with an enable")
    enabled = events[0][1]
    time, vctrl = count
    if time < enabled:
        raise LockTimeError(f"the first count at {time:g} s comes before the enable at {enabled:g} s")
    return {"first_count_us": (time - enabled) * 1e6, "first_count_vctrl_v": vctrl,
            "first_count_offset_mv": (vctrl - vmid) * 1e3}


def lock_times(events):
    """Enable to the first lock flag, and the worst return to the next lock flag, in us."""
    names = [name for name, _ in events]
    if names[:2] != ["enable", "lock"]:
        raise LockTimeError("the trace does not start with an enable and its lock")
    lock_time = events[1][1] - events[0][1]

    # Pair each return with the lock that follows it
    relocks = []
    rest = events[2:]
    if not rest:
        raise LockTimeError("the trace holds no reference return")
    if len(rest) % 2:
        raise LockTimeError("a reference return has no lock after it")
    for (first, returned), (second, locked) in zip(rest[::2], rest[1::2]):
        if (first, second) != ("return", "lock"):
            raise LockTimeError(f"expected a return and its lock, found {first} and {second}")
        relocks.append(locked - returned)
    return lock_time * 1e6, max(relocks) * 1e6


def lock_and_relock(parameters, folder):
    """Cold start and 8 reference losses of 10 us around the RTL, at these parameters.

    Returns a dict with lock_time_us, relock_time_us, and the time and vctrl of the search's first
    count.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "parameters.pickle"
    trace = folder / "lock_trace.txt"
    source.write_bytes(pickle.dumps(parameters))
    if trace.exists():
        trace.unlink()

    # Run the timing case and read its trace
    results = logic.run_cocotb(folder, "timing", extra_env={
        "SHALOR_LOGIC_PARAMETERS": str(source), "SHALOR_LOGIC_TRACE": str(trace)})
    run, failed = logic.case_results(results)
    if failed:
        raise LockTimeError(f"the timing case failed: {', '.join(failed)}")
    events = read_trace(trace)
    lock_time, relock_time = lock_times(events)

    # Filter at the first count, against the precharge's target
    count = first_count_figures(events, read_first_count(trace), parameters.vmid_v)
    return {"lock_time_us": lock_time, "relock_time_us": relock_time, **count}
