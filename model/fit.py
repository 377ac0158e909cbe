# ==============================================================================
# fit.py: real-number stage model fitted from stage decks
# ==============================================================================
"""fit(folder) -> the model's parameters (folder/params.json, the contract between the model and
its fit) at the signoff run's corner and mismatch sample; `python3 model/fit.py FOLDER` prints
them. Every failure raises."""
import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from balsa import trust  # noqa: E402

# environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_CORNER, SIGNOFF_TEMP,
# SIGNOFF_SEED
# decks (written and run in the folder, one ngspice process each, one thread):
#   fit_clkgen.sp  cells/clkgen alone: its phases' edges against CLK (phase sources, t_amp_ns)
#   fit_stages.sp  six stages side by side (1: stage, 2 to 6: stage_tg), each from its own
#                  input and phase sources through 50 ohm, each loaded by a next stage's input;
#                  real bias cell, ladder, decoupling; residue steps: g, r, vos, v0, tau_ns,
#                  slew_v_per_ns
#   fit_cmp.sp     twelve stage comparators and the flash alone, real ladder: trips by bisection
#   fit_sine.sp    stage 1 tracking a full-scale sine near Nyquist: dist (nominal only)
#   fit_noise.sp   .noise estimates: sampling kT/C (stage, stage_tg), the OTA in amplify
# mismatch: each deck and each instance its own draw; fit_sine.sp not run, dist zero (the
# rows under mismatch, DNL and missing codes on a slow ramp, do not see it)
# phase sources: PWL through 50 ohm at the clock generator's crossings and edges at the corner
# raises on: an ngspice error, a measure not run, a large fit residual, a comparator that
# never trips in its window, a value outside its plausible range
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 330.0          # ns, CLK
HALF = PERIOD / 2
T_RISE0 = 1.5           # ns: 50 % of the first CLK rising edge (pulse delay 1 ns, 1 ns edge)
VCM, VREFP, VREFN = 0.80, 1.05, 0.55
VREF = VREFP - VREFN
NSTAGE = 6
# integration: gear, chgtol = 1e-16, no bypass (R-12); the clock generator's deck
GEAR = ".option method=gear chgtol=1e-16"
# decks with latches: the project's settings in turn until the lost-state check passes
# (balsa/deck.py, SETTINGS); (label, options, largest step in ns, None: the deck's own)
SETTINGS = [("gear, largest step 2 ns", ".option method=gear", 2.0),
            ("gear, chgtol = 1e-16", GEAR, None)]
# clock generator outputs; the stages' use of them as in spice/balsa_pipe.spice
PHASES = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "clkc1", "clkc2", "dl1", "dl2"]
# stage pins P1 P1B P1E P1EB P2 P2B CLKC DL from clock generator outputs: odd, even stages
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


# log lines that fail a run: errors, and warnings that leave results unusable (a transient
# operating point leaves latches undecided; a node or vector that does not exist)
BAD_START = ("error", "fatal", "internal error")
# a failed gmin stepping that a later method completes is no failure; only when all fail does
# ngspice start a transient operating point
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


def with_setting(text, options, tmax):
    """The deck at one setting: its options line, and its transients' largest step."""
    out = []
    for line in text.split("\n"):
        if line == GEAR:
            line = options
        elif tmax is not None and line.startswith("tran "):
            f = line.split()
            f[-1] = f"{min(float(f[-1].rstrip('n')), tmax):g}n"
            line = " ".join(f)
        out.append(line)
    return "\n".join(out)


def run_checked(folder, name, text, checks, vdd, timeout=900):
    """run_deck at each of SETTINGS in turn until no check finds an unclocked change; checks:
    [(wrdata file, trust elements)]. Returns (log, the setting's label)."""
    tries = []
    for label, options, tmax in SETTINGS:
        log = run_deck(folder, name, with_setting(text, options, tmax), timeout=timeout)
        bad = []
        for dat, elements in checks:
            w = trust_table(os.path.join(folder, dat), elements)
            bad += trust.unclocked(w["time"], w, vdd, elements)
        tries.append(f"{label}: " + ("trusted" if not bad else f"untrusted, {trust.summary(bad)}"))
        print(f"{name}: {tries[-1]}", flush=True)
        if not bad:
            return log, label
    raise RuntimeError(f"{name}: an unclocked change at every setting: {' | '.join(tries)}")


def trust_table(path, elements):
    from balsa import deck
    return deck.read_wrdata(path, trust.nets(elements))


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
    """cells/clkgen alone, PD low, the first cycle of CLK (3.03 MHz, 1 ns edges, through 50 ohm)
    from the operating point (CLK low, PD gate set). Loads: 100 fF on every output (P1, P2: the
    top level's wire estimate; the rest an estimate of the stages' gates and lines). Echoes each
    output's 50 % crossings in ns from the first CLK rising (1.5 ns), and each edge's duration.
    200 ns of transient: a cycle and a half more moved no edge by over 5 ps at 2.3 times the
    CPU (own run at tt_1v80_27)."""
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
# 2. the six stages: residue steps
# ---------------------------------------------------------------------------------------------

# residue steps: WARM cycles, WAKE high through the first (CMFB preset), then one input a cycle
# to every stage; WAKE falls as the first input's sample phase begins, as in the converter
# inputs: +-0.49 V (d = +-1, the largest amplify step, residue +-0.48 V), +-0.06 V (d = 0,
# residue +-0.12 V); each >= 55 mV from a threshold (5 sigma of the 11 mV offset)
# four points for three unknowns (g, r, vos): the residual is a check
WARM = 1
RES_INPUTS = [0.49, -0.06, 0.06, -0.49]
IN_DELAY = 20.0         # ns after the stage's own sampling phase begins: its input changes
FLASH_NOM = [-0.25, 0.0, 0.25]            # th0, th1, th2 (contract's order: bit 0 is -250 mV)
STROBE_W = 10.0         # ns: a strobe's evaluation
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
    L = ["* fit_stages: six stages side by side, each stage from its own",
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
        # BH, BL: the stage's own 10 fF only; 20 fF more left the code latch undecided (own run
        # at tt_1v80_27: BH, BL low for +0.49 V; docs/failures.md)
        # load: the next stage's Cs and Cf (9.8 x 9.8 um MIM; stage 6: the flash's) and its
        # comparators' gates (about 8 fF each, two; three for the flash; an estimate); the
        # comparators strobe after the read instant, so they are left out
        L.append(f"* load: stage {k + 1}'s sampling capacitors, and its comparators' gates (estimate)"
                 if k < NSTAGE else "* load: the flash's capacitors, and its comparators' gates (estimate)")
        for side, node in (("p", n["outp"]), ("n", n["outn"])):
            L.append(f"XCs{k}{side} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1")
            L.append(f"XCf{k}{side} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1")
            L.append(f"Cg{k}{side} {node} 0 {16 if k < NSTAGE else 24}f")
    return L + ["*-- integration: the stage logic's code latches and the comparators: gear, chgtol 1e-16 (R-12)",
                ".option klu", GEAR], t_end


def stage_trust(stages=tuple(range(1, NSTAGE + 1))):
    """Lost-state check of the stage decks: each stage's comparators and code latches."""
    return [e for k in stages for e in trust.stage(k, f"xs{k}", f"clkc{k}", f"b{k}h", f"b{k}l")]


def trust_control(name, elements):
    """Saves and writes the nets of the lost-state check to name."""
    nets = trust.nets(elements)
    return ["save " + " ".join(nets)], ["wrdata " + name + " " + " ".join(nets)]


def residue_control(t_end):
    saves = ["wake"]
    for k in range(1, NSTAGE + 1):
        n = stage_nodes(k)
        saves += [n["inp"], n["inn"], n["outp"], n["outn"], n["bh"], n["bl"]]
    tsave, twrite = trust_control("fit_trust.dat", stage_trust())
    return saves, tsave + [
        f"tran 1n {t_end:.1f}n 0 5n",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "wrdata fit_residue.dat " + " ".join(f"v({s})" for s in saves)] + twrite + [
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


# ---------------------------------------------------------------------------------------------
# 2b. the comparators' trip points: the twelve stage comparators and the flash, alone
# ---------------------------------------------------------------------------------------------
# bisection on the comparators alone (a few CPU-s a step), each its own instance and draw
# stage comparator: own input pair through 50 ohm, one sampling capacitor (half of the stage's
# Cs and Cf a side); each raw node cells/stagelogic's detector inverter and 3 fF of wire
# (benches/offset.sp's load)
# flash: spice/flash.spice (its load inside), input through 50 ohm
# thresholds: the real ladder, the top level's decoupling
# strobes: ideal pulses; odd stages and the flash's first probe at CMP_T[0] (CLKC1), even
# stages at CMP_T[1] (CLKC2); the flash's three comparators share one input, one probed a
# strobe (FLASH_ORDER)
# decision: raw outputs STROBE_W - 0.5 ns into the strobe; above when RAWN < RAWP
CMP_T = (10.0, 40.0, 70.0)
CMP_END = 84.0
BISECT_CMP = 7          # +-60 mV / 2^7: a final bracket of 0.94 mV on the stage comparators
WIN_CMP_ALONE = 0.060   # +-60 mV about +-125 mV: the plausibility bound of the trips
WIN_FLASH_ALONE = 0.040 # +-40 mV about the flash's nominal trips: 0.63 mV after BISECT_CMP steps


def cmp_deck(env):
    vdd = env["vdd"]
    L = ["* fit_cmp: the stage comparators and the flash alone, each from its own input through 50 ohm",
         "*-- include " + "-" * 60] + includes(env)
    L += ["*-- supplies, references and VCM through 50 ohm; ladder and decoupling as at the top level",
          f"Vdda vdda 0 {vdd}", "Vcm vcm_s 0 0.8", "Rcm vcm_s vcm 50", "Vrp vrefp_s 0 1.05",
          "Rrp vrefp_s vrefp 50", "Vrn vrefn_s 0 0.55", "Rrn vrefn_s vrefn 50",
          "Xlad vrefp vrefn 0 tp250 tp125 tmid tn125 tn250 ladder",
          "XCrp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCrn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6",
          "* a raw node's load in the stage: cells/stagelogic's detector inverter (its sizes), as in",
          "* benches/offset.sp, and 3 fF of wire",
          ".subckt rawload A VLD VSS",
          "XN y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
          "XP y A VLD VLD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
          "Cy y VSS 2f", ".ends rawload"]
    for k in range(1, NSTAGE + 1):
        t = CMP_T[0] if k % 2 == 1 else CMP_T[1]
        L.append(f"* stage {k}: its two comparators, strobed at {t} ns")
        for c, thp, thn in (("h", "tp125", "tn125"), ("l", "tn125", "tp125")):
            for side, sgn in (("p", 1), ("n", -1)):
                L.append(f"Vi{k}{c}{side} i{k}{c}{side}_s 0 {VCM + sgn * (0.125 if c == 'h' else -0.125) / 2:.6f}")
                L.append(f"Ri{k}{c}{side} i{k}{c}{side}_s i{k}{c}{side} 50")
                L.append(f"XCi{k}{c}{side} i{k}{c}{side} 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 m=1")
            L.append(f"Xc{k}{c} vdda 0 i{k}{c}p i{k}{c}n {thp} {thn} clkc{k} c{k}{c}p c{k}{c}n comparator")
        L.append(f"Vclkc{k} clkc{k}_s 0 pwl({pwl_text(_pulses([t], STROBE_W, vdd, CMP_END))})")
        L.append(f"Rclkc{k} clkc{k}_s clkc{k} 50")
        for c in "hl":
            for x in "pn":
                L.append(f"Xld{k}{c}{x} c{k}{c}{x} vdda 0 rawload")
                L.append(f"Cw_c{k}{c}{x} c{k}{c}{x} 0 3f")
    L += ["*-- the flash, its input through 50 ohm, three probes a step " + "-" * 20,
          f"Vifp ifp_s 0 {VCM}", "Rifp ifp_s ifp 50", f"Vifn ifn_s 0 {VCM}", "Rifn ifn_s ifn 50",
          f"Vclkcf clkcf_s 0 pwl({pwl_text(_pulses(list(CMP_T), STROBE_W, vdd, CMP_END))})",
          "Rclkcf clkcf_s clkcf 50",
          "Xflash vdda 0 ifp ifn tp250 tmid tn250 clkcf th2 th1 th0 flash"]
    L += [f"Cw_th{i} th{i} 0 20f" for i in range(3)]
    L += ["*-- integration: the comparators and latches: gear, chgtol 1e-16 (R-12)", ".option klu", GEAR]
    return L


def cmp_alone_control(vdd):
    """Control lines of the bisection on fit_cmp.sp: BISECT_CMP steps, each a transient from the
    operating point; every probe and decision echoed (`rec step stage comparator input decision`
    for the stages, `recf step comparator input decision` for the flash) for trips_from_record."""
    C = ["* ---- the comparators' threshold search ----", "set wr_singlescale", "set wr_vecnames"]
    for k in range(1, NSTAGE + 1):
        for c, nom in (("h", 0.125), ("l", -0.125)):
            C.append(f"set lo_{k}{c} = {nom - WIN_CMP_ALONE:.6f}")
            C.append(f"set hi_{k}{c} = {nom + WIN_CMP_ALONE:.6f}")
    for fi in range(3):
        C.append(f"set lo_f{fi} = {FLASH_NOM[fi] - WIN_FLASH_ALONE:.6f}")
        C.append(f"set hi_f{fi} = {FLASH_NOM[fi] + WIN_FLASH_ALONE:.6f}")
    for step in range(BISECT_CMP):
        C.append(f"* ---- search step {step} ----")
        for k in range(1, NSTAGE + 1):
            for c in ("h", "l"):
                C.append(f"let m = ($lo_{k}{c} + $hi_{k}{c}) / 2")
                C.append(f"set m_{k}{c} = \"$&m\"")
                for side, sgn in (("p", 1), ("n", -1)):
                    C.append(f"let a = {VCM} + {sgn} * $m_{k}{c} / 2")
                    C.append(f"alter vi{k}{c}{side} dc = $&a")
        for fi in range(3):
            C.append(f"let m = ($lo_f{fi} + $hi_f{fi}) / 2")
            C.append(f"set m_f{fi} = \"$&m\"")
        for side, sgn in (("p", 1), ("n", -1)):
            seq = []
            for ci, fi in enumerate(FLASH_ORDER):
                C.append(f"let f{ci} = {VCM} + {sgn} * $m_f{fi} / 2")
            seq = (f"0 $&f0 {(CMP_T[1] - 12) * 1e-9:.6e} $&f0 {(CMP_T[1] - 11) * 1e-9:.6e} $&f1 "
                   f"{(CMP_T[2] - 12) * 1e-9:.6e} $&f1 {(CMP_T[2] - 11) * 1e-9:.6e} $&f2 "
                   f"{(CMP_END + 10) * 1e-9:.6e} $&f2")
            C.append(f"alter @vif{side}[pwl] = [ {seq} ]")
        C.append(f"tran 0.2n {CMP_END:.1f}n 0 2n")
        for k in range(1, NSTAGE + 1):
            t = CMP_T[0] if k % 2 == 1 else CMP_T[1]
            for c in ("h", "l"):
                C.append(f"meas tran rp{c}{k} find v(c{k}{c}p) at={t + STROBE_W - 0.5}n")
                C.append(f"meas tran rn{c}{k} find v(c{k}{c}n) at={t + STROBE_W - 0.5}n")
                C.append(f"let d{c}{k} = rp{c}{k} - rn{c}{k}")
        for ci, fi in enumerate(FLASH_ORDER):
            C.append(f"meas tran rpf{fi} find v(xflash.rf{fi}p) at={CMP_T[ci] + STROBE_W - 0.5}n")
            C.append(f"meas tran rnf{fi} find v(xflash.rf{fi}n) at={CMP_T[ci] + STROBE_W - 0.5}n")
            C.append(f"let df{fi} = rpf{fi} - rnf{fi}")
        for k in range(1, NSTAGE + 1):
            for c in ("h", "l"):
                C.append(f"echo rec {step} {k} {0 if c == 'h' else 1} $m_{k}{c} $&d{c}{k}")
                _bisect_update(C, f"{k}{c}", f"d{c}{k} > 0")
        for fi in range(3):
            C.append(f"echo recf {step} {fi} $m_f{fi} $&df{fi}")
            _bisect_update(C, f"f{fi}", f"df{fi} > 0")
        C.append(f"wrdata fit_cmp_trust_{step}.dat " + " ".join(trust.nets(cmp_trust())))
        C.append("destroy all")
    return C


def cmp_trust():
    """Lost-state check of fit_cmp.sp: the twelve raw pairs, the flash's pairs and latches."""
    out = [trust.pair(f"s{k} comparator {c.upper()}", f"clkc{k}", f"c{k}{c}p", f"c{k}{c}n")
           for k in range(1, NSTAGE + 1) for c in "hl"]
    return out + trust.flash("xflash", "clkcf", {b: f"th{b}" for b in range(3)})


def run_cmp(folder, env):
    raws = [f"c{k}{c}{x}" for k in range(1, NSTAGE + 1) for c in "hl" for x in "pn"]
    raws += [f"xflash.rf{i}{x}" for i in range(3) for x in "pn"]
    text = "\n".join(cmp_deck(env) + ["*-- analyses: the threshold search " + "-" * 40, ".control",
                                       "set num_threads=1", "save " + " ".join(raws),
                                       "save " + " ".join(n for n in trust.nets(cmp_trust()) if n not in raws)]
                     + cmp_alone_control(env["vdd"]) + ["rusage all", ".endc", ".end"]) + "\n"
    log, _ = run_checked(folder, "fit_cmp", text, [(f"fit_cmp_trust_{k}.dat", cmp_trust()) for k in range(BISECT_CMP)],
                         env["vdd"], timeout=1800)
    recs, frecs = numbers(log, "rec"), numbers(log, "recf")
    if len(recs) != BISECT_CMP * NSTAGE * 2 or len(frecs) != BISECT_CMP * 3:
        raise RuntimeError(f"fit_cmp: {len(recs)} and {len(frecs)} search records, "
                           f"{BISECT_CMP * NSTAGE * 2} and {BISECT_CMP * 3} expected")
    return recs, frecs, log


# ---------------------------------------------------------------------------------------------
# 3. noise: .noise estimates (ngspice has no periodic noise analysis)
# ---------------------------------------------------------------------------------------------

def noise_deck(env):
    """.noise of each stage in each phase, sparse solver (KLU breaks .noise). An ESTIMATE:
    ngspice has no periodic noise analysis, so each phase is a time-invariant circuit at its
    operating point, integrated over 1 kHz to 100 GHz:
      sampling: `stage` and `stage_tg` held in the sample phase, inputs at VCM through 50 ohm,
        loads as in fit_stages.sp; output ((BSP + BFP)/2 - SUMP) - (the same on N) (Cs = Cf),
        the sampling network's kT/C at the stage input;
      amplify: the OTA (bias cell's IBIAS, VICM) in its amplify network, Cf = Cs = 200 fF, next
        stage 400 fF and 60 fF a side; DC levels through 1 GH inductors, the CMFB level by a
        behavioural source (both noiseless, as benches/loop.sp); output / 2 (1 + Cs/Cf) at the
        stage input.
    Every device's noise at the corner's temperature; checked: the poly resistors' noise present,
    no device's noise negative (the kit's fully-on nfet_g5v0d10v5 gives negative thermal noise;
    these cells use none)."""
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
SINE_F = 1.4e6          # Hz: near Nyquist (fs/2 = 1.515 MHz); the sine bench's 1.373 MHz is 29/64 fs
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
    tsave, twrite = trust_control("fit_sine_trust.dat", stage_trust((1,)))
    text = "\n".join(L + ["*-- analysis " + "-" * 60, ".control", "set num_threads=1",
                          "save in1p in1n r1p r1n b1h b1l"] + tsave + [f"tran 1n {t_end:.1f}n 0 5n",
                          "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                          "wrdata fit_sine.dat v(in1p) v(in1n) v(r1p) v(r1n) v(b1h) v(b1l)"] + twrite
                     + ["rusage all", ".endc", ".end"]) + "\n"
    log, _ = run_checked(folder, "fit_sine", text, [("fit_sine_trust.dat", stage_trust((1,)))], env["vdd"],
                         timeout=3600)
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
# g, r: 2 and 0.5 V within 10 %: a fit gone wrong (a lost capacitor gives g = 1 or 3, a lost
#    DAC level r = 0 or 1), not a slip of a few per cent, which the model's rows judge
#    (tests/faults/mdac_feedback_cap); Cs/Cf sigma 0.05 % (cells/mdac_tg), 1/(A beta) 0.1 %
#    at the plan's 66 dB gain floor
# vos: 50 mV (the README's worst mismatch sample: 1.21 % FS, 12 mV, in stage 1's residue)
# static rms residual: 1 mV, a quarter LSB (README: static error 0.03 to 0.04 % FS)
# tau: 0.5 to 30 ns (GBW >= 24 MHz at beta 0.5: tau <= 13 ns); slew 0.005 to 2 V/ns
# settling rms residual: 8 % of the largest step; the two-piece model leaves out a 50 mV step
#    in 0.15 ns as the feedback closes and a 5 mV overshoot: 4.6 to 6.1 % (own runs at
#    tt_1v80_27, ss_1v62_125, ff_1v98_m40); slew_v_per_ns poorly set there (0.03 to 0.46 V/ns)
# noise: sampling 0.03 to 1 mV rms (kT/C of 400 fF a side: 0.14 mV at 27 C); OTA output 0.03
#    to 3 mV rms (the plan: 0.3 mV input-referred, 0.6 mV at the output)
# dist: rms residual 0.5 mV (an eighth of an LSB); sampling delay within +-2 ns of P1E's 50 %
#    crossing (own runs at the three corners: 0.32 to 0.73 ns, of which the input's 50 ohm and
#    the switch's 260 to 420 ohm with 400 fF make 0.1 to 0.2 ns)
# trips: stage comparators within 60 mV of +-125 mV (over 5 sigma of 11 mV), flash within
#    40 mV (README: 25.5 mV at the five corners); final bracket 1 mV
BOUNDS = dict(g=(1.8, 2.2), r=(0.45, 0.55), vos=(-0.05, 0.05), static_rms=(0.0, 1e-3),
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
    """The residue steps on fit_stages.sp (the comparators' trips come from fit_cmp.sp)."""
    L, t_end = stages_deck(env, tm, tr)
    saves, ctl = residue_control(t_end)
    text = "\n".join(L + ["*-- analysis: residue steps " + "-" * 40,
                          ".control", "set num_threads=1", "save " + " ".join(saves)]
                     + ctl + ["rusage all", ".endc", ".end"]) + "\n"
    log, _ = run_checked(folder, "fit_stages", text, [("fit_trust.dat", stage_trust())], env["vdd"],
                               timeout=3600)
    tab = read_table(os.path.join(folder, "fit_residue.dat"), [f"v({s})" for s in saves])
    tab = {k[2:-1] if k.startswith("v(") else k: v for k, v in tab.items()}
    return tab, log


def fit(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    env = environment()
    cpu = {}
    tm, tr, cpu["fit_clkgen"] = clock_timing(folder, env)
    windows = [amplify_window(tm, k)[0] for k in range(1, NSTAGE + 1)]
    t_amp = float(min(windows))

    tab, log = run_stages(folder, env, tm, tr)
    cpu["fit_stages"] = cpu_seconds(log)
    recs, frecs, clog = run_cmp(folder, env)
    cpu["fit_cmp"] = cpu_seconds(clog)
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

    ftrips = []
    for fi in range(3):
        rows = [(x[2], x[3] > 0) for x in frecs if int(x[1]) == fi]
        trip, width = trips_from_record(rows)
        check(f"flash comparator {fi} trip - nominal", trip - FLASH_NOM[fi], "flash_err")
        check(f"flash comparator {fi} bracket", width, "bracket")
        ftrips.append(trip)

    # under mismatch: no sine deck, dist zero; DNL and missing codes on a 5 uV/ns ramp do not see it
    if env["seed"] == 0:
        dist, drms, cpu["fit_sine"] = run_sine(folder, env, tm, tr, stages[0])
        check("stage 1 dist fit residual", drms, "dist_rms")
        check("stage 1 dist tau_ns", dist["tau_ns"], "dist_tau")
        stages[0]["dist"] = dist
        stages[0]["fit"]["dist_rms_v"] = drms
        dist_from = "fit_sine.sp: stage 1 tracking a full-scale sine near Nyquist"
    else:
        dist_from = "not fitted under mismatch (zeros): the switch's distortion is not what mismatch moves"

    nz, cpu["fit_noise"] = run_noise(folder, env)
    # stage 1's sampling noise taken as stage_tg's (the same 198 fF Cs and Cf a side; kT/C does
    # not depend on the switch): at DC the bootstrapped switch is only as on as its boost
    # capacitor's charge, off at ss_1v62_m40 (own run: 14 uV rms, below kT/C); stage 1's own
    # figure kept in the record, unused
    check("sampling noise of stage_tg", np.sqrt(nz["nz_samp_stage_tg"]), "noise_samp")
    check("OTA output noise in amplify", np.sqrt(nz["nz_amp_out"]), "noise_amp_out")
    for k, st in enumerate(stages, start=1):
        samp = nz["nz_samp_stage_tg"]
        if k == 1:
            st["fit"]["noise_samp_stage1_dc_v"] = float(np.sqrt(nz["nz_samp_stage"]))
        st["noise_v"] = float(np.sqrt(samp + nz["nz_amp_out"] / st["g"] ** 2))
        st["fit"]["noise_samp_v"] = float(np.sqrt(samp))
        st["fit"]["noise_amp_in_v"] = float(np.sqrt(nz["nz_amp_out"]) / st["g"])

    params = {"corner": env["corner"], "seed": env["seed"], "source": "schematic",
              "t_amp_ns": t_amp,
              "t_amp_from": "fit_clkgen.sp: the clock generator at this corner, from a stage's P2 "
                            "rising to its next stage's early phase falling (the shorter of odd and even)",
              "dist_from": dist_from,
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
