import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def checks_text():
    return (CASES / "flow_corner_checks.rpt").read_text()


def final_text():
    return (CASES / "flow_finish.rpt").read_text()


def work_tree(folder):
    """A flow's work folder holding the four report cases."""
    logs = folder / "logs" / flow_run.STAGES
    reports = folder / "reports" / flow_run.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_corner_checks.rpt", reports / "6_corner_checks.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return folder


# timing paths

def test_setup_paths_at_the_slow_corner():
    slacks = flow_run.path_slacks(checks_text(), "max", "slow")
    assert slacks == pytest.approx([98.27, 62.28 - 24.75, 2.59])


def test_borrowing_latch_is_judged_to_its_closing_edge():
    slacks = flow_run.path_slacks(checks_text(), "max", "slow")
    assert min(slacks) == pytest.approx(2.59)
    assert 0.0 not in slacks


def test_hold_paths_at_the_fast_corner():
    slacks = flow_run.path_slacks(checks_text(), "min", "fast")
    assert slacks == pytest.approx([0.47, 0.29, 62.09])


def test_violated_path_reads_negative():
    text = checks_text().replace("           2.59   slack (MET)", "          -0.40   slack (VIOLATED)")
    assert min(flow_run.path_slacks(text, "max", "slow")) == pytest.approx(-0.40)


def test_path_at_the_wrong_corner_fails():
    with pytest.raises(flow_run.ReportError, match="corner fast"):
        flow_run.path_slacks(checks_text(), "min", "slow")


def test_path_without_slack_fails():
    text = checks_text().replace("           2.59   slack (MET)", "")
    with pytest.raises(flow_run.ReportError, match="slack"):
        flow_run.path_slacks(text, "max", "slow")


def test_garbled_slack_fails():
    text = checks_text().replace("           2.59   slack (MET)", "           2.5x9   slack (MET)")
    with pytest.raises(flow_run.ReportError, match="not a number"):
        flow_run.path_slacks(text, "max", "slow")


def test_latch_without_its_borrow_fails():
    text = checks_text().replace("actual time borrow                     24.75\n", "")
    with pytest.raises(flow_run.ReportError, match="actual time borrow"):
        flow_run.path_slacks(text, "max", "slow")


def test_report_without_paths_fails():
    with pytest.raises(flow_run.ReportError, match="no max path"):
        flow_run.path_slacks("No paths found.\n", "max", "slow")


# power

def test_power_of_each_corner():
    assert flow_run.corner_power_w(final_text(), "slow") == pytest.approx(3.02e-05)
    assert flow_run.corner_power_w(final_text(), "fast") == pytest.approx(4.26e-05)


def test_power_of_a_missing_corner_fails():
    with pytest.raises(flow_run.ReportError, match="typical"):
        flow_run.corner_power_w(final_text(), "typical")


def test_report_without_power_fails():
    text = final_text().split("finish report_power")[0]
    with pytest.raises(flow_run.ReportError, match="report_power"):
        flow_run.corner_power_w(text, "fast")


def test_power_total_cut_short_fails():
    text = final_text().replace("Total                  3.36e-05   8.93e-06   2.80e-08   4.26e-05 100.0%",
                                "Total                  3.36e-05   8.93e-06")
    with pytest.raises(flow_run.ReportError, match="total power at fast"):
        flow_run.corner_power_w(text, "fast")


# every figure from a work folder

def test_figures_of_a_work_folder(tmp_path):
    values = flow_run.figures(work_tree(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(2.59)
    assert values["hold_slack_ns"] == pytest.approx(0.29)
    assert values["route_violations"] == 2
    assert values["logic_power_uw"] == pytest.approx(42.6)
    assert values["logic_power_slow_uw"] == pytest.approx(30.2)
    assert values["cells"] == 246


@pytest.mark.parametrize("report", ["reports/6_corner_checks.rpt", "reports/6_finish.rpt",
                                    "logs/5_2_route.json", "logs/6_report.json"])
def test_missing_report_fails(tmp_path, report):
    folder = work_tree(tmp_path)
    kind, name = report.split("/")
    (folder / kind / flow_run.STAGES / name).unlink()
    with pytest.raises(flow_run.ReportError, match="cannot be read"):
        flow_run.figures(folder)


def test_garbled_json_fails(tmp_path):
    folder = work_tree(tmp_path)
    (folder / "logs" / flow_run.STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow_run.ReportError, match="not JSON"):
        flow_run.figures(folder)


@pytest.mark.parametrize("value", ["null", "1.5", "-1", "true", '"0"'])
def test_violation_count_that_is_no_count_fails(tmp_path, value):
    folder = work_tree(tmp_path)
    (folder / "logs" / flow_run.STAGES / "5_2_route.json").write_text(
        f'{{"detailedroute__route__drc_errors": {value}}}')
    with pytest.raises(flow_run.ReportError, match="not a count"):
        flow_run.figures(folder)


def test_flow_without_flow_home_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        flow_run.run_flow(tmp_path / "flow")


def test_failed_make_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    with pytest.raises(SystemExit, match="make stopped with status"):
        flow_run.run_flow(tmp_path / "flow")
