# ==============================================================================
# switch_post.py: Ron, flatness and device stress of the input switch
# ==============================================================================
"""Reads switch.dat in $SIGNOFF_DIR (11 runs, two cells/bootsw copies); prints ron_max_ohm,
ron_flat_pct, boot_vgs_max_v, boot_stress_max_v and boot_settled_max_v."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck  # noqa: E402

NRUNS = 11
T_FIRST = 2.248e-6     # first track after the long hold (XA, XB)
T_THIRD = 2.908e-6     # third track, steady state (XA)
T_END = 2.99e-6
T_WINDOW = 40e-9
# settled: 2 ns before each clock edge
T_SETTLED = [1.998e-6, 2.163e-6, 2.328e-6, 2.493e-6, 2.658e-6, 2.823e-6, 2.988e-6]

# MOS of cells/bootsw.sch: name -> (drain, gate, source)
DEVICES = {
    "MSS": ("OUTS", "GATE", "IN"),
    "MSF": ("OUTF", "GATE", "IN"),
    "MPRE": ("TOP", "GATE", "VDDA"),
    "MBOT": ("BOT", "P1B", "VSS"),
    "MIN": ("BOT", "GATE", "IN"),
    "M3": ("GATE", "XG", "TOP"),
    "M4": ("XG", "P1", "VDDA"),
    "MX": ("XG", "P1", "BOT"),
    "MPROT": ("GATE", "VDDA", "DIS"),
    "MDIS": ("DIS", "P1B", "VSS"),
}
SAMPLING = ("MSS", "MSF")
# cell net -> column of switch.dat
NETS = {
    "a": {"IN": "v(ina)", "OUTS": "v(outsa)", "OUTF": "v(outfa)", "VDDA": "v(vdda_a)",
          "P1": "v(p1a)", "P1B": "v(p1ba)", "GATE": "v(xa.gate)", "TOP": "v(xa.top)",
          "BOT": "v(xa.bot)", "XG": "v(xa.xg)", "DIS": "v(xa.dis)", "I": "i(vos_a)"},
    "b": {"IN": "v(inb)", "OUTS": "v(outsb)", "OUTF": "v(outfb)", "VDDA": "v(vdda_b)",
          "P1": "v(p1b)", "P1B": "v(p1bb)", "GATE": "v(xb.gate)", "TOP": "v(xb.top)",
          "BOT": "v(xb.bot)", "XG": "v(xb.xg)", "DIS": "v(xb.dis)", "I": "i(vos_b)"},
}


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "switch.dat")
    if not os.path.exists(path):
        raise SystemExit(f"switch: {path} is missing")
    blocks = deck.read_wrdata_runs(path)
    if len(blocks) != NRUNS:
        raise SystemExit(f"switch: {len(blocks)} runs in switch.dat, expected {NRUNS}")
    first_a, third_a, first_b = [], [], []
    vgs_max = stress_max = settled_max = 0.0
    worst_dev = ""
    for cols, data in blocks:
        if data.ndim != 2 or data.shape[0] < 100 or data[-1, 0] < T_END:
            raise SystemExit("switch: a run ended early")
        t = data[:, 0]

        def col(name):
            if name not in cols:
                raise SystemExit(f"switch: no column {name}")
            return data[:, cols.index(name)]

        def ron(side, at):
            # 40 ns mean: one time point carries +-3 % of the step-to-step ringing
            n = NETS[side]
            w = (t >= at - T_WINDOW / 2) & (t <= at + T_WINDOW / 2)
            if np.count_nonzero(w) < 10:
                return float("nan")
            tw = t[w]
            i = np.trapezoid(col(n["I"])[w], tw) / (tw[-1] - tw[0])
            vds = np.trapezoid((col(n["IN"]) - col(n["OUTS"]))[w], tw) / (tw[-1] - tw[0])
            return vds / i if i != 0 else float("nan")

        vin = float(np.interp(T_FIRST, t, col("v(ina)")))
        r = (ron("a", T_FIRST), ron("a", T_THIRD), ron("b", T_FIRST))
        for x in r:
            if not np.isfinite(x) or x <= 0:
                raise SystemExit(f"switch: Ron reading {x} at input {vin:.3f} V")
        first_a.append(r[0])
        third_a.append(r[1])
        first_b.append(r[2])
        idx = [int(np.searchsorted(t, ts)) for ts in T_SETTLED]
        run_sw = run_all = run_set = 0.0
        for side, n in NETS.items():
            v = {net: (np.zeros_like(t) if net == "VSS" else col(n[net]))
                 for net in ("IN", "OUTS", "OUTF", "VDDA", "P1", "P1B", "GATE", "TOP", "BOT", "XG", "DIS", "VSS")}
            for dev, (dn, gn, sn) in DEVICES.items():
                vgs = np.abs(v[gn] - v[sn])
                vgd = np.abs(v[gn] - v[dn])
                vds = np.abs(v[dn] - v[sn])
                peak = max(vgs.max(), vgd.max(), vds.max())
                settled = max(max(vgs[i], vgd[i], vds[i]) for i in idx)
                if dev in SAMPLING:
                    run_sw = max(run_sw, vgs.max(), vgd.max())
                if peak > stress_max:
                    worst_dev = f"{dev} of X{side.upper()} at input {vin:.2f} V"
                run_all = max(run_all, peak)
                stress_max = max(stress_max, peak)
                run_set = max(run_set, settled)
        vgs_max = max(vgs_max, run_sw)
        settled_max = max(settled_max, run_set)
        print(f"input {vin:.3f} V: Ron first track {r[0]:.1f}, third {r[1]:.1f}, even-stage first {r[2]:.1f} ohm;"
              f" sampling VGS/VGD max {run_sw:.3f} V, any MOS {run_all:.3f} V, settled {run_set:.3f} V")
    spreads = []
    for name, rs in (("first track after the long hold", first_a), ("third track", third_a),
                     ("even stage, first track", first_b)):
        rs = np.array(rs)
        spreads.append((rs.max() - rs.min()) / rs.min() * 100)
        print(f"{name}: Ron {rs.min():.1f} to {rs.max():.1f} ohm, spread {spreads[-1]:.2f} %")
    print(f"largest device voltage: {worst_dev}")
    print(f"ron_max_ohm = {max(max(first_a), max(third_a), max(first_b)):.2f}")
    print(f"ron_flat_pct = {max(spreads):.3f}")
    print(f"boot_vgs_max_v = {vgs_max:.4f}")
    print(f"boot_stress_max_v = {stress_max:.4f}")
    print(f"boot_settled_max_v = {settled_max:.4f}")


if __name__ == "__main__":
    main()
