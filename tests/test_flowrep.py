# ==============================================================================
# test_flowrep.py: known-answer tests of balsa.flowrep
# ==============================================================================
"""Cases in tests/cases/flow/ (make_flow_cases.py): figures, and refusals."""
import json
import os

import pytest

from balsa import flowrep

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")
EXPECTED = json.load(open(os.path.join(CASES, "expected.json")))


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_flow_case(case):
    logs = os.path.join(CASES, case, "logs")
    reports = os.path.join(CASES, case, "reports")
    want = EXPECTED[case]
    if want is None:
        with pytest.raises(flowrep.FlowReportError):
            flowrep.read_figures(logs, reports)
    else:
        got = flowrep.read_figures(logs, reports)
        assert got == pytest.approx(want)
        assert isinstance(got["route_violations"], int)


def test_missing_folder():
    with pytest.raises(flowrep.FlowReportError):
        flowrep.read_figures(os.path.join(CASES, "none", "logs"), os.path.join(CASES, "none", "reports"))
