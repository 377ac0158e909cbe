"""ramp: the whole converter on transistors converts a slow ramp (command bench).

Four segments side by side, each one deck of the whole converter with the logic in d_cosim
(Icarus): PD falls 1 ns into the run (no simulated sleep: the wake is the wake bench's job), the
input holds the segment's first value until stage 1 takes its first good sample (the plan's wake
timeline: <= 3.5 cycles), then ramps by STEP a cycle. Codes are read at CLK falling while DVALID
is high. The segments continue one another, so their codes together are one ramp of the whole
range; the union gives the missing codes over 0..255.

Step (review of the first cut, R-1): a code of zero width is missed at any step, so the step sets
only the risk of a false alarm on a narrow code. STEP = 0.8 LSB (1.25 samples a code) finds every
code at least 0.8 LSB wide; the transistors can have narrower ones (with the first cut's flash
every code 4k + 2 was 0.6 to 0.7 LSB wide at tt_1v80_27, own run, docs/review.md R-2). So a code
that the coarse ramp does not read is looked for again: a short run holds the input still through
the wake, then steps it by STEP/8 from the last sample of the nearest lower code to the first of
the nearest higher one (where the code must lie, if it exists), and reads the codes there. A code
of zero width stays missing at any step; a false alarm costs one short run, about 17 cycles. The
figure counts the codes that neither pass read. At most four codes get a second look
(SECOND_LOOKS); any more count as missing without one, so a converter with many unread codes costs
no more than one with four, and the figure can only err towards a miss.
Span: -0.508 to +0.508 V differential, 2 LSB past full scale on each side, so codes 0 and 255
occur under the converter's offset and gain error. 260 LSB / 0.8 = 325 samples, plus 3.5 cycles
of wake and 4.5 of latency a segment: 4 segments of 90 cycles, 360 cycles a corner (the plan's
CI budget: at most 360).

The integration: at gear's default chgtol a code latch flipped in one time step with its enable
low and five of the 332 samples at tt_1v80_27 read wrong codes (two stray samples at code 151, two
read 2 LSB low, one 1 LSB); at chgtol = 1e-16 all five read the ramp's codes and the other 327 the
same as before (own runs, docs/failures.md, R-12). Neither setting is free of such flips, so each
segment is kept only when no latch changed with nothing driving it, and is run again at the next
setting otherwise (deck.simulate_trusted, balsa/trust.py). Gear at
reltol 2e-3 costs about 30 % less, but on a mid-scale window of its own it read one code of a
transition differently from gear, so it is not used (docs/review.md, R-1).

The model's agreement (DR-8): beside the segments the bench fits the real-number model at its own
corner and sample through the same fit as the model bench (model/fit.py, in its own folder fit/),
runs it without noise on the coarse ramp's own input samples (each at its CLK falling instant,
with the ramp's slope), and prints agree_lsb, the largest |model code - transistor code| over
those samples, codes aligned by latency (model/run.py). Where the two differ by more than 1 LSB
the model is missing an effect: the samples concerned are printed.

Prints: missing_codes = N, agree_lsb = X, the codes read in each segment, the CPU cost of each
segment, and the samples more than 2 LSB off the ramp around them (stray codes, reported but not
a figure).
CI does not run it: it prints no figure there and exits 1, so its rows fail and stand in
signoff/pending with the figures of the last `make typical`, `make model` and `make corners` runs.
At chgtol = 1e-16 a corner's ramp cost about 370 core-minutes (own run at tt_1v80_27, eight runs
on the machine: 61 to 63 CPU-s a cycle, 360 cycles); at gear's default it cost 28 to 36 CPU-s a
cycle (cells of commit af030d7), so at the first trusted setting (largest step 2 ns) it would cost
about 200 if no segment is run again (not run yet): still near CI's whole budget of 240.
`make typical`, `make model` and `make corners` set BALSA_RAMP=run.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

LSB = 1.0 / 256
STEP = 0.8 * LSB       # a cycle: 1.25 samples a code
SPAN = (-0.508, 0.508)
SEGMENTS = 4
T_PD = 1e-9
HEAD = 3.5             # cycles from PD falling to the first good sample (plan, wake timeline)
TAIL = 4.5             # the last sample (at a CLK falling edge) is read 4 cycles less 20 ns later
LATENCY = 4            # a code read before CLK falling F_m is the sample taken at F_(m-4)
SECOND_LOOKS = 4       # at most this many second looks (about 17 cycles each); a code not read
                       # and not looked at again counts as missing, so the cap can only fail a ramp


def vin_sources(lo, hi, t0, t1):
    vp = lambda v: deck.VCM + v / 2  # noqa: E731
    vn = lambda v: deck.VCM - v / 2  # noqa: E731
    return [f"Vinp vinp_s 0 pwl(0 {vp(lo):.6f} {t0:.6g} {vp(lo):.6f} {t1:.6g} {vp(hi):.6f})",
            f"Vinn vinn_s 0 pwl(0 {vn(lo):.6f} {t0:.6g} {vn(lo):.6f} {t1:.6g} {vn(hi):.6f})"]


def ramp_run(folder, title, lo, hi, n):
    """One whole-converter run: PD falls at T_PD, the input holds lo until the first good sample,
    then ramps to hi over n cycles; returns (sampled inputs, codes) of the DVALID codes."""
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
    """A second look for a code that the coarse ramp did not read: the input steps by STEP/8
    from the last sample that read the nearest lower code read to the first that read the nearest
    higher one (where the code must lie, if it exists). Taking the neighbouring codes, not every
    code below and above, keeps a stray sample far off (a sparkle) from setting the window; up to
    four coarse steps apart, so that two stray samples in the code's place still leave a window.
    Returns (codes read, cost)."""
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


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    deck.corner()
    if os.environ.get("BALSA_RAMP") != "run":
        raise SystemExit("ramp: not run in CI: a corner's ramp costs about 200 core-minutes or more (370 at "
                         "chgtol = 1e-16, own run at tt_1v80_27, README), near or over CI's whole budget; "
                         "`make typical`, `make model` and `make corners` run it (BALSA_RAMP=run)")
    # The segments run side by side: each is one ngspice thread of about 1.1 GB. The model's fit
    # (short stage decks, about a core-minute) runs beside them.
    from model import fit as model_fit, run as model_run
    with ThreadPoolExecutor(max_workers=SEGMENTS + 1) as pool:
        fitted = pool.submit(model_fit.fit, os.path.join(workdir, "fit"))
        results = list(pool.map(lambda k: segment(k, workdir), range(SEGMENTS)))
        params = fitted.result()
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
    # sparkles: samples more than 2 LSB off the ramp around them (balsa.measure.sparkles);
    # reported, not a figure of a row
    far = measure.sparkles(vin, coarse)
    print(f"coarse ramp: {len(far)} samples more than 2 LSB off the ramp around them"
          + (": " + ", ".join(f"{int(coarse[i])} at {vin[i]:+.5f} V" for i in far) if len(far) else ""))
    # DR-8: the model, fitted here, without noise on the same input samples, aligned by latency.
    dvdt = np.full(len(vin), STEP / (deck.PERIOD * 1e9))
    mcodes = np.asarray(model_run.convert(params, vin, dvdt, noise=False, seed=1,
                                          folder=os.path.join(workdir, "model_ramp")), dtype=int)
    if len(mcodes) != len(coarse):
        raise SystemExit(f"ramp: the model gave {len(mcodes)} codes for {len(coarse)} samples")
    diff = np.abs(mcodes - coarse)
    worst = np.argsort(-diff, kind="stable")[:8]
    print("model against transistors, largest differences: "
          + ", ".join(f"{int(coarse[i])} vs {int(mcodes[i])} at {vin[i]:+.5f} V" for i in worst))
    print(f"agree_lsb = {int(diff.max())}")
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
    print(f"missing_codes = {measure.missing_codes(allread)}")


if __name__ == "__main__":
    main()
