"""Measurements on converter codes, as an analog designer reads them.

Every function takes plain numpy arrays and returns plain numbers; none of them reads files or
runs a simulator, so each is tested on cases of known answer (tests/test_measure.py).
"""
import numpy as np

NBITS = 8
NCODES = 1 << NBITS


def codes_at_edges(t, bits, dvalid, t_read, vth):
    """Codes read from waveforms at the read instants.

    t: time points; bits: list of NBITS waveforms, bit 0 first; dvalid: waveform;
    t_read: instants at which the outputs are read (CLK falling); vth: logic threshold.
    Returns (times, codes) of the instants at which DVALID is high.
    """
    t = np.asarray(t)
    out_t, out_c = [], []
    for tr in t_read:
        if tr < t[0] or tr > t[-1]:
            continue
        if np.interp(tr, t, dvalid) < vth:
            continue
        code = 0
        for k, b in enumerate(bits):
            if np.interp(tr, t, b) > vth:
                code |= 1 << k
        out_t.append(tr)
        out_c.append(code)
    return np.array(out_t), np.array(out_c, dtype=int)


def falling_edges(t, v, vth):
    """Times at which v falls through vth, by linear interpolation."""
    t = np.asarray(t)
    v = np.asarray(v)
    above = v > vth
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[idx] + (v[idx] - vth) * (t[idx + 1] - t[idx]) / (v[idx] - v[idx + 1])


def missing_codes(codes, lo=0, hi=NCODES - 1):
    """Number of codes in [lo, hi] that never occur."""
    seen = np.zeros(NCODES, dtype=bool)
    seen[np.asarray(codes, dtype=int)] = True
    return int(np.count_nonzero(~seen[lo:hi + 1]))


def dnl_from_histogram(codes):
    """DNL (LSB) of each inner code from a ramp's code histogram.

    The end codes 0 and NCODES-1 collect the overrange and are left out. Returns an array over
    codes 1..NCODES-2: hits / mean hits - 1 (a missing code reads -1).
    """
    h = np.bincount(np.asarray(codes, dtype=int), minlength=NCODES)[1:NCODES - 1].astype(float)
    if h.sum() == 0:
        raise ValueError("no inner code hit")
    return h / h.mean() - 1.0


def max_abs_dnl(codes):
    return float(np.max(np.abs(dnl_from_histogram(codes))))


def sndr_db(codes, signal_bin=None):
    """SNDR (dB) of a coherently sampled sine from its codes.

    The record holds a whole number of periods, so no window is used. The signal is the largest
    bin other than DC (or signal_bin); everything else but DC is noise and distortion.
    """
    x = np.asarray(codes, dtype=float)
    x = x - x.mean()
    spec = np.abs(np.fft.rfft(x)) ** 2
    spec[0] = 0.0
    k = int(np.argmax(spec)) if signal_bin is None else int(signal_bin)
    ps = spec[k]
    pn = spec.sum() - ps
    if pn <= 0:
        raise ValueError("no noise power: the record is not a quantised sine")
    return float(10.0 * np.log10(ps / pn))


def wake_cycles(t_pd, period, t_codes, codes, settled, tol=1):
    """Clock cycles from PD falling to the first DVALID code, if every DVALID code is good.

    t_pd: PD falling; t_codes, codes: the DVALID codes and the instants they were read;
    settled: the code the input settles to. Returns 99 when there is no DVALID code or when any
    DVALID code lies more than tol LSB from settled (the architecture's rule for this figure).
    """
    codes = np.asarray(codes, dtype=int)
    if len(codes) == 0:
        return 99.0
    if np.any(np.abs(codes - settled) > tol):
        return 99.0
    return float((t_codes[0] - t_pd) / period)
