"""ramp: the whole converter on transistors converts a slow ramp (command bench).

Four overlapping quarter runs, side by side, each one deck of the whole converter with the logic
in d_cosim (Icarus): PD falls 0.5 us into the run, the input holds the quarter's first value
through the wake, then ramps at 1 LSB every RATE samples. Codes are read at CLK falling while
DVALID is high. The union of the four quarters' codes gives the missing codes over 0..255.
The model's agreement (agree_lsb) comes with the model, in a later issue: not printed here.

Prints: missing_codes = N, and the codes read in each quarter.

CI time (README, CI time table; DR-13): the whole converter costs 12 to 17 CPU-seconds a clock
cycle in ngspice, so one corner's ramp (660 cycles) is 2.2 to 3 CPU-hours. CI's two hours hold it
at the typical corner only. At the other corners this bench refuses to run (it prints no figure
and exits 1, so the row fails and stands in signoff/pending) unless BALSA_RAMP_CORNERS=all is set,
as `make corners` does; those runs are recorded in the README.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

LSB = 1.0 / 256
RATE = 2.0            # samples a code (>= 2, architecture: ramp bench)
SPAN = (-0.52, 0.52)  # beyond full scale (+-0.5 V) on both sides, so codes 0 and 255 occur
OVERLAP = 4 * LSB     # each quarter reaches 4 LSB into its neighbours
T_PD = 0.5e-6
WAKE_CYCLES = 10      # input held until the first DVALID code (<= 10 cycles by design)
LATENCY = 5           # cycles from the last ramp sample to its code, with margin


def quarter(k, workdir):
    lo = SPAN[0] + k * (SPAN[1] - SPAN[0]) / 4 - (OVERLAP if k > 0 else 0)
    hi = SPAN[0] + (k + 1) * (SPAN[1] - SPAN[0]) / 4 + (OVERLAP if k < 3 else 0)
    ncyc = int(np.ceil((hi - lo) / LSB * RATE))
    t0 = T_PD + WAKE_CYCLES * deck.PERIOD
    t1 = t0 + ncyc * deck.PERIOD
    tstop = t1 + LATENCY * deck.PERIOD
    vp = lambda v: deck.VCM + v / 2  # noqa: E731
    vn = lambda v: deck.VCM - v / 2  # noqa: E731
    sources = [
        deck.clock_source(),
        f"Vpd pd_s 0 pwl(0 {{vdd}} {T_PD:.4g} {{vdd}} {T_PD + 1e-9:.4g} 0)",
        f"Vinp vinp_s 0 pwl(0 {vp(lo):.6f} {t0:.6g} {vp(lo):.6f} {t1:.6g} {vp(hi):.6f})",
        f"Vinn vinn_s 0 pwl(0 {vn(lo):.6f} {t0:.6g} {vn(lo):.6f} {t1:.6g} {vn(hi):.6f})",
    ]
    saves = ["clk", "dvalid"] + deck.DOUT
    w = deck.simulate(os.path.join(workdir, f"ramp_q{k}"),
                      f"ramp quarter {k}: {lo:+.4f} to {hi:+.4f} V differential", "cosim",
                      sources, tstop, saves)
    _, codes = deck.read_codes(w, float(os.environ["SIGNOFF_VDD"]))
    return codes


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    deck.corner()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt_1v80_27" and os.environ.get("BALSA_RAMP_CORNERS") != "all":
        raise SystemExit(f"ramp: not run at {corner} in CI: about 2.5 CPU-hours a corner "
                         "(README, CI time table); `make corners` runs it")
    # Four quarters at once (about 1.1 GB each): at the typical corner this bench is the
    # longest run of CI, so its quarters go side by side.
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda k: quarter(k, workdir), range(4)))
    allcodes = np.concatenate(results)
    for k, c in enumerate(results):
        if len(c) == 0:
            raise SystemExit(f"ramp: quarter {k} read no DVALID code")
        print(f"quarter {k}: {len(c)} codes, {c.min()} to {c.max()}")
    np.savetxt(os.path.join(workdir, "ramp_codes.txt"), allcodes, fmt="%d")
    print(f"codes read: {len(allcodes)} (quarters overlap, so this record gives no DNL)")
    print(f"missing_codes = {measure.missing_codes(allcodes)}")


if __name__ == "__main__":
    main()
