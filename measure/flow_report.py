# ==============================================================================
# flow_report.py -- route and slack figures from the ORFS metrics
# ==============================================================================

import argparse
import json
import math

from waves import MeasureError, report, run

ROUTE_KEY = "detailedroute__route__drc_errors"
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"


def metrics(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise MeasureError(f"{path} holds no metrics")
    return data


def figure(data, key, path):
    if key not in data:
        raise MeasureError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def figures(route_path, finish_path):
    route = metrics(route_path)
    finish = metrics(finish_path)
    violations = figure(route, ROUTE_KEY, route_path)
    if violations < 0 or violations != int(violations):
        raise MeasureError(f"{route_path}: {violations} violations is not a count")
    # the flow's worst slacks cover every corner it loaded
    return {"route_violations": violations,
            "setup_slack_ns": figure(finish, SETUP_KEY, finish_path),
            "hold_slack_ns": figure(finish, HOLD_KEY, finish_path)}


def main(argv):
    parser = argparse.ArgumentParser(prog="flow_report.py")
    parser.add_argument("--route", required=True, help="metrics of detailed routing (5_2_route.json)")
    parser.add_argument("--finish", required=True, help="metrics of the final report (6_report.json)")
    args = parser.parse_args(argv)
    report(figures(args.route, args.finish))


if __name__ == "__main__":
    run(main)
