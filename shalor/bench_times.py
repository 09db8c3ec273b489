"""Bench times of a sign-off run"""

import argparse
import sys
from pathlib import Path


class BenchTimeError(RuntimeError):
    """A run folder whose bench times cannot be read."""


def bench_minutes(folder):
    """Minutes from a bench's first command file to the last file it wrote, in one corner's folder.

    signoff writes each command line to a .cmd file as the command starts and never again, so the
    earliest of them marks the bench's start, and the newest file under the folder its end.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchTimeError(f"{folder} is not a folder")
    files = [path for path in folder.rglob("*") if path.is_file()]
    commands = [path for path in files if path.suffix == ".cmd"]
    if not commands:
        raise BenchTimeError(f"{folder} holds no command file, so its start is unknown")
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in files)
    return (end - start) / 60


def run_times(run_folder):
    """(bench, corner, minutes) for every corner folder of a configuration's spec check."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise BenchTimeError(f"{spec} does not exist, so the spec check left no benches")
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise BenchTimeError(f"{spec} holds no bench folder")
    times = []
    for bench in benches:
        corners = sorted(path for path in bench.iterdir() if path.is_dir())
        if not corners:
            raise BenchTimeError(f"{bench} holds no corner folder")
        times += [(bench.name, corner.name, bench_minutes(corner)) for corner in corners]
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="a configuration's folder under build/signoff")
    arguments = parser.parse_args()

    # Print one line a bench and corner
    try:
        times = run_times(arguments.run_folder)
    except BenchTimeError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    for bench, corner, minutes in times:
        print(f"bench_time {bench} {corner} = {minutes:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
