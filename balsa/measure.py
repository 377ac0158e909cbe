# ==============================================================================
# measure.py: codes, missing codes, DNL, INL, SNDR, wake time
# ==============================================================================
"""Measurements on converter codes; plain arrays in, plain numbers out, no files, no simulator
(known answers in tests/test_measure.py and tests/cases/)."""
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


def checked_codes(codes):
    """The codes as an integer array, or ValueError for a record that is not one: empty, not one
    dimensional, not finite, not whole numbers, or outside 0..255 (a garbled read must fail, never
    index from the other end of a histogram)."""
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1 or c.size == 0:
        raise ValueError("no codes: an empty or misshapen record")
    if not np.all(np.isfinite(c)):
        raise ValueError("a code is not a number")
    if np.any(c != np.round(c)):
        raise ValueError("a code is not a whole number")
    if c.min() < 0 or c.max() > NCODES - 1:
        raise ValueError(f"a code lies outside 0..{NCODES - 1}")
    return c.astype(int)


def missing_codes(codes, lo=0, hi=NCODES - 1):
    """Number of codes in [lo, hi] that never occur."""
    seen = np.zeros(NCODES, dtype=bool)
    seen[checked_codes(codes)] = True
    return int(np.count_nonzero(~seen[lo:hi + 1]))


def dnl_from_histogram(codes):
    """DNL (LSB) of each inner code from a ramp's code histogram.

    The end codes 0 and NCODES-1 collect the overrange and are left out. Returns an array over
    codes 1..NCODES-2: hits / mean hits - 1 (a missing code reads -1). Resolution: on a ramp of h
    samples an LSB a code's hits are its width times h, give or take one: about 1/h LSB.
    """
    h = np.bincount(checked_codes(codes), minlength=NCODES)[1:NCODES - 1].astype(float)
    if h.sum() == 0:
        raise ValueError("no inner code hit")
    return h / h.mean() - 1.0


def max_abs_dnl(codes):
    """Largest |DNL| over the inner codes (LSB), whichever its sign."""
    return float(np.max(np.abs(dnl_from_histogram(codes))))


def inl_from_histogram(codes):
    """INL (LSB) at each inner code's upper transition, from a ramp's code histogram, end points
    fitted: the transition of code k lies at the sum of the inner codes' widths up to k, against
    the ideal k LSB; the line through the first and last inner transitions is taken out (the
    converter's offset and gain error, untrimmed but not a linearity error). Returns an array over
    codes 1..NCODES-2; its first and last values are 0 by construction."""
    dnl = dnl_from_histogram(codes)
    t = np.cumsum(dnl + 1.0)          # code k's upper transition, LSB from code 1's lower
    k = np.arange(1, len(t) + 1, dtype=float)
    err = t - k
    return err - (err[0] + (err[-1] - err[0]) * (k - k[0]) / (k[-1] - k[0]))


def sndr_db(codes, signal_bin=None):
    """SNDR (dB) of a coherently sampled sine from its codes.

    The record holds a whole number of periods, so no window is used. The signal is the largest
    bin other than DC (or signal_bin); everything else but DC is noise and distortion.
    """
    x = np.asarray(codes, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise ValueError("a sine record needs at least 16 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("a sample is not a number")
    x = x - x.mean()
    # one-sided: bins between DC and fs/2 doubled, fs/2 (even records) once
    spec = np.abs(np.fft.rfft(x)) ** 2
    spec[1:] *= 2.0
    if x.size % 2 == 0:
        spec[-1] /= 2.0
    spec[0] = 0.0
    k = int(np.argmax(spec)) if signal_bin is None else int(signal_bin)
    if not 0 < k < spec.size:
        raise ValueError("the signal bin lies outside the spectrum")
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
    if not period > 0:
        raise ValueError("the clock period must be positive")
    t_codes = np.asarray(t_codes, dtype=float)
    if t_codes.ndim != 1 or len(t_codes) != len(np.asarray(codes)):
        raise ValueError("one read instant a code, in one list")
    if len(t_codes) == 0:
        return 99.0
    codes = checked_codes(codes)
    if not np.all(np.isfinite(t_codes)) or not np.isfinite(t_pd):
        raise ValueError("a read instant is not a number")
    if np.any(np.diff(t_codes) <= 0):
        raise ValueError("the read instants are not in order")
    if t_codes[0] <= t_pd:
        raise ValueError("a DVALID code read before PD fell: the record is not a wake")
    if np.any(np.abs(codes - settled) > tol):
        return 99.0
    return float((t_codes[0] - t_pd) / period)


LSB = 1.0 / NCODES  # V: 1 V p-p differential full scale, offset binary
# wake code check: static error (LSB), derived in wake_code_check
WAKE_STATIC_LSB = 1
# wake code check: codes after the first before the settled one
WAKE_SETTLE_AFTER = 6


def ideal_code(vin):
    """Ideal offset-binary code of a differential input vin (V): floor((vin + 0.5) / LSB), 0..255.

    This is the code that six ideal 1.5-bit stages (thresholds +-125 mV, residue 2 x - (d - 1)
    0.5 V) and the 2-bit flash (thresholds -250, 0, +250 mV) give, summed with weights 2^(7-k) and
    1: their transitions lie at vin = k LSB - 0.5 V.
    """
    return int(min(NCODES - 1, max(0, np.floor((vin + 0.5) / LSB))))


def wake_code_check(vin, codes, static_lsb=WAKE_STATIC_LSB, settle_after=WAKE_SETTLE_AFTER):
    """Holds the DVALID codes of one wake run against the ideal code of its held input.

    vin: the held differential input (V); codes: the DVALID codes in the order read.
    Returns (ok, settled, ideal, worst):
      settled: the median of the codes from settle_after codes after the first on (so the code a
               run settles to is taken at least six codes after the first); None if the run has
               too few codes, and then ok is False;
      ideal:   ideal_code(vin);
      worst:   the largest |code - ideal| over every DVALID code;
      ok:      every DVALID code and the settled code within static_lsb + 1 LSB of ideal.
    The bound. A code is compared with an ideal quantiser, so a held input that lies near a
    transition may read the code on either side of it: 1 LSB. The rest is the untrimmed
    converter's static error, input-referred (1 LSB = 3.9 mV):
      - stage-1 residue error <= 0.2 % FS (the locked residue row) is 0.1 % FS at the input, and
        each later stage's share is halved again: <= 0.2 % FS = 0.51 LSB in all (gain error, finite
        OTA gain, reference and injection);
      - comparator offsets of the 1.5-bit stages are absorbed by redundancy up to +-125 mV; the
        flash's (3 sigma = 30 mV, the plan's sigma <= 10 mV) reach the input divided by 2^6:
        0.12 LSB;
      - the stage-1 OTA's offset, untrimmed, reaches the input at about 1/(2 beta) = 1.5 x: with
        an lvt 32/1 pair (sigma about 1 mV) under 0.5 LSB at 3 sigma.
    About 1 LSB in all, so static_lsb = 1 and a code may differ from the ideal by 2 LSB. A stage
    whose residue is lost reads far off: with every residue held at zero (WAKE stuck high) an
    input of +0.9 FS (ideal 243) gives stage 1's digit +1, every later digit 0 and the flash its
    middle, 191 or 192: 51 LSB away.
    """
    codes = np.asarray(codes, dtype=int)
    ideal = ideal_code(vin)
    if len(codes) == 0:
        return False, None, ideal, None
    worst = int(np.max(np.abs(codes - ideal)))
    tol = static_lsb + 1
    if len(codes) <= settle_after:
        return False, None, ideal, worst
    settled = int(np.median(codes[settle_after:]))
    ok = worst <= tol and abs(settled - ideal) <= tol
    return bool(ok), settled, ideal, worst


def trip_error(residues, bits, nominal, window):
    """A comparator's trip point from decisions on stepped inputs (the flash bench).

    Of the inputs within `window` of `nominal`, lo is the highest decided 0 and hi the lowest
    decided 1; the trip point lies between them. Returns (lo, hi, err) with err =
    max(|lo - nominal|, |hi - nominal|), the bound on the trip point's error at the step; or
    (lo, hi, None) when one side has no input, or when a 1 lies below a 0 (out of order)."""
    r = np.asarray(residues, dtype=float)
    b = np.asarray(bits, dtype=int)
    near = np.abs(r - nominal) <= window
    zeros, ones = r[near & (b == 0)], r[near & (b == 1)]
    if len(zeros) == 0 or len(ones) == 0:
        return (zeros.max() if len(zeros) else None, ones.min() if len(ones) else None, None)
    lo, hi = zeros.max(), ones.min()
    if lo > hi:
        return lo, hi, None
    return lo, hi, max(abs(lo - nominal), abs(hi - nominal))


def sparkles(vin, codes, tol=2):
    """Samples of a ramp more than tol LSB from the ramp around them: each code, in input order,
    against the median of the five samples centred on it. Returns their indices (input order)."""
    order = np.argsort(np.asarray(vin, dtype=float), kind="stable")
    cs = np.asarray(codes, dtype=float)[order]
    med = np.array([np.median(cs[max(0, i - 2):i + 3]) for i in range(len(cs))])
    return order[np.nonzero(np.abs(cs - med) > tol)[0]]
