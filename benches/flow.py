# ==============================================================================
# flow.py: balsa_logic through the kit's stock OpenROAD flow
# ==============================================================================
"""Runs flow/run.sh in $SIGNOFF_DIR/flow and prints setup_slack_ns, hold_slack_ns and
route_violations from the flow's own reports (balsa/flowrep.py)."""
# setup_slack_ns, hold_slack_ns  worst of the slow and fast Liberty, SDC's 5 % derate, routed
#                                (locked rows logic_setup, logic_hold)
# route_violations               detailed router's DRC count (locked row logic_route)
# no corners: the flow times its own (no_corners); exit 1: the flow fails, its final database,
# a report or a value is missing or garbled
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from balsa import flowrep  # noqa: E402

DESIGN = "sky130hd/balsa_logic/base"
TIMEOUT = 1800  # s; the flow: 74 and 88 s wall on two cores (two own signoff sims of this bench)


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
    t0 = time.time()
    try:
        with open(os.path.join(os.path.dirname(work), "flow_run.log"), "w") as log:
            rc = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), work], stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        print(f"flow: timed out after {TIMEOUT} s")
        return 1
    wall = time.time() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {ru.ru_utime + ru.ru_stime:.0f} s CPU (the flow and its tools)")
    if rc != 0:
        print(f"flow: flow/run.sh exited {rc}; its log is {os.path.dirname(work)}/flow_run.log")
        return 1
    final = os.path.join(work, "results", DESIGN, "6_final.odb")
    if not os.path.isfile(final):
        print(f"flow: no {final}")
        return 1
    try:
        figs = flowrep.read_figures(os.path.join(work, "logs", DESIGN),
                                    os.path.join(work, "reports", DESIGN))
    except flowrep.FlowReportError as e:
        print(f"flow: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
