# ==============================================================================
# make_flow_cases.py: flow-report test cases of known answer
# ==============================================================================
"""Writes tests/cases/flow/ (run from the project root): logs/ and reports/ a case, cut to the
lines balsa/flowrep.py reads; expected.json gives the figures, or null for a refusal."""
import json
import os
import shutil

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "flow")


def case(name, setup=116.939, hold=0.191911, drc=0, rpt_setup="116.94", log_drc=(16, 0),
         report_json=None, route_json=None, drop=()):
    logs = os.path.join(HERE, name, "logs")
    reports = os.path.join(HERE, name, "reports")
    os.makedirs(logs)
    os.makedirs(reports)
    files = {
        os.path.join(logs, "6_report.json"): report_json if report_json is not None else json.dumps(
            {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
             "finish__timing__setup__tns": 0}, indent=2),
        os.path.join(logs, "5_2_route.json"): route_json if route_json is not None else json.dumps(
            {"detailedroute__route__drc_errors__iter:0": 16,
             "detailedroute__route__drc_errors": drc}, indent=2),
        os.path.join(logs, "5_2_route.log"): "".join(
            f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in log_drc),
        os.path.join(reports, "6_finish.rpt"): f"finish report_worst_slack\n{'-' * 20}\n"
                                               f"worst slack max {rpt_setup}\n",
    }
    for path, text in files.items():
        if os.path.basename(path) in drop:
            continue
        with open(path, "w") as f:
            f.write(text)


def main():
    shutil.rmtree(HERE, ignore_errors=True)
    os.makedirs(HERE)
    expected = {}
    case("good")
    expected["good"] = {"setup_slack_ns": 116.939, "hold_slack_ns": 0.191911, "route_violations": 0}
    case("negative", setup=-0.25, hold=-0.031, drc=3, rpt_setup="-0.25", log_drc=(40, 3))
    expected["negative"] = {"setup_slack_ns": -0.25, "hold_slack_ns": -0.031, "route_violations": 3}
    case("route_json_missing", drop=("5_2_route.json",))
    case("finish_rpt_missing", drop=("6_finish.rpt",))
    case("report_json_garbled", report_json='{"finish__timing__setup__ws": 116.9')
    case("hold_key_missing", report_json=json.dumps({"finish__timing__setup__ws": 116.939}))
    case("hold_nan", report_json='{"finish__timing__setup__ws": 116.939, "finish__timing__hold__ws": NaN}')
    case("hold_text", report_json='{"finish__timing__setup__ws": 116.939, "finish__timing__hold__ws": "N/A"}')
    case("route_log_disagrees", log_drc=(16, 2))
    case("route_log_empty", log_drc=())
    case("setup_rpt_disagrees", rpt_setup="3.00")
    for name in os.listdir(HERE):
        expected.setdefault(name, None)
    with open(os.path.join(HERE, "expected.json"), "w") as f:
        json.dump(dict(sorted(expected.items())), f, indent=2)
        f.write("\n")


if __name__ == "__main__":
    main()
