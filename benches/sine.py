# ==============================================================================
# sine.py: -1 dBFS sine near Nyquist through the whole converter
# ==============================================================================
"""64 DVALID codes of a -1 dBFS sine at 29/64 fs (1.373 MHz), transistors with d_cosim logic,
one coherent record in four runs; prints the codes, each run's cost and sndr_db."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

# input: 0.4456 V peak differential through 50 ohm; codes read at CLK falling
# sndr_db: 64-point FFT, no window; 64 noiseless samples set it within about 1 dB, a function
# check (DR-1: one strobe for both stage parities reads codes far off the sine), not the
# model's SNDR row
N = 64                 # samples: 29 periods, coherent
CYCLES = 29
T_PD = 1e-9            # PD falls
AMP = 0.5 * 10 ** (-1 / 20)


# runs side by side, N / PARTS codes each; a part's codes see the one long run's input
# history but for the wake ten cycles before its first code
PARTS = 4


def part(h, workdir, vdd):
    """Part h of the record: the sine's phase advanced by h N / PARTS samples (7.25 periods,
    90 degrees a part); its N / PARTS codes from the first DVALID code, and its cost line."""
    n = N // PARTS
    fin = CYCLES / N / deck.PERIOD
    phase = (360.0 * CYCLES * h * n / N) % 360.0
    tstop = T_PD + (10 + n + 1) * deck.PERIOD
    sources = [
        deck.clock_source(),
        f"Vpd pd_s 0 pwl(0 {{vdd}} {T_PD:.4g} {{vdd}} {T_PD + 1e-9:.4g} 0)",
        f"Vinp vinp_s 0 sin({deck.VCM} {AMP / 2:.6f} {fin:.6g} 0 0 {phase:.4f})",
        f"Vinn vinn_s 0 sin({deck.VCM} {-AMP / 2:.6f} {fin:.6g} 0 0 {phase:.4f})",
    ]
    saves = ["clk", "dvalid"] + deck.DOUT
    folder = os.path.join(workdir, f"sine_p{h}")
    # lost-state check; a failed run reruns at the next setting
    w, folder, tries = deck.simulate_trusted(folder, f"sine, part {h}: -1 dBFS at {fin / 1e6:.4f} MHz",
                                             "cosim", sources, tstop, saves, first=True)
    _, codes = deck.read_codes(w, vdd)
    if len(codes) < n:
        raise SystemExit(f"sine: part {h} read only {len(codes)} DVALID codes, {n} needed")
    return codes[:n], f"part {h}: {deck.cost(folder, tstop)}; settings tried: {' | '.join(tries)}"


def main():
    vdd, _, _ = deck.corner()
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        parts = list(pool.map(lambda h: part(h, workdir, vdd), range(PARTS)))
    rec = np.concatenate([c for c, _ in parts])
    print("codes: " + " ".join(str(int(c)) for c in rec))
    for _, cost in parts:
        print(f"cost, {cost}")
    print(f"sndr_db = {measure.sndr_db(rec, signal_bin=CYCLES):.2f}")


if __name__ == "__main__":
    main()
