"""Post script of the residue bench: reads residue.dat in $SIGNOFF_DIR and prints err_pct.

For each sample: vin = v(vinp) - v(vinn) at CLK falling (stage 1 samples there); the residue
r = v(r1p) - v(r1n) 2 ns before the next CLK rising (end of amplify, before P2 falls); the
stage's decision d = BH + BL - 1 read at the same instant; the ideal 2 vin - d 0.5 V.
Prints one line a sample and err_pct = max |r - ideal| / 1 V * 100 over the samples after the
first two cycles (bias start-up). Fails when the file, a column or a sample is missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

NSAMPLES = 20


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    w = deck.read_wrdata(os.path.join(d, "residue.dat"), ["clk", "vinp", "vinn", "r1p", "r1n", "b1h", "b1l"])
    t = w["time"]
    falls = measure.falling_edges(t, w["clk"], vdd / 2)
    worst = 0.0
    n = 0
    for k, tf in enumerate(falls):
        t_meas = tf + deck.PERIOD / 2 - 2e-9
        if k < 2 or t_meas > t[-1]:
            continue
        at = lambda name, tt: float(np.interp(tt, t, w[name]))  # noqa: E731
        vin = at("vinp", tf) - at("vinn", tf)
        r = at("r1p", t_meas) - at("r1n", t_meas)
        dig = int(at("b1h", t_meas) > vdd / 2) + int(at("b1l", t_meas) > vdd / 2) - 1
        ideal = 2 * vin - dig * 0.5
        err = abs(r - ideal) * 100.0
        worst = max(worst, err)
        n += 1
        print(f"sample {k}: vin {vin:+.4f} V, d {dig:+d}, residue {r:+.5f} V, ideal {ideal:+.5f} V, error {err:.4f} %FS")
    if n < NSAMPLES - 3:
        raise SystemExit(f"residue: only {n} samples measured")
    print(f"err_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
