# ==============================================================================
# test_flow_report.py -- route and slack figures from the flow's metrics
# ==============================================================================

import json

from conftest import CASES, measure

ROUTE = CASES / "flow_route.json"
FINISH = CASES / "flow_finish.json"


def test_known_figures():
    code, figures, _ = measure("flow_report.py", "--route", ROUTE, "--finish", FINISH)
    assert code == 0
    assert figures == {"route_violations": 3, "setup_slack_ns": -0.42, "hold_slack_ns": 0.113087}


def test_setup_and_hold_kept_apart(tmp_path):
    swapped = tmp_path / "swapped.json"
    swapped.write_text(json.dumps({"finish__timing__setup__ws": 0.113087,
                                   "finish__timing__hold__ws": -0.42}))
    code, figures, _ = measure("flow_report.py", "--route", ROUTE, "--finish", swapped)
    assert code == 0
    assert figures["setup_slack_ns"] == 0.113087
    assert figures["hold_slack_ns"] == -0.42


def test_missing_report_fails(tmp_path):
    code, figures, error = measure("flow_report.py", "--route", ROUTE, "--finish", tmp_path / "6_report.json")
    assert code != 0 and not figures
    assert "cannot read" in error


def test_garbled_report_fails():
    code, figures, error = measure("flow_report.py", "--route", ROUTE, "--finish", CASES / "flow_finish_garbled.json")
    assert code != 0 and not figures
    assert "not JSON" in error


def test_figure_not_a_number_fails():
    code, figures, error = measure("flow_report.py", "--route", ROUTE, "--finish", CASES / "flow_finish_nan.json")
    assert code != 0 and not figures
    assert "not a number" in error


def test_missing_route_figure_fails():
    code, figures, error = measure("flow_report.py", "--route", FINISH, "--finish", FINISH)
    assert code != 0 and not figures
    assert "detailedroute__route__drc_errors" in error
