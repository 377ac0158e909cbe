# ==============================================================================
# run.py: runs the real-number model in Icarus Verilog
# ==============================================================================
"""convert(): one code a sample through model/balsa_model.sv; agree(): model against transistor
codes; ideal_params(): the ideal converter's parameters. Every failure raises ModelError."""
import json
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/balsa_model_tb.sv", "model/balsa_model.sv", "model/balsa_stage.sv",
           "model/balsa_flash.sv", "rtl/balsa_logic.sv"]
TOP = "balsa_model_tb"
VVP = "balsa_model.vvp"
STAGE_KEYS = ["g", "r", "vos", "v0", "tau_ns", "slew_v_per_ns", "cmp_hi", "cmp_lo", "noise_v"]
DIST_KEYS = ["a2", "a3", "tau_ns", "tau_a1", "tau_a2"]
NSTAGES = 6
TIMEOUT_S = 600


class ModelError(RuntimeError):
    """The model could not run, or gave output that cannot be read."""


def ideal_params():
    """The ideal converter: gain 2, residue step 0.5 V, trips at their nominal values, settled
    (tau 1 ns in a 150 ns window), no noise, no switch distortion; its codes are
    floor((vin + 0.5 V) / LSB), clipped to 0..255."""
    stage = {"g": 2.0, "r": 0.5, "vos": 0.0, "v0": 0.0, "tau_ns": 1.0, "slew_v_per_ns": 10.0,
             "cmp_hi": 0.125, "cmp_lo": -0.125, "noise_v": 0.0,
             "dist": {"a2": 0.0, "a3": 0.0, "tau_ns": 0.0, "tau_a1": 0.0, "tau_a2": 0.0}}
    return {"corner": "none", "seed": 0, "source": "ideal converter", "t_amp_ns": 150.0,
            "stages": [dict(stage, dist=dict(stage["dist"])) for _ in range(NSTAGES)],
            "flash": {"trips": [-0.25, 0.0, 0.25]}}


def _num(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise ModelError(f"params: {what} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise ModelError(f"params: {what} is not finite: {v}")
    return v


def check_params(params):
    """The parameters as the model needs them; raises on anything missing, not finite or out of
    the model's range (the stage module checks the same ranges again)."""
    t_amp = _num(params.get("t_amp_ns"), "t_amp_ns")
    stages = params.get("stages")
    if not isinstance(stages, list) or len(stages) != NSTAGES:
        raise ModelError(f"params: 'stages' must list {NSTAGES} stages")
    rows = []
    for k, s in enumerate(stages, 1):
        row = [_num(s.get(key), f"stage {k} {key}") for key in STAGE_KEYS]
        dist = s.get("dist")
        if not isinstance(dist, dict):
            raise ModelError(f"params: stage {k} has no 'dist'")
        row += [_num(dist.get(key), f"stage {k} dist.{key}") for key in DIST_KEYS]
        g, r, vos, v0, tau, slew, hi, lo, nv = row[:9]
        if tau <= 0 or slew <= 0 or nv < 0 or not hi > lo:
            raise ModelError(f"params: stage {k} out of range (tau_ns {tau}, slew {slew}, noise_v {nv}, "
                             f"cmp_hi {hi}, cmp_lo {lo})")
        rows.append(row)
    flash = params.get("flash")
    trips = flash.get("trips") if isinstance(flash, dict) else None
    if not isinstance(trips, list) or len(trips) != 3:
        raise ModelError("params: flash.trips must hold three trip points")
    trips = [_num(t, "flash trip") for t in trips]
    if not trips[0] < trips[1] < trips[2]:
        raise ModelError(f"params: flash trips out of order: {trips}")
    if t_amp <= 0:
        raise ModelError(f"params: t_amp_ns {t_amp} is not positive")
    return t_amp, rows, trips


def write_params(params, path):
    """The plain parameter file that model/balsa_model_tb.sv reads."""
    t_amp, rows, trips = check_params(params)
    src = f"corner {params.get('corner', '?')}, seed {params.get('seed', '?')}, source {params.get('source', '?')}"
    with open(path, "w") as f:
        f.write(f"# balsa model parameters from params.json ({src}), written by model/run.py\n")
        f.write(f"t_amp_ns {t_amp:.17g}\n")
        for k, row in enumerate(rows, 1):
            f.write(f"stage {k} " + " ".join(f"{v:.17g}" for v in row) + "\n")
        f.write("flash " + " ".join(f"{t:.17g}" for t in trips) + "\n")


def compile_model(folder):
    """Compiles the model into folder once; returns the image's path."""
    vvp = os.path.join(folder, VVP)
    if os.path.exists(vvp):
        return vvp
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(vvp):
        if os.path.exists(vvp):
            os.remove(vvp)
        raise ModelError(f"iverilog failed ({p.returncode}): {(p.stdout + p.stderr).strip()[:2000]}")
    return vvp


def read_codes(path, n):
    """The test top's output: n lines 'INDEX CODE', then 'end N'; returns the codes in index order."""
    codes = np.full(n, -1, dtype=int)
    end = None
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            parts = line.split()
            try:
                if len(parts) == 2 and parts[0] == "end":
                    end = int(parts[1])
                    continue
                if len(parts) != 2 or end is not None:
                    raise ValueError
                i, c = int(parts[0]), int(parts[1])
            except ValueError:
                raise ModelError(f"{path}:{lineno}: unparsed line {line.rstrip()!r}") from None
            if not 0 <= i < n:
                raise ModelError(f"{path}:{lineno}: sample index {i} outside 0..{n - 1}")
            if not 0 <= c <= 255:
                raise ModelError(f"{path}:{lineno}: code {c} outside 0..255")
            if codes[i] >= 0:
                raise ModelError(f"{path}:{lineno}: sample {i} has two codes")
            codes[i] = c
    if end is None:
        raise ModelError(f"{path}: no end line (the run stopped early)")
    missing = np.nonzero(codes < 0)[0]
    if end != n or len(missing):
        raise ModelError(f"{path}: {end} codes for {n} samples; first sample without a code: "
                         f"{missing[0] if len(missing) else '-'}")
    return codes


def convert(params, vin, dvdt, noise, seed, folder, trace=False):
    """One 8-bit code a sample, aligned to its sample (the test top takes out the latency).

    params: the fit's dict (model/fit.py, params.json); vin: differential input (V) at stage 1's
    sampling instants (CLK falling); dvdt: its slope there (V/ns); noise: the stages' noise draws
    on or off; seed: their seed. Works in folder and compiles the model there once. With trace,
    also returns stage 1's record of each sample (columns vs, d, target, vout)."""
    vin = np.asarray(vin, dtype=float).ravel()
    dvdt = np.asarray(dvdt, dtype=float).ravel()
    if len(vin) == 0 or dvdt.shape != vin.shape:
        raise ModelError(f"convert: {len(vin)} samples and {len(dvdt)} slopes")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(dvdt))):
        raise ModelError("convert: an input sample or slope is not finite")
    os.makedirs(folder, exist_ok=True)
    pfile = os.path.join(folder, "model_params.txt")
    ifile = os.path.join(folder, "model_input.txt")
    ofile = os.path.join(folder, "model_codes.txt")
    tfile = os.path.join(folder, "model_trace.txt")
    write_params(params, pfile)
    np.savetxt(ifile, np.c_[vin, dvdt], fmt="%.17g")
    for f in (ofile, tfile):
        if os.path.exists(f):
            os.remove(f)
    vvp = compile_model(folder)
    cmd = ["vvp", "-n", vvp, f"+params={pfile}", f"+input={ifile}", f"+output={ofile}",
           f"+n={len(vin)}", f"+noise={1 if noise else 0}", f"+seed={int(seed)}"]
    if trace:
        cmd.append(f"+trace={tfile}")
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    text = p.stdout + p.stderr
    with open(os.path.join(folder, "model_run.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    if p.returncode != 0 or "fatal" in text.lower() or "error" in text.lower():
        raise ModelError(f"model run failed ({p.returncode}): {text.strip()[-2000:]}")
    if not os.path.exists(ofile):
        raise ModelError(f"model run wrote no {ofile}")
    codes = read_codes(ofile, len(vin))
    if not trace:
        return codes
    rec = np.loadtxt(tfile, ndmin=2)
    if rec.shape != (len(vin), 5) or not np.array_equal(rec[:, 0], np.arange(len(vin))):
        raise ModelError(f"{tfile}: {rec.shape[0]} trace lines for {len(vin)} samples")
    return codes, rec[:, 1:]


def agree(params, vin, codes_transistor, dvdt=None, folder=None):
    """Largest |model code - transistor code| (LSB) on the same samples, the model without noise.

    codes_transistor[i] is the transistor converter's code of the sample vin[i] (aligned by its
    latency, as benches/ramp.py reads them); the model's codes come aligned the same way. dvdt
    defaults to zero: on a slow ramp (0.8 LSB a cycle, about 10 uV/ns) the input switch's
    tracking term is far below an LSB. folder defaults to a fresh temporary folder (under
    $SIGNOFF_DIR when set), removed afterwards."""
    vin = np.asarray(vin, dtype=float).ravel()
    ct = np.asarray(codes_transistor).ravel()
    if ct.shape != vin.shape:
        raise ModelError(f"agree: {len(vin)} samples and {len(ct)} transistor codes")
    if not np.all((ct >= 0) & (ct <= 255) & (ct == np.round(ct))):
        raise ModelError("agree: a transistor code is not an integer in 0..255")
    slopes = np.zeros_like(vin) if dvdt is None else np.asarray(dvdt, dtype=float).ravel()
    if folder is None:
        with tempfile.TemporaryDirectory(dir=os.environ.get("SIGNOFF_DIR")) as tmp:
            cm = convert(params, vin, slopes, False, 0, tmp)
    else:
        cm = convert(params, vin, slopes, False, 0, folder)
    return float(np.max(np.abs(cm - ct.astype(int))))


def main():
    """python3 model/run.py PARAMS.json INPUT FOLDER [noise seed]: INPUT holds 'vin dvdt' lines;
    prints 'INDEX CODE' lines."""
    if len(sys.argv) not in (4, 6):
        raise SystemExit(main.__doc__)
    params = json.load(open(sys.argv[1]))
    x = np.loadtxt(sys.argv[2], ndmin=2)
    noise = len(sys.argv) == 6 and sys.argv[4] not in ("0", "off", "false")
    seed = int(sys.argv[5]) if len(sys.argv) == 6 else 0
    codes = convert(params, x[:, 0], x[:, 1], noise, seed, sys.argv[3])
    for i, c in enumerate(codes):
        print(i, c)


if __name__ == "__main__":
    main()
