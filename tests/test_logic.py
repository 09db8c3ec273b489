"""Logic bench measurement tests"""

import re
from pathlib import Path

import pytest

from shalor import lock_time, logic

CASES = Path(__file__).parent / "cases"


def test_lock_and_worst_relock_from_a_known_trace():
    print("reading a trace with a lock at 18.40 us and relocks of 2.1, 3.3 and 1.5 us")
    first, worst = lock_time.lock_times(lock_time.read_trace(CASES / "logic_trace.txt"))
    assert first == pytest.approx(18.40, abs=1e-9)
    assert worst == pytest.approx(3.30, abs=1e-9)


def test_worst_relock_in_either_order():
    print("taking the worst relock with the longer one first and last")
    longer_first = [("enable", 0.0), ("lock", 1e-6), ("return", 2e-6), ("lock", 6e-6),
                    ("return", 7e-6), ("lock", 8e-6)]
    longer_last = [("enable", 0.0), ("lock", 1e-6), ("return", 2e-6), ("lock", 3e-6),
                   ("return", 7e-6), ("lock", 11e-6)]
    assert lock_time.lock_times(longer_first)[1] == pytest.approx(4.0)
    assert lock_time.lock_times(longer_last)[1] == pytest.approx(4.0)


def test_lock_time_is_measured_from_the_enable():
    print("checking that the lock time starts at the enable, not at zero")
    events = [("enable", 5e-6), ("lock", 7e-6), ("return", 9e-6), ("lock", 10e-6)]
    assert lock_time.lock_times(events) == pytest.approx((2.0, 1.0))


@pytest.mark.parametrize("name", ["logic_trace_unpaired.txt", "logic_trace_garbled.txt",
                                  "logic_trace_no_return.txt", "logic_trace_missing.txt"])
def test_broken_traces_fail(name):
    print(f"reading {name}")
    with pytest.raises(lock_time.LockTimeError):
        lock_time.lock_times(lock_time.read_trace(CASES / name))


def test_first_count_from_a_known_trace():
    print("reading the first count at 1.17 us with vctrl 0.537 V, beside the lock events")
    assert lock_time.read_first_count(CASES / "logic_trace.txt") == pytest.approx((1.17e-6, 0.537))
    assert [name for name, _ in lock_time.read_trace(CASES / "logic_trace.txt")][:2] == ["enable", "lock"]


@pytest.mark.parametrize("vctrl, offset", [(0.5792, -20.8), (0.6104, 10.4)])
def test_first_count_error_from_vmid(vctrl, offset):
    print(f"taking vctrl {vctrl} V at a count 1.12 us after an enable at 2 us, against vmid 0.6 V")
    events = [("enable", 2e-6), ("lock", 20e-6)]
    figures = lock_time.first_count_figures(events, (3.12e-6, vctrl), 0.6)
    assert figures["first_count_us"] == pytest.approx(1.12)
    assert figures["first_count_vctrl_v"] == vctrl
    assert figures["first_count_offset_mv"] == pytest.approx(offset)


@pytest.mark.parametrize("events, count", [([("enable", 2e-6)], (1e-6, 0.59)),
                                           ([("lock", 2e-6)], (3e-6, 0.59)), ([], (3e-6, 0.59))])
def test_first_count_without_its_enable_fails(events, count):
    print(f"taking a count at {count[0]:g} s with the events {events}")
    with pytest.raises(lock_time.LockTimeError):
        lock_time.first_count_figures(events, count, 0.6)


@pytest.mark.parametrize("name", ["logic_trace_count_garbled.txt", "logic_trace_two_counts.txt",
                                  "logic_trace_unpaired.txt", "logic_trace_missing.txt"])
def test_broken_count_lines_fail(name):
    print(f"reading the first count of {name}")
    with pytest.raises(lock_time.LockTimeError):
        lock_time.read_first_count(CASES / name)


def test_trace_going_back_in_time_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("enable 2e-6\nlock 1e-6\n")
    with pytest.raises(lock_time.LockTimeError):
        lock_time.read_trace(trace)


def test_case_results_name_the_failed_case():
    print("reading a results file with one failed case of three")
    run, failed = logic.case_results(CASES / "logic_results.xml")
    assert run == ["cold_start_case", "mode_change", "apb_errors"]
    assert failed == ["mode_change"]


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_cut.xml",
                                  "logic_results_missing.xml"])
def test_unreadable_results_fail(name):
    print(f"reading {name}")
    with pytest.raises(logic.LogicError):
        logic.case_results(CASES / name)


def test_reset_count_is_read():
    assert logic.unknown_outputs("reset: held\nunknown_outputs = 0\n", 0) == 0
    assert logic.unknown_outputs("unknown_outputs = 3\n", 1) == 3


@pytest.mark.parametrize("text, code", [("reset: held\n", 0), ("unknown_outputs = 0\n", 1),
                                        ("unknown_outputs = 2\n", 0),
                                        ("unknown_outputs = 0\nunknown_outputs = 0\n", 0)])
def test_missing_or_contradicted_reset_count_fails(text, code):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(text, code)


def test_groups_add_up_their_cases_and_failures():
    print("gathering a group of three cases with one failure and a group of two with one failure")
    run, failed = logic.gathered_results([CASES / "logic_results.xml", CASES / "logic_results_group.xml"])
    assert run == ["cold_start_case", "mode_change", "apb_errors", "loss_in_search_window_0",
                   "loss_in_search_window_1"]
    assert failed == ["mode_change", "loss_in_search_window_1"]


def test_case_run_in_two_groups_fails():
    print("gathering the same results file twice")
    with pytest.raises(logic.LogicError):
        logic.gathered_results([CASES / "logic_results.xml", CASES / "logic_results.xml"])


def test_group_without_results_fails():
    print("gathering a group whose results file is missing")
    with pytest.raises(logic.LogicError):
        logic.gathered_results([CASES / "logic_results.xml", CASES / "logic_results_missing.xml"])


@pytest.mark.parametrize("name, group", [("cases.loss_across_period_late", "across_period"),
                                         ("cases.loss_in_search_window_3", "search_window"),
                                         ("cases.mode_change", "others"),
                                         ("cases.reenable_at_eight_phases", "others")])
def test_every_case_falls_in_one_group(name, group):
    print(f"matching {name} against the case groups")
    matched = [key for key, pattern in logic.CASE_GROUPS.items() if re.search(pattern, name)]
    assert matched == [group]


@pytest.mark.parametrize("argv", [[], ["--workers", "0"], ["--workers", "three"]])
def test_bench_fails_without_a_good_worker_count(argv):
    print(f"starting the logic bench with {argv}")
    with pytest.raises(SystemExit):
        logic.main(argv)
