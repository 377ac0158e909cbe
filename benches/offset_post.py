# ==============================================================================
# offset_post.py: lost-state check of the offset bench's runs
# ==============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import trust  # noqa: E402

RUNS = 12  # two end checks, ten search steps (benches/offset.sp)
TRUST = [trust.pair("H", "clkc", "rawp", "rawn")]


def runs(path):
    """The runs appended to path: one header line, then rows, each run."""
    out, cols, rows = [], None, []
    for line in open(path):
        f = line.split()
        if not f:
            continue
        if f[0] == "time":
            if rows:
                out.append((cols, np.array(rows)))
            cols, rows = f, []
        else:
            rows.append([float(x) for x in f])
    if rows:
        out.append((cols, np.array(rows)))
    return out


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trust.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    got = runs(path)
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
