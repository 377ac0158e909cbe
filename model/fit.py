"""Fit of the real-number stage model from short stage benches at one corner and mismatch sample.

fit(folder) -> dict: reads the signoff tool's environment (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD, SIGNOFF_CORNER, SIGNOFF_TEMP, SIGNOFF_SEED), writes and runs its own ngspice decks
in `folder`, fits, writes folder/params.json and returns the same dict (the contract between the
model and its fit). Every failure raises: an ngspice error, a measure that did not run, a fit
whose residual is large, a comparator that never trips in its window, a value outside its
plausible range. `python3 model/fit.py FOLDER` does the same and prints the parameters.

Decks (one ngspice process each, one thread, written here into `folder`):
  fit_clkgen.sp  cells/clkgen alone, two cycles of CLK through 50 ohm: the phases' edges against
                 CLK at this corner, so that the stage decks' ideal phase sources and the model's
                 amplify window (t_amp_ns) are the converter's own.
  fit_stages.sp  the six stages side by side (stage 1 = stage, 2 to 6 = stage_tg) and the flash
                 on stage 6, each stage fed from its own input sources and phase sources through
                 50 ohm, each loaded by a next stage's input (its sampling capacitors and two
                 comparators; stage 6 by the flash); the real bias cell, ladder and reference
                 decoupling. Separate instances, so under mismatch each stage and the flash takes
                 its own draw. In one process, so one mismatch sample:
                   1. residue steps: WARM cycles (WAKE high through the first), then one input a
                      cycle (RES_INPUTS); the residue at the end of the amplify window against
                      input and digit gives g, r, vos; the residue against time in amplify gives
                      v0, tau_ns, slew_v_per_ns;
                   2. stage comparators' threshold search by bisection (BISECT steps): each step
                      one short transient from the operating point with every stage held in its
                      sample phase and both comparators strobed once at probe inputs; the record
                      of probes and decisions gives the trip points (trips_from_record).
  fit_flash.sp   stage 6 and the flash (with the bias cell, ladder, decoupling): the flash's
                 threshold search by bisection (BISECT_FLASH steps), each step three cycles of
                 stage 6 whose residues probe the three flash comparators at their own strobe;
                 the trips are read on the residue itself.
  fit_sine.sp    stage 1's MDAC (cells/mdac with cells/bootsw) tracking a full-scale 1.4 MHz sine:
                 the held sample on its capacitors against the ideal input gives dist.
  fit_noise.sp   .noise of stage 1 and of stage_tg in the sample phase (kT/C of the sampling
                 network) and of the OTA in its amplify-phase network with its load: an estimate
                 (ngspice has no periodic noise analysis), on the sparse solver (KLU breaks .noise).
fit_flash.sp, fit_sine.sp and fit_noise.sp are other circuits than fit_stages.sp, so under
mismatch they take draws of their own: the flash's trips come from fit_flash.sp alone; the
distortion and the noise are not what mismatch moves.
Phase sources: PWL through 50 ohm with the clock generator's measured 50 % crossings and its
edges' durations at this corner (0.07 to 1 ns at tt_1v80_27 with fit_clkgen.sp's estimated loads),
so that phases and strobes move as the converter's do.
"""
import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 330.0          # ns, CLK
HALF = PERIOD / 2
T_RISE0 = 1.5           # ns: 50 % of the first CLK rising edge (pulse delay 1 ns, 1 ns edge)
VCM, VREFP, VREFN = 0.80, 1.05, 0.55
VREF = VREFP - VREFN
NSTAGE = 6
# Integration of every deck with latches (design review R-12): gear at chgtol = 1e-16, no bypass.
GEAR = ".option method=gear chgtol=1e-16"
# Clock generator outputs measured, and how the stages use them (spice/balsa_pipe.spice).
PHASES = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "clkc1", "clkc2", "dl1", "dl2"]
# Stage pins P1 P1B P1E P1EB P2 P2B CLKC DL from the clock generator's outputs: odd, even stages.
PINS = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "clkc", "dl"]
ODD = dict(p1="p1", p1b="p1b", p1e="p1e", p1eb="p1eb", p2="p2", p2b="p2b", clkc="clkc1", dl="dl1")
EVEN = dict(p1="p2", p1b="p2b", p1e="p2e", p1eb="p2eb", p2="p1", p2b="p1b", clkc="clkc2", dl="dl2")


def wiring(k):
    """Clock-generator outputs that stage k (1..6) takes for its pins."""
    return ODD if k % 2 == 1 else EVEN


# ---------------------------------------------------------------------------------------------
# environment and ngspice
# ---------------------------------------------------------------------------------------------

def environment():
    env = os.environ
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not env.get(k)]
    if missing:
        raise RuntimeError(f"run under signoff: {', '.join(missing)} not set")
    seed = env.get("SIGNOFF_SEED", "")
    return dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                vdd=float(env["SIGNOFF_VDD"]), corner=env["SIGNOFF_CORNER"],
                temp=float(env.get("SIGNOFF_TEMP", "27")), seed=int(seed) if seed.strip() else 0)


def includes(env, stages=True):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    if stages:
        lines += [f".include {ROOT}/spice/stage.spice", f".include {ROOT}/spice/flash.spice"]
    return lines


# A log line that fails the run: ngspice's errors ("Error: ...", "ERROR"), and the warnings that
# leave results unusable (an operating point that did not converge becomes a transient one and
# leaves latches undecided; a node or vector that does not exist).
BAD_START = ("error", "fatal", "internal error")
# (A failed gmin stepping that a later stepping completes is no failure: ngspice goes on to the
# next method and says so; only when all fail does it start a transient operating point.)
BAD_ANY = ("simulation interrupted", "timestep too small", "non-existent node", "no such vector",
           "transient op started",
           "simulation(s) aborted", "doanalyses:", "is not available or has zero length")


def run_deck(folder, name, text, timeout=900):
    """Writes folder/name.sp, runs ngspice on it (batch, one thread); returns the log's text.
    An ngspice error, a crash, a time-out or a failed measure raises."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=f,
                           stderr=subprocess.STDOUT, timeout=timeout)
    out = open(log, errors="replace").read()
    bad = [l for l in out.splitlines() if l.strip().lower().startswith(BAD_START)
           or any(b in l.lower() for b in BAD_ANY)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice failed (exit {p.returncode}): {' | '.join(bad[:4])}")
    return out


def cpu_seconds(log, which=-1):
    """ngspice's 'Total analysis time' (seconds, cumulative over the run's analyses) printed by
    `rusage time` or `rusage all`: the last one is the run's, an earlier one that run's part."""
    m = re.findall(r"(?i)total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not m:
        raise RuntimeError("no CPU time in the log (rusage)")
    return float(m[which])


def numbers(log, tag):
    """Lines `tag a b c ...` echoed by a deck, as lists of floats."""
    rows = []
    for l in log.splitlines():
        w = l.split()
        if w and w[0] == tag:
            rows.append([float(x) for x in w[1:]])
    return rows


# ---------------------------------------------------------------------------------------------
# 1. the clock generator's timing at this corner
# ---------------------------------------------------------------------------------------------

def clkgen_deck(env):
    """cells/clkgen alone, PD low, the first cycle of CLK (3.03 MHz, 50 %, 1 ns edges, through
    50 ohm) from the operating point, where CLK is low and the PD gate's latch is set. Loads: the
    top level's estimated wire loads (100 fF on P1 and P2) and 100 fF on every other output for
    the stages' gates and lines (an estimate: the stages' gate load on each phase line is not
    extracted). Prints each output's 50 % crossings after the first CLK rising edge (1.5 ns)
    and its falling edge, in ns from the rising edge, and each edge's duration: 200 ns of
    transient (a cycle and a half more cost 2.3 times the CPU and moved no edge by more than
    5 ps, own run at tt_1v80_27)."""
    vdd = env["vdd"]
    lines = ["* fit_clkgen: the clock generator's phases against CLK at this corner"] + includes(env, False)
    lines += [f"Vddd vddd 0 {vdd}", f"Vclk clk_s 0 pulse(0 {vdd} 1n 1n 1n 164n 330n)",
              "Rclk clk_s clk 50", "Vpd pd_s 0 0", "Rpd pd_s pd 50",
              "Xclk vddd 0 clk pd " + " ".join(PHASES[:8]) + " clkc1 clkc2 dl1 dl2 clkl clkgen"]
    lines += [f"Cl_{p} {p} 0 100f" for p in PHASES + ["clkl"]]
    lines += [".option klu", GEAR, ".control", "set num_threads=1",
              "save clk " + " ".join(PHASES), f"tran 1n {T_RISE0 + HALF + 35}n 0 5n"]
    t0 = T_RISE0
    for p in PHASES:
        for kind in ("rise", "fall"):
            lines.append(f"meas tran {p}_{kind} when v({p})={vdd / 2} {kind}=1 from={t0 - 1}n to={t0 + HALF + 35}n")
            lines.append(f"let {p}_{kind}_ns = ({p}_{kind} - {t0}e-9) * 1e9")
            # the edge's duration: 20 to 80 % of vdd over 0.6 of a linear edge
            lines.append(f"meas tran {p}_{kind}a when v({p})={0.2 * vdd if kind == 'rise' else 0.8 * vdd} {kind}=1 from={t0 - 1}n to={t0 + HALF + 35}n")
            lines.append(f"meas tran {p}_{kind}b when v({p})={0.8 * vdd if kind == 'rise' else 0.2 * vdd} {kind}=1 from={t0 - 1}n to={t0 + HALF + 35}n")
            lines.append(f"let {p}_{kind}_tr = ({p}_{kind}b - {p}_{kind}a) * 1e9 / 0.6")
    lines.append("meas tran clk_fall when v(clk)=" + f"{vdd / 2} fall=1 from={t0}n")
    lines.append(f"let clk_fall_ns = (clk_fall - {t0}e-9) * 1e9")
    vals = " ".join(f"$&{p}_{k}_ns" for p in PHASES for k in ("rise", "fall"))
    trs = " ".join(f"$&{p}_{k}_tr" for p in PHASES for k in ("rise", "fall"))
    lines += [f"echo edges $&clk_fall_ns {vals}", f"echo slopes {trs}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_timing(folder, env):
    """Runs fit_clkgen.sp; returns {output: (rise, fall)} in ns from the CLK rising edge (50 %),
    each within (-20, 310) ns, and the deck's CPU time."""
    log = run_deck(folder, "fit_clkgen", clkgen_deck(env))
    rows = numbers(log, "edges")
    if len(rows) != 1 or len(rows[0]) != 1 + 2 * len(PHASES):
        raise RuntimeError("fit_clkgen: the edges were not all measured")
    row = rows[0]
    clk_fall = row[0]
    if abs(clk_fall - HALF) > 2:
        raise RuntimeError(f"fit_clkgen: CLK falling at {clk_fall:.2f} ns, not {HALF}")
    slopes = numbers(log, "slopes")
    if len(slopes) != 1 or len(slopes[0]) != 2 * len(PHASES):
        raise RuntimeError("fit_clkgen: the edges' durations were not all measured")
    timing, edges = {}, {}
    for i, p in enumerate(PHASES):
        timing[p] = (row[1 + 2 * i] % PERIOD, row[2 + 2 * i] % PERIOD)
        edges[p] = (slopes[0][2 * i], slopes[0][2 * i + 1])
        if not all(0.01 < e < 3.0 for e in edges[p]):
            raise RuntimeError(f"fit_clkgen: {p}'s edges last {edges[p]} ns (0.01 to 3 ns expected)")
    check_timing(timing)
    return timing, edges, cpu_seconds(log)


def check_timing(tm):
    """Plausibility of the measured phases (architecture, timing): P1 high with CLK, P2 with CLK
    low, non-overlapping (P2 rises after P1 falls and back), early phases fall before their
    phase, each strobe rises after its stage's sampling instant, amplify window >= 120 ns
    (the plan's budget is >= 140 ns; below 120 the clock generator is broken, not slow)."""
    def wrap(t):
        return t % PERIOD
    r1, f1 = tm["p1"]
    r2, f2 = tm["p2"]
    problems = []
    if not (-20 < r1 < 40 and HALF - 20 < f1 < HALF + 40):
        problems.append(f"P1 rises {r1:.1f} ns, falls {f1:.1f} ns from CLK rising")
    if not (wrap(r2 - f1) < 30 and wrap(r1 - f2) < 30):
        problems.append("P1, P2 overlap or their gaps exceed 30 ns")
    if not (wrap(f1 - tm["p1e"][1]) < 20 and wrap(f2 - tm["p2e"][1]) < 20):
        problems.append("an early phase does not fall first")
    if not (wrap(tm["clkc1"][0] - tm["p1e"][1]) < 30 and wrap(tm["clkc2"][0] - tm["p2e"][1]) < 30):
        problems.append("a strobe does not follow its sampling instant")
    for name, (a, b) in (("odd", (r2, tm["p2e"][1])), ("even", (r1, tm["p1e"][1]))):
        if wrap(b - a) < 120:
            problems.append(f"{name} stages' amplify window {wrap(b - a):.1f} ns")
    if problems:
        raise RuntimeError("fit_clkgen: " + "; ".join(problems))


def amplify_window(tm, k):
    """Stage k's amplify window: from its P2 rising to its next stage's sampling instant (the
    early phase's fall that opens the next stage's top-plate switch), in ns; and the start,
    from the CLK rising edge."""
    w = wiring(k)
    start = tm[w["p2"]][0]
    end_sig = "p2e" if k % 2 == 1 else "p1e"
    end = tm[end_sig][1]
    return (end - start) % PERIOD, start


# ---------------------------------------------------------------------------------------------
# phase waveforms
# ---------------------------------------------------------------------------------------------

def periodic_pwl(rise, fall, vdd, t_from, t_to, t_start=0.0, tr=(1.0, 1.0)):
    """PWL points (ns, V) of a clock-generator output with 50 % crossings at rise and fall
    (ns from each CLK rising edge, CLK rising at T_RISE0 + n PERIOD), linear edges of tr =
    (rising, falling) ns, from t_start (the level there given by the phase) over the CLK periods
    that touch [t_from, t_to]."""
    edges = []
    n0 = int(np.floor((t_from - T_RISE0) / PERIOD)) - 1
    n1 = int(np.ceil((t_to - T_RISE0) / PERIOD)) + 1
    for n in range(n0, n1 + 1):
        base = T_RISE0 + n * PERIOD
        edges.append((base + rise, 1))
        edges.append((base + fall, 0))
    edges.sort()
    edges = [e for e in edges if t_from <= e[0] - 0.5 and e[0] + 0.5 <= t_to]
    # level at t_from: the state after the last edge before it
    before = [e for e in
              sorted((T_RISE0 + n * PERIOD + x, s) for n in range(n0 - 1, n1 + 1)
                     for x, s in ((rise, 1), (fall, 0)))
              if e[0] + 0.5 < t_from]
    level = before[-1][1] if before else 0
    pts = [(t_start, level * vdd)]
    for t, s in edges:
        if s == level:
            continue
        h = max(tr[0 if s else 1], 0.02) / 2
        pts.append((t - h, level * vdd))
        pts.append((t + h, s * vdd))
        level = s
    return pts


def pwl_text(pts):
    return " ".join(f"{t:.4f}n {v:.6g}" for t, v in pts)


def pwl_vector(pts):
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in pts)


# ---------------------------------------------------------------------------------------------
# 2. the six stages and the flash: residue steps, then the threshold search
# ---------------------------------------------------------------------------------------------

# Residue steps: WARM cycles (WAKE high through the first, as rtl/balsa_logic.sv holds it in
# reset, then low), then one input a cycle to every stage. Two inputs for each digit, 55 mV or
# more from the nominal thresholds (5 sigma of the 11 mV comparator offset), and +-0.49 V for the
# largest step in amplify (residue +-0.48 V) beside +-0.06 V (residue +-0.12 V) for a small one.
WARM = 2
RES_INPUTS = [0.49, -0.06, -0.2, 0.2, 0.06, -0.49]
IN_DELAY = 20.0         # ns after the stage's own sampling phase begins: its input changes
# Threshold search: BISECT steps of a bracket of +-WIN_CMP about each stage comparator's nominal
# (+-125 mV) and of +-WIN_FLASH of stage 6's input about the input whose residue is nominal for
# each flash comparator; final bracket 90 mV / 2^9 = 0.18 mV (stages), 2 x 60 / 2^9 = 0.23 mV of
# residue (flash, BISECT_FLASH steps).
BISECT = 9
WIN_CMP = 0.045
WIN_FLASH = 0.030
BISECT_FLASH = 9
FLASH_NOM = [-0.25, 0.0, 0.25]            # th0, th1, th2 (contract's order: bit 0 is -250 mV)
FLASH_PROBE_D = [-1, +1, +1]              # stage 6's digit at each flash probe's input
# Bisection transient timing (ns): stages 1 to 5 held in their sample phase, strobed at S_H with
# the input at the H probe and at S_L at the L probe; stage 6 with the converter's phases, its
# sample phase in CLK low: the same two strobes at S_H, S_L (CLK low in cycle 0), then three
# cycles that each sample one flash probe (FLASH_ORDER), decided at the flash's own strobe.
S_H, S_L, T_SWAP, T_FLASHIN = 180.0, 205.0, 195.0, 220.0
STROBE_W = 10.0
FLASH_ORDER = [2, 1, 0]


def stage_nodes(k):
    """Node names of stage k's instance in fit_stages.sp."""
    return dict(inp=f"in{k}p", inn=f"in{k}n", outp=f"r{k}p", outn=f"r{k}n", bh=f"b{k}h", bl=f"b{k}l",
                rph=f"xs{k}.rph", rnh=f"xs{k}.rnh", rpl=f"xs{k}.rpl", rnl=f"xs{k}.rnl")


def res_schedule(tm, k):
    """For stage k in the residue transient: [(input change, sampling instant, amplify start,
    read instant)] in ns for each input of RES_INPUTS, and the transient's end."""
    w = wiring(k)
    rows = []
    for i in range(len(RES_INPUTS)):
        base = T_RISE0 + (WARM + i) * PERIOD
        p1_rise = tm[w["p1"]][0]
        samp = tm[w["p1e"]][1]
        if samp < p1_rise:
            samp += PERIOD
        t_in = base + p1_rise + IN_DELAY
        t_s = base + samp
        a_start = tm[w["p2"]][0] + base
        if a_start < t_s:
            a_start += PERIOD
        window, _ = amplify_window(tm, k)
        rows.append((t_in, t_s, a_start, a_start + window))
    return rows


def diff_pwl(pts):
    """Differential input v(t) as (P, N) PWL point lists about VCM."""
    return ([(t, VCM + v / 2) for t, v in pts], [(t, VCM - v / 2) for t, v in pts])


def step_pts(levels, start=0.0):
    """[(t_change, value)] -> PWL points with 1 ns edges, the first value from `start`."""
    pts = [(start, levels[0][1])]
    for t, v in levels[1:]:
        pts += [(t, pts[-1][1]), (t + 1.0, v)]
    return pts


def stages_deck(env, tm, tr, stages=tuple(range(1, NSTAGE + 1)), cycles=None):
    vdd = env["vdd"]
    L = ["* fit_stages: six stages side by side and the flash on stage 6, each stage from its own",
         "* input and phase sources through 50 ohm (1 ns edges), each loaded by a next stage's input"]
    L += ["*-- include " + "-" * 60] + includes(env)
    L += ["*-- supplies, references and VCM through 50 ohm, PD low, WAKE as the logic drives it " + "-" * 4,
          f"Vdda vdda 0 {vdd}", "Vcm vcm_s 0 0.8", "Rcm vcm_s vcm 50", "Vrp vrefp_s 0 1.05",
          "Rrp vrefp_s vrefp 50", "Vrn vrefn_s 0 0.55", "Rrn vrefn_s vrefn 50", "Vpd pd_s 0 0", "Rpd pd_s pd 50"]
    t_wake = T_RISE0 + PERIOD   # WAKE falls at the second CLK rising (logic: reset, one cycle more)
    L += [f"Vwake wake_s 0 pwl(0 {vdd} {t_wake - 0.5:.4f}n {vdd} {t_wake + 0.5:.4f}n 0)", "Rwake wake_s wake 50",
          "Cw_wake wake 0 50f"]
    L += ["*-- bias cell, ladder, reference decoupling as at the top level " + "-" * 20,
          "Xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 vicm biasok bias",
          "Xlad vrefp vrefn 0 tp250 tp125 tmid tn125 tn250 ladder",
          "XCrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "Cbok biasok 0 5f"]
    t_end = T_RISE0 + (WARM + (cycles or len(RES_INPUTS)) + 1) * PERIOD + 10
    L.append("*-- stages: phases, inputs, the stage, its load " + "-" * 30)
    for k in range(1, NSTAGE + 1):
        if k not in stages:
            L.append(f"XMl{k} ib{k} ib{k} vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58")
            continue
        n = stage_nodes(k)
        w = wiring(k)
        L.append(f"* stage {k} ({'stage' if k == 1 else 'stage_tg'}): P1.. from {w['p1']}.., CLKC {w['clkc']}, DL {w['dl']}")
        for pin in PINS:
            r, f = tm[w[pin]]
            pts = periodic_pwl(r, f, vdd, 0.0, t_end, tr=tr[w[pin]])
            L.append(f"V{pin}{k} {pin}{k}_s 0 pwl({pwl_text(pts)})")
            L.append(f"R{pin}{k} {pin}{k}_s {pin}{k} 50")
        sched = res_schedule(tm, k)
        levels = [(0.0, 0.0)] + [(row[0], v) for row, v in zip(sched, RES_INPUTS)]
        pp, pn = diff_pwl(step_pts(levels))
        L.append(f"Vi{k}p {n['inp']}_s 0 pwl({pwl_text(pp)})")
        L.append(f"Vi{k}n {n['inn']}_s 0 pwl({pwl_text(pn)})")
        L.append(f"Ri{k}p {n['inp']}_s {n['inp']} 50")
        L.append(f"Ri{k}n {n['inn']}_s {n['inn']} 50")
        cell = "stage" if k == 1 else "stage_tg"
        L.append(f"Xs{k} vdda 0 {n['inp']} {n['inn']} {n['outp']} {n['outn']} vcm vrefp vrefn vicm ib{k} tp125 tn125")
        L.append(f"+ p1{k} p1b{k} p1e{k} p1eb{k} p2{k} p2b{k} clkc{k} dl{k} wake {n['bh']} {n['bl']} {cell}")
        # BH, BL: no load beyond the stage's own 10 fF line estimate (the logic's input): with 20 fF
        # more, the code latch in cells/stagelogic, whose hold loop runs through the BH output
        # inverter, closed before that inverter had followed and kept the undecided state
        # (own run at tt_1v80_27: BH, BL low for +0.49 V)
        if k < NSTAGE:
            # the next stage's input: its sampling capacitors (Cs and Cf, 9.8 x 9.8 um MIM as in
            # cells/mdac_tg) and its two comparators, strobed by the next stage's strobe source
            L.append(f"* load: stage {k + 1}'s sampling capacitors and comparators")
            for side, node in (("p", n["outp"]), ("n", n["outn"])):
                L.append(f"XCs{k}{side} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1")
                L.append(f"XCf{k}{side} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1")
            if k + 1 not in stages:
                w2 = wiring(k + 1)
                r2, f2 = tm[w2["clkc"]]
                pts = periodic_pwl(r2, f2, vdd, 0.0, t_end, tr=tr[w2["clkc"]])
                L.append(f"Vclkc{k + 1} clkc{k + 1}_s 0 pwl({pwl_text(pts)})")
                L.append(f"Rclkc{k + 1} clkc{k + 1}_s clkc{k + 1} 50")
            L.append(f"Xlh{k} vdda 0 {n['outp']} {n['outn']} tp125 tn125 clkc{k + 1} lh{k}p lh{k}n comparator")
            L.append(f"Xll{k} vdda 0 {n['outp']} {n['outn']} tn125 tp125 clkc{k + 1} ll{k}p ll{k}n comparator")
            for x in (f"lh{k}p", f"lh{k}n", f"ll{k}p", f"ll{k}n"):
                L.append(f"Cw_{x} {x} 0 3f")
    # the flash on stage 6, strobed by its own CLKC1 source; stage 6 loaded by it as at the top level
    if NSTAGE not in stages:
        return L + ["*-- integration: the stage logic's code latches and the comparators: gear, chgtol 1e-16 (R-12)",
                    ".option klu", GEAR], t_end
    r, f = tm["clkc1"]
    L.append("*-- the flash on stage 6's residue, strobed by CLKC1 " + "-" * 25)
    L.append(f"Vclkcf clkcf_s 0 pwl({pwl_text(periodic_pwl(r, f, vdd, 0.0, t_end, tr=tr['clkc1']))})")
    L.append("Rclkcf clkcf_s clkcf 50")
    L.append("Xflash vdda 0 r6p r6n tp250 tmid tn250 clkcf th2 th1 th0 flash")
    L += [f"Cw_th{i} th{i} 0 20f" for i in range(3)]
    L += ["*-- integration: the stage logic's code latches and the comparators: gear, chgtol 1e-16 (R-12)",
          ".option klu", GEAR]
    return L, t_end


def residue_control(t_end):
    saves = ["wake"]
    for k in range(1, NSTAGE + 1):
        n = stage_nodes(k)
        saves += [n["inp"], n["inn"], n["outp"], n["outn"], n["bh"], n["bl"]]
    saves += ["th0", "th1", "th2", "clkcf"]
    return saves, [
        f"tran 1n {t_end:.1f}n 0 5n",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata fit_residue.dat " + " ".join(f"v({s})" for s in saves),
        "rusage time"]


def read_table(path, names):
    """wrdata's table (one time column, then the named vectors): {name: array}, time in ns."""
    if not os.path.exists(path):
        raise RuntimeError(f"{path} was not written")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise RuntimeError(f"{path}: {data.shape} does not hold time and {len(names)} columns")
    out = {"t": data[:, 0] * 1e9}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out


def at(tab, name, t):
    return float(np.interp(t, tab["t"], tab[name]))


def residue_samples(tab, tm, vdd):
    """Per stage: arrays vin (at the sampling instant), d (BH + BL - 1 at the read instant),
    res (at the read instant), and the amplify waveforms [(t from amplify start, v)] per sample."""
    out = []
    for k in range(1, NSTAGE + 1):
        n = stage_nodes(k)
        vin, d, res, waves = [], [], [], []
        for (t_in, t_s, a0, a1) in res_schedule(tm, k):
            vin.append(at(tab, n["inp"], t_s) - at(tab, n["inn"], t_s))
            bits = [at(tab, n[b], a1 - 1.0) for b in ("bh", "bl")]
            for b in bits:
                if 0.2 * vdd < b < 0.8 * vdd:
                    raise RuntimeError(f"stage {k}: code bit at {b:.3f} V at {a1:.1f} ns, neither 0 nor 1")
            d.append(sum(b > vdd / 2 for b in bits) - 1)
            res.append(at(tab, n["outp"], a1) - at(tab, n["outn"], a1))
            sel = (tab["t"] >= a0 - 1e-6) & (tab["t"] <= a1 + 1e-6)
            t = np.concatenate([[a0], tab["t"][sel], [a1]])
            v = np.interp(t, tab["t"], tab[n["outp"]]) - np.interp(t, tab["t"], tab[n["outn"]])
            waves.append((t - a0, v))
        out.append(dict(vin=np.array(vin), d=np.array(d), res=np.array(res), waves=waves))
    return out


def flash_probe_times(tm):
    """Stage 6's flash probes in the bisection transient: [(input change, flash strobe)] in ns,
    in FLASH_ORDER."""
    rows = []
    for c in range(len(FLASH_ORDER)):
        t_in = T_FLASHIN if c == 0 else T_RISE0 + c * PERIOD + HALF + IN_DELAY
        strobe = T_RISE0 + (c + 1) * PERIOD + tm["clkc1"][0]
        rows.append((t_in, strobe))
    return rows


def _alter(C, name, pts):
    C.append(f"alter @{name}[pwl] = [ {pwl_vector(pts)} ]")


def _pulses(times, w, vdd, t_end):
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - 0.05, 0.0), (t + 0.05, vdd), (t + w - 0.05, vdd), (t + w + 0.05, 0.0)]
    return pts + [(t_end + 10, 0.0)]


def _bisect_update(C, var, test):
    C.append(f"if {test}")
    C.append(f"  set hi_{var} = $m_{var}")
    C.append("else")
    C.append(f"  set lo_{var} = $m_{var}")
    C.append("end")


def cmp_search_control(vdd):
    """Control lines of the stage comparators' threshold search, after the residue transient in
    the same process (one mismatch sample). Every stage held in its sample phase (P1, P1E high),
    WAKE low; each search transient, from the operating point, strobes both comparators of every
    stage once: at S_H with the input at the H comparator's probe, at S_L at the L comparator's.
    The decision is read from the raw outputs 0.5 ns before the strobe ends (above the threshold:
    RAWN low). BISECT steps halve each bracket; every probe and decision is echoed (`rec step
    stage comparator input decision`) for trips_from_record. (S_H, S_L: the same strobes' places
    in stage 6's cycle 0 for the flash search.)"""
    # odd stages (and the flash) strobe together, as on CLKC1, even stages 50 ns later, as on
    # CLKC2, so that as many comparators kick the shared ladder taps at once as in the converter:
    # all twelve strobed at once read the trips about 7 mV nearer zero (+-112 against +-119 mV at
    # the nominal sample, own runs at tt_1v80_27)
    groups = {1: (10.0, 35.0), 0: (60.0, 85.0)}
    t_end = 170.0 + 100.0
    C = ["* ---- stage comparators' threshold search: phases held, two strobes ----"]
    static = dict(p1=vdd, p1b=0.0, p1e=vdd, p1eb=0.0, p2=0.0, p2b=vdd, dl=0.0)
    for k in range(1, NSTAGE + 1):
        for pin, v in static.items():
            _alter(C, f"v{pin}{k}", [(0.0, v), (t_end + 10, v)])
        _alter(C, f"vclkc{k}", _pulses(list(groups[k % 2]), STROBE_W, vdd, t_end))
    _alter(C, "vwake", [(0.0, 0.0), (t_end + 10, 0.0)])
    _alter(C, "vclkcf", _pulses(list(groups[1]), STROBE_W, vdd, t_end))
    for k in range(1, NSTAGE + 1):
        for c, nom in (("h", 0.125), ("l", -0.125)):
            C.append(f"set lo_{k}{c} = {nom - WIN_CMP:.6f}")
            C.append(f"set hi_{k}{c} = {nom + WIN_CMP:.6f}")
    for step in range(BISECT):
        C.append(f"* ---- search step {step} ----")
        for k in range(1, NSTAGE + 1):
            for c in ("h", "l"):
                C.append(f"let m = ($lo_{k}{c} + $hi_{k}{c}) / 2")
                C.append(f"set m_{k}{c} = \"$&m\"")
            th, tl = groups[k % 2]
            for side, sgn in (("p", 1), ("n", -1)):
                C.append(f"let a = {VCM} + {sgn} * $m_{k}h / 2")
                C.append(f"let b = {VCM} + {sgn} * $m_{k}l / 2")
                tsw = (th + tl) / 2 + STROBE_W / 2 - 5
                C.append(f"alter @vi{k}{side}[pwl] = [ 0 $&a {tsw * 1e-9:.6e} $&a {(tsw + 1) * 1e-9:.6e} $&b "
                         f"{(t_end + 10) * 1e-9:.6e} $&b ]")
        C.append(f"tran 0.5n {t_end - 170.0:.1f}n 0 5n")
        for k in range(1, NSTAGE + 1):
            th, tl = groups[k % 2]
            for c, t in (("h", th), ("l", tl)):
                for x in ("p", "n"):
                    C.append(f"meas tran r{x}{c}{k} find v(xs{k}.r{x}{c}) at={t + STROBE_W - 0.5}n")
                C.append(f"let d{c}{k} = r{'p'}{c}{k} - r{'n'}{c}{k}")
        for k in range(1, NSTAGE + 1):
            for c in ("h", "l"):
                C.append(f"echo rec {step} {k} {0 if c == 'h' else 1} $m_{k}{c} $&d{c}{k}")
                _bisect_update(C, f"{k}{c}", f"d{c}{k} > 0")
        C.append("destroy all")
    C += ["rusage time"]
    return C


def flash_search_control(tm, tr, vdd):
    """Control lines of the flash's threshold search in fit_flash.sp (stage 6 and the flash):
    each search transient, from the operating point, runs stage 6 with the converter's phases
    for three cycles, sampling one probe input a cycle (FLASH_ORDER) whose residue, read 0.3 ns
    before the flash's strobe, probes one flash comparator; its latch output is read 8 ns after.
    The bracket is on stage 6's input (the residue rises with it for both digits used), the
    record (`recf step comparator input residue decision`) gives the trip on the residue."""
    probes = flash_probe_times(tm)
    t_end = probes[-1][1] + 10.0
    C = ["* ---- flash threshold search ----"]
    w = wiring(NSTAGE)
    for pin in PINS:
        r, f = tm[w[pin]]
        _alter(C, f"v{pin}{NSTAGE}", periodic_pwl(r, f, vdd, 0.0, t_end + 10, tr=tr[w[pin]]))
    _alter(C, "vwake", [(0.0, vdd), (HALF - 0.5, vdd), (HALF + 0.5, 0.0), (t_end + 10, 0.0)])
    r, f = tm["clkc1"]
    _alter(C, "vclkcf", periodic_pwl(r, f, vdd, 0.0, t_end + 10, tr=tr["clkc1"]))
    for fi in range(3):
        mid = (FLASH_NOM[fi] + FLASH_PROBE_D[fi] * VREF) / 2
        C.append(f"set lo_f{fi} = {mid - WIN_FLASH:.6f}")
        C.append(f"set hi_f{fi} = {mid + WIN_FLASH:.6f}")
    for step in range(BISECT_FLASH):
        C.append(f"* ---- search step {step} ----")
        for fi in range(3):
            C.append(f"let m = ($lo_f{fi} + $hi_f{fi}) / 2")
            C.append(f"set m_f{fi} = \"$&m\"")
        for side, sgn in (("p", 1), ("n", -1)):
            seq = ""
            for ci, (t_in, _) in enumerate(probes):
                fi = FLASH_ORDER[ci]
                C.append(f"let f{ci} = {VCM} + {sgn} * $m_f{fi} / 2")
                if ci == 0:
                    seq = "0 $&f0"
                else:
                    seq += f" {t_in * 1e-9:.6e} $&f{ci - 1} {(t_in + 1) * 1e-9:.6e} $&f{ci}"
            seq += f" {(t_end + 10) * 1e-9:.6e} $&f{len(probes) - 1}"
            C.append(f"alter @vi{NSTAGE}{side}[pwl] = [ {seq} ]")
        C.append(f"tran 0.5n {t_end:.1f}n 0 5n")
        for ci, (_, strobe) in enumerate(probes):
            fi = FLASH_ORDER[ci]
            C.append(f"meas tran rfp{fi} find v(r6p) at={strobe - 0.3:.3f}n")
            C.append(f"meas tran rfn{fi} find v(r6n) at={strobe - 0.3:.3f}n")
            C.append(f"let rf{fi} = rfp{fi} - rfn{fi}")
            C.append(f"meas tran df{fi} find v(th{fi}) at={strobe + 8:.3f}n")
        for fi in range(3):
            C.append(f"let dd = df{fi} - {vdd / 2}")
            C.append(f"echo recf {step} {fi} $m_f{fi} $&rf{fi} $&dd")
            _bisect_update(C, f"f{fi}", f"df{fi} > {vdd / 2}")
        C.append("destroy all")
    C += ["rusage time"]
    return C


# ---------------------------------------------------------------------------------------------
# 3. noise: .noise estimates (ngspice has no periodic noise analysis)
# ---------------------------------------------------------------------------------------------

def noise_deck(env):
    """.noise of each stage in each phase, on the sparse solver (KLU breaks .noise). An ESTIMATE:
    ngspice has no periodic noise analysis, so each phase is taken as a time-invariant circuit
    at its operating point and the noise it would freeze onto the capacitors is integrated over
    1 kHz to 100 GHz:
      sampling: stage 1 (`stage`, bootstrapped input switches) and `stage_tg`, phases held in the
        sample phase, inputs at VCM through 50 ohm, loads as in fit_stages.sp; the output is the
        differential voltage held by the sampling capacitors, ((BSP + BFP)/2 - SUMP) - (the same
        on N) (Cs = Cf), the kT/C of the sampling network referred to the stage input;
      amplify: the OTA (IBIAS from the bias cell, its VICM) in its amplify-phase network: Cf =
        Cs = 200 fF MIM, next stage's 400 fF MIM and 60 fF of comparators and wiring a side, DC
        levels through 1 GH inductors and the CMFB's charge-set level by a behavioural source
        (both noiseless; as in benches/loop.sp); the output noise divided by 2 (1 + Cs/Cf)
        refers it to the stage input.
    Both read the noise of every device at the corner's temperature; the poly resistors' noise is
    checked to be there (the bias cell's res_high_po), and no device may report negative noise
    (the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise; these cells use none)."""
    vdd = env["vdd"]
    L = ["* fit_noise: .noise of the stages in the sample phase and of the OTA in amplify (estimate)"]
    L += includes(env)
    L += [f"Vdda vdda 0 {vdd}", "Vcm vcm_s 0 0.8", "Rcm vcm_s vcm 50", "Vrp vrefp_s 0 1.05",
          "Rrp vrefp_s vrefp 50", "Vrn vrefn_s 0 0.55", "Rrn vrefn_s vrefn 50", "Vpd pd_s 0 0",
          "Rpd pd_s pd 50",
          "Xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib6 vicm biasok bias",
          "Xlad vrefp vrefn 0 tp250 tp125 tmid tn125 tn250 ladder",
          "XCrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6", "Cbok biasok 0 5f",
          "XMl4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
          "XMl5 ib5 ib5 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
          "XMl6 ib6 ib6 vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
          "* sample phase held: P1, P1E high, P2 low, strobe and deadline low; WAKE high gives the",
          "* OTA's outputs and CMFB node their DC levels (VCM, VBN), which the capacitors hold in",
          "* the converter; the OTA is in reset and not in the sampling network's path",
          f"Vp1 p1 0 {vdd}", "Vp1b p1b 0 0", f"Vp1e p1e 0 {vdd}", "Vp1eb p1eb 0 0", "Vp2 p2 0 0",
          f"Vp2b p2b 0 {vdd}", "Vclkc clkc 0 0", "Vdl dl 0 0", f"Vwake wake 0 {vdd}", "Vwkd wkd 0 0"]
    for x, cell, ib in (("a", "stage", "ib1"), ("b", "stage_tg", "ib2")):
        L += [f"Vi{x}p i{x}p_s 0 {VCM} AC 1", f"Ri{x}p i{x}p_s i{x}p 50", f"Vi{x}n i{x}n_s 0 {VCM}",
              f"Ri{x}n i{x}n_s i{x}n 50",
              f"Xs{x} vdda 0 i{x}p i{x}n o{x}p o{x}n vcm vrefp vrefn vicm {ib} tp125 tn125",
              f"+ p1 p1b p1e p1eb p2 p2b clkc dl wake b{x}h b{x}l {cell}"]
        for side in ("p", "n"):
            L += [f"XCl{x}{side} o{x}{side} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=2"]
        m = f"xs{x}.xmdac"
        # samp = ((BSP + BFP)/2 - SUMP) - ((BSN + BFN)/2 - SUMN), by four VCVS in series
        # (SUMP, SUMN are the stage's nets, ports of the MDAC)
        L += [f"Es{x}1 s{x}1 0 {m}.bsp xs{x}.sump 0.5", f"Es{x}2 s{x}2 s{x}1 {m}.bfp xs{x}.sump 0.5",
              f"Es{x}3 s{x}3 s{x}2 xs{x}.sumn {m}.bsn 0.5", f"Es{x}4 samp{x} s{x}3 xs{x}.sumn {m}.bfn 0.5"]
    L += ["* amplify: the OTA in its network (benches/loop.sp's DC arrangement), IBIAS from IB3",
          "Vap ap2 0 {vdd}".replace("{vdd}", str(vdd)), "Vab ap2b 0 0", "Van ap1 0 0", f"Vanb ap1b 0 {vdd}",
          "Vdac dac_s 0 0.8 AC 1", "Rdac dac_s dac 50",
          "xd vdda 0 dsp dsn yp yn vcm ib3 ap1 ap1b ap2 ap2b wkd ota",
          "XCfpd yp dsn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1",
          "XCfnd yn dsp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1",
          "XCspd dsn dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1",
          "XCsnd dsp dac sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1",
          "XClpd yp 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=2",
          "XClnd yn 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=2",
          "Cwpd yp 0 60f", "Cwnd yn 0 60f",
          "Lspd dsp vicm 1G", "Lsnd dsn vicm 1G", "Ldmd yp yn 1G",
          "Bsd srvd 0 V = v(xd.vbn) + (v(yp)+v(yn))/2 - v(vcm)", "Lsd xd.cmc srvd 1G",
          ".control", "set num_threads=1", "set sqrnoise",
          "op",
          "noise v(sampa) viap dec 10 1k 100g 1",
          "echo nz_samp_stage $&noise2.onoise_total",
          "setplot noise1", "set filetype=ascii", "write fit_noise_res.raw",
          "noise v(sampb) vibp dec 10 1k 100g 1",
          "echo nz_samp_stage_tg $&onoise_total",
          "noise v(yp,yn) vdac dec 10 1k 100g 1",
          "echo nz_amp_out $&onoise_total",
          "rusage all", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# 4. stage 1's input switch tracking a sine near Nyquist
# ---------------------------------------------------------------------------------------------
SINE_F = 1.4e6          # Hz (the brief's 1.4 MHz; the sine bench's 1.373 MHz is 29/64 fs)
SINE_A = 0.49           # V differential peak: 98 % of full scale, inside the residue's range
SINE_N = 12             # samples: eight unknowns (a0, a1, c d, a2, a3, tau, tau_a1, tau_a2)


def sine_schedule(tm):
    """Stage 1's samples in fit_sine.sp: [(sampling instant, amplify start, read instant)] ns."""
    rows = []
    window, _ = amplify_window(tm, 1)
    for i in range(SINE_N):
        base = T_RISE0 + (WARM + i) * PERIOD
        t_s = base + tm["p1e"][1]
        a0 = base + tm["p2"][0]
        if a0 < t_s:
            a0 += PERIOD
        rows.append((t_s, a0, a0 + window))
    return rows


def sine_deck(env, tm, tr):
    """Stage 1 (cells/mdac with the bootstrapped switch, its OTA, comparators and logic), loaded by
    stage 2's input, with the bias cell, ladder and decoupling, phases as in fit_stages.sp, tracking
    SINE_A sin(2 pi SINE_F t) through 50 ohm for WARM + SINE_N cycles."""
    L, _ = stages_deck(env, tm, tr, stages=(1,), cycles=SINE_N)
    L[0] = "* fit_sine: stage 1 tracking a full-scale sine near Nyquist (the input switch's error)"
    L = [l for l in L if not l.startswith(("Vi1p ", "Vi1n "))]
    L.append(f"Vi1p in1p_s 0 sin({VCM} {SINE_A / 2} {SINE_F:.6g} 0 0 0)")
    L.append(f"Vi1n in1n_s 0 sin({VCM} {-SINE_A / 2} {SINE_F:.6g} 0 0 0)")
    return L


def run_sine(folder, env, tm, tr, st1):
    """Runs fit_sine.sp and fits the contract's dist form to stage 1's held samples. The held
    sample is read back from the residue at the end of amplify with fit_stages.sp's g, r, vos:
    vs = (res - vos + r d) / g; its error against the ideal input at the sampling instant
    (P1E falling, 50 %) is fitted as a0 + a1 vin + c d + a2 vin^2 + a3 vin^3 - (tau + tau_a1 vin +
    tau_a2 vin^2) dvdt. a0, a1 and c take up what the residue's static terms left (this deck is
    another circuit than fit_stages.sp, so under mismatch its own draw) and are not kept."""
    L = sine_deck(env, tm, tr)
    t_end = T_RISE0 + (WARM + SINE_N + 1) * PERIOD + 10
    text = "\n".join(L + ["*-- analysis " + "-" * 60, ".control", "set num_threads=1",
                          "save in1p in1n r1p r1n b1h b1l", f"tran 1n {t_end:.1f}n 0 5n",
                          "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                          "wrdata fit_sine.dat v(in1p) v(in1n) v(r1p) v(r1n) v(b1h) v(b1l)",
                          "rusage all", ".endc", ".end"]) + "\n"
    log = run_deck(folder, "fit_sine", text, timeout=3600)
    tab = read_table(os.path.join(folder, "fit_sine.dat"), ["inp", "inn", "outp", "outn", "bh", "bl"])
    vdd = env["vdd"]
    w = 2 * np.pi * SINE_F * 1e-9
    vin, dvdt, err, ds = [], [], [], []
    for t_s, a0, a1 in sine_schedule(tm):
        bits = [at(tab, b, a1 - 1.0) for b in ("bh", "bl")]
        if any(0.2 * vdd < b < 0.8 * vdd for b in bits):
            raise RuntimeError(f"fit_sine: a code bit neither 0 nor 1 at {a1:.1f} ns")
        d = sum(b > vdd / 2 for b in bits) - 1
        res = at(tab, "outp", a1) - at(tab, "outn", a1)
        v = SINE_A * np.sin(w * t_s)
        vs = (res - st1["vos"] + st1["r"] * d) / st1["g"]
        vin.append(v)
        dvdt.append(SINE_A * w * np.cos(w * t_s))
        err.append(vs - v)
        ds.append(d)
    vin, dvdt, err, ds = (np.array(x) for x in (vin, dvdt, err, ds))
    coef, rms = fit_dist(vin, dvdt, err, ds)
    return coef, rms, cpu_seconds(log)


def fit_dist(vin, dvdt, err, d):
    """Least squares of err = a0 + a1 vin + c d + a2 vin^2 + a3 vin^3 - (tau + tau_a1 vin +
    tau_a2 vin^2) dvdt. Returns ({a2, a3, tau_ns, tau_a1, tau_a2}, rms residual in V)."""
    vin, dvdt, err, d = (np.asarray(x, float) for x in (vin, dvdt, err, d))
    A = np.column_stack([np.ones_like(vin), vin, d, vin ** 2, vin ** 3, -dvdt, -vin * dvdt, -vin ** 2 * dvdt])
    if len(vin) <= A.shape[1]:
        raise ValueError("the distortion fit needs more samples than its eight unknowns")
    x, *_ = np.linalg.lstsq(A, err, rcond=None)
    rms = float(np.sqrt(np.mean((A @ x - err) ** 2)))
    return {"a2": float(x[3]), "a3": float(x[4]), "tau_ns": float(x[5]), "tau_a1": float(x[6]),
            "tau_a2": float(x[7])}, rms


def read_raw_ascii(path):
    """ngspice ASCII raw file of one real plot: {vector name: array}."""
    with open(path) as f:
        lines = f.read().splitlines()
    npts = nvar = None
    names = []
    i = 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for j in range(nvar):
                names.append(lines[i + 1 + j].split()[1])
            i += nvar
        elif l.startswith("Values:"):
            # each point: its index, then the nvar values, whitespace-separated
            tok = " ".join(lines[i + 1:]).split()
            if len(tok) < npts * (nvar + 1):
                raise RuntimeError(f"{path}: {len(tok)} numbers, {npts * (nvar + 1)} expected")
            a = np.array([float(x) for x in tok[:npts * (nvar + 1)]]).reshape(npts, nvar + 1)[:, 1:]
            return {n: a[:, k] for k, n in enumerate(names)}
        i += 1
    raise RuntimeError(f"{path}: no values")


def run_noise(folder, env):
    """Runs fit_noise.sp; returns the three integrated noise powers (V^2): the sampled voltage of
    stage 1 and of stage_tg, the OTA's output in amplify, and the deck's CPU time. Checks that the
    bias cell's res_high_po resistors make thermal noise and that no device's noise is negative."""
    log = run_deck(folder, "fit_noise", noise_deck(env))
    vals = {}
    for tag in ("nz_samp_stage", "nz_samp_stage_tg", "nz_amp_out"):
        rows = numbers(log, tag)
        if len(rows) != 1 or len(rows[0]) != 1:
            raise RuntimeError(f"fit_noise: {tag} was not printed once")
        vals[tag] = rows[0][0]
    spec = read_raw_ascii(os.path.join(folder, "fit_noise_res.raw"))
    f = spec["frequency"]
    poly = [n for n in spec if n.startswith("onoise_r.") and n.endswith("_thermal")]
    if not poly or max(np.trapezoid(spec[n], f) for n in poly) <= 0:
        raise RuntimeError("fit_noise: the poly resistors make no thermal noise")
    neg = [n for n, v in spec.items() if n.startswith("onoise") and np.min(v) < 0]
    if neg:
        raise RuntimeError(f"fit_noise: negative noise from {neg[:3]}")
    return vals, cpu_seconds(log)


# ---------------------------------------------------------------------------------------------
# the fits (pure Python; tests/test_fit.py holds cases of known answer)
# ---------------------------------------------------------------------------------------------

def fit_static(vin, d, res):
    """Least squares of res = g vin - r d + vos. Returns (g, r, vos, rms residual in V).
    Needs every digit present and more samples than unknowns."""
    vin, d, res = (np.asarray(x, float) for x in (vin, d, res))
    if len(vin) < 4 or set(np.round(d).astype(int)) != {-1, 0, 1}:
        raise ValueError("the static fit needs at least four samples covering d = -1, 0, +1")
    A = np.column_stack([vin, -d, np.ones_like(vin)])
    x, *_ = np.linalg.lstsq(A, res, rcond=None)
    rms = float(np.sqrt(np.mean((A @ x - res) ** 2)))
    return float(x[0]), float(x[1]), float(x[2]), rms


def settle_model(t, v0, target, tau, slew):
    """The contract's amplify phase: from v0 toward target, slewing at slew (V/ns) while
    |target - v| > slew tau, then exponential with tau (ns)."""
    t = np.asarray(t, float)
    e0 = target - v0
    lin = slew * tau
    if abs(e0) <= lin:
        return target - e0 * np.exp(-t / tau)
    t1 = (abs(e0) - lin) / slew
    sgn = np.sign(e0)
    return np.where(t < t1, v0 + sgn * slew * t, target - sgn * lin * np.exp(-(t - t1) / tau))


def fit_settling(waves, targets, t_skip=0.0):
    """Fits one (v0, tau_ns, slew_v_per_ns) to the amplify waveforms [(t ns, v)] of a stage, each
    settling to its own target. Returns (v0, tau, slew, rms residual in V over the waveforms,
    largest step)."""
    from scipy.optimize import least_squares

    def resid(p):
        v0, ltau, lslew = p
        out = []
        for (t, v), tg in zip(waves, targets):
            sel = t >= t_skip
            out.append(settle_model(t[sel], v0, tg, np.exp(ltau), np.exp(lslew)) - v[sel])
        return np.concatenate(out)

    best = None
    for tau0 in (2.0, 5.0, 10.0, 20.0):
        for s0 in (0.02, 0.05, 0.2):
            r = least_squares(resid, [0.0, np.log(tau0), np.log(s0)], method="lm", max_nfev=2000)
            if best is None or r.cost < best.cost:
                best = r
    v0, ltau, lslew = best.x
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    step = max(abs(tg - v0) for tg in targets)
    return float(v0), float(np.exp(ltau)), float(np.exp(lslew)), rms, float(step)


def trips_from_record(rows):
    """Trip point of one comparator from its record [(x, above)] (x: the probe, on the quantity the
    trip is wanted on; above: the decision was 'above the threshold'). The trip is the midpoint of
    the tightest bracket: the largest x decided below and the smallest decided above. Raises
    when the comparator never tripped in its window (all one way) or when a decision is out of
    order (a 'below' above an 'above'). Returns (trip, bracket width)."""
    below = [x for x, a in rows if not a]
    above = [x for x, a in rows if a]
    if not below or not above:
        raise ValueError("the comparator never tripped in its window: every decision "
                         + ("above" if above else "below"))
    lo, hi = max(below), min(above)
    if lo >= hi:
        raise ValueError(f"decisions out of order: below at {lo:.6g}, above at {hi:.6g}")
    return (lo + hi) / 2, hi - lo


# ---------------------------------------------------------------------------------------------
# plausibility bounds (raise outside them)
# ---------------------------------------------------------------------------------------------
# g: 2 (1 + Cs/Cf = 2) within 2 %: Cs/Cf sigma is 0.05 % (cells/mdac_tg) and 1/(A beta) is 0.1 %
#    at 66 dB (the plan's gain floor): 2 % is twenty times what the design allows.
# r: Vref = 0.5 V within 2 %: the same factor, and the references' 50-ohm drops (ladder 2 uA).
# vos: within 50 mV: the README's worst mismatch sample left 1.21 % FS (12 mV) in stage 1's residue.
# static rms residual: under 1 mV (a quarter LSB): finite gain's change over the swing stays well
#    below it (README: static error 0.03 to 0.04 % FS).
# tau: 0.5 to 30 ns (GBW >= 24 MHz at beta 0.5 gives tau <= 13 ns); slew 0.005 to 2 V/ns.
# settling fit: rms residual under 8 % of the largest step: the model is a two-piece idealisation;
#    the stages' waveforms (own run at tt_1v80_27) start with a 50 mV step in 0.15 ns as the
#    feedback closes and overshoot by 5 mV, which it leaves out: 4.6 to 6.1 % of the step at
#    tt_1v80_27, ss_1v62_125 and ff_1v98_m40 (own runs). With so little slewing, slew_v_per_ns is
#    poorly set by these waveforms (0.03 to 0.46 V/ns over the stages and those corners).
# noise: sampling 0.03 to 1 mV rms (kT/C of 400 fF a side is 0.14 mV at 27 C); the OTA's output
#    0.03 to 3 mV rms (the plan's budget is 0.3 mV input-referred, 0.6 mV at the output).
# dist: the fit's rms residual under 0.5 mV (an eighth of an LSB), and a sampling delay within
#    +-2 ns of P1E's 50 % crossing (own runs: 0.32 to 0.73 ns at the three corners run; the
#    input's 50 ohm and the switch's 260 to 420 ohm with 400 fF make 0.1 to 0.2 ns of it, the
#    rest is not separated here).
# trips: stage comparators within 60 mV of +-125 mV (over 5 sigma of the 11 mV offset sigma),
#    flash within 40 mV of nominal (README: within 25.5 mV at the five corners); final bracket
#    under 1 mV.
BOUNDS = dict(g=(1.96, 2.04), r=(0.49, 0.51), vos=(-0.05, 0.05), static_rms=(0.0, 1e-3),
              tau_ns=(0.5, 30.0), slew_v_per_ns=(0.005, 2.0), settle_rel=(0.0, 0.08),
              cmp_err=(-0.06, 0.06), flash_err=(-0.04, 0.04), bracket=(0.0, 1e-3),
              noise_samp=(3e-5, 1e-3), noise_amp_out=(3e-5, 3e-3),
              dist_rms=(0.0, 5e-4), dist_tau=(-2.0, 2.0))


def check(name, value, bound=None):
    lo, hi = BOUNDS[bound or name]
    if not (np.isfinite(value) and lo <= value <= hi):
        raise RuntimeError(f"{name} = {value:.6g} outside its plausible range [{lo}, {hi}]")


# ---------------------------------------------------------------------------------------------
# fit(folder)
# ---------------------------------------------------------------------------------------------

def run_stages(folder, env, tm, tr):
    L, t_end = stages_deck(env, tm, tr)
    saves, ctl = residue_control(t_end)
    raws = [f"xs{k}.{x}" for k in range(1, NSTAGE + 1) for x in ("rph", "rnh", "rpl", "rnl")]
    text = "\n".join(L + ["*-- analyses: residue steps, then the comparators' threshold search " + "-" * 8,
                          ".control", "set num_threads=1", "save " + " ".join(saves + raws)]
                     + ctl + cmp_search_control(env["vdd"]) + ["rusage all", ".endc", ".end"]) + "\n"
    log = run_deck(folder, "fit_stages", text, timeout=3600)
    tab = read_table(os.path.join(folder, "fit_residue.dat"), [f"v({s})" for s in saves])
    tab = {k[2:-1] if k.startswith("v(") else k: v for k, v in tab.items()}
    recs = numbers(log, "rec")
    if len(recs) != BISECT * NSTAGE * 2:
        raise RuntimeError(f"fit_stages: {len(recs)} search records, {BISECT * NSTAGE * 2} expected")
    return tab, recs, log


def run_flash(folder, env, tm, tr):
    L, t_end = stages_deck(env, tm, tr, stages=(NSTAGE,))
    L[0] = "* fit_flash: stage 6 and the flash on its residue, with the bias cell, ladder and decoupling"
    saves = ["r6p", "r6n", "th0", "th1", "th2"]
    text = "\n".join(L + ["*-- analyses: the flash's threshold search " + "-" * 30, ".control",
                          "set num_threads=1", "save " + " ".join(saves)]
                     + flash_search_control(tm, tr, env["vdd"]) + ["rusage all", ".endc", ".end"]) + "\n"
    log = run_deck(folder, "fit_flash", text, timeout=3600)
    recs = numbers(log, "recf")
    if len(recs) != BISECT_FLASH * 3:
        raise RuntimeError(f"fit_flash: {len(recs)} search records, {BISECT_FLASH * 3} expected")
    return recs, log


def fit(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    env = environment()
    cpu = {}
    tm, tr, cpu["fit_clkgen"] = clock_timing(folder, env)
    windows = [amplify_window(tm, k)[0] for k in range(1, NSTAGE + 1)]
    t_amp = float(min(windows))

    tab, recs, log = run_stages(folder, env, tm, tr)
    cpu["fit_stages"] = cpu_seconds(log)
    cpu["fit_stages_residue"] = cpu_seconds(log, 0)
    samples = residue_samples(tab, tm, env["vdd"])
    stages = []
    for k, s in enumerate(samples, start=1):
        want = [1 if v > 0.125 else (-1 if v < -0.125 else 0) for v in RES_INPUTS]
        if list(s["d"]) != want:
            raise RuntimeError(f"stage {k}: digits {list(s['d'])} for inputs {RES_INPUTS}, {want} expected")
        g, r, vos, rms = fit_static(s["vin"], s["d"], s["res"] / 1.0)
        # r in the contract is the residue step per unit digit, (Cs/Cf) Vref / (1 + 1/(A beta))
        for name, val in (("g", g), ("r", r), ("vos", vos), ("static_rms", rms)):
            check(f"stage {k} {name}", val, name)
        targets = [w[1][-1] for w in s["waves"]]
        v0, tau, slew, srms, step = fit_settling(s["waves"], targets)
        check(f"stage {k} tau_ns", tau, "tau_ns")
        check(f"stage {k} slew_v_per_ns", slew, "slew_v_per_ns")
        check(f"stage {k} settling fit residual / step", srms / step, "settle_rel")
        trips = {}
        for c, nom in ((0, 0.125), (1, -0.125)):
            rows = [(x[3], x[4] > 0) for x in recs if int(x[1]) == k and int(x[2]) == c]
            trip, width = trips_from_record(rows)
            check(f"stage {k} comparator {'H' if c == 0 else 'L'} trip - nominal", trip - nom, "cmp_err")
            check(f"stage {k} comparator bracket", width, "bracket")
            trips[c] = trip
        stages.append({"g": g, "r": r, "vos": vos, "v0": v0, "tau_ns": tau, "slew_v_per_ns": slew,
                       "cmp_hi": trips[0], "cmp_lo": trips[1], "noise_v": None,
                       "dist": {"a2": 0.0, "a3": 0.0, "tau_ns": 0.0, "tau_a1": 0.0, "tau_a2": 0.0},
                       "fit": {"static_rms_v": rms, "settle_rms_v": srms, "window_ns": windows[k - 1]}})

    frecs, flog = run_flash(folder, env, tm, tr)
    cpu["fit_flash"] = cpu_seconds(flog)
    ftrips = []
    for fi in range(3):
        rows = [(x[3], x[4] > 0) for x in frecs if int(x[1]) == fi]
        trip, width = trips_from_record(rows)
        check(f"flash comparator {fi} trip - nominal", trip - FLASH_NOM[fi], "flash_err")
        check(f"flash comparator {fi} bracket", width, "bracket")
        ftrips.append(trip)

    dist, drms, cpu["fit_sine"] = run_sine(folder, env, tm, tr, stages[0])
    check("stage 1 dist fit residual", drms, "dist_rms")
    check("stage 1 dist tau_ns", dist["tau_ns"], "dist_tau")
    stages[0]["dist"] = dist
    stages[0]["fit"]["dist_rms_v"] = drms

    nz, cpu["fit_noise"] = run_noise(folder, env)
    check("sampling noise of stage", np.sqrt(nz["nz_samp_stage"]), "noise_samp")
    check("sampling noise of stage_tg", np.sqrt(nz["nz_samp_stage_tg"]), "noise_samp")
    check("OTA output noise in amplify", np.sqrt(nz["nz_amp_out"]), "noise_amp_out")
    for k, st in enumerate(stages, start=1):
        samp = nz["nz_samp_stage"] if k == 1 else nz["nz_samp_stage_tg"]
        st["noise_v"] = float(np.sqrt(samp + nz["nz_amp_out"] / st["g"] ** 2))
        st["fit"]["noise_samp_v"] = float(np.sqrt(samp))
        st["fit"]["noise_amp_in_v"] = float(np.sqrt(nz["nz_amp_out"]) / st["g"])

    params = {"corner": env["corner"], "seed": env["seed"], "source": "schematic",
              "t_amp_ns": t_amp,
              "t_amp_from": "fit_clkgen.sp: the clock generator at this corner, from a stage's P2 "
                            "rising to its next stage's early phase falling (the shorter of odd and even)",
              "stages": stages, "flash": {"trips": ftrips}, "cpu_s": cpu,
              "timing_ns": {p: list(v) for p, v in tm.items()}}
    with open(os.path.join(folder, "params.json"), "w") as f:
        json.dump(params, f, indent=1)
    return params


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 model/fit.py FOLDER")
    p = fit(sys.argv[1])
    print(json.dumps(p, indent=1))
    for k, s in enumerate(p["stages"], start=1):
        print(f"stage{k}_g = {s['g']:.6f}")
        print(f"stage{k}_vos_mv = {s['vos'] * 1e3:.4f}")
        print(f"stage{k}_cmp_hi_mv = {s['cmp_hi'] * 1e3:.3f}")
        print(f"stage{k}_cmp_lo_mv = {s['cmp_lo'] * 1e3:.3f}")
    for i, t in enumerate(p["flash"]["trips"]):
        print(f"flash_trip{i}_mv = {t * 1e3:.3f}")
    print(f"t_amp_ns = {p['t_amp_ns']:.3f}")
    for name, c in p["cpu_s"].items():
        print(f"cpu_{name}_s = {c:.2f}")


if __name__ == "__main__":
    main()
