# ==============================================================================
# offset_post.py: lost-state check of the offset bench's runs
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, trust  # noqa: E402

RUNS = 12  # two end checks, ten search steps (benches/offset.sp)
TRUST = [trust.pair("H", "clkc", "rawp", "rawn")]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trust.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    got = deck.read_wrdata_runs(path)
    if len(got) != RUNS:
        raise SystemExit(f"offset: {len(got)} runs in trust.dat, {RUNS} expected")
    for k, (cols, a) in enumerate(got):
        w = {c: a[:, i] for i, c in enumerate(cols)}
        bad = trust.unclocked(w["time"], w, vdd, TRUST)
        if bad:
            raise SystemExit(f"offset: run {k} untrusted: {trust.summary(bad)}")
    print(f"trust: {RUNS} runs, no unclocked change")


if __name__ == "__main__":
    main()
