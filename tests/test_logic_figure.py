# ==============================================================================
# test_logic_figure.py: the logic bench's reading of its figures
# ==============================================================================
"""Known answers of benches/logic.py's figure(): one figure printed once is read; missing,
repeated, negative or garbled ones are refused."""
import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_one_figure():
    assert logic.figure("logic_tb: 45121 checks made\nfailures = 0\n", "failures") == 0
    assert logic.figure("FAIL at 3 ns: x\nfailures = 320\n$finish called\n", "failures") == 320


def test_refused():
    assert logic.figure("logic_tb: 45121 checks made\n", "failures") is None
    assert logic.figure("failures = 0\nfailures = 0\n", "failures") is None
    assert logic.figure("failures = -1\n", "failures") is None
    assert logic.figure("failures = x\n", "failures") is None
    assert logic.figure("unknowns = 0\n", "failures") is None
