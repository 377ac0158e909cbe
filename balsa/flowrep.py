# ==============================================================================
# flowrep.py: logic flow figures from OpenROAD's own reports
# ==============================================================================
"""Figures of one flow run (logs/ and reports/ folders), each cross-checked:
  setup_slack_ns    logs/6_report.json finish__timing__setup__ws; reports/6_finish.rpt within 0.01
  hold_slack_ns     logs/6_report.json finish__timing__hold__ws
  route_violations  logs/5_2_route.json detailedroute__route__drc_errors; logs/5_2_route.log
A missing, garbled or disagreeing report raises FlowReportError."""
import json
import math
import os
import re


class FlowReportError(Exception):
    pass


def _json(path, key):
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise FlowReportError(f"cannot read {path}: {e}")
    if not isinstance(data, dict) or key not in data:
        raise FlowReportError(f"{path} has no {key}")
    val = data[key]
    if isinstance(val, bool) or not isinstance(val, (int, float)) or not math.isfinite(val):
        raise FlowReportError(f"{path}: {key} is not a finite number: {val!r}")
    return float(val)


def _last(path, pattern):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FlowReportError(f"cannot read {path}: {e}")
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowReportError(f"{path} has no line matching {pattern!r}")
    return float(found[-1])


def read_figures(logs, reports):
    """{setup_slack_ns, hold_slack_ns, route_violations} from the flow's logs and reports folders."""
    setup = _json(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = _json(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    drc = _json(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    rpt_setup = _last(os.path.join(reports, "6_finish.rpt"), r"^worst slack max (\S+)\s*$")
    if abs(rpt_setup - setup) > 0.01:
        raise FlowReportError(f"setup slack {setup} in the metrics, {rpt_setup} in 6_finish.rpt")
    log_drc = _last(os.path.join(logs, "5_2_route.log"), r"Number of violations = (\d+)\.")
    if drc != int(drc) or log_drc != drc:
        raise FlowReportError(f"route violations {drc} in the metrics, {log_drc} in the route log")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": int(drc)}
