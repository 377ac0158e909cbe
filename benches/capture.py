# ==============================================================================
# capture.py: kit-cell logic capturing changing codes, whole converter
# ==============================================================================
"""16 samples of a staircase through the whole converter with the flow's kit-cell logic, each
DVALID code against its input's ideal code; prints the codes, ideal codes and capture_errors."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

# logic: the flow's final netlist (clock tree, port buffers, hold cells), as in wake run C
# staircase: most bits of every stage code and DOUT change sample to sample, at both capture
# edges (odd stages and the flash on CLK rising, even stages on CLK falling)
# bound: 1 LSB of quantiser edge + 1 LSB static error (balsa/measure.py, wake_code_check)
# integration: deck.simulate_trusted, gear, then chgtol = 1e-16 on a lost state
T_PD = 1e-9            # PD falls
HEAD = 3.5             # cycles from PD falling to the first good sample (plan, wake timeline)
TAIL = 4.5             # the last sample is read 4 cycles less 20 ns later
LATENCY = 4
N = 16                 # samples
LO = -0.45             # V differential, the first sample
STEP = 0.0563          # V a cycle: 14.4 LSB, so that codes change in most bits sample to sample


def main():
    vdd, _, _ = deck.corner()
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    t0 = T_PD + HEAD * deck.PERIOD
    vin = [LO + k * STEP for k in range(N)]
    # staircase: each value from just after one CLK falling to the next
    pts_p = [(0.0, deck.VCM + vin[0] / 2)]
    pts_n = [(0.0, deck.VCM - vin[0] / 2)]
    for k in range(1, N):
        t = t0 + (k - 1) * deck.PERIOD + 20e-9
        pts_p += [(t, deck.VCM + vin[k - 1] / 2), (t + 1e-9, deck.VCM + vin[k] / 2)]
        pts_n += [(t, deck.VCM - vin[k - 1] / 2), (t + 1e-9, deck.VCM - vin[k] / 2)]
    tstop = t0 + (N - 1) * deck.PERIOD + TAIL * deck.PERIOD + 30e-9
    pwl = lambda pts: " ".join(f"{t:.6g} {v:.6f}" for t, v in pts)  # noqa: E731
    sources = [deck.clock_source(),
               f"Vpd pd_s 0 pwl(0 {{vdd}} {T_PD:.4g} {{vdd}} {T_PD + 1e-9:.4g} 0)",
               f"Vinp vinp_s 0 pwl({pwl(pts_p)})", f"Vinn vinn_s 0 pwl({pwl(pts_n)})"]
    saves = ["clk", "dvalid"] + deck.DOUT
    folder = os.path.join(workdir, "capture")
    w, folder, tries = deck.simulate_trusted(folder, "capture: kit-cell logic, a code staircase", "cells",
                                             sources, tstop, saves)
    print(f"settings tried: {' | '.join(tries)}")
    tr, codes = deck.read_codes(w, vdd)
    # code read before CLK falling F_m: the sample of F_(m - LATENCY); sample k at t0 + k periods
    ts = tr + deck.READ_BEFORE - LATENCY * deck.PERIOD
    k = np.round((ts - t0) / deck.PERIOD).astype(int)
    keep = (k >= 0) & (k < N)
    if np.count_nonzero(keep) != N:
        raise SystemExit(f"capture: {np.count_nonzero(keep)} DVALID codes of the {N} samples")
    got = codes[keep]
    ideal = np.array([measure.ideal_code(vin[i]) for i in k[keep]])
    bound = measure.WAKE_STATIC_LSB + 1
    bad = np.abs(got - ideal) > bound
    print(f"capture: {deck.cost(folder, tstop)}")
    print("codes:  " + " ".join(str(int(c)) for c in got))
    print("ideal:  " + " ".join(str(int(c)) for c in ideal))
    print(f"capture_errors = {int(np.count_nonzero(bad))}")


if __name__ == "__main__":
    main()
