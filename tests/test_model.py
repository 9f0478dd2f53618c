"""Known-answer tests of the real-number model and of the model bench's fit."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import synth  # noqa: E402

UNITS = synth.unit_counts()


def model_output(tmp_path, u1, **params):
    return bench.run_model(UNITS, params, np.asarray(u1, dtype=float), tmp_path)


def impulse(n=400, at=5):
    x = np.zeros(n)
    x[at] = 1.0
    return x


def tone_gain_db(tmp_path, freq, n=2000, settle=400):
    """Gain of the ideal model for a held input tone, coherent over the record."""
    t = np.arange(n + settle) / synth.FS
    u = np.sin(2 * math.pi * freq * t)
    y = model_output(tmp_path, u)
    phasor = np.exp(-2j * math.pi * freq * t[settle:])
    return 20 * math.log10(abs(np.sum(y[settle:] * phasor)) / abs(np.sum(u[settle:] * phasor)))


@pytest.mark.parametrize("freq", [50e3, synth.FC, 2.5e6])
def test_ideal_model_gives_the_ideal_hz(tmp_path, freq):
    num, den = synth.closed_form(UNITS)
    want = 20 * math.log10(abs(synth.response(num, den, [freq])[0]))
    assert abs(tone_gain_db(tmp_path, freq) - want) < 0.001


def test_ideal_model_matches_the_charge_equations(tmp_path):
    x = impulse()
    y = model_output(tmp_path, x)
    v2, _ = synth.Biquad(UNITS).run(x, x)
    assert np.abs(y - v2).max() < 1e-12


@pytest.mark.parametrize("gain", [2000.0, 1000.0])
def test_finite_gain_moves_fc_as_the_charge_equations_say(tmp_path, gain):
    x = impulse()
    f_ideal = synth.f3db(*synth.identify(model_output(tmp_path, x)[5:]))
    f_model = synth.f3db(*synth.identify(model_output(tmp_path, x, gain=gain)[5:]))
    v2, _ = synth.Biquad(UNITS, gain=(gain, gain)).run(x, x)
    f_charge = synth.f3db(*synth.identify(v2[5:]))
    assert f_model != f_ideal
    assert abs(f_model - f_charge) < 1e-6 * f_charge


def test_halved_gain_moves_fc_further(tmp_path):
    x = impulse()
    f = {a: synth.f3db(*synth.identify(model_output(tmp_path, x, gain=a)[5:])) for a in (2000.0, 1000.0)}
    f_ideal = synth.f3db(*synth.identify(model_output(tmp_path, x)[5:]))
    # the finite-gain error is first order in 1/A, so halving A about doubles the shift
    ratio = (f[1000.0] - f_ideal) / (f[2000.0] - f_ideal)
    assert 1.9 < ratio < 2.1


def test_incomplete_settling_matches_the_charge_equations(tmp_path):
    # linear settling (no slew limit) for 46 ns with a 10 ns and a 12 ns loop
    slow = dict(tau1_int=10e-9, tau2_int=12e-9, t_phi1=46e-9, t_phi2=46e-9)
    eps = (math.exp(-4.6), math.exp(-46 / 12))
    x = impulse()
    v2, _ = synth.Biquad(UNITS, settling=eps).run(x, x)
    assert np.abs(model_output(tmp_path, x, **slow) - v2).max() < 1e-12
    step = np.ones(300)
    assert abs(model_output(tmp_path, step, **slow)[-1] - 1.0) < 1e-9


def test_slew_limit_bites_only_on_large_steps(tmp_path):
    linear = dict(tau1_int=3e-9, tau2_int=3e-9, t_phi1=46e-9, t_phi2=46e-9)
    slewing = dict(linear, slew=5e6)
    small, large = 0.01 * impulse(), 2.0 * impulse()
    assert np.abs(model_output(tmp_path, small, **slewing) - model_output(tmp_path, small, **linear)).max() < 1e-12
    assert np.abs(model_output(tmp_path, large, **slewing) - model_output(tmp_path, large, **linear)).max() > 1e-3


def test_model_fails_without_a_unit_count(tmp_path):
    (tmp_path / "in.txt").write_text("0 0\n")
    result = subprocess.run([str(bench.MODEL), f"+in={tmp_path / 'in.txt'}", f"+out={tmp_path / 'out.txt'}",
                             "+ca=89"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+k1= is missing" in result.stdout


def test_fit_recovers_a_known_filter_with_offset():
    num, den = synth.closed_form(UNITS)
    u = np.zeros(32)
    u[9:15], u[15:21], u[21:26], u[26:] = 0.3, -0.2, 0.1, 0.4
    y = np.zeros_like(u)
    for n in range(len(u)):
        y[n] = 0.002 + sum(num[k] * u[n - k] for k in range(3) if n - k >= 0) \
            - sum(den[k] * y[n - k] for k in (1, 2) if n - k >= 0) + 0.002 * (den[1] + den[2])
    got_num, got_den, residual = bench.fit(y, u, 5)
    assert residual < 1e-12
    assert np.allclose(got_num, num, atol=1e-9) and np.allclose(got_den, den, atol=1e-9)
    assert abs(bench.f3db_khz(got_num, got_den) - synth.f3db(num, den) / 1e3) < 1e-6


def test_fit_refuses_a_short_record():
    with pytest.raises(bench.BenchError):
        bench.fit(np.zeros(10), np.zeros(10), 5)


def test_unstable_fit_is_an_error():
    with pytest.raises(bench.BenchError):
        bench.f3db_khz(np.array([1.0, 0, 0]), np.array([1.0, -2.5, 1.2]))
