"""Post script of the flash bench: reads flash.dat in $SIGNOFF_DIR, prints flash_err_mv.

For each CLKC1 rising after the four start-up cycles (benches/flash.sp): the residue
r = v(r6p) - v(r6n) 0.3 ns before it (what the comparators are given before their strobes kick
it), and the latched decisions TH2, TH1, TH0 8 ns after it. For each threshold t (+250, 0,
-250 mV) the samples within 60 mV of t give lo, the highest residue decided 0, and hi, the lowest
decided 1; the trip point lies between them, and the threshold's error is max(|lo - t|, |hi - t|),
its bound at the bench's 5 mV step. flash_err_mv is the largest of the three. Prints 999 (and
says why) where a threshold has no sample on one side, or where a sample decided 1 lies below one
decided 0 (decisions out of order). Fails when the file, a column or a sample is missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure, trust  # noqa: E402

NSAMPLES = 30          # samples after the start-up cycles (benches/flash.sp)
START = 4              # start-up cycles (benches/flash.sp)
PERIOD = 330e-9
THRESHOLDS = ((2, 0.250), (1, 0.0), (0, -0.250))   # (TH bit, nominal trip point in V)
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
    # the input of cycle k is judged at the CLKC1 rising of cycle k + 1 (end of stage 6's amplify)
    ts = [t[i] for i in up if t[i] > (START + 1) * PERIOD]
    if len(ts) != NSAMPLES:
        sys.exit(f"flash: {len(ts)} CLKC1 edges after start-up, expected {NSAMPLES}")
    r6 = w["r6p"] - w["r6n"]
    rows = []
    for tk in ts:
        r = float(np.interp(tk - 0.3e-9, t, r6))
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
