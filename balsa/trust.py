# ==============================================================================
# trust.py: lost-state check of latches, flip-flops and comparators
# ==============================================================================
"""Lists every state change in a transient that no clock, enable, set, reset or strobe caused,
and every clocked write that stored another value than its input held."""
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "build/logic/balsa_logic_cells.spice")
STDCELLS = os.path.join(ROOT, "build/logic/kitcells.spice")
INSTANCE = "xdut.xlogic"  # the logic in the whole-converter decks

# Windows: largest delay from cause to output at ss_1v62_m40, with margin (docs/failures.md)
WINDOW_FF = 1.0e-9     # kit flip-flop CLK to Q: 0.55 ns, 15 fF
WINDOW_LATCH = 1.5e-9  # code latch, AH or EN rising to BH: 1.06 ns
WINDOW_SR = 1.5e-9     # flash SR latch, AN or AP to OUTP: 1.22 ns
# A cause read at half the supply may cross just after its effect (a gate's own threshold is
# lower); an input moving this close before its edge is a race, and either value a capture.
RACE = 0.1e-9

# kit flip-flops: edge, asynchronous pin, the value it forces
FLOPS = {
    "sky130_fd_sc_hd__dfrtp_1": ("rise", "RESET_B", 0),
    "sky130_fd_sc_hd__dfrtp_2": ("rise", "RESET_B", 0),
    "sky130_fd_sc_hd__dfrtp_4": ("rise", "RESET_B", 0),
    "sky130_fd_sc_hd__dfrtn_1": ("fall", "RESET_B", 0),
    "sky130_fd_sc_hd__dfstp_1": ("rise", "SET_B", 1),
    "sky130_fd_sc_hd__dfstp_2": ("rise", "SET_B", 1),
    "sky130_fd_sc_hd__dfstp_4": ("rise", "SET_B", 1),
    "sky130_fd_sc_hd__dfxtp_1": ("rise", None, None),
    "sky130_fd_sc_hd__dfxtp_2": ("rise", None, None),
    "sky130_fd_sc_hd__dfxtp_4": ("rise", None, None),
}


# ---- the elements ------------------------------------------------------------------------------
def _pins(stdcells):
    pins = {}
    for row in open(stdcells):
        f = row.split()
        if len(f) > 1 and f[0].lower() == ".subckt":
            pins[f[1]] = f[2:]
    return pins


def flops(cells=CELLS, stdcells=STDCELLS, prefix=INSTANCE):
    """The kit flip-flops of a netlist; fails on a sequential cell it does not know."""
    pins = _pins(stdcells)
    out = []
    ports = set()
    for row in open(cells):
        f = row.split()
        if f and f[0].lower() == ".subckt":
            ports = {n.lower() for n in f[2:]}
        if not f or not f[0].upper().startswith("X"):
            continue
        cell = f[-1]
        if cell not in FLOPS:
            if cell.split("__")[-1].startswith(("df", "dl", "sdf", "edf", "dlx", "dlr", "dfb")):
                raise SystemExit(f"trust: {f[0]} is a {cell}, a sequential cell this check does not know")
            continue
        if cell not in pins:
            raise SystemExit(f"trust: no subcircuit {cell} in {stdcells}")
        if any(n.lower() in ports for p, n in zip(pins[cell], f[1:-1]) if p not in ("VGND", "VNB", "VPB", "VPWR")):
            raise SystemExit(f"trust: {f[0]} has a port of its subcircuit on a pin; its net outside is not known here")
        net = {p: f"{prefix}.{n.lower()}" for p, n in zip(pins[cell], f[1:-1])}
        edge, apin, aval = FLOPS[cell]
        out.append(dict(kind="flop", name=f[0].lower(), edge=edge, clk=net.get("CLK", net.get("CLK_N")),
                        d=net["D"], q=net["Q"], async_net=net[apin] if apin else None, async_q=aval))
    if not out:
        raise SystemExit(f"trust: no flip-flop in {cells}")
    return out


def latch(name, en, q, d=None, active="high"):
    """A level latch: q follows d while en is active."""
    return dict(kind="latch", name=name, en=en, q=q, d=d, active=active)


def sr(name, set_, reset, q):
    """An SR latch: q rises only on set, falls only on reset (both active high)."""
    return dict(kind="sr", name=name, set=set_, reset=reset, q=q)


def pair(name, strobe, p, n):
    """A StrongARM's raw pair: decided once per strobe, never changing sides while it stays high."""
    return dict(kind="pair", name=name, strobe=strobe, p=p, n=n)


def stage(k, inst, strobe, bh, bl, logic=None):
    """Stage k (spice/stage.spice) as instance inst: its two comparators and two code latches
    (cells/stagelogic: BH = AH, BL = AL while EN is high). logic: the prefix of the stage
    logic's nets (inst.xlog. in a schematic; signoff names the extracted stage's inst.xlog_)."""
    lg = logic or f"{inst}.xlog."
    return [pair(f"s{k} comparator H", strobe, f"{inst}.rph", f"{inst}.rnh"),
            pair(f"s{k} comparator L", strobe, f"{inst}.rpl", f"{inst}.rnl"),
            latch(f"s{k} code latch H", f"{lg}en", bh, f"{lg}ah"),
            latch(f"s{k} code latch L", f"{lg}en", bl, f"{lg}al")]


FLASH_LATCHES = (("xlp", 2), ("xlz", 1), ("xlm", 0))


def srlatch(name, inst, q):
    """cells/srlatch as instance inst: OUTP set by AN (= !RAWN), reset by AP (= !RAWP)."""
    return sr(name, f"{inst}.an", f"{inst}.ap", q)


def flash(inst, strobe, th):
    """spice/flash.spice as instance inst; th maps bit to its TH net."""
    out = []
    for x, b in FLASH_LATCHES:
        out.append(pair(f"flash comparator {b}", strobe, f"{inst}.rf{b}p", f"{inst}.rf{b}n"))
        out.append(srlatch(f"flash latch TH{b}", f"{inst}.{x}", th[b]))
    return out


def pd_gate(p=""):
    """cells/clkgen's PD gate, an SR latch that moves only while CLK is low (instance xclk)."""
    return latch("clkgen PD gate", f"{p}clk", f"{p}xclk.q", active="low")


def converter(logic, prefix="xdut"):
    """Every latch, comparator and (with the kit-cell logic) flip-flop of balsa_pipe."""
    p = prefix + "." if prefix else ""
    out = [latch("clkgen PD gate", "clk", f"{p}xclk.q", active="low")]  # CLK: the bench's net
    for k in range(1, 7):
        out += stage(k, f"{p}xs{k}", f"{p}clkc{1 if k % 2 else 2}", f"{p}b{k}h", f"{p}b{k}l")
    out += flash(f"{p}xflash", f"{p}clkc1", {b: f"{p}th{b}" for b in range(3)})
    if logic == "cells":
        out += flops(prefix=f"{p}xlogic")
    return out


def nets(elements):
    """The nets a deck must save for the check."""
    keys = ("clk", "d", "q", "async_net", "en", "set", "reset", "strobe", "p", "n")
    return sorted({e[k] for e in elements for k in keys if e.get(k)})


# ---- the check ---------------------------------------------------------------------------------
def _crossings(t, v, vth):
    """(times, rising?) of every crossing of vth, interpolated."""
    h = v > vth
    i = np.nonzero(h[1:] != h[:-1])[0]
    if i.size == 0:
        return np.zeros(0), np.zeros(0, bool)
    tc = t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, h[i + 1]


def _high_within(t, v, vth, a, b):
    """Whether v is above vth anywhere in [a, b]."""
    m = (t >= a) & (t <= b)
    return bool(np.any(v[m] > vth)) or np.interp(a, t, v) > vth or np.interp(b, t, v) > vth


def _raced(tc, a, b):
    return bool(np.any((tc >= a) & (tc <= b)))


def _first(t, v, vth, rising_only=False):
    """First instant v is above vth: t[0] if it starts there (unless rising_only), else its first rise."""
    if v[0] > vth and not rising_only:
        return t[0]
    tc, up = _crossings(t, v, vth)
    return tc[up][0] if np.any(up) else np.inf


def _first_alone(t, a, b, least):
    """Start of the first stretch of at least `least` where exactly one of a, b holds."""
    x = (a != b).astype(np.int8)
    d = np.diff(np.concatenate(([0], x, [0])))
    for i, j in zip(np.nonzero(d == 1)[0], np.nonzero(d == -1)[0]):
        if t[min(j, len(t) - 1)] - t[i] >= least:
            return t[i]
    return np.inf


def _flop(t, w, vth, vdd, e, after):
    bad = []
    q, d, clk = w[e["q"]], w[e["d"]], w[e["clk"]]
    tc, cr = _crossings(t, clk, vth)
    edges = tc[cr] if e["edge"] == "rise" else tc[~cr]
    asserted = None
    if e["async_net"] is not None:
        asserted = vdd - w[e["async_net"]]  # active low
    start = edges[0] if edges.size else np.inf
    if asserted is not None:
        start = min(start, _first(t, asserted, vth))
    start = max(start, after)
    td, _ = _crossings(t, d, vth)
    tq, up = _crossings(t, q, vth)
    for tt, u in zip(tq, up):
        if tt <= start:
            continue
        if asserted is not None and int(u) == e["async_q"] and _high_within(t, asserted, vth, tt - WINDOW_FF, tt):
            continue
        prior = edges[(edges <= tt) & (edges >= tt - WINDOW_FF)]
        if prior.size:
            te = prior[-1]
            if _raced(td, te - RACE, te) or int(np.interp(te, t, d) > vth) == int(u):
                continue
            bad.append((e["name"], float(tt), f"took {int(u)} at its edge, D was {1 - int(u)}"))
            continue
        bad.append((e["name"], float(tt), f"to {int(u)} with no edge"))
    for te in edges:
        if te <= start or te + WINDOW_FF > t[-1] or _raced(td, te - RACE, te):
            continue
        if asserted is not None and _high_within(t, asserted, vth, te - WINDOW_FF, te + WINDOW_FF):
            continue
        want, got = int(np.interp(te, t, d) > vth), int(np.interp(te + WINDOW_FF, t, q) > vth)
        if want != got and not np.any((tq > te) & (tq <= te + WINDOW_FF)):
            bad.append((e["name"], float(te + WINDOW_FF), f"kept {got} at its edge, D was {want}"))
    return bad


def _latch(t, w, vth, vdd, e, after):
    bad = []
    en = w[e["en"]] if e["active"] == "high" else vdd - w[e["en"]]
    start = max(_first(t, en, vth, rising_only=True), after)  # an enable on at the start is no write
    tq, up = _crossings(t, w[e["q"]], vth)
    for tt, u in zip(tq, up):
        if tt > start and not _high_within(t, en, vth, tt - WINDOW_LATCH, tt + RACE):
            bad.append((e["name"], float(tt), f"to {int(u)} with its enable off"))
    if e["d"] is None:
        return bad
    d = w[e["d"]]
    td, _ = _crossings(t, d, vth)
    tc, cr = _crossings(t, en, vth)
    for tf in tc[~cr]:
        if tf <= start or tf + WINDOW_LATCH > t[-1] or _raced(td, tf - RACE, tf):
            continue
        want = int(np.interp(tf, t, d) > vth)
        # the value it holds at the window's end
        got = int(np.interp(tf + WINDOW_LATCH, t, w[e["q"]]) > vth)
        if want != got:
            bad.append((e["name"], float(tf + WINDOW_LATCH), f"holds {got} as its enable fell, D was {want}"))
    return bad


def _sr(t, w, vth, vdd, e, after):
    bad = []
    s, r, q = w[e["set"]], w[e["reset"]], w[e["q"]]
    # a write: set or reset alone for a window (both at once, as from a balanced operating
    # point, writes nothing, nor does one crossing just before the other as both fall)
    start = max(_first_alone(t, s > vth, r > vth, WINDOW_SR), after)
    tq, up = _crossings(t, q, vth)
    for tt, u in zip(tq, up):
        cause = s if u else r
        if tt > start and not _high_within(t, cause, vth, tt - WINDOW_SR, tt + RACE):
            bad.append((e["name"], float(tt), f"to {int(u)} with its {'set' if u else 'reset'} off"))
    for v, other, want in ((s, r, 1), (r, s, 0)):
        tc, cr = _crossings(t, v, vth)
        for ta in tc[cr]:
            if ta <= start or ta + WINDOW_SR > t[-1] or _high_within(t, other, vth, ta, ta + WINDOW_SR):
                continue
            if not _high_within(t, v, vth, ta + WINDOW_SR, ta + WINDOW_SR):
                continue  # a pulse shorter than the window: judged by its crossing
            got = int(np.interp(ta + WINDOW_SR, t, q) > vth)
            if got != want:
                bad.append((e["name"], float(ta + WINDOW_SR), f"holds {got} under its {'set' if want else 'reset'}"))
    return bad


def _pair(t, w, vth, vdd, e, after):
    bad = []
    st, diff = w[e["strobe"]], w[e["p"]] - w[e["n"]]
    tc, cr = _crossings(t, st, vth)
    rises, falls = tc[cr], tc[~cr]
    for a in rises:
        if a <= after:
            continue
        later = falls[falls > a]
        b = later[0] if later.size else t[-1]
        m = (t > a) & (t < b) & (np.abs(diff) > vdd / 2)
        if not np.any(m):
            continue
        side = diff[m] > 0
        flip = np.nonzero(side != side[0])[0]
        if flip.size:
            bad.append((e["name"], float(t[m][flip[0]]), f"changed sides to {'P' if side[flip[0]] else 'N'} high "
                        "with its strobe high"))
    return bad


CHECKS = dict(flop=_flop, latch=_latch, sr=_sr, pair=_pair)


def unclocked(t, w, vdd, elements, after=0.0):
    """Every change that nothing caused, and every write that stored the wrong value, after
    `after` and each element's first clocked write: (element, time, what), earliest first.
    w maps the names of nets(elements) to arrays over t; a missing net fails."""
    missing = [n for n in nets(elements) if n not in w]
    if missing:
        raise RuntimeError(f"trust: nets not saved: {', '.join(missing[:5])}")
    vth = vdd / 2
    bad = []
    for e in elements:
        bad += CHECKS[e["kind"]](t, w, vth, vdd, e, after)
    return sorted(bad, key=lambda b: b[1])


def summary(bad, most=3):
    """One line of the first changes."""
    return "; ".join(f"{n} {what} at {tt * 1e9:.2f} ns" for n, tt, what in bad[:most])


def check_file(path, vdd, elements, after=0.0):
    """The check on an ngspice wrdata file (wr_singlescale, wr_vecnames); raises on a change."""
    from balsa import deck
    w = deck.read_wrdata(path, nets(elements))
    bad = unclocked(w["time"], w, vdd, elements, after=after)
    if bad:
        raise SystemExit(f"trust: {os.path.basename(path)} untrusted, {len(bad)} unclocked changes, "
                         f"first {summary(bad)}")
    print(f"trust: {len(elements)} latches, flip-flops and comparators, no unclocked change")
    return len(elements)
