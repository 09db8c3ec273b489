"""ngspice runner tests"""

import threading
import time
from pathlib import Path

import pytest

from shalor.measure import read_wrdata
from shalor import spice
from shalor.spice import SimulationError, errors, figures, run

CASES = Path(__file__).parent / "cases"


# run


def test_run_divider(tmp_path):
    text = run(CASES / "divider.sp", tmp_path, outputs=["divider.txt"])

    # Expect a third of the supply and ngspice's negative source current
    result = figures(text, ["vmid", "supply"])
    assert result["vmid"] == pytest.approx(1.2 / 3, rel=1e-6)
    assert result["supply"] == pytest.approx(-1.2 / 3e3, rel=1e-6)

    # Read the sweep it wrote
    sweep = read_wrdata(tmp_path / "divider.txt")
    assert sweep["v(mid)"] == pytest.approx(sweep["v-sweep"] / 3, abs=1e-9)
    assert (tmp_path / ".spiceinit").is_file()
    assert (tmp_path / "divider.log").read_text() == text


@pytest.mark.parametrize(
    "deck, message",
    [
        ("divider_syntax.sp", "not a valid resistor instance line"),
        ("divider_unknown_cell.sp", "exit code 1"),
        ("divider_failed_measure.sp", "failed!"),
    ],
)
def test_run_raises_on_bad_deck(tmp_path, deck, message):
    with pytest.raises(SimulationError, match=message):
        run(CASES / deck, tmp_path)


def test_run_raises_on_missing_output(tmp_path):
    with pytest.raises(SimulationError, match="absent.txt is missing"):
        run(CASES / "divider.sp", tmp_path, outputs=["divider.txt", "absent.txt"])


def test_run_removes_stale_output(tmp_path):
    # Leave a file that the deck does not write
    (tmp_path / "stale.txt").write_text("left by an earlier run\n")
    with pytest.raises(SimulationError, match="stale.txt is missing"):
        run(CASES / "divider.sp", tmp_path, outputs=["stale.txt"])


def test_start_up_file_kept_when_unchanged(tmp_path):
    init = tmp_path / "kit.spiceinit"
    init.write_text("set ngbehavior=hsa\n")
    folder = tmp_path / "run"
    folder.mkdir()

    # Copy once, then again over the same text
    spice.copy_start_up(init, folder)
    first = (folder / ".spiceinit").stat().st_ino
    spice.copy_start_up(init, folder)
    assert (folder / ".spiceinit").stat().st_ino == first
    assert (folder / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_start_up_file_replaced_whole(tmp_path):
    init = tmp_path / "kit.spiceinit"
    init.write_text("set ngbehavior=hsa\nosdi psp103.osdi\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("left by an older kit\n")

    # Hold the old file open as a starting ngspice would
    with open(folder / ".spiceinit") as reader:
        spice.copy_start_up(init, folder)
        assert reader.read() == "left by an older kit\n"
    assert (folder / ".spiceinit").read_text() == init.read_text()
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]


def test_start_up_file_missing_kit_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.copy_start_up(tmp_path / "absent", tmp_path)


def test_run_raises_on_missing_deck(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        run(CASES / "absent.sp", tmp_path)


def test_run_raises_without_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        run(CASES / "divider.sp", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="start-up file"):
        run(CASES / "divider.sp", tmp_path)


# errors


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 mid 0 nosuchcell",
        "ERROR: fatal error in ngspice, exit(1)",
        "Error on line 3 or its substitute:",
        " meas dc never when v(mid)=5 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
        "run simulation(s) aborted",
        'Too many parameters for subcircuit type "sg13g2_inv_1" (instance: xx1)',
        "Warning: 'r1 top mid' is not a valid resistor instance line, ignored!",
    ],
)
def test_errors_found(line):
    assert errors(f"Circuit: test\n{line}\nNote: done\n") == [line.strip()]


@pytest.mark.parametrize(
    "line",
    [
        "phase_error = 1.2e-12",
        "Warning: Dynamic gmin stepping failed",
        "Note: Simulation executed from .control section",
        "tpd                 =  1.263498e-11 targ=  1.226350e-10 trig=  1.100000e-10",
    ],
)
def test_errors_pass_clean_lines(line):
    assert errors(line) == []


# figures


def test_figures_measure_line():
    text = "No. of Data Rows : 13\ntpd                 =  1.26e-11 targ=  1.22e-10 trig=  1.10e-10\n"
    assert figures(text, ["tpd"]) == {"tpd": pytest.approx(1.26e-11)}


def test_figures_all_lines():
    text = "vmid = 4.0e-01\nv(xdut.out) = -2.5e-3\nDoing analysis at TEMP = 27.0\n"
    assert figures(text) == {"vmid": pytest.approx(0.4), "v(xdut.out)": pytest.approx(-2.5e-3)}


def test_figures_ignores_unrequested():
    text = "vmid = 0.4\nlabel = some text\nvmid_high = 0.9\n"
    assert figures(text, ["vmid"]) == {"vmid": pytest.approx(0.4)}


@pytest.mark.parametrize(
    "text, names, message",
    [
        ("vmid = 0.4\nvmid = 0.5\n", ["vmid"], "twice"),
        ("vmid = 0.4\nvmid = 0.5\n", None, "twice"),
        ("vmid = failed\n", ["vmid"], "not a number"),
        ("vmid = nan\n", ["vmid"], "not finite"),
        ("vmid = 0.4\n", ["vmid", "supply"], "not printed: supply"),
        ("Note: nothing here\n", None, "no figures"),
        ("", ["vmid"], "not printed"),
        ("vmid = 0.4\n", [], "no figure names"),
    ],
)
def test_figures_garbled(text, names, message):
    with pytest.raises(SimulationError, match=message):
        figures(text, names)


def test_signoff_inputs_reads_the_bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    header, netlist, folder, vdd = spice.signoff_inputs("loop")
    assert header.name == "header.spice" and netlist.name == "cells.spice"
    assert folder == tmp_path
    assert vdd == 1.14


def test_signoff_inputs_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        spice.signoff_inputs("blocks")


def test_run_all_keeps_the_order_of_its_tasks():
    print("running three tasks two at a time")
    def task(value, pause):
        def work():
            time.sleep(pause)
            return value
        return work

    assert spice.run_all([task(1, 0.05), task(2, 0.0), task(3, 0.01)], workers=2) == [1, 2, 3]


def test_run_all_raises_a_failure_after_the_rest_finish():
    print("checking that one failed task fails the set")
    finished = []

    def good():
        finished.append(True)
        return 1

    def bad():
        raise spice.SimulationError("deck failed")

    with pytest.raises(spice.SimulationError):
        spice.run_all([bad, good, good], workers=1)
    assert len(finished) == 2


def test_last_cpu_belongs_to_the_thread_that_ran(tmp_path):
    print("timing one divider run and checking another thread has no time")
    run(CASES / "divider.sp", tmp_path, outputs=["divider.txt"])
    assert 0.0 < spice.last_cpu() < 60.0
    with pytest.raises(SimulationError):
        spice.run_all([spice.last_cpu], workers=1)


# workers


def wait_until(condition, seconds=5.0):
    # Poll a condition until it holds
    end = time.monotonic() + seconds
    while not condition():
        if time.monotonic() > end:
            raise AssertionError("the condition never held")
        time.sleep(0.005)


def most_at_once(workers, tasks):
    # Run tasks that each hold a worker for a moment, and count the most held at once
    lock = threading.Lock()
    held = {"now": 0, "most": 0}

    def task():
        with workers.taken():
            with lock:
                held["now"] += 1
                held["most"] = max(held["most"], held["now"])
            time.sleep(0.05)
            with lock:
                held["now"] -= 1

    spice.run_all([task] * tasks, workers=tasks)
    return held["most"]


@pytest.mark.parametrize("count", [1, 2, 3])
def test_workers_bound_the_tasks_at_once(count):
    print(f"running six tasks side by side on {count} workers")
    assert most_at_once(spice.Workers(count), 6) == count


def test_workers_refuse_a_count_below_one():
    with pytest.raises(ValueError, match="at least one worker"):
        spice.Workers(0)


@pytest.mark.parametrize("first", [False, True])
def test_a_foremost_thread_takes_the_next_free_worker(first):
    print(f"queueing a foremost and a plain thread, the foremost one {'first' if first else 'second'}")
    workers = spice.Workers(1)
    order = []

    def take(name, foremost):
        with workers.taken(foremost):
            order.append(name)

    # Hold the one worker while both threads queue
    with workers.taken():
        waiting = []
        for name, foremost in sorted([("foremost", True), ("plain", False)],
                                     key=lambda item: item[1] != first):
            thread = threading.Thread(target=take, args=(name, foremost))
            thread.start()
            waiting.append(thread)
            time.sleep(0.05)
        wait_until(lambda: workers.foremost_waiting == 1)
        assert order == []
    for thread in waiting:
        thread.join(5)
    assert order == ["foremost", "plain"]


def test_run_waits_for_a_worker_of_the_bench(tmp_path, monkeypatch):
    print("running a divider deck while the bench's one worker is held")
    monkeypatch.setattr(spice, "_workers", None)
    spice.set_workers(1)
    done = []
    with spice._workers.taken():
        thread = threading.Thread(target=lambda: done.append(
            run(CASES / "divider.sp", tmp_path, outputs=["divider.txt"])))
        thread.start()
        time.sleep(0.5)
        assert done == []
    thread.join(60)
    assert len(done) == 1 and "vmid" in done[0]


def test_foremost_marks_only_its_own_thread():
    print("marking the main thread foremost and reading the mark in a task beside it")
    with spice.foremost():
        assert spice._foremost.value is True
        assert spice.run_all([lambda: getattr(spice._foremost, "value", False)], workers=1) == [False]
    assert spice._foremost.value is False


@pytest.mark.parametrize("argv, count", [(["--workers", "3"], 3), (["--workers=1"], 1)])
def test_bench_arguments_set_the_workers(argv, count, monkeypatch):
    monkeypatch.setattr(spice, "_workers", None)
    assert spice.bench_arguments("bench", argv).workers == count
    assert spice._workers.count == count


@pytest.mark.parametrize("argv", [[], ["--workers"], ["--workers", "0"], ["--workers", "-2"],
                                  ["--workers", "two"], ["--workers", "2.5"]])
def test_bench_arguments_fail_on_a_missing_or_bad_count(argv, monkeypatch):
    print(f"parsing {argv}")
    monkeypatch.setattr(spice, "_workers", None)
    with pytest.raises(SystemExit):
        spice.bench_arguments("bench", argv)
    assert spice._workers is None
