# ==============================================================================
# deck.py: whole-converter ngspice decks, settings and run slots
# ==============================================================================
"""Writes and runs the whole-converter decks of the command benches: signoff's header and leaf
cells, the spice/ levels, and the logic as kit cells ("cells", the flow's netlist) or as
rtl/balsa_logic.sv in d_cosim ("cosim", kit buffers on its outputs). Pins through 50 ohm with
1 ns edges; supplies ideal."""
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(ROOT, "build/logic/kitcells.spice")  # copied by `make logic`
# integration: gear, never bypass
TRUSTED = [".option method=gear"]
# reference: chgtol 1e-16, so the truncation check sees a code latch's 8 fC
REFERENCE = [".option chgtol=1e-16"]
# Settings tried in turn until a run passes the lost-state check (balsa/trust.py); a run that
# fails it at both fails its bench. Where each was shown: docs/failures.md. (label, options,
# largest step)
SETTINGS = [("gear, largest step 2 ns", (), 2e-9),
            ("gear, chgtol = 1e-16", tuple(REFERENCE), 10e-9)]
PERIOD = 330e-9  # 3.03 MS/s: one bunch a sample
VCM, VREFP, VREFN = 0.80, 1.05, 0.55
DOUT = [f"dout{k}" for k in range(8)]


def corner():
    """Supply and the signoff tool's files for this corner (from its environment)."""
    env = os.environ
    if "SIGNOFF_HEADER" not in env or "SIGNOFF_NETLIST" not in env:
        raise SystemExit("run under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    return float(env["SIGNOFF_VDD"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]


def cosim_logic(vvp):
    """The d_cosim form of balsa_logic (same ports as the kit-cell netlist)."""
    ins = ["clk", "pd", "biasok"] + [f"bh_{k}" for k in range(6)] + [f"bl_{k}" for k in range(6)] \
        + [f"th_{k}" for k in range(3)]
    outs = [f"dout_{k}" for k in range(8)] + ["dvalid", "wake"]
    # d_cosim maps vectors most significant bit first: the wrapper's in[] and out[] list them so.
    lines = [
        f".subckt balsa_logic VDDD VSS {' '.join(ins)} {' '.join(outs)}",
        f"Aadc [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] balsa_adc",
        ".model balsa_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)",
        f"Acos [{' '.join('d_' + n for n in ins)}] [{' '.join('q_' + n for n in outs)}] balsa_cos",
        f'.model balsa_cos d_cosim(simulation="ivlng" sim_args=["{vvp}"])',
        f"Adac [{' '.join('q_' + n for n in outs)}] [{' '.join('a_' + n for n in outs)}] balsa_dac",
        ".model balsa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)",
    ]
    # Kit buffers between the bridge and the pins: real drivers for WAKE and the outputs.
    for n in outs:
        lines.append(f"Xb_{n} a_{n} VSS VSS VDDD VDDD {n} sky130_fd_sc_hd__buf_2")
    lines.append(".ends balsa_logic")
    return lines


def build_deck(path, title, logic, sources, analysis, saves, extra=(), ics=()):
    vdd, header, netlist = corner()
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/spice/stage.spice", f".include {ROOT}/spice/flash.spice",
             f".include {ROOT}/spice/balsa_pipe.spice",
             f".include {STDCELLS}"]
    if logic == "cells":
        lines.append(f".include {ROOT}/build/logic/balsa_logic_cells.spice")
    else:
        lines += cosim_logic(f"{ROOT}/build/logic/balsa_logic_cosim.vvp")
    lines += [
        "* device under test",
        "Xdut vinp vinn vcm vrefp vrefn clk pd " + " ".join(DOUT) + " dvalid vdda vddd 0 balsa_pipe",
        "* outputs loaded like a 100 um route to the next block",
    ]
    lines += [f"Cl_{n} {n} 0 50f" for n in DOUT + ["dvalid"]]
    lines += ["* supplies: ideal; every other pin through 50 ohm", "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}",
              "Vcm vcm_s 0 0.8", "Rcm vcm_s vcm 50", "Vrp vrefp_s 0 1.05", "Rrp vrefp_s vrefp 50",
              "Vrn vrefn_s 0 0.55", "Rrn vrefn_s vrefn 50",
              "Rinp vinp_s vinp 50", "Rinn vinn_s vinn 50", "Rclk clk_s clk 50", "Rpd pd_s pd 50"]
    lines += list(sources)
    lines += list(ics)
    # KLU; with XSPICE parts ngspice cuts trtol to 1 (three times the points): xtrtol keeps 7
    lines += [".option klu xtrtol=7" if logic == "cosim" else ".option klu"]
    lines += TRUSTED + list(extra)
    lines += [".control", "set num_threads=1", "save " + " ".join(saves)] + list(analysis) + [".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def clock_source(t0=0.0):
    """CLK: 3.03 MHz, 50 %, 1 ns edges, first rising edge at t0 + 1 ns."""
    half = PERIOD / 2
    return f"Vclk clk_s 0 pulse(0 {{vdd}} {t0 + 1e-9:.4g} 1n 1n {half - 1e-9:.6g} {PERIOD:.6g})"


SLOTS_DIR = "/tmp/balsa-pipe-slots"


class Slot:
    """One of os.cpu_count() machine-wide slots for a whole-converter run (an exclusive lock on
    one of N files): forty runs of 1 to 2 GB would otherwise share eight cores and 24 GB. A run
    marked first (the sine's) may also take one spare slot."""

    def __init__(self, first=False):
        self.f = None
        self.first = first

    def __enter__(self):
        import fcntl
        import time
        n = os.cpu_count() or 2
        os.makedirs(SLOTS_DIR, exist_ok=True)
        while True:
            for k in (range(n, -1, -1) if self.first else range(n)):
                f = open(os.path.join(SLOTS_DIR, f"slot{k}"), "w")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    self.f = f
                    return self
                except OSError:
                    f.close()
            time.sleep(2)

    def __exit__(self, *exc):
        self.f.close()  # closing the file releases its lock


def run(deck, log, timeout=None, first=False, started=None):
    """Runs one deck in its folder, in a slot. Fails on an ngspice error, a crash, a time-out, and
    an initial condition or save on a missing node (ngspice only warns)."""
    with Slot(first), open(log, "w") as f:
        if started is not None:
            started.set()  # the caller may now start runs that should queue behind this one
        p = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=os.path.dirname(deck),
                           stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines() if l.lower().startswith("error") or "fatal" in l.lower()
           or "simulation interrupted" in l.lower() or "timestep too small" in l.lower()
           or "non-existent node" in l.lower()]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice failed ({p.returncode}): {' | '.join(bad[:3])}")


def simulate(folder, title, logic, sources, tstop, saves, uic=False, ics=(), first=False, extra=(), tmax=10e-9,
             started=None):
    """Writes folder/run.sp (one whole-converter transient to tstop, time steps up to tmax), runs
    it, returns its waveforms: a dict of arrays named as saved, plus "time"."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    analysis = [f"tran 1n {tstop:.6g} 0 {tmax:.3g}{' uic' if uic else ''}", "rusage all", "set wr_singlescale",
                "set wr_vecnames", "wrdata run.dat " + " ".join(saves)]
    build_deck(path, title, logic, sources, analysis, saves, extra=extra, ics=ics)
    run(path, os.path.join(folder, "ngspice.log"), first=first, started=started)
    return read_wrdata(os.path.join(folder, "run.dat"), saves)


def simulate_trusted(folder, title, logic, sources, tstop, saves, uic=False, ics=(), first=False,
                     after=10e-9, settings=None, started=None):
    """simulate() at each of SETTINGS in turn until the lost-state check (balsa/trust.py) finds no
    change after `after`. Returns (waveforms, the trusted run's folder, a line a setting tried);
    raises when no setting gives one."""
    from balsa import trust
    vdd = corner()[0]
    elements = trust.converter(logic)
    saves = list(saves) + [n for n in trust.nets(elements) if n not in saves]
    tries = []
    for k, (label, extra, tmax) in enumerate(settings or SETTINGS):
        run_folder = folder + (f"_{k + 1}" if k else "")
        w = simulate(run_folder, f"{title} ({label})", logic, sources, tstop, saves, uic=uic, ics=ics,
                     first=first, extra=extra, tmax=tmax, started=started)
        bad = trust.unclocked(w["time"], w, vdd, elements, after=after)
        tries.append(f"{label}: " + ("trusted" if not bad else
                                     f"untrusted, {len(bad)} unclocked changes, first {trust.summary(bad)}"))
        if not bad:
            return w, run_folder, tries
    raise RuntimeError(f"{title}: a latch or flip-flop changed with nothing driving it at every setting: "
                       + " | ".join(tries))


def cost(folder, tstop):
    """The run's cost from its log (ngspice's `rusage all`): CPU-seconds and time points a clock
    cycle, for the README's CI time table."""
    import re
    log = open(os.path.join(folder, "ngspice.log"), errors="replace").read()

    def get(key):
        m = re.search(re.escape(key) + r"\s*=\s*([0-9.eE+-]+)", log)
        if m is None:
            raise RuntimeError(f"{folder}: no '{key}' in the ngspice log")
        return float(m.group(1))
    cyc = tstop / PERIOD
    return (f"{get('Transient analysis time') / cyc:.2f} CPU-s a cycle, "
            f"{get('Accepted timepoints') / cyc:.0f} accepted and "
            f"{get('Rejected timepoints') / cyc:.0f} rejected time points a cycle, {cyc:.1f} cycles")


READ_BEFORE = 20e-9  # DOUT changes on CLK rising; it is read 20 ns before the next CLK falling


def read_codes(w, vdd, after=0.0):
    """(read instants, codes) of the DVALID codes, read before each CLK falling edge after `after`."""
    from balsa import measure
    edges = measure.falling_edges(w["time"], w["clk"], vdd / 2)
    edges = edges[edges > after]
    return measure.codes_at_edges(w["time"], [w[n] for n in DOUT], w["dvalid"],
                                  edges - READ_BEFORE, vdd / 2)


def read_wrdata(path, names):
    """Reads an ngspice wrdata file written with `set wr_singlescale` and `set wr_vecnames`."""
    data = np.loadtxt(path, skiprows=1)
    cols = open(path).readline().split()
    out = {"time": data[:, 0]}
    for n in names:
        key = n if n in cols else None
        if key is None:
            raise RuntimeError(f"{path}: no column {n} (has {cols[:6]}...)")
        out[n] = data[:, cols.index(key)]
    return out


def read_wrdata_runs(path):
    """Splits an appended wrdata file (set appendwrite, wr_vecnames) into its runs."""
    blocks, cols, rows = [], None, []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            if cols is not None:
                blocks.append((cols, np.array(rows)))
            cols, rows = [w.lower() for w in words], []
        else:
            rows.append([float(w) for w in words])
    if cols is not None:
        blocks.append((cols, np.array(rows)))
    return blocks
