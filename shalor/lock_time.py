"""Lock and relock times of the logic around the model"""

import pickle
from pathlib import Path

from shalor import logic

EVENTS = ("enable", "lock", "return")


class LockTimeError(logic.LogicError):
    """The trace gave no lock or relock time."""


def read_trace(path):
    """Events as (name, time in s) from a trace file."""
    path = Path(path)
    if not path.is_file():
        raise LockTimeError(f"no trace at {path}")
    events = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in EVENTS:
            raise LockTimeError(f"line {number} of {path.name} cannot be read: {line!r}")
        try:
            time = float(fields[1])
        except ValueError:
            raise LockTimeError(f"line {number} of {path.name} has no time: {line!r}") from None
        if events and time < events[-1][1]:
            raise LockTimeError(f"line {number} of {path.name} goes back in time")
        events.append((fields[0], time))
    return events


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

    Returns a dict with lock_time_us and relock_time_us.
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
    lock_time, relock_time = lock_times(read_trace(trace))
    return {"lock_time_us": lock_time, "relock_time_us": relock_time}
