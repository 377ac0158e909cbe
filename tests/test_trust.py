"""Known-answer cases of balsa/trust.py: state changes that nothing drove."""
import os

import numpy as np
import pytest

from balsa import trust

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = os.path.join(CASES, "trust_cells.spice")
KIT = os.path.join(CASES, "trust_kitcells.spice")
VDD = 1.8
NS = 1e-9
T = np.arange(0, 200.01, 0.01) * NS  # 10 ps steps


def step(t0, up=True, rise=0.1 * NS):
    """A 0-to-VDD (or VDD-to-0) edge at t0 on the grid T."""
    v = np.clip((T - t0) / rise, 0, 1) * VDD
    return v if up else VDD - v


def const(level):
    return np.full_like(T, VDD if level else 0.0)


def waves(**over):
    """Every saved net quiet: clocks low, resets and sets off, outputs low."""
    w = {f"{trust.INSTANCE}.{n}": const(n in ("rb", "sb")) for n in ("ck1", "ckn", "rb", "sb", "q1", "q2", "q3")}
    w.update({f"{trust.INSTANCE}.{k}": v for k, v in over.items()})
    return w


def ff():
    return trust.flops(CELLS, KIT)


def test_reads_flops_and_pins():
    f = {x["inst"]: x for x in ff()}
    assert sorted(f) == ["x1", "x2", "x3"]
    assert (f["x1"]["edge"], f["x1"]["clk"], f["x1"]["q"], f["x1"]["async_net"], f["x1"]["async_q"]) == ("rise", "ck1", "q1", "rb", 0)
    assert (f["x2"]["edge"], f["x2"]["clk"]) == ("fall", "ckn")
    assert (f["x3"]["async_net"], f["x3"]["async_q"]) == ("sb", 1)
    assert f"{trust.INSTANCE}.sb" in trust.saves(ff())


def test_clocked_change_passes():
    w = waves(ck1=step(50 * NS), q1=step(50.6 * NS))
    assert trust.unclocked(T, w, VDD, ff()) == []


def test_change_before_its_edge_is_caught():
    # the shape seen at ff_1v98_125: Q moved 0.66 ns before the clock edge
    w = waves(ck1=step(50 * NS), q1=step(49.34 * NS, up=True))
    bad = trust.unclocked(T, w, VDD, ff())
    assert [(b[0], b[2]) for b in bad] == [("x1", 1)]
    assert bad[0][1] == pytest.approx(49.39 * NS, abs=0.02 * NS)


def test_change_long_after_its_edge_is_caught():
    w = waves(ck1=step(50 * NS), q1=step(50 * NS + 2 * trust.WINDOW))
    assert [b[0] for b in trust.unclocked(T, w, VDD, ff())] == ["x1"]


def test_falling_edge_flop_takes_falling_edges_only():
    ok = waves(ckn=step(40 * NS, up=False), q2=step(40.5 * NS))
    assert trust.unclocked(T, ok, VDD, ff()) == []
    bad = waves(ckn=step(40 * NS), q2=step(40.5 * NS))  # a rising edge of CLK_N
    assert [b[0] for b in trust.unclocked(T, bad, VDD, ff())] == ["x2"]


def test_reset_clears_but_does_not_set():
    low = np.where((T > 80 * NS) & (T < 90 * NS), 0.0, VDD)
    w = waves(rb=low, q1=np.where(T < 80.3 * NS, VDD, 0.0))
    assert trust.unclocked(T, w, VDD, ff()) == []
    w = waves(rb=low, q1=step(80.3 * NS))  # reset cannot raise Q
    assert [b[0] for b in trust.unclocked(T, w, VDD, ff())] == ["x1"]


def test_set_raises_q():
    w = waves(sb=np.where((T > 80 * NS) & (T < 90 * NS), 0.0, VDD), q3=step(80.3 * NS))
    assert trust.unclocked(T, w, VDD, ff()) == []


def test_latch_follows_its_enable_only():
    la = [dict(inst="s1 H", q="b1h", level="en1")]
    w = {"b1h": step(60.5 * NS), "en1": np.where((T > 60 * NS) & (T < 70 * NS), VDD, 0.0)}
    assert trust.unclocked(T, w, VDD, latches=la) == []
    w = {"b1h": step(120 * NS), "en1": np.where((T > 60 * NS) & (T < 70 * NS), VDD, 0.0)}
    assert trust.unclocked(T, w, VDD, latches=la) == [("s1 H", pytest.approx(120.05 * NS, abs=0.02 * NS), 1)]


def test_earliest_first_in_both_orders():
    la = [dict(inst="a", q="qa", level="en"), dict(inst="b", q="qb", level="en")]
    for ta, tb in ((30, 90), (90, 30)):
        w = {"qa": step(ta * NS), "qb": step(tb * NS), "en": const(0)}
        bad = trust.unclocked(T, w, VDD, latches=la)
        assert [b[0] for b in bad] == (["a", "b"] if ta < tb else ["b", "a"])


def test_changes_before_after_are_ignored():
    w = waves(q1=step(5 * NS))
    assert trust.unclocked(T, w, VDD, ff(), after=10 * NS) == []
    assert len(trust.unclocked(T, w, VDD, ff(), after=1 * NS)) == 1


def test_missing_net_fails():
    w = waves()
    del w[f"{trust.INSTANCE}.q3"]
    with pytest.raises(RuntimeError):
        trust.unclocked(T, w, VDD, ff())


def test_unknown_sequential_cell_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(open(CELLS).read().replace("X4 q1 VSS VSS VDDD VDDD n9 sky130_fd_sc_hd__buf_4",
                                            "X4 d1 ck1 VSS VSS VDDD VDDD n9 sky130_fd_sc_hd__dlxtp_1"))
    with pytest.raises(SystemExit):
        trust.flops(str(p), KIT)


def test_netlist_without_flops_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt balsa_logic A\nX4 q1 VSS VSS VDDD VDDD n9 sky130_fd_sc_hd__buf_4\n.ends\n")
    with pytest.raises(SystemExit):
        trust.flops(str(p), KIT)


def test_latch_enabled_low():
    la = [dict(inst="pd gate", q="q", level="clk", when="low")]
    clk = np.where((T > 50 * NS) & (T < 100 * NS), VDD, 0.0)
    assert trust.unclocked(T, {"q": step(120 * NS), "clk": clk}, VDD, latches=la) == []
    assert [b[0] for b in trust.unclocked(T, {"q": step(70 * NS), "clk": clk}, VDD, latches=la)] == ["pd gate"]
