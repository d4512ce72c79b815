import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from u0u1_fit import fit_sweep, fit_u0u1, threshold_estimate, triode_current  # noqa: E402


def test_triode_current_hand_value():
    # 0.5 V overdrive: (0.07 - 0.0098) / (1 + 0.1 + 0.025)
    assert triode_current(1.4, 0.14, 100e-6, 0.9, 0.2, 0.1) == pytest.approx(5.35111e-6, rel=1e-5)


@pytest.mark.parametrize("beta, vt, u0, u1", [
    (60e-6, 0.95, 0.245, 1.56e-3),
    (35e-6, 0.80, -0.9, 0.7),
    (120e-6, 1.05, 0.6, -0.15),
])
def test_recovers_known_parameters(beta, vt, u0, u1):
    vsg = np.linspace(vt + 0.1, 1.6, 120)
    current = triode_current(vsg, 0.14, beta, vt, u0, u1)
    fit = fit_u0u1(vsg, current, 0.14)
    assert fit.beta == pytest.approx(beta, rel=1e-6)
    assert fit.vt == pytest.approx(vt, abs=1e-6)
    assert fit.u0 == pytest.approx(u0, abs=1e-5)
    assert fit.u1 == pytest.approx(u1, abs=1e-5)
    assert fit.rms_pct < 1e-6


def test_recovers_with_per_point_vsd():
    vsg = np.linspace(1.0, 1.6, 80)
    vsd = 0.14 + 0.01 * np.sin(25 * vsg)
    current = triode_current(vsg, vsd, 50e-6, 0.9, 0.3, 0.05)
    fit = fit_u0u1(vsg, current, vsd)
    assert (fit.beta, fit.vt, fit.u0, fit.u1) == pytest.approx((50e-6, 0.9, 0.3, 0.05), rel=1e-6)


def test_noisy_data_stays_close_and_reports_error():
    rng = np.random.default_rng(7)
    vsg = np.linspace(1.0, 1.6, 121)
    current = triode_current(vsg, 0.14, 60e-6, 0.9, 0.245, 0.0) * (1 + 0.002 * rng.standard_normal(121))
    fit = fit_u0u1(vsg, current, 0.14)
    assert fit.beta == pytest.approx(60e-6, rel=0.03)
    assert fit.vt == pytest.approx(0.9, abs=0.01)
    assert fit.u0 == pytest.approx(0.245, abs=0.05)
    assert fit.rms_pct == pytest.approx(0.2, rel=0.2)


def test_threshold_of_constant_mobility_line():
    vsg = np.linspace(0.0, 1.6, 321)
    current = np.maximum(triode_current(vsg, 0.14, 50e-6, 0.85), 0) + 1e-12
    assert threshold_estimate(vsg, current, 0.14) == pytest.approx(0.85, abs=1e-6)


def test_sweep_fit_starts_above_threshold():
    vsg = np.linspace(0.0, 1.6, 321)
    above = triode_current(vsg, 0.14, 50e-6, 0.85, 0.3, 0.1)
    # An exponential toe below the threshold, which the fit must leave out
    current = np.where(vsg > 0.95, above, 1e-9 * np.exp((vsg - 0.95) / 0.04))
    fit, used = fit_sweep(vsg, current)
    assert vsg[used].min() >= 0.85 + 0.1 - 1e-9
    assert vsg[used].max() == pytest.approx(1.6)
    assert (fit.beta, fit.vt, fit.u0, fit.u1) == pytest.approx((50e-6, 0.85, 0.3, 0.1), rel=1e-6)


@pytest.mark.parametrize("vsg, current, vsd", [
    (np.linspace(1, 1.6, 5), np.linspace(1, 5, 5) * 1e-6, 0.14),
    (np.linspace(1, 1.6, 10), np.linspace(1, 5, 9) * 1e-6, 0.14),
    (np.linspace(1, 1.6, 10), np.linspace(1, 5, 10) * 1e-6, np.full(9, 0.14)),
    (np.linspace(1, 1.6, 10), np.r_[np.linspace(1, 5, 9), np.nan] * 1e-6, 0.14),
    (np.linspace(1, 1.6, 10), np.linspace(-1, 5, 10) * 1e-6, 0.14),
    (np.linspace(1, 1.6, 10), np.linspace(1, 5, 10) * 1e-6, -0.14),
])
def test_bad_input_raises(vsg, current, vsd):
    with pytest.raises(ValueError):
        fit_u0u1(vsg, current, vsd)
