"""Flow bench report tests"""

from pathlib import Path

import pytest

from shalor import flow

CASES = Path(__file__).parent / "cases"


def test_corner_slacks_from_a_known_report():
    print("reading two paths or more for each corner and path type")
    slacks = flow.corner_slacks(CASES / "flow_checks_known.rpt")
    assert slacks == {("slow", "max"): pytest.approx(0.9012), ("slow", "min"): pytest.approx(0.21),
                      ("fast", "max"): pytest.approx(3.1), ("fast", "min"): pytest.approx(0.115)}
    assert flow.worst_slacks(CASES / "flow_checks_known.rpt") == pytest.approx((0.9012, 0.115))


def test_worst_slacks_when_slow_is_worse():
    print("taking the worst of both corners with slow worse at setup and hold")
    assert flow.worst_slacks(CASES / "flow_checks_slow_worse.rpt") == pytest.approx((-0.25, 0.04))


def test_worst_slacks_when_fast_is_worse():
    print("taking the worst of both corners with fast worse at setup and hold")
    assert flow.worst_slacks(CASES / "flow_checks_fast_worse.rpt") == pytest.approx((0.7, -0.03))


@pytest.mark.parametrize("name", ["flow_checks_missing.rpt", "flow_checks_garbled.rpt",
                                  "flow_checks_no_fast.rpt", "flow_route.json"])
def test_broken_timing_reports_fail(name):
    print(f"reading {name}, which must fail")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / name)


def test_route_violations_from_known_metrics():
    print("reading the router's violation count")
    assert flow.route_violations(CASES / "flow_route.json") == 3


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json",
                                  "flow_checks_known.rpt"])
def test_broken_route_metrics_fail(name):
    print(f"reading {name}, which must fail")
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / name)


def test_period_and_derate_from_known_constraints():
    print("reading the slowest clock and the least derate")
    assert flow.clock_period(CASES / "flow_final.sdc") == pytest.approx(8.0)
    assert flow.derate_pct(CASES / "flow_final.sdc") == pytest.approx(5.0)


def test_a_relaxed_pclk_sets_the_period():
    print("reading constraints with pclk relaxed to 20 ns, which the row must see")
    assert flow.clock_period(CASES / "flow_final_slow_pclk.sdc") == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["flow_final_missing.sdc", "flow_final_garbled.sdc",
                                  "flow_final_no_div_clk.sdc"])
def test_broken_constraints_fail_the_period(name):
    print(f"reading the period from {name}, which must fail")
    with pytest.raises(flow.FlowError):
        flow.clock_period(CASES / name)


@pytest.mark.parametrize("name", ["flow_final_missing.sdc", "flow_final_no_late.sdc"])
def test_broken_constraints_fail_the_derate(name):
    print(f"reading the derate from {name}, which must fail")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(CASES / name)


def test_a_stopped_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    print("running a flow script that stops at once")
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho 'Running synth.tcl, stage 1_synth'\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    capsys.readouterr()
    with pytest.raises(flow.FlowError):
        flow.main()
    assert capsys.readouterr().out == ""
