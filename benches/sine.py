"""sine: the whole converter on transistors converts a -1 dBFS sine near Nyquist (DR-1 check).

One deck of the whole converter, logic in d_cosim as in the ramp bench: PD falls 1 ns into the
run; the input is a -1 dBFS differential sine (0.4456 V peak) at 29/64 of the sample rate
(1.373 MHz), through 50 ohm; the first 64 DVALID codes, read at CLK falling, are one coherent
record (29 periods in 64 samples). With one comparator strobe for stages that decide on opposite
edges (DR-1), stage 2 would read stage 1 before it amplifies and the record would hold codes far
off the sine; SNDR shows it.
Prints: sndr_db = N (64-sample FFT, no window), and the codes.
A record of 64 noiseless samples gives an SNDR estimate within about 1 dB; it checks function,
not the model's SNDR row.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

N = 64
CYCLES = 29
T_PD = 1e-9
AMP = 0.5 * 10 ** (-1 / 20)


def main():
    vdd, _, _ = deck.corner()
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    fin = CYCLES / N / deck.PERIOD
    tstop = T_PD + (10 + N + 1) * deck.PERIOD
    sources = [
        deck.clock_source(),
        f"Vpd pd_s 0 pwl(0 {{vdd}} {T_PD:.4g} {{vdd}} {T_PD + 1e-9:.4g} 0)",
        f"Vinp vinp_s 0 sin({deck.VCM} {AMP / 2:.6f} {fin:.6g} 0 0 0)",
        f"Vinn vinn_s 0 sin({deck.VCM} {-AMP / 2:.6f} {fin:.6g} 0 0 0)",
    ]
    saves = ["clk", "dvalid"] + deck.DOUT
    folder = os.path.join(workdir, "sine")
    # Trusted: no latch changed with nothing driving it, or the next setting runs.
    w, folder, tries = deck.simulate_trusted(folder, f"sine: -1 dBFS at {fin / 1e6:.4f} MHz",
                                             "cosim", sources, tstop, saves, first=True)
    _, codes = deck.read_codes(w, vdd)
    if len(codes) < N:
        raise SystemExit(f"sine: only {len(codes)} DVALID codes, {N} needed")
    rec = codes[:N]
    print("codes: " + " ".join(str(int(c)) for c in rec))
    print(f"cost: {deck.cost(folder, tstop)}; settings tried: {' | '.join(tries)}")
    print(f"sndr_db = {measure.sndr_db(rec, signal_bin=CYCLES):.2f}")


if __name__ == "__main__":
    main()
