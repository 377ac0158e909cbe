"""capture: the flow's kit-cell logic captures changing codes in a whole-converter run (own bench).

The wake bench's run C runs the logic as the stock flow's final netlist (its clock tree, port
buffers and hold cells as SPICE, rtl/cells2spice.py), but with a held input, so its registers
capture the same codes cycle after cycle. Here the same netlist, in one whole-converter deck, sees
codes that change every cycle: PD falls 1 ns into the run, the input holds its first value until
stage 1's first good sample (3.5 cycles, the plan's wake timeline) and then steps by STEP a cycle,
so that most bits of every stage code and of DOUT change between consecutive samples, at both
capture edges (odd stages and the flash on CLK rising, even stages on CLK falling).
Each DVALID code, read at CLK falling, is the sample taken 4 cycles before (the ramp bench's
latency); it is held against the ideal code of that sample's input within the wake bench's bound
(balsa/measure.py, wake_code_check: 1 LSB of quantiser edge and 1 LSB of static error).
Prints capture_errors = the samples off by more than that, with the codes and their ideal codes.
Integration: deck.simulate_trusted (gear, then chgtol = 1e-16 if a latch or flip-flop changed
with nothing driving it); the kit-cell logic as in the wake bench's run C.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

T_PD = 1e-9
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
    # a staircase: each value from just after one sampling instant (CLK falling) to the next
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
    # each code read before CLK falling F_m is the sample taken at F_(m-LATENCY); sample k is
    # taken at the CLK falling edge t0 + k periods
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
