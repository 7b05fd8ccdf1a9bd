"""Tests of benches/flow_report.py on reports in the flow's format."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

FINISH = (CASES / "flow_finish.rpt").read_text()
RULE = "=" * 74
DASH = "-" * 74


def path(corner, slack):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a\nEndpoint: b\nPath Group: clk\nPath Type: max\nCorner: {corner}\n\n"
            f"{'-' * 77}\n{slack:>38.2f}   slack ({status})\n\n\n")


def report(setup, hold, worst=None):
    worst = min(slack for _, slack in setup) if worst is None else worst
    return (f"\n{RULE}\nfinish report_worst_slack\n{DASH}\nworst slack max {worst:.2f}\n\n"
            f"{RULE}\nfinish report_checks -path_delay min\n{DASH}\n"
            + "".join(path(corner, slack) for corner, slack in hold)
            + f"{RULE}\nfinish report_checks -path_delay max\n{DASH}\n"
            + "".join(path(corner, slack) for corner, slack in setup))


def test_known_report():
    result = flow_report.worst_slacks(FINISH)
    assert result["setup"] == (57.27, "slow")
    assert result["hold"] == (0.13, "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    setup = [("slow", 3.5), ("fast", 7.25)][::order]
    hold = [("slow", 0.42), ("fast", 0.21)][::order]
    result = flow_report.worst_slacks(report(setup, hold))
    assert result["setup"] == (3.5, "slow")
    assert result["hold"] == (0.21, "fast")


def test_negative_slack_keeps_its_sign():
    result = flow_report.worst_slacks(report([("slow", -1.25), ("fast", 2.0)], [("fast", -0.05)]))
    assert result["setup"] == (-1.25, "slow")
    assert result["hold"] == (-0.05, "fast")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("57.27   slack (MET)", "57.2x   slack (MET)"),
    lambda text: text.replace("finish report_checks -path_delay min", "finish report_checks"),
    lambda text: text.replace("worst slack max 57.27", "worst slack max 12.00"),
    lambda text: text.replace("worst slack max 57.27", ""),
    lambda text: text.replace("0.13   slack (MET)", "0.13   slack (VIOLATED)"),
    lambda text: text.replace("Corner: fast", "Corner: typical"),
    lambda text: text.replace("Corner: fast\n", ""),
    lambda text: "",
])
def test_garbled_report_fails(garble):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(garble(FINISH))


def test_route_violations():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    assert flow_report.route_violations(drc, log) == 2
    assert flow_report.route_violations("", log.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("drc, log", [
    ("", (CASES / "flow_route.log").read_text()),
    ((CASES / "flow_route_drc.rpt").read_text(), ""),
    ((CASES / "flow_route_drc.rpt").read_text(), "[INFO DRT-0199]   Number of violations = many."),
])
def test_route_report_that_disagrees_or_is_missing_fails(drc, log):
    with pytest.raises(ReportError):
        flow_report.route_violations(drc, log)


def run_bench(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), str(folder)],
                          capture_output=True, text=True)


def make_run(folder, finish=FINISH):
    reports = folder / "reports" / "sky130hd" / "davrin_seq" / "base"
    logs = folder / "logs" / "sky130hd" / "davrin_seq" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    return reports


def test_bench_prints_the_figures(tmp_path):
    make_run(tmp_path)
    run = run_bench(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "setup_slack_ns = 57.270" in run.stdout
    assert "hold_slack_ns = 0.130" in run.stdout
    assert "route_violations = 0" in run.stdout


def test_bench_fails_on_a_missing_report(tmp_path):
    reports = make_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    run = run_bench(tmp_path)
    assert run.returncode != 0
    assert "= " not in run.stdout


def test_bench_fails_on_a_garbled_report(tmp_path):
    make_run(tmp_path, FINISH.replace("slack (MET)", "slack"))
    run = run_bench(tmp_path)
    assert run.returncode != 0
    assert "= " not in run.stdout
