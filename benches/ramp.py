# ==============================================================================
# ramp.py: slow ramp through the whole converter, missing codes
# ==============================================================================
"""Four ramp segments on transistors (d_cosim logic), a second look at unread codes, and the
model fitted at the same corner on the same samples. Prints missing_codes and agree_lsb."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

LSB = 1.0 / 256
STEP = 0.8 * LSB       # a cycle: 1.25 samples a code; a narrower code gets a second look
SPAN = (-0.508, 0.508) # V differential: 2 LSB past full scale each side
SEGMENTS = 4           # 4 x 90 cycles: 325 samples, wake and latency
T_PD = 1e-9            # PD falls; no simulated sleep
HEAD = 3.5             # cycles: PD falling to the first good sample
TAIL = 4.5             # cycles: last sample to its code
LATENCY = 4            # a code read before CLK falling F_m is the sample taken at F_(m-4)
SECOND_LOOKS = 4       # cap; a code not looked at again counts as missing


def vin_sources(lo, hi, t0, t1):
    vp = lambda v: deck.VCM + v / 2  # noqa: E731
    vn = lambda v: deck.VCM - v / 2  # noqa: E731
    return [f"Vinp vinp_s 0 pwl(0 {vp(lo):.6f} {t0:.6g} {vp(lo):.6f} {t1:.6g} {vp(hi):.6f})",
            f"Vinn vinn_s 0 pwl(0 {vn(lo):.6f} {t0:.6g} {vn(lo):.6f} {t1:.6g} {vn(hi):.6f})"]


def ramp_run(folder, title, lo, hi, n):
    """One run: lo held until the first good sample, then to hi over n cycles.
    Returns (sampled inputs, DVALID codes, cost)."""
    t0 = T_PD + HEAD * deck.PERIOD
    t1 = t0 + n * deck.PERIOD
    tstop = t1 + TAIL * deck.PERIOD
    sources = [deck.clock_source(), f"Vpd pd_s 0 pwl(0 {{vdd}} {T_PD:.4g} {{vdd}} {T_PD + 1e-9:.4g} 0)"]
    sources += vin_sources(lo, hi, t0, t1)
    saves = ["clk", "dvalid"] + deck.DOUT
    w, folder, tries = deck.simulate_trusted(folder, title, "cosim", sources, tstop, saves)
    print(f"{title}: settings tried: {' | '.join(tries)}", flush=True)
    tr, codes = deck.read_codes(w, float(os.environ["SIGNOFF_VDD"]))
    # each code read before CLK falling F_m is the sample taken at F_(m-LATENCY)
    ts = tr + deck.READ_BEFORE - LATENCY * deck.PERIOD
    vin = np.interp(ts, [0.0, t0, t1, t1 + 1.0], [lo, lo, hi, hi])
    return vin, codes, deck.cost(folder, tstop)


def segment(k, workdir):
    n_total = int(np.ceil((SPAN[1] - SPAN[0]) / STEP))
    n = int(np.ceil(n_total / SEGMENTS))
    lo = SPAN[0] + k * n * STEP
    hi = lo + n * STEP
    return ramp_run(os.path.join(workdir, f"ramp_s{k}"),
                    f"ramp segment {k}: {lo:+.4f} to {hi:+.4f} V differential", lo, hi, n)


def refine(code, vin, codes, workdir):
    """Second look at an unread code: STEP/8 steps from the last sample of the nearest lower
    code read to the first of the nearest higher one. Returns (codes read, cost)."""
    # neighbouring codes, not all: a far stray sample does not set the window
    lower = codes[codes < code]
    upper = codes[codes > code]
    if len(lower) == 0 or len(upper) == 0:
        raise SystemExit(f"ramp: code {code} has no coarse sample on one side; the span is short")
    lo = vin[codes == lower.max()].max()
    hi = vin[codes == upper.min()].min()
    if not 0 < hi - lo <= 4 * STEP:
        raise SystemExit(f"ramp: code {code}: code {lower.max()} last read at {lo:+.5f} V and code "
                         f"{upper.min()} first read at {hi:+.5f} V, not one to four coarse steps apart: "
                         "the codes are not monotonic there")
    n = int(np.ceil((hi - lo) / (STEP / 8)))
    _, c, cost = ramp_run(os.path.join(workdir, f"ramp_r{code}"),
                          f"ramp, second look for code {code}: {lo:+.5f} to {hi:+.5f} V", lo, hi, n)
    return c, cost


def agreement(fitted, vin, coarse, workdir):
    """Largest |model code - transistor code| over the coarse samples, model without noise."""
    from model import run as model_run
    params = fitted.result()
    dvdt = np.full(len(vin), STEP / (deck.PERIOD * 1e9))
    mcodes = np.asarray(model_run.convert(params, vin, dvdt, noise=False, seed=1,
                                          folder=os.path.join(workdir, "model_ramp")), dtype=int)
    if len(mcodes) != len(coarse):
        raise RuntimeError(f"the model gave {len(mcodes)} codes for {len(coarse)} samples")
    diff = np.abs(mcodes - coarse)
    worst = np.argsort(-diff, kind="stable")[:8]
    print("model against transistors, largest differences: "
          + ", ".join(f"{int(coarse[i])} vs {int(mcodes[i])} at {vin[i]:+.5f} V" for i in worst))
    return int(diff.max())


def fit_model(folder):
    from model import fit as model_fit
    return model_fit.fit(folder)


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    deck.corner()
    if os.environ.get("BALSA_RAMP") != "run":
        raise SystemExit("ramp: not run in CI (about 200 core-minutes a corner or more); "
                         "`make typical`, `make model` and `make corners` run it (BALSA_RAMP=run)")
    # segments: one ngspice thread of about 1.1 GB each; the model's fit beside them
    with ThreadPoolExecutor(max_workers=SEGMENTS + 1) as pool:
        fitted = pool.submit(fit_model, os.path.join(workdir, "fit"))
        results = list(pool.map(lambda k: segment(k, workdir), range(SEGMENTS)))
    vins, allcodes = [], []
    for k, (v, c, cost) in enumerate(results):
        if len(c) == 0:
            raise SystemExit(f"ramp: segment {k} read no DVALID code")
        print(f"segment {k}: {len(c)} codes, {c.min()} to {c.max()}; {cost}")
        print("  codes: " + " ".join(str(int(x)) for x in c))
        vins.append(v)
        allcodes.append(c)
    vin, coarse = np.concatenate(vins), np.concatenate(allcodes)
    np.savetxt(os.path.join(workdir, "ramp_codes.txt"), np.c_[vin, coarse], fmt=["%.6f", "%d"],
               header="vin_V code (coarse ramp)")
    # stray samples: more than 2 LSB off the ramp around them; reported, not a figure
    far = measure.sparkles(vin, coarse)
    print(f"coarse ramp: {len(far)} samples more than 2 LSB off the ramp around them"
          + (": " + ", ".join(f"{int(coarse[i])} at {vin[i]:+.5f} V" for i in far) if len(far) else ""))
    # missing codes: coarse ramp, then second looks
    alarms = [int(c) for c in np.nonzero(np.bincount(coarse, minlength=256) == 0)[0]]
    print(f"coarse ramp: {len(coarse)} codes read; not read: {alarms if alarms else 'none'}")
    found = []
    looked = alarms[:SECOND_LOOKS]
    if len(alarms) > SECOND_LOOKS:
        print(f"{len(alarms)} codes not read: a second look at the first {SECOND_LOOKS} only; "
              f"the other {len(alarms) - SECOND_LOOKS} count as missing")
    if looked:
        with ThreadPoolExecutor(max_workers=min(len(looked), SEGMENTS)) as pool:
            second = list(pool.map(lambda c: refine(c, vin, coarse, workdir), looked))
        for code, (c, cost) in zip(looked, second):
            seen = code in set(int(x) for x in c)
            print(f"second look for code {code}: read {' '.join(str(int(x)) for x in c)}"
                  f" -> {'present' if seen else 'missing'}; {cost}")
            found += list(c)
    allread = np.concatenate([coarse, np.array(found, dtype=int)])
    print(f"missing_codes = {measure.missing_codes(allread)}", flush=True)
    # agreement (DR-8): model on the coarse samples, aligned by latency; a failed fit leaves
    # agree_lsb unprinted, so its row fails as not measured
    try:
        agree = agreement(fitted, vin, coarse, workdir)
    except Exception as e:  # noqa: BLE001
        # one line: a line opening with "Error" would void the run's other figures
        why = " | ".join(str(e).split("\n"))
        print(f"ramp: agree_lsb not measured: the model's fit or run failed: {type(e).__name__}: {why}")
        return
    print(f"agree_lsb = {agree}")


if __name__ == "__main__":
    main()
