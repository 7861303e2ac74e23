"""Tests of the logic flow bench's report reader (benches/logic_flow.py).

Inputs are hand-written report excerpts in tests/cases/flow/, whose README gives the known answers.
"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

import logic_flow as lf  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read(name, corner):
    with open(case(name)) as f:
        return lf.parse_report(f.read(), corner)


def test_known_answer():
    result = lf.figures(lf.read_reports({"slow": case("known_slow.rpt"), "fast": case("known_fast.rpt")}))
    assert [name for name, _ in result] == ["route_violations", "derate_pct", "setup_slack_slow_ns",
                                            "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                                            "die_w_um", "die_h_um", "area_um2", "cells", "util_pct"]
    values = dict(result)
    assert values["route_violations"] == 0
    assert values["derate_pct"] == pytest.approx(5.0, abs=1e-9)
    assert values["setup_slack_slow_ns"] == pytest.approx(795.6086, abs=1e-9)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.6513, abs=1e-9)
    assert values["setup_slack_fast_ns"] == pytest.approx(798.2029, abs=1e-9)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.2307, abs=1e-9)
    assert values["die_w_um"] == pytest.approx(212.52, abs=1e-9)
    assert values["die_h_um"] == pytest.approx(209.44, abs=1e-9)
    assert values["area_um2"] == pytest.approx(18342.59, abs=1e-9)
    assert values["cells"] == 2817
    assert values["util_pct"] == pytest.approx(42.82, abs=1e-9)
    assert lf.lines(result) == ["route_violations = 0", "derate_pct = 5", "setup_slack_slow_ns = 795.6086",
                                "hold_slack_slow_ns = 0.6513", "setup_slack_fast_ns = 798.2029",
                                "hold_slack_fast_ns = 0.2307", "die_w_um = 212.52", "die_h_um = 209.44",
                                "area_um2 = 18342.6", "cells = 2817", "util_pct = 42.8"]


@pytest.mark.parametrize("name", ["worse_first_slow.rpt", "worse_last_slow.rpt"])
def test_worse_slack_in_both_orders(name):
    parsed = read(name, "slow")
    assert parsed["setup"] == pytest.approx(-0.12, abs=1e-9)
    assert parsed["hold"] == pytest.approx(-0.02, abs=1e-9)
    assert parsed["violations"] == 2


def test_derate_is_the_smaller_side():
    reports = lf.read_reports({"slow": case("known_slow.rpt"), "fast": case("uneven_derate_fast.rpt")})
    assert dict(lf.figures(reports))["derate_pct"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("name", ["violations_fast.rpt", "cells_fast.rpt", "area_fast.rpt"])
def test_corners_that_disagree_fail(name):
    reports = lf.read_reports({"slow": case("known_slow.rpt"), "fast": case(name)})
    with pytest.raises(lf.FlowError):
        lf.figures(reports)


@pytest.mark.parametrize("name", ["garbled_slow.rpt", "unknown_line_slow.rpt", "cut_slow.rpt",
                                  "no_derate_slow.rpt", "no_hold_slow.rpt", "unconstrained_slow.rpt",
                                  "empty_slow.rpt", "known_fast.rpt", "no_area_slow.rpt", "no_cells_slow.rpt",
                                  "garbled_area_slow.rpt", "garbled_die_slow.rpt", "twice_cells_slow.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(lf.FlowError):
        read(name, "slow")


def test_missing_report_fails():
    with pytest.raises(lf.FlowError):
        lf.read_reports({"slow": case("known_slow.rpt"), "fast": case("no_such_fast.rpt")})
    with pytest.raises(lf.FlowError):
        lf.figures(lf.read_reports({"slow": case("known_slow.rpt")}))


def test_bench_without_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic_flow.py")], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
