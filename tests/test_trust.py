# ==============================================================================
# test_trust.py: known-answer cases of the lost-state check
# ==============================================================================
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
P = trust.INSTANCE


def step(t0, up=True, rise=0.1 * NS):
    """A 0-to-VDD (or VDD-to-0) edge at t0."""
    v = np.clip((T - t0) / rise, 0, 1) * VDD
    return v if up else VDD - v


def pulse(a, b, high=True):
    """High (or low) from a to b, the other level elsewhere."""
    v = np.where((T > a) & (T < b), VDD, 0.0)
    return v if high else VDD - v


def const(level):
    return np.full_like(T, VDD if level else 0.0)


def names(bad):
    return [b[0] for b in bad]


# ---- flip-flops ----------------------------------------------------------------------------------
def ff():
    return trust.flops(CELLS, KIT)


def flop_waves(**over):
    """Clocks low, resets and sets off, D and Q low."""
    w = {f"{P}.{n}": const(n in ("rb", "sb")) for n in ("ck1", "ckn", "rb", "sb", "d1", "d2", "d3", "q1", "q2", "q3")}
    w.update({f"{P}.{k}": v for k, v in over.items()})
    return w


def test_reads_flops_and_pins():
    f = {x["name"]: x for x in ff()}
    assert sorted(f) == ["x1", "x2", "x3"]
    assert (f["x1"]["edge"], f["x1"]["clk"], f["x1"]["d"], f["x1"]["q"], f["x1"]["async_net"], f["x1"]["async_q"]) \
        == ("rise", f"{P}.ck1", f"{P}.d1", f"{P}.q1", f"{P}.rb", 0)
    assert (f["x2"]["edge"], f["x2"]["clk"]) == ("fall", f"{P}.ckn")
    assert (f["x3"]["async_net"], f["x3"]["async_q"]) == (f"{P}.sb", 1)
    assert f"{P}.sb" in trust.nets(ff())


def test_clocked_write_passes():
    w = flop_waves(ck1=step(50 * NS), d1=const(1), q1=step(50.6 * NS))
    assert trust.unclocked(T, w, VDD, ff()) == []


def clock(*edges):
    """A clock rising at each of edges (ns), 5 ns high."""
    return sum(pulse(e * NS, (e + 5) * NS) for e in edges)


def test_change_before_its_edge_is_caught():
    # Q moved 0.66 ns before the clock edge (wake run C at ff_1v98_125)
    w = flop_waves(ck1=clock(20, 50), d1=step(30 * NS), q1=step(49.34 * NS))
    bad = trust.unclocked(T, w, VDD, ff())
    assert names(bad) == ["x1"]
    assert bad[0][1] == pytest.approx(49.39 * NS, abs=0.02 * NS)


def test_change_after_its_window_is_caught():
    w = flop_waves(ck1=step(50 * NS), d1=const(1), q1=step(50 * NS + 2 * trust.WINDOW_FF))
    assert "x1" in names(trust.unclocked(T, w, VDD, ff()))


def test_wrong_value_at_its_edge_is_caught():
    # D low at the edge, Q rises within the window
    w = flop_waves(ck1=clock(20, 50), d1=const(0), q1=step(50.4 * NS))
    bad = trust.unclocked(T, w, VDD, ff())
    assert names(bad) == ["x1"] and "took 1" in bad[0][2]
    # D high at the edge, Q stays low
    w = flop_waves(ck1=clock(20, 50), d1=pulse(40 * NS, 60 * NS))
    bad = trust.unclocked(T, w, VDD, ff())
    assert names(bad) == ["x1"] and "kept 0" in bad[0][2]


def test_falling_edge_flop_takes_falling_edges_only():
    ok = flop_waves(ckn=pulse(20 * NS, 40 * NS), d2=step(30 * NS), q2=step(40.5 * NS))
    assert trust.unclocked(T, ok, VDD, ff()) == []
    bad = flop_waves(ckn=pulse(20 * NS, 40 * NS, high=False), d2=step(30 * NS), q2=step(40.5 * NS))
    assert "x2" in names(trust.unclocked(T, bad, VDD, ff()))


def test_reset_clears_but_does_not_set():
    low = pulse(80 * NS, 90 * NS, high=False)
    w = flop_waves(rb=low, q1=np.where(T < 80.3 * NS, VDD, 0.0))
    assert trust.unclocked(T, w, VDD, ff()) == []
    w = flop_waves(rb=low, q1=step(80.3 * NS))
    assert names(trust.unclocked(T, w, VDD, ff())) == ["x1"]


def test_set_raises_q():
    w = flop_waves(sb=pulse(80 * NS, 90 * NS, high=False), q3=step(80.3 * NS))
    assert trust.unclocked(T, w, VDD, ff()) == []


def test_flop_judged_from_its_first_write():
    # settling from the operating point before any edge or reset is the start, not a lost state
    w = flop_waves(ck1=step(50 * NS), d1=const(1), q1=step(20 * NS))
    assert trust.unclocked(T, w, VDD, ff()) == []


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


# ---- code latches --------------------------------------------------------------------------------
LATCH = [trust.latch("s1 code latch H", "en", "bh", "ah")]


def test_code_latch_write_passes():
    w = {"en": pulse(60 * NS, 70 * NS), "ah": step(62 * NS), "bh": step(62.4 * NS)}
    assert trust.unclocked(T, w, VDD, LATCH) == []


def test_code_bit_lost_after_enable_fell_is_caught():
    # a decided bit lost 2.5 ns after EN fell (R-15's case)
    w = {"en": pulse(60 * NS, 70 * NS), "ah": pulse(62 * NS, 200 * NS), "bh": pulse(62.4 * NS, 72.5 * NS)}
    bad = trust.unclocked(T, w, VDD, LATCH)
    assert names(bad)[:1] == ["s1 code latch H"]
    assert bad[0][1] == pytest.approx(72.5 * NS, abs=0.05 * NS)


def test_code_latch_holding_the_wrong_value_is_caught():
    # D high as EN falls, the output never followed
    w = {"en": pulse(60 * NS, 70 * NS), "ah": step(62 * NS), "bh": const(0)}
    bad = trust.unclocked(T, w, VDD, LATCH)
    assert names(bad) == ["s1 code latch H"] and "holds 0" in bad[0][2]


def test_code_latch_judged_from_its_first_write():
    # the operating point left the latch at mid-rail; it resolves before EN first rises
    bh = np.where(T < 30 * NS, VDD / 2 + 0.01, 0.0)
    w = {"en": pulse(60 * NS, 70 * NS), "ah": const(0), "bh": bh}
    assert trust.unclocked(T, w, VDD, LATCH) == []


def test_latch_enabled_low():
    la = [trust.latch("pd gate", "clk", "q", active="low")]
    clk = pulse(50 * NS, 100 * NS) + pulse(150 * NS, 190 * NS)
    assert trust.unclocked(T, {"q": step(120 * NS), "clk": clk}, VDD, la) == []
    assert names(trust.unclocked(T, {"q": step(170 * NS), "clk": clk}, VDD, la)) == ["pd gate"]


def test_latch_enabled_from_the_start_is_judged_from_its_first_rise():
    # transparent from the operating point: its first clocked write is the enable's first rise
    la = [trust.latch("s1 code latch H", "en", "bh", "ah")]
    w = {"en": pulse(-1 * NS, 20 * NS) + pulse(60 * NS, 70 * NS), "ah": const(0), "bh": pulse(25 * NS, 62 * NS)}
    assert trust.unclocked(T, w, VDD, la) == []


# ---- the flash's SR latches and the comparators' raw pairs -----------------------------------------
FLASH = [trust.pair("flash comparator 0", "clkc", "rp", "rn"), trust.sr("flash latch TH0", "an", "ap", "th0")]


def flash_waves(lost_at=None):
    """Strobe at 50 ns for 163 ns; the comparator decides RN low at +3 ns (set), TH0 follows."""
    strobe = pulse(50 * NS, 213 * NS)
    rn = np.where((T > 53 * NS) & (T < 213 * NS), 0.0, VDD)
    th = pulse(53.4 * NS, 250 * NS) if lost_at is None else pulse(53.4 * NS, lost_at)
    return {"clkc": strobe, "rp": const(1), "rn": rn, "an": VDD - rn, "ap": const(0), "th0": th}


def test_flash_decision_passes():
    assert trust.unclocked(T, flash_waves(), VDD, FLASH) == []


def test_lost_flash_decision_is_caught():
    # TH0 decided at +3 ns and lost at +17 ns, the strobe still high (R-15's case)
    bad = trust.unclocked(T, flash_waves(lost_at=67 * NS), VDD, FLASH)
    assert names(bad) == ["flash latch TH0"]
    assert bad[0][1] == pytest.approx(67 * NS, abs=0.05 * NS)


def test_pair_changing_sides_with_its_strobe_high_is_caught():
    w = flash_waves()
    w["rp"] = np.where((T > 120 * NS) & (T < 213 * NS), 0.0, VDD)
    w["rn"] = np.where((T > 53 * NS) & (T < 120 * NS), 0.0, VDD)
    bad = trust.unclocked(T, w, VDD, FLASH[:1])
    assert names(bad) == ["flash comparator 0"]
    assert bad[0][1] == pytest.approx(120 * NS, abs=0.05 * NS)


def test_pair_deciding_anew_after_its_reset_passes():
    strobe = pulse(50 * NS, 100 * NS) + pulse(120 * NS, 170 * NS)
    rn = np.where((T > 52 * NS) & (T < 100 * NS), 0.0, VDD)
    rp = np.where((T > 122 * NS) & (T < 170 * NS), 0.0, VDD)
    assert trust.unclocked(T, {"clkc": strobe, "rp": rp, "rn": rn}, VDD, FLASH[:1]) == []


def test_sr_latch_from_a_balanced_operating_point():
    # set and reset both asserted by a balanced comparator at the operating point, both released
    # together as the strobe falls at 11 ns, the latch resolving at 14 ns: no write yet (R-19's
    # ramp at ss_1v62_m40); a later loss after a real write is caught
    w = flash_waves()
    both = np.where(T < 11.3 * NS, 1.35, 0.0)
    w["an"] = np.maximum(w["an"], both)
    w["ap"] = np.where(T < 11.35 * NS, 1.38, 0.0)
    w["th0"] = np.where(T < 13.9 * NS, 0.0, VDD) * (T < 40 * NS) + pulse(53.4 * NS, 250 * NS)
    assert trust.unclocked(T, w, VDD, FLASH) == []
    w["th0"] = np.where((T > 13.9 * NS) & (T < 40 * NS), VDD, 0.0) + pulse(53.4 * NS, 90 * NS)
    assert names(trust.unclocked(T, w, VDD, FLASH)) == ["flash latch TH0"]


def test_sr_latch_judged_from_its_first_write():
    # a 0.69 V operating point settling 15 ns in, before the first strobe (R-19's ramp case)
    w = flash_waves()
    w["th0"] = np.where(T < 15 * NS, 0.69, 0.0) + pulse(53.4 * NS, 250 * NS)
    assert trust.unclocked(T, w, VDD, FLASH) == []


# ---- bookkeeping ---------------------------------------------------------------------------------
def test_earliest_first_in_both_orders():
    la = [trust.latch("a", "en", "qa"), trust.latch("b", "en", "qb")]
    for ta, tb in ((30, 90), (90, 30)):
        w = {"qa": step(ta * NS), "qb": step(tb * NS), "en": pulse(1 * NS, 2 * NS)}
        bad = trust.unclocked(T, w, VDD, la)
        assert names(bad) == (["a", "b"] if ta < tb else ["b", "a"])


def test_changes_before_after_are_ignored():
    la = [trust.latch("a", "en", "qa")]
    w = {"qa": step(5 * NS), "en": pulse(0.5 * NS, 1 * NS)}
    assert trust.unclocked(T, w, VDD, la, after=10 * NS) == []
    assert len(trust.unclocked(T, w, VDD, la, after=1 * NS)) == 1


def test_missing_net_fails():
    w = flop_waves()
    del w[f"{P}.q3"]
    with pytest.raises(RuntimeError):
        trust.unclocked(T, w, VDD, ff())


def test_converter_names_every_latch():
    e = trust.converter("cosim")
    kinds = [x["kind"] for x in e]
    assert kinds.count("pair") == 15 and kinds.count("sr") == 3 and kinds.count("latch") == 13
    assert "xdut.xs3.xlog.ah" in trust.nets(e) and "xdut.xflash.xlm.an" in trust.nets(e)
