"""Trust of a whole-converter transient: no flip-flop or latch changes state with nothing driving it.

A latch holds either state as a solution of the circuit while its enable is off, and ngspice's
Newton iteration can end a time step in the other one: nothing in the truncation check forbids it
when the step before was long (own runs, docs/failures.md, R-12). Seen on this converter:
  - gear at the default chgtol, wake run A at tt_1v80_27: the code latches of stages 1, 3 and 5
    flipped together in one 0.96 ns step, 1.56 cycles after PD fell, their enables low all
    through, 17 ns after CLK fell;
  - gear at chgtol = 1e-16, wake run C at ff_1v98_125: five flip-flops of the kit-cell logic
    took the values of their coming clock edge 0.66 ns before it, in one 153 ps step from a
    breakpoint of the CLK source, so the flip-flops behind them took the new values at that edge
    too and the DVALID count lost a step (DVALID 9.5 cycles after PD instead of 6.5).
Likely paths, not shown step by step: a Newton iteration from a rejected step's solution (which
had already crossed the edge), and iterates that pass through an enable's far side.
A real flip-flop changes Q only after an active edge of its clock, or while its reset or set is
asserted; a real latch only while it is enabled. This module lists the flip-flops of the kit-cell
netlist and the converter's own latches, names the nets a deck must save, and lists every change
without such a cause: a run with one is not trusted.
"""
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "build/logic/balsa_logic_cells.spice")
STDCELLS = os.path.join(ROOT, "build/logic/kitcells.spice")
INSTANCE = "xdut.xlogic"  # the logic's instance path in the whole-converter decks
# A Q transition must follow its clock's active edge or its reset or set by at most this much,
# both taken where they cross half the supply. In wake run C at ff_1v98_125 (own run, every node
# saved) the 41 clocked changes of the logic's flip-flops came 0.14 to 0.20 ns after their edges;
# the slow corners take a few times that, so 3 ns is a wide window. The unclocked flips found there
# came 0.66 ns before the edge.
WINDOW = 3e-9

# Flip-flops of the kit: clock edge and the asynchronous pin (name, value it forces Q to).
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


def _pins(stdcells):
    pins = {}
    for row in open(stdcells):
        f = row.split()
        if len(f) > 1 and f[0].lower() == ".subckt":
            pins[f[1]] = f[2:]
    return pins


def flops(cells=CELLS, stdcells=STDCELLS):
    """The flip-flops of the netlist: dicts of instance, cell, edge, and the nets of CLK, Q and the
    asynchronous pin (None where the cell has none). Fails on a sequential cell it does not know."""
    pins = _pins(stdcells)
    out = []
    for row in open(cells):
        f = row.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        cell = f[-1]
        name = cell.split("__")[-1]
        if cell not in FLOPS:
            if name.startswith(("df", "dl", "sdf", "edf", "dlx", "dlr", "dfb")):
                raise SystemExit(f"trust: {f[0]} is a {cell}, a sequential cell this check does not know")
            continue
        if cell not in pins:
            raise SystemExit(f"trust: no subcircuit {cell} in {stdcells}")
        net = dict(zip(pins[cell], f[1:-1]))
        edge, apin, aval = FLOPS[cell]
        out.append(dict(inst=f[0].lower(), cell=cell, edge=edge, clk=net.get("CLK", net.get("CLK_N", "")).lower(), q=net["Q"].lower(),
                        async_net=net[apin].lower() if apin else None, async_q=aval))
    if not out:
        raise SystemExit(f"trust: no flip-flop in {cells}")
    return out


def stage_latches(stages=6):
    """The hand-drawn latches of the converter, each with the level that lets it change: the clock
    generator's PD gate (cells/clkgen: its SR latch moves only while CLK is low), the six stages'
    code latches (cells/stagelogic: transparent while EN is high) and the flash's three SR latches
    (cells/srlatch: set by a decision, which comes only while CLKC1 strobes)."""
    out = [dict(inst="xclk PD gate", q="xdut.xclk.q", level="clk", when="low")]
    for k in range(1, stages + 1):
        for x in "hl":
            out.append(dict(inst=f"xs{k}.xlog {x.upper()}", q=f"xdut.b{k}{x}", level=f"xdut.xs{k}.xlog.en"))
    for k in range(3):
        out.append(dict(inst=f"xflash TH{k}", q=f"xdut.th{k}", level="xdut.clkc1"))
    return out


def saves(ff=(), latches=()):
    """The nets to save for the check, as ngspice node names."""
    nets = set()
    for f in ff:
        nets |= {f["clk"], f["q"]} | ({f["async_net"]} if f["async_net"] else set())
    nets = {f"{INSTANCE}.{n}" for n in nets}
    for l in latches:
        nets |= {l["q"], l["level"]}
    return sorted(nets)


def _crossings(t, v, vth):
    """(times, rising?) of every crossing of vth, interpolated."""
    h = v > vth
    i = np.nonzero(h[1:] != h[:-1])[0]
    if i.size == 0:
        return np.zeros(0), np.zeros(0, bool)
    tc = t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc, h[i + 1]


def _high_within(t, v, vth, a, b):
    """Whether v is above vth anywhere in [a, b] (samples in it, and the values at its ends)."""
    m = (t >= a) & (t <= b)
    return bool(np.any(v[m] > vth)) or np.interp(a, t, v) > vth or np.interp(b, t, v) > vth


def unclocked(t, w, vdd, ff=(), latches=(), after=0.0, window=WINDOW):
    """Every state change after `after` that nothing caused: a flip-flop's Q with no active clock
    edge and no asserted reset or set in the `window` before it, a latch's output with its enable
    off all through that window. A list of (instance, time, new value), earliest first. w maps
    the names of saves() to arrays over t; a missing net fails."""
    vth = vdd / 2
    bad = []
    for name in saves(ff, latches):
        if name not in w:
            raise RuntimeError(f"trust: net {name} was not saved")
    for f in ff:
        tq, up = _crossings(t, w[f"{INSTANCE}.{f['q']}"], vth)
        tc, cr = _crossings(t, w[f"{INSTANCE}.{f['clk']}"], vth)
        edges = tc[cr] if f["edge"] == "rise" else tc[~cr]
        for tt, u in zip(tq, up):
            if tt <= after or np.any((edges <= tt) & (edges >= tt - window)):
                continue
            if f["async_net"] is not None and int(u) == f["async_q"]:
                # active low: asserted when its inverse is high somewhere in the window
                if _high_within(t, vdd - w[f"{INSTANCE}.{f['async_net']}"], vth, tt - window, tt):
                    continue
            bad.append((f["inst"], float(tt), int(u)))
    for l in latches:
        tq, up = _crossings(t, w[l["q"]], vth)
        for tt, u in zip(tq, up):
            v = w[l["level"]] if l.get("when", "high") == "high" else vdd - w[l["level"]]
            if tt <= after or _high_within(t, v, vth, tt - window, tt):
                continue
            bad.append((l["inst"], float(tt), int(u)))
    return sorted(bad, key=lambda b: b[1])
