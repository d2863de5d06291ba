"""Short tests of model/fit.py's helpers on signals with known answers."""
import math

import numpy as np
import pytest

from model import fit


def test_fit_ekv_recovers_a_known_law():
    v = np.linspace(0.2, 0.9, 141)
    i = 3e-6 * fit.ekv(v, 0.45, 0.08)
    is_, vt, m = fit.fit_ekv(v, i, "test device")
    assert is_ == pytest.approx(3e-6, rel=0.02)
    assert vt == pytest.approx(0.45, abs=0.003)
    assert m == pytest.approx(0.08, rel=0.02)


def test_fit_ekv_refuses_too_few_points():
    with pytest.raises(fit.FitError):
        fit.fit_ekv(np.linspace(0.2, 0.3, 5), np.full(5, 1e-6), "test device")


def test_lag_area_of_a_first_order_lag_is_its_time_constant():
    t = np.linspace(0, 5e-6, 5001)
    tau = 150e-9
    i = 2e-6 + 10e-6 * (1 - np.exp(-t / tau))
    assert fit.lag_area(t, i, 0.0, 5e-6, 2e-6, 12e-6) == pytest.approx(tau, rel=0.01)


def test_nelder_mead_finds_a_quadratic_minimum():
    best, cost = fit.nelder_mead(lambda x: (x[0] - 1.5) ** 2 + 3 * (x[1] + 0.5) ** 2, [0.0, 0.0], [0.5, 0.5], 400)
    assert best[0] == pytest.approx(1.5, abs=1e-3)
    assert best[1] == pytest.approx(-0.5, abs=1e-3)


def test_pair_shape_is_linear_then_cut_off():
    assert float(fit.shape(np.array(0.05), 6.0)) == pytest.approx(0.05, rel=1e-3)
    assert float(fit.shape(np.array(5.0), 6.0)) == pytest.approx(1.0, abs=1e-3)
    assert float(fit.shape(np.array(-5.0), 6.0)) == pytest.approx(-1.0, abs=1e-3)


def test_smooth_min_takes_the_smaller():
    assert float(fit.smin(np.array(2.0), np.array(10.0), 8.0)) == pytest.approx(2.0, rel=0.01)


def test_model_lines_split_the_parameters_among_the_modules():
    p = {k: 1.0 for k in fit.OUT_KEYS + fit.SAR_KEYS}
    p.update(gm1=15e-6, itr=2e-6, fm=1.7e6)
    text = fit.model_lines(p)
    core, out, sar = text.strip().splitlines()
    assert core.startswith(".model drvcore sessile_core") and "gm1=" in core and "fm=" not in core
    assert out.startswith(".model drvout sessile_out") and "cc=" in out and "gm1=" not in out
    assert sar.startswith(".model sar sar_track") and "cs=" in sar
