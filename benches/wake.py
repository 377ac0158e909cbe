"""wake: wake-up from full power-down, power asleep and active power (command bench).

The whole converter on transistors. Four runs side by side (DR-5, DR-11), PD falling at four
phases of CLK, each from a different stored state and with its own held input. The logic is its
synthesised netlist of kit cells (DR-12) in run C, where its transistors decide the figures: the
asleep current and the wake count on transistors; runs A, B and D take it in d_cosim (the same
RTL, compiled by Icarus), at about half the cost a cycle (README, CI time table), since there
the analog blocks' wake is what they test:
  A  storage nodes at VSS (transient from zero, uic)      PD falls at CLK rising     +0.9 FS
  B  storage nodes at VDDA (uic, .ic on every stored node) PD falls 90 deg later      -0.9 FS
  C  from the operating point asleep                       PD falls 180 deg later     +125 mV + 2 mV
  D  asleep after converting a full-scale input            PD falls 270 deg later     -125 mV + 2 mV
     (powered up from zero with PD low (uic) converting -FS, PD rises at 6 cycles, the input
     steps while asleep, PD falls two cycles later)
Figures:
  wake_cycles: PD falling to the first DVALID code, in clock cycles, the worst of the four; 99
     when any DVALID code lies more than 1 LSB from the settled code (the median of the codes
     from the sixth after the first on), or when a DVALID code lies further from the ideal code
     of the held input than the converter's static error allows (review of the first cut, R-6:
     with WAKE stuck high every residue stays at zero and the codes settle, steadily wrong).
  pd_ua: supply current (VDDA + VDDD) asleep with CLK running, run C (operating point asleep),
     mean over the clock period that ends 2 ns before PD falls; reference pins excluded.
  active_mw: power into the supply and reference pins (VDDA, VDDD, VREFP, VREFN, VCM), run C,
     mean over the last four cycles.
"""
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import deck, measure  # noqa: E402

T = deck.PERIOD
AFTER = 15  # cycles simulated after PD falls: DVALID by design at <= 8, then seven codes or more (R-6: six after the first)


def comparator_ics(vdd):
    """Run C starts from the operating point asleep. Asleep the clock generator holds the odd
    stages' and the flash's strobe high, so those comparators sit in evaluation; the operating
    point may find a StrongARM at a balanced, conducting point, about 3 to 4 uA a comparator, where
    a real one decides within a nanosecond (own runs: 23 uA on VDDA at tt_1v80_27, 35 uA at
    ss_1v62_125). A nodeset did not hold at ss_1v62_125; an .ic on each comparator's raw nodes holds
    them during the operating point and releases them at the start of the transient, so the
    latches start decided (own run at ss_1v62_125: 35 nA on VDDA asleep instead of 35 uA)."""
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


# The OTA's CMFB capacitor nodes (cells/ota.sch): control node and refresh-capacitor plates.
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
    # Trust: every latch and flip-flop is watched for a change that nothing drove; a run
    # with one is run again at the next setting (balsa/deck.py, SETTINGS; balsa/trust.py).
    folder = os.path.join(workdir, f"wake_{name}")
    # From initial conditions (uic) the latches first leave the states those conditions force
    # (the flash's SR latches about 20 ns in at ss_1v62_m40, own runs): that first half period is
    # the start, not a change to judge. From the operating point every change after 10 ns counts.
    w, folder, tries = deck.simulate_trusted(folder, f"wake run {name}: {r}", r["logic"],
                                             [deck.clock_source()] + [pd] + vin, tstop, saves,
                                             uic=uic, ics=ics, after=T / 2 if uic else 10e-9, started=started)
    cost = deck.cost(folder, tstop)
    tc, codes = deck.read_codes(w, vdd, after=t_pd)
    # every DVALID code against the ideal code of the held input, within the converter's
    # static error (balsa/measure.py derives the bound), the settled code taken from the sixth
    # code after the first on; and every code within 1 LSB of that settled code.
    ok, settled, ideal, worst = measure.wake_code_check(r["vin"], codes)
    if ok:
        cyc = measure.wake_cycles(t_pd, T, tc + deck.READ_BEFORE, codes, settled)
    else:
        cyc = 99.0
    return dict(cycles=cyc, codes=list(codes), settled=settled, ideal=ideal, worst=worst, w=w,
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
    # Side by side; each whole-converter run waits for a machine-wide slot (balsa/deck.py), so
    # that the signoff tool's parallel bench runs do not overload the cores or the memory. Run C,
    # the kit-cell logic's, costs two to three times the others a cycle (README, CI time table):
    # it asks for its slot first, and A, B and D queue only once it has one (in the CI run of
    # commit c5bd22f, where all four asked at once, the last run C started 38 minutes after the
    # wakes). That alone does not put the five corners' runs C first: in the CI run of commit
    # 35838f9 two corners' runs C took slots, their A, B and D the rest, and three runs C started
    # 12 to over 18 minutes late (a priority slot for run C is the next attempt, not in CI yet).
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
