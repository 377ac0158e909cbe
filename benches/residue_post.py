"""Post script of the residue bench: reads residue.dat in $SIGNOFF_DIR, prints err_pct and its terms.

For each sample: vin = v(vinp) - v(vinn) at CLK falling (stage 1 samples there); the residue
r = v(r1p) - v(r1n) 2 ns before the next CLK rising (end of amplify, before P2 falls); the
stage's decision d = BH + BL - 1 read at the same instant; the ideal 2 vin - d 0.5 V.
err_pct = max |r - ideal| / 1 V * 100 over the samples after the first three cycles (bias start-up,
and WAKE high as the logic holds it: the CMFB preset).

The same error split into the terms of the plan's residue budget (the plan, Budgets: static
<= 0.06 %, settling <= 0.05 %, reference <= 0.02 %, injection <= 0.03 %, reserve for the
extraction >= 0.04 % of the 1 V full scale). For each sample, in V:
  reference  e_ref = -d (dVref - 0.5), dVref = v(vrefp) - v(vrefn) at the end of amplify: the
             DAC level's error through the 50-ohm pins and the decoupling (Cs/Cf = 1).
  settling   e_set = r - r_inf, where r_inf is r extrapolated to infinite time from the residue
             at 20, 10 and 0 ns before the end of amplify (r1, r2, r3): when the two 10 ns changes
             d1 = r2 - r1, d2 = r3 - r2 have one sign and shrink (q = d2/d1 < 0.9), the rest of a
             geometric (single-pole) tail is d2 q / (1 - q); otherwise the change is below what
             the simulation resolves or rings, and |d2| is taken as the term's size.
  the settled, reference-free error e_s = r_inf - (2 vin - d dVref) holds what no time would
  remove. Its part common to all samples is an offset: the summing nodes' charge injection when
  the top-plate switches open at P1E (and, in a mismatch run, the OTA's input offset times 1/beta);
  it is read from the samples with vin = 0 and d = 0, where the ideal residue is zero and finite
  gain and capacitor ratio can add nothing:
  injection  e_inj = mean of e_s over those samples (a signal-dependent part stays in static).
  static     e_st = e_s - e_inj: finite OTA gain and the capacitor ratio (gain error and its
             change over the swing), the low-frequency error.
Each term is printed as the largest magnitude over the samples in % of full scale (static_pct,
settle_pct, ref_pct, inj_pct), with reserve_pct = 0.2 - err_pct, the room left for the
extraction (budget >= 0.04). The terms need not add up to err_pct: each is its own worst sample.
Also printed: err_nooffset_pct = max |r - ideal - e_inj|, the error with the stage's offset
removed. An offset common to every sample (a mismatch run's OTA offset times 1/beta) shifts the
whole converter's transfer and is absorbed by the stages' redundancy; it causes no DNL, but the
locked row (err_pct) counts it.
Fails when the file, a column or a sample is missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure, trust  # noqa: E402

START = 3  # CLK fallings before the first judged sample: WAKE high until the third CLK rising
NSAMPLES = 13  # samples after the three start-up cycles (benches/residue.sp)
COLS = ["clk", "p1e", "vinp", "vinn", "r1p", "r1n", "b1h", "b1l", "vrefp", "vrefn"]
TRUST = [trust.pd_gate()] + trust.stage(1, "xs1", "clkc1", "b1h", "b1l") + trust.stage(2, "xs2", "clkc2", "b2h", "b2l")


def settling(r1, r2, r3):
    """(r_end - r_inf, extrapolated) from three residues 10 ns apart (see the module's text)."""
    d1, d2 = r2 - r1, r3 - r2
    if d1 != 0 and d2 * d1 > 0 and abs(d2) < 0.9 * abs(d1):
        q = d2 / d1
        return -d2 * q / (1 - q), True
    return abs(d2), False


def judged(w, vdd):
    """The judged samples of a residue run's waveforms w (deck.read_wrdata of COLS): for each CLK
    falling edge after the START start-up cycles whose measuring instant lies in the run, (k, its
    CLK falling, the measuring instant 2 ns before the next CLK rising, vin at CLK falling, the
    stage's own digit d and its residue there). Also used by docs/datasheet.py."""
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
