# ==============================================================================
# test_model.py: the real-number model and its bench, known answers
# ==============================================================================
"""Icarus through model/run.py, no ngspice. Parameters chosen by hand (params_ideal.json,
params_nominal.json) or written by make_cases.py; each answer from the model's equations."""
import copy
import json
import math
import os

import numpy as np
import pytest

from model import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LSB = 1.0 / 256


def params(name):
    return json.load(open(os.path.join(CASES, name)))


def centres(k):
    """The input at the centre of code k of an ideal 8-bit quantiser (V differential)."""
    return (np.asarray(k) + 0.5) * LSB - 0.5


def test_ideal_codes_in_any_order(tmp_path):
    # Every code's centre once, in a shuffled order: the ideal converter reads code k for each,
    # aligned to its own sample (a latency error would shift the whole record).
    k = np.random.default_rng(1).permutation(256)
    codes = run.convert(params("params_ideal.json"), centres(k), np.zeros(256), False, 0, str(tmp_path))
    assert np.array_equal(codes, k)


def test_stage1_offset_moves_one_lsb(tmp_path):
    # Stage 1's residue offset vos = 2 LSB = 7.8125 mV is vos / g = 1 LSB at the input: every code
    # centre reads the next code up (codes 0..250 taken, away from the top end).
    p = params("params_ideal.json")
    p["stages"][0]["vos"] = 2 * LSB
    k = np.arange(251)
    codes = run.convert(p, centres(k), np.zeros(len(k)), False, 0, str(tmp_path))
    assert np.array_equal(codes, k + 1)


def test_settling_exponential_and_slew(tmp_path):
    # Stage 1 from v0 = 0 over t_amp = 150 ns with tau = 10 ns and slew 0.01 V/ns (slew tau = 0.1 V):
    #  vs = +0.02 V, d = 0:  target 0.04 V, within slew tau: 0.04 (1 - exp(-15))
    #  vs = +0.10 V, d = 0:  target 0.20 V, slews for (0.2 - 0.1) / 0.01 = 10 ns: 0.2 - 0.1 exp(-14)
    #  vs = -0.40 V, d = -1: target -0.8 + 0.5 = -0.3 V, slews 20 ns: -0.3 + 0.1 exp(-13)
    #  vs = +0.40 V, d = +1: target +0.3 V, then slew 0.001 V/ns (slew tau 0.01 V): slews for
    #                        0.29 / 0.001 = 290 ns > 150 ns: 0.001 x 150 = 0.15 V
    p = params("params_ideal.json")
    p["stages"][0].update(tau_ns=10.0, slew_v_per_ns=0.01)
    vin = np.array([0.02, 0.10, -0.40])
    _, rec = run.convert(p, vin, np.zeros(3), False, 0, str(tmp_path / "a"), trace=True)
    assert np.array_equal(rec[:, 1], [0, 0, -1])
    assert rec[:, 2] == pytest.approx([0.04, 0.2, -0.3], abs=1e-12)
    want = [0.04 * (1 - math.exp(-15)), 0.2 - 0.1 * math.exp(-14), -0.3 + 0.1 * math.exp(-13)]
    assert rec[:, 3] == pytest.approx(want, abs=1e-9)
    p["stages"][0]["slew_v_per_ns"] = 0.001
    _, rec = run.convert(p, [0.40], [0.0], False, 0, str(tmp_path / "b"), trace=True)
    assert rec[0, 1] == 1
    assert rec[0, 3] == pytest.approx(0.15, abs=1e-9)


def test_input_switch_terms(tmp_path):
    # sampled = vin + a2 vin^2 + a3 vin^3 - (tau + tau_a1 vin + tau_a2 vin^2) dvdt, stage 1:
    # a2 = 0.1/V, a3 = 0.2/V^2, tau = 0.5 ns, tau_a1 = 0.1 ns/V, tau_a2 = 0.2 ns/V^2
    #  vin = 0.2 V, dvdt = 0.01 V/ns: 0.2 + 0.004 + 0.0016 - (0.5 + 0.02 + 0.008) 0.01 = 0.20032
    #  vin = -0.3 V, dvdt = -0.02 V/ns: -0.3 + 0.009 - 0.0054 - (0.5 - 0.03 + 0.018)(-0.02) = -0.28664
    p = params("params_ideal.json")
    p["stages"][0]["dist"] = {"a2": 0.1, "a3": 0.2, "tau_ns": 0.5, "tau_a1": 0.1, "tau_a2": 0.2}
    _, rec = run.convert(p, [0.2, -0.3], [0.01, -0.02], False, 0, str(tmp_path), trace=True)
    assert rec[:, 0] == pytest.approx([0.20032, -0.28664], abs=1e-12)


def test_comparator_trips(tmp_path):
    # Stage 1's trips moved to +100 / -150 mV: 110 mV now reads d = +1 and -140 mV d = 0.
    p = params("params_ideal.json")
    p["stages"][0].update(cmp_hi=0.100, cmp_lo=-0.150)
    _, rec = run.convert(p, [0.110, -0.140, 0.090], [0, 0, 0], False, 0, str(tmp_path), trace=True)
    assert np.array_equal(rec[:, 1], [1, 0, 0])


def test_noise_seeded(tmp_path):
    # Inputs on code transitions (k LSB - 0.5 V): any noise draw moves half of them. The same seed
    # gives the same codes, another seed other codes, and noise off the same codes at any seed.
    p = params("params_nominal.json")
    vin = np.arange(1, 256) * LSB - 0.5
    z = np.zeros(len(vin))
    a = run.convert(p, vin, z, True, 5, str(tmp_path))
    b = run.convert(p, vin, z, True, 5, str(tmp_path))
    c = run.convert(p, vin, z, True, 6, str(tmp_path))
    q0 = run.convert(p, vin, z, False, 5, str(tmp_path))
    q1 = run.convert(p, vin, z, False, 6, str(tmp_path))
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)
    assert np.array_equal(q0, q1)
    assert not np.array_equal(a, q0)


def test_agree(tmp_path):
    # The ideal converter against "transistor" codes equal to its own but for two samples, one 1
    # LSB up and one 3 LSB down: the largest difference is 3 LSB.
    k = np.arange(0, 256, 5)
    ct = k.copy()
    ct[3] += 1
    ct[7] -= 3
    assert run.agree(params("params_ideal.json"), centres(k), ct, folder=str(tmp_path)) == 3
    assert run.agree(params("params_ideal.json"), centres(k), k, folder=str(tmp_path)) == 0


def test_bad_params_raise(tmp_path):
    p = params("params_ideal.json")
    del p["stages"][2]["tau_ns"]
    with pytest.raises(run.ModelError):
        run.convert(p, [0.0], [0.0], False, 0, str(tmp_path))
    p = params("params_ideal.json")
    p["flash"]["trips"] = [0.0, -0.25, 0.25]
    with pytest.raises(run.ModelError):
        run.convert(p, [0.0], [0.0], False, 0, str(tmp_path))


@pytest.mark.parametrize("text", ["0 12\n1 13\n",              # no end line: the run stopped early
                                  "0 12\n0 13\nend 2\n",       # a sample twice
                                  "0 12\nend 1\n",             # a sample without its code
                                  "0 12\n1 x\nend 2\n",        # an unparsed line
                                  "0 12\n1 256\nend 2\n"])     # a code out of range
def test_bad_output_raises(tmp_path, text):
    f = tmp_path / "codes.txt"
    f.write_text(text)
    with pytest.raises(run.ModelError):
        run.read_codes(str(f), 2)


def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "model_bench", os.path.join(os.path.dirname(CASES), "..", "benches", "model.py"))
    b = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(b)
    return b


def test_bench_figures_ideal(tmp_path, capsys):
    # The bench's records through the ideal converter: SNDR of an ideal 8-bit quantiser at -1 dBFS,
    # 6.02 x 8 + 1.76 - 1 = 48.9 dB (within 0.5 dB for one 4096-sample record); the ramp's 8704
    # samples over 1.06 V are 32.08 an LSB, so each inner code gets 32 or 33 hits: |DNL| <= 1 / 32
    # + 0.01, the same figure as the floor; every code read.
    b = bench()
    f = b.figures(params("params_ideal.json"), str(tmp_path), 0)
    assert f["sndr_db"] == pytest.approx(48.9, abs=0.5)
    assert f["dnl_lsb"] <= 1 / 32 + 0.01
    assert f["dnl_lsb"] == f["dnl_floor_lsb"]
    assert f["missing_codes"] == 0
    out = capsys.readouterr().out
    figs = [l for l in out.splitlines() if " = " in l]
    assert [l.split(" = ")[0] for l in figs] == ["sndr_db", "dnl_lsb", "dnl_floor_lsb", "missing_codes"]


def test_floor_is_the_ideal_quantiser(tmp_path):
    # The floor's converter reads floor((vin + 0.5 V) / LSB) at every ramp sample.
    b = bench()
    v, _ = b.ramp_record()
    codes = b.static_codes(run.ideal_params(), str(tmp_path))
    assert np.array_equal(codes, np.clip(np.floor((v + 0.5) / LSB), 0, 255).astype(int))


@pytest.mark.parametrize("mseed", [0, 1, 2, 5])
def test_bench_dnl_narrow_code(tmp_path, mseed):
    # Code 160 0.3 LSB wide, 95 and 96 0.65 each (make_cases.py, narrow_code_case), noise 0.25 mV a
    # stage: DNL -0.698 at code 160 (-0.7 of its width, over the mean width 0.9945), whatever the
    # noise seed. Tolerance: a code's hits are its width times h = 32.08 samples an LSB, give or
    # take one sample, 1 / (h x mean) = 0.0314 LSB; the mean over 254 codes moves by one sample
    # more at most (2 / 254 of that). With the ramp's noise draws on (seed 2 mseed + 2, own run of
    # this case) code 160 read -0.655 to -0.718 and codes 95 and 96 -0.279 to -0.435, mseed 0..5.
    b = bench()
    e = json.load(open(os.path.join(CASES, "expected.json")))["dnl_narrow160"]
    f = b.figures(params("params_narrow160.json"), str(tmp_path), mseed)
    h = b.RAMP_N / ((b.RAMP_SPAN[1] - b.RAMP_SPAN[0]) / LSB)
    tol = (1 + 2 / 254) / (h * (254 - 1.4) / 254)
    dnl = f["dnl"]
    assert dnl[160 - 1] == pytest.approx(e["dnl"]["160"], abs=tol)
    assert dnl[160 - 1] == pytest.approx(-0.7, abs=tol)
    for code, want in e["dnl"].items():
        assert dnl[int(code) - 1] == pytest.approx(want, abs=tol)
    others = np.delete(dnl, [int(c) - 1 for c in e["dnl"]])
    assert np.max(np.abs(others - e["dnl_other"])) <= tol
    assert f["dnl_lsb"] == pytest.approx(abs(dnl[160 - 1]))
    assert f["missing_codes"] == e["missing"]


def test_ramp_has_no_noise_draws(tmp_path):
    # The same transfer at two noise seeds: the same ramp histogram; the sine's SNDR differs.
    b = bench()
    p = params("params_narrow160.json")
    a = b.figures(p, str(tmp_path / "a"), 1)
    c = b.figures(p, str(tmp_path / "c"), 2)
    assert np.array_equal(a["dnl"], c["dnl"])
    assert a["sndr_db"] != c["sndr_db"]
