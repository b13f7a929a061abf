"""Readers of the flow bench"""

import importlib.util
import os
import shutil
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# route and antenna counts
def test_clean_route_reads_zero():
    print("clean route: last count 0, empty DRC report")
    assert flow.route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0
    assert flow.antenna_violations(case("route_clean.log")) == 0


def test_route_count_is_the_last_one():
    print("dirty route: counts 412, 7, 2 and two listed violations")
    assert flow.route_violations(case("route_dirty.log"), case("drc_two.rpt")) == 2


def test_antenna_count_is_the_last_check():
    print("dirty route: antenna checks of 3 then 1 nets")
    assert flow.antenna_violations(case("route_dirty.log")) == 1


def test_route_count_must_match_the_drc_report():
    print("a log of 2 violations against an empty DRC report")
    with pytest.raises(flow.BenchError, match="lists 0"):
        flow.route_violations(case("route_dirty.log"), case("drc_clean.rpt"))
    with pytest.raises(flow.BenchError, match="lists 2"):
        flow.route_violations(case("route_clean.log"), case("drc_two.rpt"))


def test_cut_route_log_fails():
    print("a route log that stops before its first count")
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.route_violations(case("route_cut.log"), case("drc_clean.rpt"))
    with pytest.raises(flow.BenchError, match="no antenna check"):
        flow.antenna_violations(case("route_cut.log"))


# derate
def test_derate_from_the_final_sdc():
    print("global derate 0.95 and 1.05")
    assert flow.derate_pct(case("derate_final.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_derate_takes_the_smallest():
    print("net early derate 0.97 under the others' 5 %")
    assert flow.derate_pct(case("derate_split.sdc")) == pytest.approx(3.0, abs=1e-9)


def test_derate_late_only_fails():
    print("no early derate")
    with pytest.raises(flow.BenchError, match="early"):
        flow.derate_pct(case("derate_late_only.sdc"))


def test_derate_garbled_fails():
    print("a derate line with no factor")
    with pytest.raises(flow.BenchError, match="can't read"):
        flow.derate_pct("set_timing_derate -early\nset_timing_derate -late 1.05\n")


# slack per corner
def test_slow_corner_worst_in_both_orders():
    print("slow: setup worse in the second group, hold worse in the first")
    assert flow.corner_slacks(case("slow.rpt"), "slow") == (-1.775, 0.321)


def test_fast_corner_positive():
    print("fast: setup 3.113 and 1.004, hold 0.113 and 0.140")
    assert flow.corner_slacks(case("fast.rpt"), "fast") == (1.004, 0.113)


def test_report_of_the_wrong_corner_fails():
    print("the fast report read as the slow one")
    with pytest.raises(flow.BenchError, match="fast"):
        flow.corner_slacks(case("fast.rpt"), "slow")


def test_cut_report_fails():
    print("a slow report with no hold section")
    with pytest.raises(flow.BenchError, match="no hold path"):
        flow.corner_slacks(case("slow_cut.rpt"), "slow")


def test_garbled_slack_fails():
    print("a slack that is no number, and one whose sign contradicts its verdict")
    garbled = case("slow.rpt").replace("-1.775   slack (VIOLATED)", "-1.7a5   slack (VIOLATED)")
    with pytest.raises(flow.BenchError, match="can't read"):
        flow.corner_slacks(garbled, "slow")
    flipped = case("slow.rpt").replace("-1.775   slack (VIOLATED)", "-1.775   slack (MET)")
    with pytest.raises(flow.BenchError, match="marked MET"):
        flow.corner_slacks(flipped, "slow")


def test_empty_report_fails():
    print("an empty report")
    with pytest.raises(flow.BenchError, match="no setup path"):
        flow.corner_slacks("", "fast")


# whole reading of a work folder
def work_folder(root):
    """A flow work folder built from the cases"""
    logs = root / "logs" / flow.VARIANT
    reports = root / "reports" / flow.VARIANT
    results = root / "results" / flow.VARIANT
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_dirty.log", logs / "5_2_route.log")
    shutil.copy(CASES / "drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "slow.rpt", reports / "6_final_slow.rpt")
    shutil.copy(CASES / "fast.rpt", reports / "6_final_fast.rpt")
    shutil.copy(CASES / "derate_final.sdc", results / "6_final.sdc")
    (reports / "drt_antennas.log").write_text("")
    (results / "6_final.odb").write_bytes(b"odb")
    return root


def test_collect_prints_seven_figures(tmp_path):
    print("every report present")
    lines = flow.printed(flow.collect(work_folder(tmp_path)))
    assert lines == ["route_violations = 2", "antenna_violations = 1", "derate_pct = 5.000",
                     "setup_slack_slow_ns = -1.775", "hold_slack_slow_ns = 0.321",
                     "setup_slack_fast_ns = 1.004", "hold_slack_fast_ns = 0.113"]


@pytest.mark.parametrize("missing", ["reports/{v}/6_final_fast.rpt", "logs/{v}/5_2_route.log",
                                     "results/{v}/6_final.sdc", "results/{v}/6_final.odb",
                                     "reports/{v}/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, missing):
    print(f"without {missing}")
    root = work_folder(tmp_path)
    (root / missing.format(v=flow.VARIANT)).unlink()
    with pytest.raises(flow.BenchError, match="missing"):
        flow.collect(root)


def test_report_older_than_the_run_fails(tmp_path):
    print("a slow report left from an earlier run")
    root = work_folder(tmp_path)
    old = time.time() - 3600
    os.utime(root / "reports" / flow.VARIANT / "6_final_slow.rpt", (old, old))
    with pytest.raises(flow.BenchError, match="older"):
        flow.collect(root, started=time.time() - 60)
