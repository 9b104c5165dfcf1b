import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.flow import REPORTS
from postrun import figures, post

CASES = ROOT / "tests" / "cases" / "flow"


def flow_case(folder, report=None, drc="7_final_drc.rpt"):
    reports = folder / REPORTS
    reports.mkdir(parents=True)
    text = (CASES / "7_final.rpt").read_text() if report is None else report
    (reports / "7_final.rpt").write_text(text)
    if drc is not None:
        shutil.copy(CASES / drc, reports / "7_final_drc.rpt")
    return post(folder, "seq_flow")


def test_known_answer(tmp_path):
    done = flow_case(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done, "setup_slack_ns") == [0.0985]
    assert figures(done, "hold_slack_ns") == [0.0951]
    assert figures(done, "route_violations") == [0]
    assert figures(done, "setup_slack_slow_ns") == [0.0985]
    assert figures(done, "hold_slack_fast_ns") == [0.0951]


@pytest.mark.parametrize("slow, fast", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(tmp_path, slow, fast):
    report = (f"worst_slack {slow} setup -0.2100\nworst_slack {slow} hold 0.0400\n"
              f"worst_slack {fast} setup 0.5000\nworst_slack {fast} hold -0.0300\nroute_violations 0\n")
    done = flow_case(tmp_path, report)
    assert done.returncode == 0, done.stderr
    assert figures(done, "setup_slack_ns") == [-0.21]
    assert figures(done, "hold_slack_ns") == [-0.03]


def test_violations_counted(tmp_path):
    report = (CASES / "7_final.rpt").read_text().replace("route_violations 0", "route_violations 3")
    done = flow_case(tmp_path, report, "violations_drc.rpt")
    assert done.returncode == 0, done.stderr
    assert figures(done, "route_violations") == [3]


@pytest.mark.parametrize("count, drc", [("0", "violations_drc.rpt"), ("3", "7_final_drc.rpt")])
def test_count_against_listed_fails(tmp_path, count, drc):
    report = (CASES / "7_final.rpt").read_text().replace("route_violations 0", f"route_violations {count}")
    done = flow_case(tmp_path, report, drc)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("change", [
    ("worst_slack fast hold 0.0951\n", ""),
    ("route_violations 0\n", ""),
    ("0.0985", "0.0985ns"),
    ("0.0985", "1e+30"),
    ("0.0985", "nan"),
    ("route_violations 0", "route_violations -1"),
    ("worst_slack fast", "worst_slack typical"),
    ("worst_slack slow setup 0.0985\n", "worst_slack slow setup 0.0985\nworst_slack slow setup 0.5\n"),
    ("route_violations 0\n", "route_violations 0\nError: no design\n"),
])
def test_garbled_report_fails(tmp_path, change):
    report = (CASES / "7_final.rpt").read_text().replace(*change)
    done = flow_case(tmp_path, report)
    assert done.returncode != 0 and done.stdout == ""


def test_empty_report_fails(tmp_path):
    done = flow_case(tmp_path, "")
    assert done.returncode != 0 and done.stdout == ""


def test_missing_rule_report_fails(tmp_path):
    done = flow_case(tmp_path, drc=None)
    assert done.returncode != 0 and done.stdout == "" and "missing file" in done.stderr


def test_missing_flow_fails(tmp_path):
    done = post(tmp_path, "seq_flow")
    assert done.returncode != 0 and done.stdout == "" and "missing file" in done.stderr


def test_garbled_rule_report_fails(tmp_path):
    done = flow_case(tmp_path)
    (tmp_path / REPORTS / "7_final_drc.rpt").write_text("Segmentation fault\n")
    done = post(tmp_path, "seq_flow")
    assert done.returncode != 0 and done.stdout == ""
