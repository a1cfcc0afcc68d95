import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import DESIGN_PATH, flow_figures, read_work
from measure.runlog import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def finish_with(setup, hold):
    metrics = json.loads(case("finish.json"))
    metrics["finish__timing__setup__ws"] = setup
    metrics["finish__timing__hold__ws"] = hold
    return json.dumps(metrics)


def corners(slow_setup, slow_hold, fast_setup, fast_hold):
    sections = []
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        for check, slack in (("setup", setup), ("hold", hold)):
            sections.append(f"corner {corner} {check}\n"
                            "Group                                    Slack\n"
                            "----------------------------------------------\n"
                            "asynchronous                          490.0000\n"
                            f"clk                                 {slack:10.4f}\n")
    return "\n".join(sections)


def figures(route="route.json", finish=None, corner_text=None, drc="drc.lyrdb"):
    return flow_figures(case(route), case("finish.json") if finish is None else finish,
                        case("corners.rpt") if corner_text is None else corner_text, case(drc))


def test_known_answer():
    assert figures() == {"violations": 0, "setup_slack_ns": pytest.approx(12.9594),
                         "hold_slack_ns": pytest.approx(0.1084)}


def test_negative_slack_keeps_its_sign():
    result = figures(finish=finish_with(-1.25, -0.04),
                     corner_text=corners(3.0, 0.5, -1.25, -0.04))
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)


@pytest.mark.parametrize("slow_worse", [True, False])
def test_worse_corner_in_both_orders(slow_worse):
    worse, better = (0.031, 0.25)
    setups = (2.0, 7.5) if slow_worse else (7.5, 2.0)
    holds = (worse, better) if slow_worse else (better, worse)
    result = figures(finish=finish_with(2.0, worse),
                     corner_text=corners(setups[0], holds[0], setups[1], holds[1]))
    assert result["setup_slack_ns"] == pytest.approx(2.0)
    assert result["hold_slack_ns"] == pytest.approx(worse)


def test_slack_twice_the_metric_fails():
    with pytest.raises(BenchError):
        figures(finish=finish_with(2 * 12.9594, 0.108431))


def test_slack_of_the_other_sign_fails():
    with pytest.raises(BenchError):
        figures(finish=finish_with(12.9594, -0.108431))


def test_drc_items_count():
    assert figures(drc="drc_two.lyrdb")["violations"] == 2


def test_route_and_electrical_violations_add():
    route = json.loads(case("route.json"))
    route["detailedroute__route__drc_errors"] = 3
    finish = json.loads(case("finish.json"))
    finish["finish__timing__drv__max_cap"] = 1
    result = flow_figures(json.dumps(route), json.dumps(finish), case("corners.rpt"),
                          case("drc_two.lyrdb"))
    assert result["violations"] == 6


def test_absent_corner_fails():
    with pytest.raises(BenchError, match="fast"):
        figures(corner_text=case("corners_no_fast.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(BenchError):
        figures(corner_text=case("corners_garbled.rpt"))


def test_empty_corner_report_fails():
    with pytest.raises(BenchError):
        figures(corner_text="")


def test_missing_route_count_fails():
    route = json.loads(case("route.json"))
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(BenchError):
        flow_figures(json.dumps(route), case("finish.json"), case("corners.rpt"),
                     case("drc.lyrdb"))


def test_count_that_is_no_number_fails():
    finish = json.loads(case("finish.json"))
    finish["finish__timing__drv__max_slew"] = "N/A"
    with pytest.raises(BenchError):
        figures(finish=json.dumps(finish))


def test_truncated_metrics_fail():
    with pytest.raises(BenchError):
        figures(finish=case("finish.json")[:-40])


def test_truncated_drc_report_fails():
    with pytest.raises(BenchError):
        flow_figures(case("route.json"), case("finish.json"), case("corners.rpt"),
                     case("drc_two.lyrdb")[:-60])


def work_folder(tmp_path):
    logs = tmp_path / "logs" / DESIGN_PATH
    reports = tmp_path / "reports" / DESIGN_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "finish.json", logs / "6_report.json")
    shutil.copy(CASES / "corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    return tmp_path


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / DESIGN_PATH / "6_drc.lyrdb").unlink()
    with pytest.raises(BenchError):
        read_work(work)


def test_script_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(work_folder(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["violations = 0", "setup_slack_ns = 12.9594",
                                          "hold_slack_ns = 0.1084"]


def test_script_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.flow", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
