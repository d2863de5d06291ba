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


def test_fit_stack_recovers_a_known_law_about_its_rest():
    # a bias stack fed at its rest of 1.1 V: the current a source at v gives is the law's value less the feed
    v = np.linspace(0.95, 1.25, 151)
    i = 2e-5 * (fit.ekv(v, 1.45, 0.17) - fit.ekv(1.1, 1.45, 0.17))
    is_, vt, m = fit.fit_stack(v, i, 1.1, "test stack")
    got = is_ * (fit.ekv(v, vt, m) - fit.ekv(1.1, vt, m))
    assert np.max(np.abs(got - i)) < 0.01 * 2e-5 * float(fit.ekv(1.1, 1.45, 0.17))
    assert m == pytest.approx(0.17, rel=0.05)


def test_fit_stack_refuses_a_falling_current():
    v = np.linspace(0.95, 1.25, 31)
    with pytest.raises(fit.FitError):
        fit.fit_stack(v, -(v - 1.1) * 1e-6, 1.1, "test stack")


def test_fit_gate_charge_recovers_a_known_capacitance():
    v = np.linspace(0.5, 0.74, 7)
    c = 6.0 + 240.0 / (1 + np.exp(-(v - 0.59) / 0.08))
    cl, ch, vc, mc = fit.fit_gate_charge(v, c, "test device")
    assert cl + ch / (1 + math.exp(-(0.62 - vc) / mc)) == pytest.approx(6.0 + 240.0 / (1 + math.exp(-0.03 / 0.08)),
                                                                       rel=0.01)
    assert np.all(np.abs(cl + ch / (1 + np.exp(-(v - vc) / mc)) - c) < 0.02 * c)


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
    p.update(gm1=15e-6, itr=2e-6, csl=0.02e-12)
    text = fit.model_lines(p)
    core, out, sar = text.strip().splitlines()
    assert core.startswith(".model drvcore sessile_core") and "gm1=" in core and "csl=" in core and "cc=" not in core
    assert out.startswith(".model drvout sessile_out") and "cc=" in out and "cn=" in out and "gm1=" not in out
    assert sar.startswith(".model sar sar_track") and "cs=" in sar and "csl=" not in sar


def test_ratio_test_recovers_a_known_law():
    # points where boost = kx (d2 - m d1) - kdz holds, from two copies with different tails (as core_dc's xa, xf)
    m, kdz, kx = 3.8, 1.3e-6, 15.0
    d1 = np.r_[np.linspace(80e-9, 290e-9, 12), np.linspace(270e-9, 450e-9, 12)]
    boost = np.r_[np.linspace(1e-6, 9e-6, 12), np.linspace(1e-6, 8e-6, 12)]
    d2 = m * d1 + (kdz + boost) / kx
    got = fit.ratio_test(d1, d2, boost)
    assert got == pytest.approx((m, kdz, kx), rel=1e-6)


def test_ratio_test_refuses_too_few_points():
    with pytest.raises(fit.FitError):
        fit.ratio_test(np.full(3, 1e-7), np.full(3, 5e-7), np.full(3, 1e-6))


def test_saturation_scale_of_a_known_loss():
    vsd = np.linspace(0.0, 0.4, 81)
    assert fit.saturation_scale(vsd, 1 - np.exp(-vsd / 0.045)) == pytest.approx(0.045, rel=1e-6)


def test_crossing_time_takes_the_first_crossing_from_below():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t < 0.1e-6, 5.0, np.where(t < 0.5e-6, 0.0, (t - 0.5e-6) / 0.1e-6))
    assert fit.crossing_time(t, y, 2.0, 0.05e-6) == pytest.approx(0.7e-6, abs=1e-12)
    assert fit.crossing_time(t, y, 2.0, 0.05e-6, rising=False) == pytest.approx(0.1e-6, abs=2e-9)
    assert fit.crossing_time(t, y, 20.0, 0.0) is None


def test_boost_features_of_a_known_course():
    # the tail boosts 100 ns after the rising step (1 us) and 150 ns after the falling one (5 us), in 20 ns
    # ramps from 2 to 12 uA, and ends 300 ns into each ramp (9 and 12 us), also in 20 ns
    t = np.arange(0, 15e-6, 1e-9)
    it = np.full_like(t, 2e-6)
    for on, off in ((1.1e-6, 3e-6), (5.15e-6, 7e-6), (9.05e-6, 9.3e-6), (12.05e-6, 12.3e-6)):
        it += 10e-6 * (np.clip((t - on) / 20e-9, 0, 1) - np.clip((t - off) / 20e-9, 0, 1))
    got = fit.boost_features(t, it, 2e-6, 12e-6)
    assert got["rise"] == pytest.approx([102e-9, 110e-9, 118e-9], abs=1.5e-9)
    assert got["fall"] == pytest.approx([152e-9, 160e-9, 168e-9], abs=1.5e-9)
    assert got["ramp_rise"] == pytest.approx([302e-9, 310e-9, 318e-9], abs=1.5e-9)
    assert got["peak"] == pytest.approx(12e-6)


def test_diode_rulers_copy_every_unit_and_count_the_copies():
    netlist = """.subckt core vdd vss inp inn o1 nb tail
X1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X2 vdd s1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X3 xd_xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X4 vdd s1 xd_xa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X5 vdd s1 xd_xa vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X6 xd_xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
X7 xd_c1 xd_c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X8 vss xd_xa xd_xa vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2
X9 xp_dm xp_dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4
.ends core
"""
    lines, copies = fit._diode_rulers(netlist)
    rulers = lines.splitlines()
    assert copies == pytest.approx(2.0)
    assert sum(line.startswith("xrs") for line in rulers) == 2
    assert [line.split()[1:5] for line in rulers if line.startswith("xrx")] == [["cx", "cx", "0", "0"]]
    assert any(line.startswith("xrm0 0 0 pm pm sky130_fd_pr__pfet_01v8_lvt w=15 l=4") for line in rulers)


def test_diode_rulers_refuse_a_netlist_without_the_sense_diode():
    with pytest.raises(fit.FitError):
        fit._diode_rulers("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
