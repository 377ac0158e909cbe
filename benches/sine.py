"""sine: the whole converter on transistors converts a -1 dBFS sine near Nyquist (DR-1 check).

The whole converter, logic in d_cosim as in the ramp bench: PD falls 1 ns into the run; the input
is a -1 dBFS differential sine (0.4456 V peak) at 29/64 of the sample rate (1.373 MHz), through
50 ohm; 64 DVALID codes, read at CLK falling, are one coherent record (29 periods in 64 samples).
The record is taken in four runs side by side, each of 16 codes from its first DVALID code on,
run k with the sine advanced by 16 k samples: each code sees the same input history as in one
75-cycle run but for the wake ten cycles before its run's first code, which that run's first code
also follows. Split in two halves and in these four parts, the record read the one run's 64 codes
sample for sample (own signoff sim runs at tt_1v80_27, gear with a largest step of 2 ns for the
parts, 10 ns for the one run: 48.80 dB each). Four runs of 27 cycles cost 44 % more CPU than one
of 75 and end in 36 % of its wall time: it was CI's last bench, alone on the machine for its last
25 minutes. With one comparator strobe for stages that decide on opposite edges (DR-1), stage 2
would read stage 1 before it amplifies and the record would hold codes far off the sine; SNDR
shows it.
Prints: sndr_db = N (64-sample FFT, no window), and the codes.
A record of 64 noiseless samples gives an SNDR estimate within about 1 dB; it checks function,
not the model's SNDR row.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

N = 64
CYCLES = 29
T_PD = 1e-9
AMP = 0.5 * 10 ** (-1 / 20)


PARTS = 4  # the record in four runs side by side, each of N / PARTS codes


def part(h, workdir, vdd):
    """One run of the record's part h: the same deck with the sine advanced by h * N / PARTS
    samples (the sources' phase), so that its first DVALID code is sample h * N / PARTS of one
    continuous record. With 29 periods in 64 samples, 16 samples are 7.25 periods: 90 degrees
    a part."""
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
    # Trusted: no latch changed with nothing driving it, or the next setting runs.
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
