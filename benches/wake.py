# ==============================================================================
# wake.py: wake from power-down, asleep and active power
# ==============================================================================
"""The whole converter on transistors, four runs side by side (DR-5, DR-11, R-6), PD falling at
four CLK phases; the logic as kit cells in run C (asleep current, the count), d_cosim elsewhere.
  run  start                                   PD falls         input
  A    storage nodes at VSS (uic)              CLK rising       +0.9 FS
  B    storage nodes at VDDA (uic, .ic)        +90 deg          -0.9 FS
  C    operating point asleep                  +180 deg         +125 mV + 2 mV
  D    asleep after converting -FS (uic)       +270 deg         -125 mV + 2 mV
Prints wake_cycles (PD falling to the first DVALID code, the worst run; 99 when a code is off its
settled or ideal code, R-6), pd_ua (VDDA + VDDD asleep, CLK running, run C, the period ending 2 ns
before PD falls) and active_mw (supplies and reference pins, run C, the last four cycles)."""
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

T = deck.PERIOD
AFTER = 15  # cycles after PD falls: DVALID at <= 8, then seven codes


def comparator_ics(vdd):
    """Run C: the comparators' raw nodes decided through the operating point asleep. Asleep the
    odd stages' and the flash's strobes are high and the operating point may find a StrongARM
    balanced and conducting (3 to 4 uA each, docs/failures.md); a later design step puts them in
    reset asleep (R-19)."""
    lines = []
    for s in range(1, 7):
        for p, n in (("rph", "rnh"), ("rpl", "rnl")):
            lines.append(f".ic v(xdut.xs{s}.{p})={vdd:.3f} v(xdut.xs{s}.{n})=0")
    for k in range(3):
        lines.append(f".ic v(xdut.xflash.rf{k}p)={vdd:.3f} v(xdut.xflash.rf{k}n)=0")
    return lines


def stored_nodes():
    """Every node that stores charge across a sleep: summing nodes, capacitor bottom plates,
    residues and the OTAs' CMFB capacitors."""
    nodes = []
    for s in range(1, 7):
        st = f"xdut.xs{s}"
        nodes += [f"{st}.sump", f"{st}.sumn", f"{st}.xmdac.bsp", f"{st}.xmdac.bsn",
                  f"{st}.xmdac.bfp", f"{st}.xmdac.bfn", f"xdut.r{s}p", f"xdut.r{s}n"]
        nodes += [f"{st}.xota.{n}" for n in OTA_STORED]
    return nodes


# OTA's CMFB storage (cells/ota.sch)
OTA_STORED = ["cmc", "rp", "rn", "rc1", "rc2"]

RUNS = {
    "A": dict(start="uic", phase=0.00, vin=+0.45, logic="cosim"),
    "B": dict(start="vdda", phase=0.25, vin=-0.45, logic="cosim"),
    "C": dict(start="op", phase=0.50, vin=+0.127, logic="cells"),
    "D": dict(start="fs", phase=0.75, vin=-0.123, logic="cosim"),
}


def one(name, workdir, vdd, started=None):
    r = RUNS[name]
    vp = lambda v: deck.VCM + v / 2  # noqa: E731
    vn = lambda v: deck.VCM - v / 2  # noqa: E731
    if r["start"] == "fs":
        # Powered up from zero with PD low converting -FS, asleep at 6 cycles (stages 1 to 4
        # then hold -FS residues), input steps while asleep, PD falls two cycles later.
        t_sleep = 6 * T + 1e-9 + T / 4
        t_step = t_sleep + 0.3e-6
        t_pd = 1e-9 + 8 * T + r["phase"] * T
        pd = f"Vpd pd_s 0 pwl(0 0 {t_sleep:.6g} 0 {t_sleep + 1e-9:.6g} {{vdd}} {t_pd:.6g} {{vdd}} {t_pd + 1e-9:.6g} 0)"
        vin = [f"Vinp vinp_s 0 pwl(0 {vp(-0.5):.5f} {t_step:.6g} {vp(-0.5):.5f} {t_step + 1e-9:.6g} {vp(r['vin']):.5f})",
               f"Vinn vinn_s 0 pwl(0 {vn(-0.5):.5f} {t_step:.6g} {vn(-0.5):.5f} {t_step + 1e-9:.6g} {vn(r['vin']):.5f})"]
    else:
        t_pd = 1e-9 + 2 * T + r["phase"] * T
        pd = f"Vpd pd_s 0 pwl(0 {{vdd}} {t_pd:.6g} {{vdd}} {t_pd + 1e-9:.6g} 0)"
        vin = [f"Vinp vinp_s 0 {vp(r['vin']):.5f}", f"Vinn vinn_s 0 {vn(r['vin']):.5f}"]
    tstop = t_pd + AFTER * T
    ics = []
    uic = r["start"] in ("uic", "vdda", "fs")
    if r["start"] == "vdda":
        ics = [f".ic v({n})={vdd:.3f}" for n in stored_nodes()]
    if r["start"] == "op":
        ics = comparator_ics(vdd)
    saves = ["clk", "dvalid", "pd"] + deck.DOUT + ["i(vdda)", "i(vddd)", "i(vrp)", "i(vrn)", "i(vcm)",
                                                   "vrefp", "vrefn", "vcm"]
    # lost-state check (balsa/trust.py); from initial conditions the first half period is the start
    folder = os.path.join(workdir, f"wake_{name}")
    w, folder, tries = deck.simulate_trusted(folder, f"wake run {name}: {r}", r["logic"],
                                             [deck.clock_source()] + [pd] + vin, tstop, saves,
                                             uic=uic, ics=ics, after=T / 2 if uic else 10e-9, started=started)
    cost = deck.cost(folder, tstop)
    tc, codes = deck.read_codes(w, vdd, after=t_pd)
    # against the ideal code and the settled code (balsa/measure.py)
    ok, settled, ideal, worst = measure.wake_code_check(r["vin"], codes)
    if ok:
        cyc = measure.wake_cycles(t_pd, T, tc + deck.READ_BEFORE, codes, settled)
    else:
        cyc = 99.0
    return dict(cycles=cyc, codes=[int(c) for c in codes], settled=settled, ideal=ideal, worst=worst, w=w,
                t_pd=t_pd, cost=cost, tries=" | ".join(tries))


def mean_between(t, y, a, b):
    m = (t >= a) & (t <= b)
    if np.count_nonzero(m) < 2:
        raise RuntimeError("no time points in the averaging window")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(y[m], t[m]) / (t[m][-1] - t[m][0]))


def main():
    vdd, _, _ = deck.corner()
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    # run C (two to three times the cost a cycle) asks for its slot first; A, B, D queue behind
    started = threading.Event()
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        futures = {"C": pool.submit(one, "C", workdir, vdd, started)}
        while not started.wait(2.0):
            if futures["C"].done():
                break  # failed before its slot: its result() raises below
        for n in RUNS:
            if n != "C":
                futures[n] = pool.submit(one, n, workdir, vdd)
        res = {n: futures[n].result() for n in RUNS}
    for n, r in res.items():
        print(f"run {n} ({RUNS[n]['logic']} logic): codes {r['codes']}, settled {r['settled']}, "
              f"ideal {r['ideal']}, worst {r['worst']} LSB off -> {r['cycles']:.2f} cycles; {r['cost']}; "
              f"settings tried: {r['tries']}")
    c = res["C"]
    w, t_pd = c["w"], c["t_pd"]
    t = w["time"]
    i_sup = -(w["i(vdda)"] + w["i(vddd)"])
    # one whole period: CLK's displacement currents average out
    pd_ua = mean_between(t, i_sup, t_pd - T - 2e-9, t_pd - 2e-9) * 1e6
    p = -(vdd * w["i(vdda)"] + vdd * w["i(vddd)"] + w["vrefp"] * w["i(vrp)"]
          + w["vrefn"] * w["i(vrn)"] + w["vcm"] * w["i(vcm)"])
    active_mw = mean_between(t, p, t[-1] - 4 * T, t[-1]) * 1e3
    print(f"wake_cycles = {max(r['cycles'] for r in res.values()):.3f}")
    print(f"pd_ua = {pd_ua:.4f}")
    print(f"active_mw = {active_mw:.4f}")


if __name__ == "__main__":
    main()
