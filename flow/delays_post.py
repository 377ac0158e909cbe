# ==============================================================================
# delays_post.py: code bits' and logic clock's delays after CLK
# ==============================================================================
"""Post script of flow/delays.sp: reads delays.dat in $SIGNOFF_DIR (time clk clkl dl1 dl2 b1h
b1l b2h b2l), crossings at VDD/2 by linear interpolation, and prints the delays below."""
# clkl_rise_*, clkl_fall_*   CLKL's edges after CLK's
# dl1_ns, dl2_ns             each deadline's rising after its strobing edge: CLK falling (DL1),
#                            CLK rising (DL2)
# s1_min_ns, s1_max_ns       stage 1's BH, BL moves after CLK falling (s1_moves counted)
# s2_min_ns, s2_max_ns       stage 2's after CLK rising (s2_moves counted)
# exit 1: file, column or expected move missing; a bit moving more than half a cycle after its edge
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import trust  # noqa: E402

COLS = ["clk", "clkl", "dl1", "dl2", "b1h", "b1l", "b2h", "b2l"]
TRUST = [trust.pd_gate()] + trust.stage(1, "xs1", "clkc1", "b1h", "b1l") + trust.stage(2, "xs2", "clkc2", "b2h", "b2l")
HALF = 165.0  # ns


def crossings(t, v, level):
    """(times, directions) of v crossing level, +1 rising, -1 falling."""
    s = v > level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((tc, 1 if s[i + 1] else -1))
    return out


def after(edges, tx):
    """Delay from the last edge at or before tx."""
    prev = [e for e in edges if e <= tx]
    return tx - prev[-1] if prev else None


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trust.check_file(os.path.join(d, "trust.dat"), vdd, TRUST)
    path = os.path.join(d, "delays.dat")
    try:
        raw = np.loadtxt(path, skiprows=1)
        head = open(path).readline().split()
    except (OSError, ValueError) as e:
        print(f"delays_post: cannot read {path}: {e}")
        return 1
    if raw.ndim != 2 or any(c not in head for c in COLS):
        print(f"delays_post: columns {head} lack one of {COLS}")
        return 1
    t = raw[:, head.index("time") if "time" in head else 0] * 1e9
    col = {c: raw[:, head.index(c)] for c in COLS}
    lvl = vdd / 2
    clk = crossings(t, col["clk"], lvl)
    rise = [tc for tc, s in clk if s > 0]
    fall = [tc for tc, s in clk if s < 0]
    clkl = crossings(t, col["clkl"], lvl)
    if len(rise) < 4 or len(fall) < 4 or len(clkl) < 6:
        print(f"delays_post: too few clock edges ({len(rise)} CLK rising, {len(clkl)} CLKL edges)")
        return 1
    lr = [after(rise, tc) for tc, s in clkl if s > 0]
    lf = [after(fall, tc) for tc, s in clkl if s < 0]
    lr = [x for x in lr if x is not None]
    lf = [x for x in lf if x is not None]
    dl1 = [after(fall, tc) for tc, s in crossings(t, col["dl1"], lvl) if s > 0]
    dl2 = [after(rise, tc) for tc, s in crossings(t, col["dl2"], lvl) if s > 0]
    dl1 = [x for x in dl1 if x is not None]
    dl2 = [x for x in dl2 if x is not None]
    err = 0
    figs = {}
    for stage, edges, bits in ((1, fall, ("b1h", "b1l")), (2, rise, ("b2h", "b2l"))):
        delays = []
        for b in bits:
            for tc, s in crossings(t, col[b], lvl):
                dly = after(edges, tc)
                if dly is None or dly > HALF:
                    print(f"delays_post: {b} moved at {tc:.2f} ns, not within half a cycle of its edge")
                    err = 1
                    continue
                print(f"  {b} {'rises' if s > 0 else 'falls'} at {tc:9.3f} ns, {dly:7.3f} ns after its edge")
                delays.append(dly)
        if len(delays) < 4:
            print(f"delays_post: stage {stage}: only {len(delays)} bit moves")
            err = 1
            continue
        figs[f"s{stage}_moves"] = len(delays)
        figs[f"s{stage}_min_ns"] = min(delays)
        figs[f"s{stage}_max_ns"] = max(delays)
    if not (lr and lf and dl1 and dl2):
        print("delays_post: a CLKL or deadline edge is missing")
        return 1
    figs.update(clkl_rise_min_ns=min(lr), clkl_rise_max_ns=max(lr), clkl_fall_min_ns=min(lf),
                clkl_fall_max_ns=max(lf), dl1_ns=max(dl1), dl2_ns=max(dl2))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return err


if __name__ == "__main__":
    sys.exit(main())
