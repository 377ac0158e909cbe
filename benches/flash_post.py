# ==============================================================================
# flash_post.py: flash trip-point error on stage 6's residue
# ==============================================================================
"""Reads flash.dat and trust.dat in $SIGNOFF_DIR (benches/flash.sp); prints each sample's
decisions, each threshold's trip bracket and flash_err_mv. Fails on a missing file, column or
sample."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure, trust  # noqa: E402

NSAMPLES = 30          # samples after the start-up cycles (benches/flash.sp)
START = 4              # start-up cycles (benches/flash.sp)
PERIOD = 330e-9
THRESHOLDS = ((2, 0.250), (1, 0.0), (0, -0.250))   # (TH bit, nominal trip point in V)
# per threshold t, samples within WINDOW: lo = highest residue decided 0, hi = lowest decided 1;
# error max(|lo - t|, |hi - t|), to within the 5 mV step; 999 when a side is empty or a 1 lies
# below a 0
WINDOW = 0.060
COLS = ["clkc1", "r6p", "r6n", "th0", "th1", "th2"]
TRUST = ([trust.pd_gate()] + trust.stage(6, "xs6", "clkc2", "b6h", "b6l")
         + trust.flash("xflash", "clkc1", {b: f"th{b}" for b in range(3)}))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    trust.check_file(os.path.join(d, "trust.dat"), vdd, TRUST)
    w = deck.read_wrdata(os.path.join(d, "flash.dat"), COLS)
    t = w["time"]
    c = w["clkc1"]
    up = np.nonzero((c[:-1] < vdd / 2) & (c[1:] >= vdd / 2))[0]
    # input of cycle k: judged at the CLKC1 rising of cycle k + 1 (end of stage 6's amplify)
    ts = [t[i] for i in up if t[i] > (START + 1) * PERIOD]
    if len(ts) != NSAMPLES:
        sys.exit(f"flash: {len(ts)} CLKC1 edges after start-up, expected {NSAMPLES}")
    r6 = w["r6p"] - w["r6n"]
    rows = []
    for tk in ts:
        r = float(np.interp(tk - 0.3e-9, t, r6))   # before the strobes kick it
        th = {m: int(np.interp(tk + 8e-9, t, w[f"th{m}"]) > vdd / 2) for m in (0, 1, 2)}
        rows.append((r, th))
        print(f"residue {r * 1e3:+8.1f} mV: TH2 TH1 TH0 = {th[2]}{th[1]}{th[0]}")
    worst = 0.0
    for m, nom in THRESHOLDS:
        lo, hi, err = measure.trip_error([r for r, _ in rows], [th[m] for _, th in rows], nom, WINDOW)
        if err is None:
            why = (f"no sample decided {'0' if lo is None else '1'} within {WINDOW * 1e3:.0f} mV"
                   if lo is None or hi is None else
                   f"out of order, a 1 at {hi * 1e3:+.1f} mV below a 0 at {lo * 1e3:+.1f} mV")
            print(f"threshold {nom * 1e3:+.0f} mV: {why}")
            worst = 999.0
            continue
        print(f"threshold {nom * 1e3:+.0f} mV: trips between {lo * 1e3:+.1f} and {hi * 1e3:+.1f} mV, "
              f"error within {err * 1e3:.1f} mV")
        worst = max(worst, err * 1e3)
    print(f"flash_err_mv = {worst:.1f}")


if __name__ == "__main__":
    main()
