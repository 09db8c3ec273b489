"""Bench time tests"""

import os

import pytest

from shalor.bench_times import BenchTimeError, bench_minutes, main, run_times


def write(path, seconds):
    # Write a file with a given modification time
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))


# bench_minutes


def test_minutes_from_command_to_last_file(tmp_path):
    write(tmp_path / "command.log.cmd", 1000.0)
    write(tmp_path / "command.log", 1000.0 + 180.0)
    assert bench_minutes(tmp_path) == pytest.approx(3.0, abs=1e-6)


def test_minutes_take_the_newest_file_below(tmp_path):
    write(tmp_path / "command.log.cmd", 1000.0)
    write(tmp_path / "command.log", 1060.0)
    write(tmp_path / "loop" / "closed.log", 1240.0)
    assert bench_minutes(tmp_path) == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1000.0, 1300.0), (1300.0, 1000.0)])
def test_minutes_start_at_the_earliest_command(tmp_path, first, second):
    write(tmp_path / "run.log.cmd", first)
    write(tmp_path / "post.log.cmd", second)
    write(tmp_path / "post.log", 1600.0)
    assert bench_minutes(tmp_path) == pytest.approx(10.0, abs=1e-6)


def test_minutes_fail_without_a_command_file(tmp_path):
    write(tmp_path / "command.log", 1000.0)
    with pytest.raises(BenchTimeError, match="no command file"):
        bench_minutes(tmp_path)


def test_minutes_fail_on_a_missing_folder(tmp_path):
    with pytest.raises(BenchTimeError, match="not a folder"):
        bench_minutes(tmp_path / "absent")


# run_times


def test_run_times_list_every_corner(tmp_path):
    write(tmp_path / "spec" / "loop" / "typ" / "command.log.cmd", 0.0)
    write(tmp_path / "spec" / "loop" / "typ" / "command.log", 600.0)
    write(tmp_path / "spec" / "loop" / "slow" / "command.log.cmd", 0.0)
    write(tmp_path / "spec" / "loop" / "slow" / "command.log", 1200.0)
    write(tmp_path / "spec" / "table.md", 1300.0)
    assert run_times(tmp_path) == [("loop", "slow", pytest.approx(20.0)),
                                   ("loop", "typ", pytest.approx(10.0))]


def test_run_times_fail_without_spec(tmp_path):
    with pytest.raises(BenchTimeError, match="does not exist"):
        run_times(tmp_path)


def test_run_times_fail_on_a_bench_without_corners(tmp_path):
    (tmp_path / "spec" / "loop").mkdir(parents=True)
    with pytest.raises(BenchTimeError, match="no corner folder"):
        run_times(tmp_path)


def test_main_prints_and_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path / "spec" / "pump" / "typ" / "command.log.cmd", 0.0)
    write(tmp_path / "spec" / "pump" / "typ" / "command.log", 90.0)
    monkeypatch.setattr("sys.argv", ["bench_times", str(tmp_path)])
    assert main() == 0
    assert "bench_time pump typ = 1.5 min" in capsys.readouterr().out

    # Fail on a folder with no spec check
    monkeypatch.setattr("sys.argv", ["bench_times", str(tmp_path / "spec" / "pump")])
    assert main() == 1

