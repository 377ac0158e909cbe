# ==============================================================================
# test_fit.py: known-answer tests of the fit's Python parts
# ==============================================================================
"""Cases in tests/cases/ (make_fit_cases.py); no ngspice."""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EXPECTED = json.load(open(os.path.join(CASES, "fit_expected.json")))


def load(name):
    return np.genfromtxt(os.path.join(CASES, name), delimiter=",", skip_header=1, names=True)


def test_static_fit():
    c = load("fit_static.csv")
    g, r, vos, rms = fit.fit_static(c["vin"], c["d"], c["res"])
    e = EXPECTED["fit_static"]
    assert g == pytest.approx(e["g"], abs=1e-9)
    assert r == pytest.approx(e["r"], abs=1e-9)
    assert vos == pytest.approx(e["vos"], abs=1e-9)
    assert rms < 1e-9


def test_static_fit_needs_every_digit():
    c = load("fit_static.csv")
    keep = c["d"] != 0
    with pytest.raises(ValueError):
        fit.fit_static(c["vin"][keep], c["d"][keep], c["res"][keep])


def test_settling_fit():
    c = load("fit_settle.csv")
    waves, targets = [], []
    for w in np.unique(c["wave"]):
        sel = c["wave"] == w
        waves.append((c["t_ns"][sel], c["v"][sel]))
        targets.append(float(c["target"][sel][0]))
    v0, tau, slew, rms, step = fit.fit_settling(waves, targets)
    e = EXPECTED["fit_settle"]
    assert v0 == pytest.approx(e["v0"], abs=1e-6)
    assert tau == pytest.approx(e["tau_ns"], rel=1e-4)
    assert slew == pytest.approx(e["slew_v_per_ns"], rel=1e-4)
    assert rms < 1e-6


def test_trip_from_bisection_record():
    c = load("fit_trip_good.csv")
    trip, width = fit.trips_from_record(list(zip(c["x"], c["above"] > 0)))
    e = EXPECTED["fit_trip_good"]
    assert width == pytest.approx(e["bracket"], abs=1e-12)
    assert abs(trip - e["trip"]) <= width / 2
    assert trip == pytest.approx((e["lo"] + e["hi"]) / 2, abs=1e-12)


@pytest.mark.parametrize("case", ["fit_trip_never", "fit_trip_order"])
def test_trip_record_failures(case):
    c = load(case + ".csv")
    with pytest.raises(ValueError):
        fit.trips_from_record(list(zip(c["x"], c["above"] > 0)))


def test_dist_fit():
    c = load("fit_dist.csv")
    coef, rms = fit.fit_dist(c["vin"], c["dvdt"], c["err"], c["d"])
    for k, v in EXPECTED["fit_dist"].items():
        assert coef[k] == pytest.approx(v, rel=1e-6, abs=1e-12)
    assert rms < 1e-12


def test_settings_rewrite_only_integration():
    text = "\n".join(["* deck", fit.GEAR, ".control", "tran 1n 1991.5n 0 5n", "tran 0.2n 84n 0 2n", ".endc"])
    ref = fit.with_setting(text, *fit.SETTINGS[-1][1:])
    assert ref == text
    first = fit.with_setting(text, *fit.SETTINGS[0][1:]).split("\n")
    assert first[1] == ".option method=gear"
    assert first[3] == "tran 1n 1991.5n 0 2n" and first[4] == "tran 0.2n 84n 0 2n"
