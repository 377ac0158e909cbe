# ==============================================================================
# test_measure.py: balsa.measure on cases of known answer
# ==============================================================================
"""The cases in tests/cases/, written by make_cases.py with their answers."""
import json
import os

import numpy as np
import pytest

from balsa import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
EXPECTED = json.load(open(os.path.join(CASES, "expected.json")))


def load(name):
    return np.genfromtxt(os.path.join(CASES, name), delimiter=",", skip_header=1, names=True)


@pytest.mark.parametrize("case", ["ramp_ideal", "ramp_missing100"])
def test_ramp(case):
    codes = load(case + ".csv")["code"].astype(int)
    assert measure.missing_codes(codes) == EXPECTED[case]["missing"]
    assert measure.max_abs_dnl(codes) == pytest.approx(EXPECTED[case]["max_dnl"], abs=1e-9)


def test_sine():
    codes = load("sine_ideal.csv")["code"]
    e = EXPECTED["sine_ideal"]
    assert abs(measure.sndr_db(codes) - e["sndr_db"]) < e["tol_db"]


@pytest.mark.parametrize("case", ["wake_good", "wake_bad"])
def test_wake(case):
    d = load(case + ".csv")
    e = EXPECTED[case]
    got = measure.wake_cycles(e["t_pd"], e["period"], d["t"], d["code"].astype(int), e["settled"])
    assert got == pytest.approx(e["cycles"], abs=1e-6)


@pytest.mark.parametrize("case", ["wake_check_good", "wake_check_stuck", "wake_check_drift",
                                  "wake_check_short", "wake_check_edge"])
def test_wake_code_check(case):
    codes = np.atleast_1d(load(case + ".csv")["code"]).astype(int)
    e = EXPECTED[case]
    ok, settled, ideal, _ = measure.wake_code_check(e["vin"], codes)
    assert ideal == e["ideal"]
    assert ok == e["ok"]
    assert settled == e["settled"]


def test_ideal_code_ends():
    assert measure.ideal_code(-0.6) == 0
    assert measure.ideal_code(+0.6) == 255
    assert measure.ideal_code(0.0 + 0.5 / 256) == 128


def test_edges_and_codes():
    # A 1.8 V square wave falling at 10 ns and 30 ns; bits read there.
    t = np.linspace(0, 40e-9, 4001)
    clk = np.where((t % 20e-9) < 10e-9, 1.8, 0.0)
    clk = np.convolve(clk, np.ones(11) / 11, mode="same")
    edges = measure.falling_edges(t, clk, 0.9)
    assert edges[0] == pytest.approx(10e-9, abs=0.05e-9)
    bits = [np.full_like(t, 1.8) if k in (0, 7) else np.zeros_like(t) for k in range(8)]
    tt, cc = measure.codes_at_edges(t, bits, np.full_like(t, 1.8), edges[:1], 0.9)
    assert list(cc) == [129]


def test_missing_codes_empty_record_counts_all():
    assert measure.missing_codes(np.array([0, 255])) == 254


@pytest.mark.parametrize("case", ["flash_trip_good", "flash_trip_order"])
def test_trip_error(case):
    d = load(case + ".csv")
    e = EXPECTED[case]
    lo, hi, err = measure.trip_error(d["residue"], d["bit"].astype(int), e["nominal"], e["window"])
    assert lo == pytest.approx(e["lo"], abs=1e-9)
    assert hi == pytest.approx(e["hi"], abs=1e-9)
    if e["err"] is None:
        assert err is None
    else:
        assert err == pytest.approx(e["err"], abs=1e-9)


def test_sparkles():
    d = load("ramp_sparkle.csv")
    got = measure.sparkles(d["vin"], d["code"].astype(int))
    assert list(got) == EXPECTED["ramp_sparkle"]["index"]


# ---- SNDR, DNL, INL, wake time; garbled records fail ----

@pytest.mark.parametrize("case", ["sine_hd3", "sine_hd3_small", "sine_noise"])
def test_sndr_known(case):
    codes = load(case + ".csv")["code"]
    e = EXPECTED[case]
    assert measure.sndr_db(codes) == pytest.approx(e["sndr_db"], abs=e["tol_db"])
    # the signal bin named gives the same figure
    assert measure.sndr_db(codes, signal_bin=1021) == pytest.approx(e["sndr_db"], abs=e["tol_db"])


def test_sndr_wrong_bin_is_not_the_figure():
    # Naming the spur's bin (1033) as the signal turns the figure negative: the sign matters.
    codes = load("sine_hd3.csv")["code"]
    assert measure.sndr_db(codes, signal_bin=1033) < -30


@pytest.mark.parametrize("case", ["dnl_up", "dnl_down"])
def test_dnl_inl_known(case):
    codes = load(case + ".csv")["code"].astype(int)
    e = EXPECTED[case]
    dnl = measure.dnl_from_histogram(codes)
    inl = measure.inl_from_histogram(codes)
    for code, v in e["dnl"].items():
        assert dnl[int(code) - 1] == pytest.approx(v, abs=1e-9)
    for code, v in e["inl"].items():
        assert inl[int(code) - 1] == pytest.approx(v, abs=1e-9)
    assert measure.max_abs_dnl(codes) == pytest.approx(e["max_dnl"], abs=1e-9)
    assert measure.missing_codes(codes) == e["missing"]


@pytest.mark.parametrize("case", ["wake_late", "wake_bad_last"])
def test_wake_more(case):
    d = load(case + ".csv")
    e = EXPECTED[case]
    got = measure.wake_cycles(e["t_pd"], e["period"], d["t"], d["code"].astype(int), e["settled"])
    assert got == pytest.approx(e["cycles"], abs=1e-6)


@pytest.mark.parametrize("case", ["garbled_range", "garbled_negative", "garbled_nan", "garbled_fraction"])
def test_garbled_codes_fail(case):
    codes = np.atleast_1d(load(case + ".csv")["code"])
    with pytest.raises(ValueError):
        measure.missing_codes(codes)
    with pytest.raises(ValueError):
        measure.max_abs_dnl(codes)


def test_garbled_sine_fails():
    codes = np.array(load("sine_hd3.csv")["code"])
    codes[100] = np.nan
    with pytest.raises(ValueError):
        measure.sndr_db(codes)
    with pytest.raises(ValueError):
        measure.sndr_db(codes[:8])
    with pytest.raises(ValueError):
        measure.sndr_db(np.full(64, 128.0))


@pytest.mark.parametrize("case", ["garbled_wake_early", "garbled_wake_order"])
def test_garbled_wake_fails(case):
    d = load(case + ".csv")
    e = EXPECTED["garbled_wake"]
    with pytest.raises(ValueError):
        measure.wake_cycles(e["t_pd"], e["period"], d["t"], d["code"].astype(int), e["settled"])


def test_wake_lengths_must_match():
    d = load("wake_good.csv")
    with pytest.raises(ValueError):
        measure.wake_cycles(1.0e-6, 330e-9, d["t"][:2], d["code"].astype(int), 200)
