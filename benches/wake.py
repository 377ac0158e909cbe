"""wake: wake-up from full power-down, power asleep and active power (command bench).

The whole converter on transistors, the logic as its synthesised netlist of kit cells (DR-12).
Four runs (DR-5, DR-11), PD falling at four phases of CLK, each from a different
stored state and with its own held input:
  A  storage nodes at VSS (transient from zero, uic)      PD falls at CLK rising     +0.9 FS
  B  storage nodes at VDDA (uic, .ic on every stored node) PD falls 90 deg later      -0.9 FS
  C  from the operating point asleep                       PD falls 180 deg later     +125 mV + 2 mV
  D  asleep after converting a full-scale input            PD falls 270 deg later     -125 mV + 2 mV
     (powered up from zero with PD low (uic) converting -FS, PD rises at 6 cycles, the input
     steps while asleep, PD falls two cycles later)
Figures:
  wake_cycles: PD falling to the first DVALID code, in clock cycles, the worst of the four; 99
     when any DVALID code lies more than 1 LSB from the settled code (median of the last three).
  pd_ua: supply current (VDDA + VDDD) asleep with CLK running, run C (operating point asleep),
     mean over the clock period that ends 2 ns before PD falls; reference pins excluded.
  active_mw: power into the supply and reference pins (VDDA, VDDD, VREFP, VREFN, VCM), run C,
     mean over the last four cycles.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

T = deck.PERIOD
AFTER = 11  # cycles simulated after PD falls: DVALID by design at <= 8, then three codes or more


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


# The OTA's CMFB capacitor nodes (cells/ota.sch): control node and refresh-capacitor plates.
OTA_STORED = ["cmc", "rp", "rn", "rc1", "rc2"]

RUNS = {
    "A": dict(start="uic", phase=0.00, vin=+0.45),
    "B": dict(start="vdda", phase=0.25, vin=-0.45),
    "C": dict(start="op", phase=0.50, vin=+0.127),
    "D": dict(start="fs", phase=0.75, vin=-0.123),
}


def one(name, workdir, vdd):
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
    saves = ["clk", "dvalid", "pd"] + deck.DOUT + ["i(vdda)", "i(vddd)", "i(vrp)", "i(vrn)", "i(vcm)",
                                                   "vrefp", "vrefn", "vcm"]
    w = deck.simulate(os.path.join(workdir, f"wake_{name}"), f"wake run {name}: {r}", "cells",
                      [deck.clock_source()] + [pd] + vin, tstop, saves, uic=uic, ics=ics)
    tc, codes = deck.read_codes(w, vdd, after=t_pd)
    if len(codes) < 3:
        return dict(cycles=99.0, codes=list(codes), w=w, t_pd=t_pd)
    settled = int(np.median(codes[-3:]))
    cyc = measure.wake_cycles(t_pd, T, tc + deck.READ_BEFORE, codes, settled)
    return dict(cycles=cyc, codes=list(codes), settled=settled, w=w, t_pd=t_pd)


def mean_between(t, y, a, b):
    m = (t >= a) & (t <= b)
    if np.count_nonzero(m) < 2:
        raise RuntimeError("no time points in the averaging window")
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(y[m], t[m]) / (t[m][-1] - t[m][0]))


def main():
    vdd, _, _ = deck.corner()
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    # One run at a time: the signoff tool already runs up to eight benches and corners at once,
    # and a whole-converter run with the kit-cell logic takes about 2 GB.
    with ThreadPoolExecutor(max_workers=1) as pool:
        res = dict(zip(RUNS, pool.map(lambda n: one(n, workdir, vdd), RUNS)))
    for n, r in res.items():
        print(f"run {n}: codes {r['codes']} settled {r.get('settled')} -> {r['cycles']:.2f} cycles")
    c = res["C"]
    w, t_pd = c["w"], c["t_pd"]
    t = w["time"]
    i_sup = -(w["i(vdda)"] + w["i(vddd)"])
    # One whole clock period, so that the CLK pin's displacement currents average out.
    pd_ua = mean_between(t, i_sup, t_pd - T - 2e-9, t_pd - 2e-9) * 1e6
    p = -(vdd * w["i(vdda)"] + vdd * w["i(vddd)"] + w["vrefp"] * w["i(vrp)"]
          + w["vrefn"] * w["i(vrn)"] + w["vcm"] * w["i(vcm)"])
    active_mw = mean_between(t, p, t[-1] - 4 * T, t[-1]) * 1e3
    print(f"wake_cycles = {max(r['cycles'] for r in res.values()):.3f}")
    print(f"pd_ua = {pd_ua:.4f}")
    print(f"active_mw = {active_mw:.4f}")


if __name__ == "__main__":
    main()
