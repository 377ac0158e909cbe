# ==============================================================================
# residue_post.py: stage-1 residue error and its budget terms
# ==============================================================================
"""Reads residue.dat and trust.dat in $SIGNOFF_DIR (benches/residue.sp); prints each sample,
err_pct and its terms. Fails on a missing file, column or sample."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure, trust  # noqa: E402

# sample: vin at CLK falling; residue r and digit d = BH + BL - 1, 2 ns before the next CLK
# rising (end of amplify, before P2 falls); ideal 2 vin - d 0.5 V
# err_pct: max |r - ideal| in % of 1 V over the samples after START
# terms, each its own worst sample, in % of 1 V (the plan, Budgets: static <= 0.06, settling
# <= 0.05, reference <= 0.02, injection <= 0.03, reserve >= 0.04):
#   ref_pct      e_ref = -d (dVref - 0.5), dVref = VREFP - VREFN at the read instant
#   settle_pct   e_set = r - r_inf, r_inf extrapolated from r at -20, -10 and 0 ns (settling)
#   inj_pct      e_inj = mean of e_s = r_inf - (2 vin - d dVref) over vin = 0, d = 0: charge
#                injection at P1E (and under mismatch the OTA offset times 1/beta)
#   static_pct   e_s - e_inj: finite gain, capacitor ratio
#   reserve_pct  0.2 - err_pct, room for the extraction
# err_nooffset_pct: max |r - ideal - e_inj|; a common offset shifts the transfer, redundancy
# absorbs it (no DNL), the locked row (err_pct) counts it
START = 3  # CLK fallings before the first judged sample: WAKE high until the third CLK rising
NSAMPLES = 13  # samples after the three start-up cycles (benches/residue.sp)
COLS = ["clk", "p1e", "vinp", "vinn", "r1p", "r1n", "b1h", "b1l", "vrefp", "vrefn"]
TRUST = [trust.pd_gate()] + trust.stage(1, "xs1", "clkc1", "b1h", "b1l") + trust.stage(2, "xs2", "clkc2", "b2h", "b2l")


def settling(r1, r2, r3):
    """(r_end - r_inf, extrapolated) from three residues 10 ns apart: the rest of a geometric
    tail, d2 q / (1 - q), when the two changes share a sign and shrink (q = d2 / d1 < 0.9);
    else |d2| (a change below the simulation's resolution, or ringing)."""
    d1, d2 = r2 - r1, r3 - r2
    if d1 != 0 and d2 * d1 > 0 and abs(d2) < 0.9 * abs(d1):
        q = d2 / d1
        return -d2 * q / (1 - q), True
    return abs(d2), False


def judged(w, vdd):
    """Judged samples of waveforms w (deck.read_wrdata of COLS): (k, CLK falling, read instant,
    vin, d, residue) for each CLK falling after START whose read instant lies in the run. Also
    used by docs/datasheet.py."""
    t = w["time"]
    falls = measure.falling_edges(t, w["clk"], vdd / 2)
    at = lambda name, tt: float(np.interp(tt, t, w[name]))  # noqa: E731
    out = []
    for k, tf in enumerate(falls):
        t_meas = tf + deck.PERIOD / 2 - 2e-9
        if k < START or t_meas > t[-1]:
            continue
        vin = at("vinp", tf) - at("vinn", tf)
        dig = int(at("b1h", t_meas) > vdd / 2) + int(at("b1l", t_meas) > vdd / 2) - 1
        out.append((k, tf, t_meas, vin, dig, at("r1p", t_meas) - at("r1n", t_meas)))
    return out


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trust.check_file(os.path.join(d, "trust.dat"), vdd, TRUST)
    w = deck.read_wrdata(os.path.join(d, "residue.dat"), COLS)
    t = w["time"]
    at = lambda name, tt: float(np.interp(tt, t, w[name]))  # noqa: E731
    rows = []
    for k, tf, t_meas, vin, dig, r in judged(w, vdd):
        res = lambda tt: at("r1p", tt) - at("r1n", tt)  # noqa: E731
        dvref = at("vrefp", t_meas) - at("vrefn", t_meas)
        ideal = 2 * vin - dig * 0.5
        e_tot = r - ideal
        e_ref = -dig * (dvref - 0.5)
        e_set, extrapolated = settling(res(t_meas - 20e-9), res(t_meas - 10e-9), r)
        # settled, reference-free error (when not extrapolated, r itself stands for r_inf)
        r_inf = r - e_set if extrapolated else r
        e_s = r_inf - (2 * vin - dig * dvref)
        rows.append(dict(k=k, vin=vin, d=dig, r=r, ideal=ideal, e_tot=e_tot, e_ref=e_ref, e_set=e_set,
                         e_s=e_s))
    if len(rows) < NSAMPLES:
        raise SystemExit(f"residue: only {len(rows)} of {NSAMPLES} samples measured")
    zero = [x["e_s"] for x in rows if abs(x["vin"]) < 1e-3 and x["d"] == 0]
    if not zero:
        raise SystemExit("residue: no sample with vin = 0 and d = 0 to read the offset from")
    e_inj = float(np.mean(zero))
    for x in rows:
        x["e_st"] = x["e_s"] - e_inj
        print(f"sample {x['k']}: vin {x['vin']:+.4f} V, d {x['d']:+d}, residue {x['r']:+.5f} V, "
              f"ideal {x['ideal']:+.5f} V, error {abs(x['e_tot']) * 100:.4f} %FS "
              f"(reference {x['e_ref'] * 100:+.4f}, settling {abs(x['e_set']) * 100:.4f}, "
              f"static {x['e_st'] * 100:+.4f}, offset {e_inj * 100:+.4f})")
    err = max(abs(x["e_tot"]) for x in rows) * 100
    print(f"err_pct = {err:.4f}")
    print(f"static_pct = {max(abs(x['e_st']) for x in rows) * 100:.4f}")
    print(f"settle_pct = {max(abs(x['e_set']) for x in rows) * 100:.4f}")
    print(f"ref_pct = {max(abs(x['e_ref']) for x in rows) * 100:.4f}")
    print(f"inj_pct = {abs(e_inj) * 100:.4f}")
    print(f"reserve_pct = {0.2 - err:.4f}")
    print(f"err_nooffset_pct = {max(abs(x['e_tot'] - e_inj) for x in rows) * 100:.4f}")


if __name__ == "__main__":
    main()
