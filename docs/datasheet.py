# ==============================================================================
# datasheet.py: the datasheet and its curves from one run
# ==============================================================================
"""python3 docs/datasheet.py --run build/signoff --name "CI run of commit abc1234" (make datasheet):
docs/datasheet.md and docs/plots/*.png, each figure from that run; a missing file fails."""
import argparse
import csv
import json
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from balsa import deck, measure  # noqa: E402

CONFIGS = ["balsa_pipe", "stage1"]
TT = "tt_1v80_27"
FS = 1.0 / deck.PERIOD  # 3.03 MS/s


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    path = os.path.join(ROOT, "signoff", config + ".toml")
    out = []
    data = tomllib.load(open(path, "rb"))
    if "include" in data:
        inc = tomllib.load(open(os.path.join(ROOT, data["include"]), "rb"))
        out += [dict(r, locked=True) for r in inc.get("spec", [])]
    out += [dict(r, locked=False) for r in data.get("spec", [])]
    return out


def values(run, config):
    path = os.path.join(run, config, "spec", "values.csv")
    if not os.path.exists(path):
        raise SystemExit(f"datasheet: {path} is missing: run `signoff run signoff/{config}.toml` first")
    rows = list(csv.DictReader(open(path)))
    for r in rows:
        for k in ("row", "where", "value", "unit", "netlist"):
            if k not in r:
                raise SystemExit(f"datasheet: {path}: no column {k}")
    return rows


def pending_keys():
    keys = {}
    for line in open(os.path.join(ROOT, "signoff", "pending")):
        if line.strip():
            k, _, why = line.partition(" ")
            keys[k] = why.strip()
    return keys


def source(config, row, netlist):
    fig = row["figure"]
    if fig.startswith("model.") or fig == "ramp.agree_lsb":
        return "model" if fig.startswith("model.") else "model against schematic"
    if fig.startswith("logic."):
        return "logic (Icarus)"
    if fig.startswith("flow."):
        return "logic (OpenROAD flow)"
    return "extracted" if config == "stage1" or netlist == "extracted" else netlist


def fmt(v):
    return f"{v:.4g}"


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo} to {hi}"
    return f">= {lo}" if lo is not None else f"<= {hi}"


def worst_of(row, vals):
    """The worst value and where, by the row's bound."""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        mid = (lo + hi) / 2
        return max(vals, key=lambda x: abs(x[0] - mid))
    if lo is not None:
        return min(vals, key=lambda x: x[0])
    return max(vals, key=lambda x: x[0])


def table(run):
    pend = pending_keys()
    lines = ["| row | figure | limit | unit | tt_1v80_27 | worst (where) | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        vals = values(run, config)
        for row in rows_of(config):
            mine = [(float(v["value"]), v["where"], v["netlist"]) for v in vals if v["row"] == row["name"]]
            key = f"{config}:spec:{row['name']}"
            kind = "stretch" if row.get("stretch") else ("locked" if row["locked"] else "own")
            if not mine:
                status = ("not run in this run: pending (signoff/pending)" if key in pend
                          else "no figure in this run")
                lines.append(f"| {row['name']} ({kind}) | {row['figure']} | {limit_text(row)} | "
                             f"{row.get('unit', '')} | | | | {status} |")
                continue
            tt = [m for m in mine if m[1].startswith(TT)]
            w = worst_of(row, mine)
            lo, hi = row.get("min", -np.inf), row.get("max", np.inf)
            stat = row.get("statistic")
            met = all(lo <= m[0] <= hi for m in mine)
            status = "met" if met else ("not met, pending" if key in pend else "not met")
            tt_text = ", ".join(fmt(m[0]) for m in tt[:1]) + (f" (.. {len(tt)} values)" if len(tt) > 1 else "")
            lines.append(f"| {row['name']} ({kind}) | {row['figure']}{' (' + row['statistic'] + ')' if stat else ''} "
                         f"| {limit_text(row)} | {row.get('unit', '')} | {tt_text} | {fmt(w[0])} ({w[1]}) | "
                         f"{source(config, row, w[2])} | {status} |")
    return lines


# ---- curves ----

def model_params(run, sample=None):
    d = os.path.join(run, "balsa_pipe", "spec", "model", TT + (f"_sample_{sample}" if sample else ""))
    p = os.path.join(d, "params.json")
    if not os.path.exists(p):
        raise SystemExit(f"datasheet: {p} is missing (the model bench's fit of that run)")
    return json.load(open(p))


# sndr_fin.png, sndr_amp.png: model fitted at tt_1v80_27, noise draws on
def plot_sndr(run, plots, plt):
    from model import run as model_run
    params = model_params(run)
    n = 4096
    t = np.arange(n) / FS
    work = os.path.join(ROOT, "build", "datasheet")
    os.makedirs(work, exist_ok=True)

    def sndr(cycles, dbfs, seed):
        a = 0.5 * 10 ** (dbfs / 20)
        w = 2 * np.pi * cycles * FS / n
        vin = a * np.sin(w * t)
        dvdt = a * w * np.cos(w * t) * 1e-9
        codes = model_run.convert(params, vin, dvdt, noise=True, seed=seed, folder=os.path.join(work, "sndr"))
        return measure.sndr_db(codes, signal_bin=cycles)
    bins = [101, 401, 801, 1201, 1601, 2039]
    fin = [b * FS / n / 1e6 for b in bins]
    s_f = [sndr(b, -1.0, 11 + i) for i, b in enumerate(bins)]
    amps = [-40, -30, -20, -12, -6, -3, -1, -0.5]
    s_a = [sndr(2039, a, 31 + i) for i, a in enumerate(amps)]
    for name, x, y, xl in (("sndr_fin.png", fin, s_f, "input frequency (MHz), -1 dBFS"),
                           ("sndr_amp.png", amps, s_a, "input amplitude (dBFS), 1.51 MHz")):
        fig, ax = plt.subplots(figsize=(4.2, 3.0), dpi=100)
        ax.plot(x, y, "o-")
        ax.axhline(45, color="r", lw=0.8, ls="--")
        ax.set_xlabel(xl)
        ax.set_ylabel("SNDR (dB)")
        ax.set_title(f"model, {TT}, 4096 samples", fontsize=9)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(plots, name))
        plt.close(fig)
    return dict(zip(fin, s_f)), dict(zip(amps, s_a))


# dnl_inl.png: model, eight mismatch samples at tt_1v80_27, the bench's ramp without noise
# draws, and the ideal converter on the same ramp (the method's floor)
def plot_dnl(run, plots, plt):
    import importlib.util
    from model import run as model_run
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    work = os.path.join(ROOT, "build", "datasheet")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    k = np.arange(1, 255)
    worst = []
    for s in range(1, 9):
        codes = bench.static_codes(model_params(run, s), os.path.join(work, f"dnl{s}"))
        dnl, inl = measure.dnl_from_histogram(codes), measure.inl_from_histogram(codes)
        a1.plot(k, dnl, lw=0.6)
        a2.plot(k, inl, lw=0.6)
        worst.append((float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))))
    ideal = measure.dnl_from_histogram(bench.static_codes(model_run.ideal_params(), os.path.join(work, "dnl0")))
    floor = float(np.max(np.abs(ideal)))
    a1.axhspan(-floor, floor, color="0.8", zorder=0, label="floor: ideal converter, same ramp")
    a1.legend(fontsize=7, loc="upper right")
    a1.set_ylabel("DNL (LSB)")
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a1.set_title(f"model, {TT}, 8 mismatch samples, ramp without noise draws", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(plots, "dnl_inl.png"))
    plt.close(fig)
    return worst, floor


# wake.png: schematic, the wake bench's run A at tt_1v80_27
def plot_wake(run, plots, plt):
    folder = os.path.join(run, "balsa_pipe", "spec", "wake", TT, "wake_A")
    names = ["clk", "dvalid", "pd"] + deck.DOUT
    w = deck.read_wrdata(os.path.join(folder, "run.dat"), names)
    vdd = 1.8
    t = w["time"]
    t_pd = float(measure.falling_edges(t, w["pd"], vdd / 2)[0])
    tc, codes = deck.read_codes(w, vdd, after=t_pd)
    if len(codes) == 0:
        raise SystemExit("datasheet: the wake run read no DVALID code")
    cyc = (t - t_pd) / deck.PERIOD
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [1, 2]})
    a1.plot(cyc, w["pd"], label="PD")
    a1.plot(cyc, w["dvalid"], label="DVALID")
    a1.plot(cyc, w["clk"] * 0.5, lw=0.5, label="CLK / 2")
    a1.legend(fontsize=7, loc="right")
    a1.set_ylabel("V")
    a2.plot((tc + deck.READ_BEFORE - t_pd) / deck.PERIOD, codes, "o")
    a2.set_ylabel("DOUT (read at CLK falling)")
    a2.set_xlabel("clock cycles after PD falls")
    a1.set_title(f"wake from PD, transistors (schematic), {TT}, run A", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(plots, "wake.png"))
    plt.close(fig)
    return (tc[0] + deck.READ_BEFORE - t_pd) / deck.PERIOD, list(codes)


# residue.png: extracted stage 1 at tt_1v80_27 against the ideal 1.5-bit transfer
def plot_residue(run, plots, plt):
    import importlib.util
    spec = importlib.util.spec_from_file_location("residue_post", os.path.join(ROOT, "benches", "residue_post.py"))
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    folder = os.path.join(run, "stage1", "spec", "stage1_residue", TT)
    w = deck.read_wrdata(os.path.join(folder, "residue.dat"), post.COLS)
    pts = [(vin, r, d) for _, _, _, vin, d, r in post.judged(w, 1.8)]
    if len(pts) < 10:
        raise SystemExit("datasheet: the residue run has too few samples")
    pts = np.array(pts)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(4.6, 4.2), dpi=100, sharex=True)
    x = np.linspace(-0.5, 0.5, 401)
    ideal = 2 * x - 0.5 * ((x > 0.125).astype(int) - (x < -0.125).astype(int))
    a1.plot(x, ideal, lw=0.8, label="ideal 1.5-bit")
    a1.plot(pts[:, 0], pts[:, 1], "o", label="extracted stage 1")
    a1.set_ylabel("residue (V, differential)")
    a1.legend(fontsize=7)
    err = (pts[:, 1] - (2 * pts[:, 0] - 0.5 * pts[:, 2])) * 100
    a2.plot(pts[:, 0], err, "o")
    a2.axhline(0.2, color="r", lw=0.8, ls="--")
    a2.axhline(-0.2, color="r", lw=0.8, ls="--")
    a2.set_ylabel("error (% FS)")
    a2.set_xlabel("input (V, differential)")
    a1.set_title(f"stage-1 residue, extracted layout, {TT}", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(plots, "residue.png"))
    plt.close(fig)
    return float(np.max(np.abs(err)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"))
    ap.add_argument("--name", required=True, help="the run's name, e.g. 'CI run of commit abc1234'")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    a = ap.parse_args()
    if not a.name.strip():
        raise SystemExit("datasheet: name the run (--name)")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plots = os.path.join(os.path.dirname(a.out), "plots")
    os.makedirs(plots, exist_ok=True)
    rows = table(a.run)
    s_f, s_a = plot_sndr(a.run, plots, plt)
    dnl, dnl_floor = plot_dnl(a.run, plots, plt)
    wake_cyc, wake_codes = plot_wake(a.run, plots, plt)
    res_err = plot_residue(a.run, plots, plt)
    out = [
        "# balsa-pipe datasheet",
        "",
        "Generated by docs/datasheet.py (`make datasheet`); do not edit. The run:",
        f"{a.name}. Every figure is marked with its source: model (the real-number model, fitted",
        "from the stage benches at the same corner and sample in that run), schematic",
        "(transistor-level schematic), extracted (stage 1's drawn layout, extracted) or logic",
        "(Icarus bench, OpenROAD flow).",
        "",
        "An 8-bit, 3.03 MS/s pipeline ADC macro on SKY130 (sky130A) for a power-pulsed calorimeter",
        "readout: six 1.5-bit stages with redundancy and a 2-bit flash, digital correction, full scale",
        "1 V peak-to-peak differential (1 LSB = 3.906 mV), supply 1.62 to 1.98 V, -40 to 125 C, and a",
        "wake from power-down within ten clock cycles.",
        "",
        "## 1 Pins",
        "",
        "| pin | direction | use |",
        "|---|---|---|",
        "| VINP, VINN | in | differential input, 0.55 to 1.05 V each about VCM |",
        "| VCM, VREFP, VREFN | in | 0.80, 1.05, 0.55 V from outside (Vref = 0.5 V), decoupled on chip by 11 pF each |",
        "| CLK | in | 3.03 MHz, 50 %; stage 1 samples at its falling edge |",
        "| PD | in | high = asleep: the bias is off and CLK is gated glitch-free at the clock generator's first gate |",
        "| DOUT[7:0] | out | offset binary; 0 while DVALID is low (cleared at once by PD or !BIASOK); changes on CLK rising, read on CLK falling |",
        "| DVALID | out | high while DOUT carries a sample taken after the wake; low at once with PD or !BIASOK; change PD away from CLK falling; contract in rtl/balsa_logic.sv |",
        "| VDDA, VDDD, VSS | supply | 1.62 to 1.98 V; one ground |",
        "",
        "## 2 Characteristics",
        "",
        "Locked rows are the specification's; own rows are the project's (design-review checks). Worst",
        "is over the corners (and samples) the row names; \"tt_1v80_27\" is the typical corner's value.",
        "",
    ] + rows + [
        "",
        "## 3 Curves",
        "",
        "SNDR against input frequency (-1 dBFS) and amplitude (near Nyquist), model fitted at tt_1v80_27:",
        "",
        "![SNDR against frequency](plots/sndr_fin.png) ![SNDR against amplitude](plots/sndr_amp.png)",
        "",
        "| input | " + " | ".join(f"{f:.3f} MHz" for f in s_f) + " |",
        "|---|" + "---|" * len(s_f),
        "| SNDR (dB), model | " + " | ".join(f"{v:.1f}" for v in s_f.values()) + " |",
        "",
        "| amplitude (dBFS) | " + " | ".join(f"{x}" for x in s_a) + " |",
        "|---|" + "---|" * len(s_a),
        "| SNDR (dB), model | " + " | ".join(f"{v:.1f}" for v in s_a.values()) + " |",
        "",
        "DNL and INL with mismatch, model, eight fixed-seed samples at tt_1v80_27 (end-point INL), on the",
        "model bench's ramp without noise draws (32.08 samples an LSB):",
        "",
        "![DNL and INL](plots/dnl_inl.png)",
        "",
        "Largest |DNL| of the samples: " + ", ".join(f"{d:.3f}" for d, _ in dnl)
        + f" LSB, against the method's floor {dnl_floor:.3f} LSB (the ideal converter on the same ramp);"
        + " largest |INL|: " + ", ".join(f"{i:.2f}" for _, i in dnl) + " LSB (model, this plot's ramps).",
        "",
        f"Wake from PD, transistors (schematic), tt_1v80_27, the wake bench's run A: first DVALID code "
        f"{wake_cyc:.2f} cycles after PD falls; codes {' '.join(str(int(c)) for c in wake_codes)}.",
        "",
        "![wake](plots/wake.png)",
        "",
        f"Stage-1 residue transfer on the extracted layout at tt_1v80_27 (largest error {res_err:.3f} % FS):",
        "",
        "![residue](plots/residue.png)",
        "",
        "Stage 1 drawn (layout/stage1.tcl; the plot from `make layout-png`):",
        "",
        "![stage 1 layout](stage1_layout.png)",
        "",
        "## 4 Open",
        "",
        "What is not met or not built stands in signoff/pending, with its figure and reason.",
        "",
    ]
    with open(a.out, "w") as f:
        f.write("\n".join(out))
    print(f"datasheet: wrote {a.out} and {plots}/*.png from {a.run}")


if __name__ == "__main__":
    main()
