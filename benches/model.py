"""model: SNDR, DNL and missing codes of the real-number model, fitted at this run's corner and
mismatch sample (command bench; the specification's sndr, dnl and missing_codes rows).

1. The fit: model.fit.fit($SIGNOFF_DIR) simulates the stage cells at this corner and sample (the
   signoff tool's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; under mismatch each of the six stages and
   the flash takes its own draw) and returns the model's parameters (params.json there). It raises
   when a simulation or a fit fails, and so does this bench.
2. The model (model/balsa_model.sv: six stages, the flash and rtl/balsa_logic.sv, run by
   model/run.py in Icarus, in $SIGNOFF_DIR/model) converts two records, with its noise draws on:
   - a -1 dBFS sine (0.4456 V peak differential) at 2039/4096 of the sample rate (1.5085 MHz,
     near Nyquist; 2039 is odd, so the 4096 samples hold 2039 whole periods and every sample
     falls on its own phase), each sample with the input's slope at its instant for the input
     switch's tracking term: SNDR by balsa.measure.sndr_db (no window: coherent);
   - a slow ramp from -0.53 to +0.53 V differential, 7.7 LSB beyond full scale at each end so
     that codes 0 and 255 occur under the converter's offset and gain error: 32 x 272 = 8704
     samples, 32 a code on average (at least 16 asked): DNL by balsa.measure.max_abs_dnl (end
     codes left out) and missing codes by balsa.measure.missing_codes (0..255).
   The noise seed is fixed by the run's mismatch sample (SIGNOFF_SEED, 0 when nominal): the sine
   draws from 2 s + 1 and the ramp from 2 s + 2, so a run repeats its codes.

Prints the figures sndr_db, dnl_lsb and missing_codes, each once and each checked before it is
printed (a record of the wrong length, a code out of range or a figure that is not finite fails
the bench); the source of the stretch row's figure; one summary line of the parameters a stage;
the CPU time of the fit and of the model. Exits non-zero if anything failed.
"""
import contextlib
import os
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from balsa import measure  # noqa: E402
from model import run  # noqa: E402

PERIOD_NS = 330.0
LSB = 1.0 / 256
SINE_N = 4096
SINE_BIN = 2039
SINE_AMP = 0.5 * 10 ** (-1 / 20)       # -1 dBFS of the 1 V peak-to-peak differential full scale
RAMP_SPAN = (-0.53, 0.53)
RAMP_HITS = 32
RAMP_N = RAMP_HITS * 272               # 1.06 V is 271.4 LSB


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def sine_record():
    """The sine's samples (V) and slopes (V/ns) at stage 1's sampling instants."""
    ph = 2 * np.pi * SINE_BIN * np.arange(SINE_N) / SINE_N
    w = 2 * np.pi * SINE_BIN / SINE_N / PERIOD_NS   # rad/ns
    return SINE_AMP * np.sin(ph), SINE_AMP * w * np.cos(ph)


def ramp_record():
    v = np.linspace(RAMP_SPAN[0], RAMP_SPAN[1], RAMP_N)
    return v, np.full(RAMP_N, (RAMP_SPAN[1] - RAMP_SPAN[0]) / (RAMP_N - 1) / PERIOD_NS)


def checked_codes(codes, n, what):
    codes = np.asarray(codes)
    if codes.shape != (n,) or not np.all((codes >= 0) & (codes <= 255)):
        raise RuntimeError(f"{what}: {codes.shape} codes for {n} samples, or a code outside 0..255")
    return codes.astype(int)


def finite(x, what):
    if not np.isfinite(x):
        raise RuntimeError(f"{what} is not finite: {x}")
    return x


def summary(params):
    """One line a stage and one for the flash (no 'name = number' in them: they are not figures)."""
    lines = [f"parameters: {params.get('source', '?')} at {params.get('corner', '?')}, mismatch seed "
             f"{params.get('seed', '?')}; amplify window {params['t_amp_ns']:.1f} ns"]
    for k, s in enumerate(params["stages"], 1):
        d = s["dist"]
        lines.append(
            f"  stage {k}: g {s['g']:.5f}, r {s['r'] * 1e3:.2f} mV, vos {s['vos'] * 1e3:+.3f} mV, "
            f"v0 {s['v0'] * 1e3:+.1f} mV, tau {s['tau_ns']:.2f} ns, slew {s['slew_v_per_ns']:.4f} V/ns, "
            f"trips {s['cmp_hi'] * 1e3:+.1f} / {s['cmp_lo'] * 1e3:+.1f} mV, noise {s['noise_v'] * 1e3:.3f} mV rms "
            f"(estimate from .noise)"
            + (f", switch a2 {d['a2']:.3g}/V a3 {d['a3']:.3g}/V^2 delay {d['tau_ns'] * 1e3:.2f} ps "
               f"({d['tau_a1'] * 1e3:+.3g} ps/V, {d['tau_a2'] * 1e3:+.3g} ps/V^2)" if k == 1 else ""))
    lines.append("  flash: trips " + " / ".join(f"{t * 1e3:+.1f}" for t in params["flash"]["trips"]) + " mV")
    return lines


def figures(params, folder, mseed):
    """Runs the model's two records in folder and prints the figures; mseed is the run's mismatch
    sample (0 nominal), from which the noise seeds are taken. Returns the figures."""
    for line in summary(params):
        print(line)
    c0 = cpu_children()
    v, dv = sine_record()
    sine = checked_codes(run.convert(params, v, dv, True, 2 * mseed + 1, folder), SINE_N, "sine")
    c1 = cpu_children()
    v, dv = ramp_record()
    ramp = checked_codes(run.convert(params, v, dv, True, 2 * mseed + 2, folder), RAMP_N, "ramp")
    c2 = cpu_children()
    if len(np.unique(sine)) < 200:
        raise RuntimeError(f"sine: only {len(np.unique(sine))} distinct codes: not a full-scale sine")
    sndr = finite(measure.sndr_db(sine, signal_bin=SINE_BIN), "sndr_db")
    dnl = finite(measure.max_abs_dnl(ramp), "dnl_lsb")
    missing = int(measure.missing_codes(ramp))
    print(f"model cost: sine {c1 - c0:.2f} CPU-s ({SINE_N} samples), ramp {c2 - c1:.2f} CPU-s ({RAMP_N} samples), "
          "Icarus with its compile")
    print(f"ramp: codes {ramp.min()} to {ramp.max()}, {RAMP_N / ((RAMP_SPAN[1] - RAMP_SPAN[0]) / LSB):.1f} samples an LSB")
    print(f"sndr_db = {sndr:.2f}")
    print(f"stretch row sndr_stretch (at least 47 dB) judges the same figure; its source: the model, "
          f"fitted from the {params.get('source', '?')} at {params.get('corner', '?')}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes = {missing}")
    return {"sndr_db": sndr, "dnl_lsb": dnl, "missing_codes": missing}


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not workdir or not corner:
        raise SystemExit("model: run under signoff (SIGNOFF_DIR and SIGNOFF_CORNER are not set)")
    mseed = int(os.environ.get("SIGNOFF_SEED") or 0)
    from model.fit import fit
    c0, t0 = cpu_children(), time.time()
    # What the fit prints goes to its own log, so that no line of it is read as this bench's figure.
    with open(os.path.join(workdir, "fit_stdout.log"), "w") as log, contextlib.redirect_stdout(log):
        params = fit(workdir)
    print(f"fit cost: {cpu_children() - c0:.1f} CPU-s of its simulations, {time.time() - t0:.0f} s of wall time")
    if params.get("corner") != corner or int(params.get("seed") or 0) != mseed:
        raise RuntimeError(f"the fit's parameters are of {params.get('corner')}, seed {params.get('seed')}; "
                           f"this run is {corner}, seed {mseed}")
    figures(params, os.path.join(workdir, "model"), mseed)


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed fit, simulation or check fails the bench, loudly
        print(f"model: failed: {type(e).__name__}: {e}")
        raise
