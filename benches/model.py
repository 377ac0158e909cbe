# ==============================================================================
# model.py: the model's SNDR, DNL and missing codes
# ==============================================================================
"""Fits the model at this run's corner and sample, then prints sndr_db (sine, noise draws on),
dnl_lsb, dnl_floor_lsb and missing_codes (ramp, noise draws off); exits non-zero on any failure."""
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
# sine: -1 dBFS at 2039/4096 fs (1.5085 MHz), coherent, every sample its own phase
SINE_N = 4096
SINE_BIN = 2039
SINE_AMP = 0.5 * 10 ** (-1 / 20)
# ramp: 7.7 LSB past each end, so codes 0 and 255 occur under offset and gain error
RAMP_SPAN = (-0.53, 0.53)
RAMP_HITS = 32
RAMP_N = RAMP_HITS * 272               # 32.08 samples an LSB: not a whole number, so the
                                       # floor shows the histogram's resolution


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


def static_codes(params, folder):
    """The ramp's codes with the noise draws off: the transfer alone."""
    v, dv = ramp_record()
    return checked_codes(run.convert(params, v, dv, False, 0, folder), RAMP_N, "ramp")


def figures(params, folder, mseed):
    """Runs the sine (noise seed 2 mseed + 1), the ramp and the ideal converter's ramp in folder;
    prints and returns the figures, and the ramp's DNL a code (key 'dnl', codes 1..254)."""
    for line in summary(params):
        print(line)
    c0 = cpu_children()
    v, dv = sine_record()
    sine = checked_codes(run.convert(params, v, dv, True, 2 * mseed + 1, folder), SINE_N, "sine")
    c1 = cpu_children()
    ramp = static_codes(params, folder)
    c2 = cpu_children()
    ideal = static_codes(run.ideal_params(), folder)
    c3 = cpu_children()
    if len(np.unique(sine)) < 200:
        raise RuntimeError(f"sine: only {len(np.unique(sine))} distinct codes: not a full-scale sine")
    sndr = finite(measure.sndr_db(sine, signal_bin=SINE_BIN), "sndr_db")
    dnl_k = measure.dnl_from_histogram(ramp)
    dnl = finite(float(np.max(np.abs(dnl_k))), "dnl_lsb")
    floor = finite(measure.max_abs_dnl(ideal), "dnl_floor_lsb")
    missing = int(measure.missing_codes(ramp))
    worst = 1 + int(np.argmax(np.abs(dnl_k)))
    print(f"model cost: sine {c1 - c0:.2f} CPU-s ({SINE_N} samples), ramp {c2 - c1:.2f} CPU-s, "
          f"ideal ramp {c3 - c2:.2f} CPU-s ({RAMP_N} samples each), Icarus with its compile")
    print(f"ramp, noise draws off: codes {ramp.min()} to {ramp.max()}, "
          f"{RAMP_N / ((RAMP_SPAN[1] - RAMP_SPAN[0]) / LSB):.2f} samples an LSB; "
          f"largest |DNL| {dnl:.4f} LSB (code {worst}) against the method's floor {floor:.4f} LSB "
          f"(the ideal converter on the same ramp)")
    print(f"sndr_db = {sndr:.2f}")
    print(f"stretch row sndr_stretch (at least 47 dB) judges the same figure; its source: the model, "
          f"fitted from the {params.get('source', '?')} at {params.get('corner', '?')}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"dnl_floor_lsb = {floor:.4f}")
    print(f"missing_codes = {missing}")
    return {"sndr_db": sndr, "dnl_lsb": dnl, "dnl_floor_lsb": floor, "missing_codes": missing,
            "dnl": dnl_k}


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not workdir or not corner:
        raise SystemExit("model: run under signoff (SIGNOFF_DIR and SIGNOFF_CORNER are not set)")
    mseed = int(os.environ.get("SIGNOFF_SEED") or 0)
    from model.fit import fit
    c0, t0 = cpu_children(), time.time()
    # the fit's own prints: to its log, never read as figures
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
    except Exception as e:  # any failure fails the bench
        print(f"model: failed: {type(e).__name__}: {e}")
        raise
