import json
import shutil
from pathlib import Path

import pytest

from isavex import logic_flow

CASES = Path(__file__).resolve().parent / "cases"
ROUTED = (CASES / "logic_flow_routed.rpt").read_text()
SWAPPED = (CASES / "logic_flow_swapped.rpt").read_text()


def test_known_report():
    found = logic_flow.routed(ROUTED)
    assert found["setup_slack_ns"] == pytest.approx(1.9770)
    assert found["hold_slack_ns"] == pytest.approx(0.1777)
    assert found["logic_power_uw"] == pytest.approx(45.88949)
    assert found["logic_cells"] == 672
    assert found["logic_area_um2"] == pytest.approx(8716.38)


def test_worst_of_the_other_corner_and_order():
    # here the worst setup path is fast, negative and listed first; the worst hold path is slow
    found = logic_flow.routed(SWAPPED)
    assert found["setup_slack_ns"] == pytest.approx(-0.0420)
    assert found["hold_slack_ns"] == pytest.approx(0.0815)
    assert found["logic_power_uw"] == pytest.approx(29.0)
    assert found["logic_cells"] == 655


def test_corner_labels_swapped_give_the_same_worst():
    swapped = ROUTED.replace("== setup slow", "== setup other").replace("== setup fast", "== setup slow")
    swapped = swapped.replace("== setup other", "== setup fast")
    assert logic_flow.routed(swapped)["setup_slack_ns"] == pytest.approx(1.9770)


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index("Corner: fast", text.index("== hold fast"))],
    lambda text: text.replace("0.1777   slack (MET)", "0.17x7   slack (MET)"),
    lambda text: text.replace("Total                3.299235e-05", "Total                -nan"),
    lambda text: text.replace("cells 672 area_um2 8716.38", "cells area_um2"),
    lambda text: text.replace(" clkload2/X", " _0631_/Y"),
    lambda text: text.replace("Found 0 partially", "Found 3 partially"),
    lambda text: text.replace("== parasitics\n", ""),
    lambda text: text + "== setup slow\n            5.0000   slack (MET)\n",
    lambda text: "",
], ids=["truncated", "slack", "power", "cells", "unannotated", "partial", "no_parasitics", "repeated", "empty"])
def test_garbled_report_fails(garble):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.routed(garble(ROUTED))


def test_route_violations_are_the_final_count():
    metrics = json.loads((CASES / "logic_flow_route.json").read_text())
    assert logic_flow.violations(metrics) == 3


@pytest.mark.parametrize("value", [None, "3", 3.0, True])
def test_route_violations_missing_or_not_a_count_fail(value):
    metrics = json.loads((CASES / "logic_flow_route.json").read_text())
    metrics.pop("detailedroute__route__drc_errors")
    if value is not None:
        metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(logic_flow.FlowError):
        logic_flow.violations(metrics)


def place(tmp_path, report=True, metrics=True):
    reports = tmp_path / "reports" / logic_flow.DESIGN
    logs = tmp_path / "logs" / logic_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report:
        shutil.copy(CASES / "logic_flow_routed.rpt", reports / "routed.rpt")
    if metrics:
        shutil.copy(CASES / "logic_flow_route.json", logs / "5_2_route.json")


def test_figures_from_a_work_folder(tmp_path):
    place(tmp_path)
    found = logic_flow.figures(tmp_path)
    assert found["violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(1.9770)


@pytest.mark.parametrize("report, metrics", [(False, True), (True, False)])
def test_missing_file_fails(tmp_path, report, metrics):
    place(tmp_path, report, metrics)
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    place(tmp_path)
    (tmp_path / "logs" / logic_flow.DESIGN / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures(tmp_path)


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_flow, "ROOT", tmp_path)
    assert logic_flow.main() == 1
