# ==============================================================================
# stage1_residue_post.py: extracted stage-1 residue and summing-node coupling
# ==============================================================================
"""The residue as benches/residue_post.py measures it, then each switching net's extracted
coupling to SUMP and SUMN (subcircuit `stage` of the run's cells.spice); prints one line a net
and coupling_diff_ff. Fails on a missing netlist, stage, summing node or net."""
import importlib.util
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# switching during amplify: frozen DAC drives, raw StrongARM nodes (H, L), code bits, and the
# inputs, which move while the stage amplifies
# coupling_diff_ff: largest |C(net, SUMP) - C(net, SUMN)|; 0.17 fF moves the residue from
# 0.045 % to 0.2 % (R-9)
SWITCHING = ["DP", "DPB", "DM", "DMB", "DZ", "DZB", "RPH", "RNH", "RPL", "RNL", "BH", "BL", "INP", "INN"]
NSAMPLES = 14  # benches/stage1_residue.sp: residue.sp's 13 and +0.10 V


def residue():
    spec = importlib.util.spec_from_file_location("residue_post", os.path.join(HERE, "residue_post.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    # signoff names the extracted stage's logic nets xs1.xlog_NET
    trust = mod.trust
    mod.NSAMPLES = NSAMPLES
    mod.TRUST = ([trust.pd_gate()] + trust.stage(1, "xs1", "clkc1", "b1h", "b1l", logic="xs1.xlog_")
                 + trust.stage(2, "xs2", "clkc2", "b2h", "b2l"))
    mod.main()


def stage_caps(path):
    """Capacitors of the subcircuit `stage` in path: {(a, b): farads}, node names upper case."""
    caps = {}
    inside = False
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                inside = t[1] == "stage"
                continue
            if t[0].lower() == ".ends":
                inside = False
                continue
            if inside and t[0][0] in "Cc" and len(t) >= 4:
                value = t[3]
                m = re.fullmatch(r"([0-9.eE+-]+)([fpna]?)", value)
                if not m:
                    raise SystemExit(f"stage1_residue: cannot read capacitor {line.strip()}")
                scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[m.group(2)]
                key = tuple(sorted((t[1].upper(), t[2].upper())))
                caps[key] = caps.get(key, 0.0) + float(m.group(1)) * scale
    return caps


def coupling():
    d = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "cells.spice")
    if not os.path.exists(path):
        raise SystemExit("stage1_residue: no cells.spice in the run folder")
    caps = stage_caps(path)
    if not caps:
        raise SystemExit("stage1_residue: no capacitor in subcircuit stage (is it the extracted stage?)")
    nodes = {n for k in caps for n in k}
    for s in ("SUMP", "SUMN"):
        if s not in nodes:
            raise SystemExit(f"stage1_residue: summing node {s} not in the extracted stage")
    worst = 0.0
    for net in SWITCHING:
        if net not in nodes:
            raise SystemExit(f"stage1_residue: switching net {net} not in the extracted stage")
        cp = caps.get(tuple(sorted((net, "SUMP"))), 0.0) * 1e15
        cn = caps.get(tuple(sorted((net, "SUMN"))), 0.0) * 1e15
        worst = max(worst, abs(cp - cn))
        print(f"coupling {net:4s}: to SUMP {cp:.4f} fF, to SUMN {cn:.4f} fF, difference {cp - cn:+.4f} fF")
    ctot = {s: sum(v for k, v in caps.items() if s in k) * 1e15 for s in ("SUMP", "SUMN")}
    print(f"summing-node wiring (extracted, all capacitors): SUMP {ctot['SUMP']:.2f} fF, SUMN {ctot['SUMN']:.2f} fF")
    print(f"coupling_diff_ff = {worst:.4f}")


if __name__ == "__main__":
    residue()
    coupling()
