"""The logic flow's figures, read from the stock OpenROAD flow's own reports (benches/flow.py).

In the flow's folders for one design (logs/PLATFORM/DESIGN/VARIANT, reports/...):
  setup_slack_ns    finish__timing__setup__ws of logs/6_report.json: the worst setup slack after
                    routing over every corner the flow timed (CORNERS = slow fast), with the SDC's
                    derate; held against "worst slack max" of reports/6_finish.rpt (within 0.01)
  hold_slack_ns     finish__timing__hold__ws of logs/6_report.json, the same for hold
  route_violations  detailedroute__route__drc_errors of logs/5_2_route.json: the detailed
                    router's DRC count after its last iteration; held against the last
                    "Number of violations = N." of logs/5_2_route.log
Every figure must be there, be a finite number and agree with its cross-check, or FlowReportError
is raised: a missing or garbled report never reads as a pass.
"""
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
