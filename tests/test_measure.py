"""Tests of the measurements in measure/: signals with known answers, both orders where a worst is picked, and
inputs that must fail. Each known answer is tight enough to catch a factor of 2, a swapped edge or a wrong sign."""
import numpy as np
import pytest

from measure import ac, offset, sample, startup, step, waves

US = 1e-6


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def edge(t, t0, v0, v1, slew_vus, tau):
    """A linear slew from v0 toward v1 at slew_vus, then an exponential tail of time constant tau from 90%."""
    rate = slew_vus * 1e6 * np.sign(v1 - v0)
    knee = v0 + 0.9 * (v1 - v0)
    t_knee = t0 + (knee - v0) / rate
    v = np.where(t < t0, v0, np.where(t < t_knee, v0 + rate * (t - t0), v1 - (v1 - knee) * np.exp(-(t - t_knee) / tau)))
    return v, t_knee


# Step: slew and settling

def test_slew_of_a_known_ramp_both_edges():
    t = np.linspace(0, 10 * US, 20001)
    up, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    down, _ = edge(t, 1 * US, 1.3, 0.5, 2.5, 0.05 * US)
    # 10% to 90% lies on the ramp for this shape except the top of it, where the tail starts at 90%.
    assert step.slew(t, up, 0.5 * US, 10 * US, True) == pytest.approx(4.0, rel=0.02)
    assert step.slew(t, down, 0.5 * US, 10 * US, False) == pytest.approx(2.5, rel=0.02)


def test_slew_refuses_the_wrong_edge():
    t = np.linspace(0, 10 * US, 2001)
    up, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    with pytest.raises(waves.NoFigure):
        step.slew(t, up, 0.5 * US, 10 * US, False)


def test_settling_of_a_known_tail():
    t = np.linspace(0, 10 * US, 200001)
    tau = 0.2 * US
    up, t_knee = edge(t, 1 * US, 0.5, 1.3, 4.0, tau)
    # From 80 mV (the 10% left at the knee) to 1 mV: tau ln 80 after the knee.
    expected = (t_knee + tau * np.log(0.08 / 1e-3) - 1 * US) / US
    assert step.settle(t, up, 1 * US, 10 * US) == pytest.approx(expected, abs=0.01)
    down, t_knee = edge(t, 1 * US, 1.3, 0.5, 4.0, tau)
    assert step.settle(t, down, 1 * US, 10 * US) == pytest.approx(expected, abs=0.01)


def test_settling_counts_a_late_excursion():
    t = np.linspace(0, 10 * US, 100001)
    v, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    v = v + np.where((t > 4 * US) & (t < 4.5 * US), 3e-3, 0.0)  # a 3 mV bump ending at 4.5 us
    assert step.settle(t, v, 1 * US, 10 * US) == pytest.approx(3.5, abs=0.01)


def test_settling_refuses_a_window_that_still_moves():
    t = np.linspace(0, 10 * US, 2001)
    v = 0.5 + 0.1 * t / (10 * US)
    with pytest.raises(waves.NoFigure):
        step.settle(t, v, 1 * US, 10 * US)


def test_overshoot_both_edges_and_none():
    t = np.linspace(0, 10 * US, 20001)
    up, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    bump = 0.03 * np.exp(-((t - 2 * US) / (0.1 * US)) ** 2)    # 30 mV past the final level, then back
    assert step.overshoot(t, up + bump, 0.5 * US, 10 * US, True) == pytest.approx(30.0, abs=0.5)
    down, _ = edge(t, 1 * US, 1.3, 0.5, 4.0, 0.05 * US)
    assert step.overshoot(t, down - 2 * bump, 0.5 * US, 10 * US, False) == pytest.approx(60.0, abs=1.0)
    # a bump against the edge's direction is no overshoot; a plain exponential approach has none
    assert step.overshoot(t, down + bump, 0.5 * US, 10 * US, False) == 0.0
    assert step.overshoot(t, up, 0.5 * US, 10 * US, True) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(waves.NoFigure):
        step.overshoot(t, down, 0.5 * US, 10 * US, True)


def test_step_main_reads_its_files(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 20 * US, 40001)
    up, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    down, _ = edge(t, 11 * US, 1.3, 0.5, 2.0, 0.05 * US)
    v = np.where(t < 11 * US, up, down)
    ng = np.where((t > 1 * US) & (t < 1.6 * US), 0.9, 0.5)  # ng pushed up for 0.6 us by the rising edge
    tail = boost(t, 1 * US) + boost(t, 11 * US) - 2.0
    nb = 0.5 + np.where(t > 1 * US, 1.3e-3 * np.exp(-np.maximum(t - 1.1 * US, 0) / (0.5 * US)), 0.0)
    write(tmp_path / "step.txt", t, v, t, v, t, ng, t, tail, t, nb)
    (tmp_path / "step.times").write_text(f"{1e-6} {10.9e-6} {11e-6} {20e-6}\n")
    (tmp_path / "step.clamp").write_text("12\n")
    step.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(out["slew_rise_vus"]) == pytest.approx(4.0, rel=0.02)
    assert float(out["slew_fall_vus"]) == pytest.approx(2.0, rel=0.02)
    assert float(out["ng_recover_us"]) == pytest.approx(0.6, abs=0.01)
    assert float(out["overshoot_rise_mv"]) == pytest.approx(0.0, abs=0.01)
    assert float(out["overshoot_fall_mv"]) == pytest.approx(0.0, abs=0.01)
    assert "undershoot_fall_mv" not in out
    for name in ("undershoot_rise_mv", "rebound_fall_mv", "refire_rise_ua", "refire_fall_ua", "refire_ua",
                 "lobes_rise", "lobes_fall", "lobes", "return_rise_mv", "return_fall_mv", "return_mv"):
        assert float(out[name]) == pytest.approx(0.0, abs=0.02)
    assert float(out["onset_rise_ns"]) == pytest.approx(50.0, abs=2.5)
    assert float(out["nb_kick_rise_mv"]) == pytest.approx(1.3, abs=0.01)
    assert float(out["tail_rest_low_ua"]) == pytest.approx(2.0, abs=0.01)


def test_step_main_fails_on_missing_and_garbled_input(tmp_path):
    with pytest.raises(waves.MeasureError):
        step.main(tmp_path)
    (tmp_path / "step.times").write_text("1e-6 10e-6 11e-6 20e-6\n")
    (tmp_path / "step.clamp").write_text("12\n")
    (tmp_path / "step.txt").write_text("0 0.5 0 0.5 0 0.5\n1e-6 nan-ish 1e-6\n")
    with pytest.raises(waves.MeasureError):
        step.main(tmp_path)
    (tmp_path / "step.times").write_text("11e-6 20e-6 1e-6 10e-6\n")
    with pytest.raises(waves.MeasureError):
        step.main(tmp_path)


def test_step_main_refuses_the_file_without_the_tail(tmp_path, monkeypatch):
    t = np.linspace(0, 20 * US, 4001)
    up, _ = edge(t, 1 * US, 0.5, 1.3, 4.0, 0.05 * US)
    down, _ = edge(t, 11 * US, 1.3, 0.5, 2.0, 0.05 * US)
    v = np.where(t < 11 * US, up, down)
    write(tmp_path / "step.txt", t, v, t, v, t, v, t, v)  # time, v(top), v(inp), v(ng), tail: no nb column
    (tmp_path / "step.times").write_text(f"{1e-6} {10.9e-6} {11e-6} {20e-6}\n")
    (tmp_path / "step.clamp").write_text("12\n")
    with pytest.raises(waves.MeasureError):
        step.main(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waves.main("step", step.main)
    assert stop.value.code not in (0, None)


def test_post_script_exits_nonzero_on_broken_input_and_zero_on_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waves.main("step", step.main)  # no files at all: the run is broken
    assert stop.value.code not in (0, None)
    t = np.linspace(0, 60 * US, 601)
    write(tmp_path / "startup.txt", t, 1e-4 * np.ones_like(t))  # a dead reference: sound input, no figure
    waves.main("startup", startup.main)
    out = capsys.readouterr().out
    assert "no figure" in out and "t95_us =" not in out
    write(tmp_path / "startup.txt", t, 0.07 * np.ones_like(t))
    (tmp_path / "bias.off").write_text("bias off its window: vref 0.5 mV, tail 0.01 uA\n")
    waves.main("startup", startup.main)  # the deck's marker withholds the figure too
    out = capsys.readouterr().out
    assert "no figure" in out and "t95_us =" not in out
    (tmp_path / "bias.off").unlink()
    waves.main("startup", startup.main)
    assert "t95_us = 0" in capsys.readouterr().out


# Step: undershoot, rebound, lobes and the tail's re-fire (design review, R4-9)

def tt_rise(t, t0):
    """Shaped like the step bench's rising edge at tt: a slew to 5 mV over 1.3 V, a dip to 65 mV under it
    0.45 us after the edge, an exponential recovery."""
    knees = t0 + np.array([0, 0.27, 0.45]) * US
    v = np.interp(t, knees, [0.5, 1.305, 1.235])
    return np.where(t < knees[-1], v, 1.3 - 0.065 * np.exp(-(t - knees[-1]) / (0.1 * US)))


def sf_fall(t, t0):
    """Shaped like the step bench's falling edge at sf: a 300 mV kick up at the input edge, a dive to 0.7 V, a
    150 mV rebound, then a slew down to 0.5 V."""
    knees = t0 + np.array([0, 0.05, 0.1, 0.25, 0.3]) * US
    v = np.interp(t, knees, [1.3, 1.6, 1.6, 0.7, 0.85])
    return np.where(t < knees[-1], v, 0.5 + 0.35 * np.exp(-(t - knees[-1]) / (0.1 * US)))


def bump(t, at, mv):
    return mv * 1e-3 * np.exp(-((t - at) / (0.1 * US)) ** 2)


def ring(t, at, mv):
    """One square cycle: mv up for 0.2 us, then straight across the band to mv down for 0.2 us."""
    up, down = (t >= at) & (t < at + 0.2 * US), (t >= at + 0.2 * US) & (t < at + 0.4 * US)
    return mv * 1e-3 * (up.astype(float) - down)


def boost(t, t0, rest=2.0, peak=12.0, refire=0.0):
    """A tail boosted to peak from 0.05 to 0.3 us after the edge, decaying with 50 ns to rest, and a re-fire of
    `refire` uA at 1 us."""
    on = (t >= t0 + 0.05 * US) & (t < t0 + 0.3 * US)
    decay = np.where(t >= t0 + 0.3 * US, np.exp(-np.maximum(t - t0 - 0.3 * US, 0) / (50e-9)), 0.0)
    return rest + (peak - rest) * (on + decay) + refire * np.exp(-((t - t0 - 1 * US) / (0.1 * US)) ** 2)


T = np.linspace(0, 10 * US, 5001)  # 2 ns samples; the bench's are 10 ns at most


def test_undershoot_of_the_tt_rising_edge():
    v = tt_rise(T, 1 * US)
    assert step.undershoot(T, v, 1 * US, 10 * US, True) == pytest.approx(70.0, abs=0.3)
    assert step.trough(T, v, 1 * US, 10 * US, True)[1] == pytest.approx(1.45 * US, abs=0.01 * US)
    with pytest.raises(waves.NoFigure):
        step.undershoot(T, v, 1 * US, 10 * US, False)


def test_lobes_after_the_tt_rising_edge():
    v = tt_rise(T, 1 * US)
    assert step.lobes(T, v, 1 * US, 10 * US, True) == 0  # the dip is the trough's own run
    assert step.lobes(T, v + bump(T, 3 * US, 3), 1 * US, 10 * US, True) == 1
    assert step.lobes(T, v + bump(T, 3 * US, 0.8), 1 * US, 10 * US, True) == 0
    assert step.lobes(T, v + ring(T, 3 * US, 3), 1 * US, 10 * US, True) == 2  # across the band: two runs


def test_rebound_of_the_sf_falling_edge_is_not_its_kick():
    v = sf_fall(T, 1 * US)
    assert step.undershoot(T, v, 1 * US, 10 * US, False) == pytest.approx(150.0, abs=0.3)
    assert step.lobes(T, v, 1 * US, 10 * US, False) == 0
    assert step.lobes(T, v - bump(T, 3 * US, 2), 1 * US, 10 * US, False) == 1


def test_a_monotonic_edge_has_no_undershoot_rebound_or_lobes():
    up, _ = edge(T, 1 * US, 0.5, 1.3, 4.0, 0.1 * US)
    down, _ = edge(T, 1 * US, 1.3, 0.5, 2.0, 0.1 * US)
    assert step.undershoot(T, up, 1 * US, 10 * US, True) == 0.0
    assert step.undershoot(T, down, 1 * US, 10 * US, False) == 0.0
    assert step.lobes(T, up, 1 * US, 10 * US, True) == 0
    assert step.lobes(T, down, 1 * US, 10 * US, False) == 0


def test_refire_of_a_known_tail():
    v = tt_rise(T, 1 * US)
    assert step.refire(T, v, boost(T, 1 * US, refire=1.5), 1 * US, 10 * US, True) == pytest.approx(1.5, abs=0.01)
    assert step.refire(T, v, boost(T, 1 * US, refire=0.5), 1 * US, 10 * US, True) == pytest.approx(0.5, abs=0.01)
    # a 50 ns decay leaves 0.1 uA x exp(-2) after the boost's end and its ring time
    assert step.refire(T, v, boost(T, 1 * US), 1 * US, 10 * US, True) == pytest.approx(0.0135, abs=0.002)
    # the collapse's own ring, gone within 100 ns of the boost's end, is not a re-fire
    ringing = boost(T, 1 * US) + np.where(T > 1.3 * US, 0.3 * np.sin(2 * np.pi * (T - 1.3 * US) / 60e-9)
                                          * np.exp(-(T - 1.3 * US) / 30e-9), 0.0)
    assert step.refire(T, v, ringing, 1 * US, 10 * US, True) == pytest.approx(0.0135, abs=0.002)
    # the input edge's kick in its first 30 ns is no boost
    kicked = boost(T, 1 * US, peak=3.5) + np.where((T > 1 * US) & (T < 1.02 * US), 3.0, 0.0)
    with pytest.raises(waves.NoFigure):
        step.refire(T, v, kicked, 1 * US, 10 * US, True)
    # back at rest before t50 (0.13 us) is not the boost's end
    notched = np.where((T >= 1.1 * US) & (T < 1.11 * US), 2.0, boost(T, 1 * US))
    assert step.refire(T, v, notched, 1 * US, 10 * US, True) == pytest.approx(0.0135, abs=0.002)
    # a re-fire more than 2 us after the boost's end is outside the figure
    late = boost(T, 1 * US) + 1.5 * np.exp(-((T - 4 * US) / (0.1 * US)) ** 2)
    assert step.refire(T, v, late, 1 * US, 10 * US, True) == pytest.approx(0.0135, abs=0.002)


def test_refire_withheld_when_no_boost_fired_or_none_ended():
    v = tt_rise(T, 1 * US)
    with pytest.raises(waves.NoFigure):
        step.refire(T, v, boost(T, 1 * US, peak=3.5), 1 * US, 10 * US, True)  # under twice rest
    with pytest.raises(waves.NoFigure):
        step.refire(T, v, np.where(T > 1.05 * US, 12.0, 2.0), 1 * US, 10 * US, True)  # held boosted
    toggling = np.where(np.sin(2 * np.pi * T / (40e-9)) >= 0, 2.5, 1.5)
    with pytest.raises(waves.NoFigure):
        step.refire(T, v, np.where(T < 1.3 * US, boost(T, 1 * US), toggling), 1 * US, 10 * US, True)


def two_edges(rise_extra=0.0, fall_extra=0.0):
    t = np.linspace(0, 20 * US, 10001)
    return t, np.where(t < 11 * US, tt_rise(t, 1 * US) + rise_extra, sf_fall(t, 11 * US) + fall_extra)


def step_figures(folder, capsys, t, v, tail, nb=None):
    nb = np.full_like(t, 0.5) if nb is None else nb
    write(folder / "step.txt", t, v, t, v, t, v, t, tail, t, nb)
    (folder / "step.times").write_text(f"{1e-6} {10.9e-6} {11e-6} {20e-6}\n")
    (folder / "step.clamp").write_text("12\n")
    step.main(folder)
    lines = capsys.readouterr().out.strip().split("\n")
    return dict(line.split(" = ") for line in lines if " = " in line), lines


def test_step_main_picks_the_worse_edge_in_both_orders(tmp_path, capsys):
    t = np.linspace(0, 20 * US, 10001)
    cases = (((bump(t, 4 * US, 3), ring(t, 14 * US, 3)), (1, 2), (1.5, 0.5)),
             ((ring(t, 4 * US, 3), bump(t, 14 * US, 3)), (2, 1), (0.5, 1.5)))
    for (rise_extra, fall_extra), lobes, (rise, fall) in cases:
        _, v = two_edges(rise_extra, fall_extra)
        tail = np.where(t < 11 * US, boost(t, 1 * US, refire=rise), boost(t, 11 * US, rest=1.8, refire=fall))
        out, _ = step_figures(tmp_path, capsys, t, v, tail)
        assert float(out["undershoot_rise_mv"]) == pytest.approx(70.0, abs=0.3)
        assert float(out["rebound_fall_mv"]) == pytest.approx(150.0, abs=0.3)
        assert float(out["refire_rise_ua"]) == pytest.approx(rise, abs=0.01)
        assert float(out["refire_fall_ua"]) == pytest.approx(fall, abs=0.01)
        assert float(out["refire_ua"]) == pytest.approx(1.5, abs=0.01)
        assert (int(out["lobes_rise"]), int(out["lobes_fall"]), int(out["lobes"])) == (*lobes, 2)


def test_step_main_withholds_only_the_refire_of_an_edge_without_boost(tmp_path, capsys):
    t, v = two_edges()
    tail = np.where(t < 11 * US, boost(t, 1 * US, peak=3.5), boost(t, 11 * US, rest=1.8, refire=0.5))
    out, lines = step_figures(tmp_path, capsys, t, v, tail)
    assert "refire_rise_ua" not in out and "refire_ua" not in out
    assert any(line.startswith("step: no figure refire_rise_ua") for line in lines)
    assert float(out["refire_fall_ua"]) == pytest.approx(0.5, abs=0.01)
    assert float(out["undershoot_rise_mv"]) == pytest.approx(70.0, abs=0.3)
    assert int(out["lobes_rise"]) == 0 and int(out["lobes"]) == 0
    assert "settle_rise_us" in out and "slew_rise_vus" in out


# Step: the return, the boost's onset and release, the rest tail and nb's kick (design review, R5-7, R5-12 to R5-15)

def let_go(t, t0, short_mv, past_mv, rising=True, slew_vus=4.0, tau=0.1 * US):
    """An edge that slews to `short_mv` short of final, where the boost lets go, then approaches final as a
    second-order loop that returns `past_mv` past it (a damped cosine of 0.5 us period, decaying with tau)."""
    v0, v1 = (0.5, 1.3) if rising else (1.3, 0.5)
    sign = 1.0 if rising else -1.0
    knee = v1 - sign * short_mv * 1e-3
    t_knee = t0 + abs(knee - v0) / (slew_vus * 1e6)
    # after the knee: final - sign*short*cos(w x) e^(-x/tau), its lobes past final scaled to past_mv
    x = np.maximum(t - t_knee, 0)
    w = 2 * np.pi / (0.5 * US)
    shape = np.cos(w * x) * np.exp(-x / tau)
    scale = past_mv / (short_mv * -np.min(shape))
    tail = np.where(shape > 0, shape, shape * scale)
    v = np.where(t < t0, v0, np.where(t < t_knee, v0 + sign * slew_vus * 1e6 * (t - t0),
                                      v1 - sign * short_mv * 1e-3 * tail))
    return v, t_knee


def test_return_of_tt_and_sample_shaped_rising_edges():
    v, _ = let_go(T, 1 * US, 40.0, 0.80)                       # tt: let go 40 mV short, back 0.80 mV past final
    assert step.returned(T, v, 1 * US, 10 * US, True) == pytest.approx(0.80, abs=0.02)
    v, _ = let_go(T, 1 * US, 81.0, 2.23)                       # tt sample 1: 81 mV short, 2.23 mV past
    assert step.returned(T, v, 1 * US, 10 * US, True) == pytest.approx(2.23, abs=0.03)
    v, _ = let_go(T, 1 * US, 50.0, 0.80, rising=False)
    assert step.returned(T, v, 1 * US, 10 * US, False) == pytest.approx(0.80, abs=0.02)


def test_return_of_the_ff_falling_edge_counts_its_jump_past_final():
    # ff: the falling slew ends 46.8 mV past final (the slew current leaving Rz), then the recovery comes back
    # 1.78 mV above final; the larger excursion after the first crossing is the jump
    knees = 1 * US + np.array([0, 0.4, 0.45]) * US
    v = np.interp(T, knees, [1.3, 0.5 - 0.0468, 0.5 - 0.0468])
    x = np.maximum(T - knees[-1], 0)
    recovery = 0.5 - 0.0468 * np.exp(-x / (0.08 * US)) + 0.00178 * np.sin(np.pi * np.minimum(x / (0.6 * US), 1))
    v = np.where(T < knees[-1], v, recovery)
    assert step.returned(T, v, 1 * US, 10 * US, False) == pytest.approx(46.8, abs=0.1)
    assert step.overshoot(T, v, 1 * US, 10 * US, False) == pytest.approx(46.8, abs=0.1)


def test_return_of_an_edge_that_never_reaches_final_and_of_the_wrong_edge():
    up, _ = edge(T, 1 * US, 0.5, 1.3, 4.0, 0.1 * US)
    assert step.returned(T, up, 1 * US, 10 * US, True) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(waves.NoFigure):
        step.returned(T, up, 1 * US, 10 * US, False)


def test_onset_of_a_ramped_boost_past_the_input_edge_kick():
    ramp = np.interp(T, 1 * US + np.array([0, 0.1, 0.2]) * US, [2.0, 2.0, 12.0])   # 2 to 12 uA from 0.1 to 0.2 us
    assert step.onset(T, ramp, 1 * US, 10 * US, 12.0) == pytest.approx(140.0, abs=1.0)  # 6 uA at 0.14 us
    assert step.onset(T, ramp, 1 * US, 10 * US, 8.0) == pytest.approx(120.0, abs=1.0)
    # the input edge's kick to 7 uA in its first 20 ns, back to rest, then the boost: the boost's crossing
    kicked = ramp + np.where((T > 1 * US) & (T < 1.02 * US), 5.0, 0.0)
    assert step.onset(T, kicked, 1 * US, 10 * US, 12.0) == pytest.approx(140.0, abs=1.0)
    # a kick that runs into the boost over half the clamp gives no onset
    merged = np.maximum(ramp, np.where((T > 1 * US) & (T < 1.2 * US), 7.0, 0.0))
    with pytest.raises(waves.NoFigure):
        step.onset(T, merged, 1 * US, 10 * US, 12.0)
    with pytest.raises(waves.NoFigure):
        step.onset(T, ramp, 1 * US, 10 * US, 30.0)
    with pytest.raises(waves.MeasureError):
        step.onset(T, ramp, 1 * US, 10 * US, 0.0)


def test_release_short_of_and_past_final_on_both_edges():
    # the boost ends 0.53 us after the edge (a 50 ns decay from 10 uA over rest to 0.1 uA: 50 ns ln 100)
    tail = boost(T, 1 * US)
    up, _ = edge(T, 1 * US, 0.5, 1.3, 4.0, 0.1 * US)          # knee at 0.18 us, 80 mV short, tau 0.1 us
    expected = 80.0 * np.exp(-(0.53 - 0.18 - 50e-3 * np.log(100) + 0.23) / 0.1)
    assert step.release(T, up, tail, 1 * US, 10 * US, True) == pytest.approx(expected, rel=0.03)
    down, _ = edge(T, 1 * US, 1.3, 0.5, 4.0, 0.1 * US)
    assert step.release(T, down, tail, 1 * US, 10 * US, False) == pytest.approx(expected, rel=0.03)
    past = np.where(T > 1.4 * US, 1.3 + 0.005, up)              # 5 mV past final from 0.4 us until 1.6 us
    past = np.where(T > 2.6 * US, 1.3, past)
    assert step.release(T, past, tail, 1 * US, 10 * US, True) == pytest.approx(-5.0, abs=0.05)
    with pytest.raises(waves.NoFigure):
        step.release(T, up, np.full_like(T, 2.0), 1 * US, 10 * US, True)   # no boost, no release


def test_rest_tail_and_kick_through_main_in_both_orders(tmp_path, capsys):
    t, v = two_edges()
    for low, high in ((1.8, 2.0), (2.0, 1.6)):
        tail = np.where(t < 11 * US, boost(t, 1 * US, rest=low) + 0 * t, boost(t, 11 * US, rest=high))
        tail = np.where(t < 1 * US, low, np.where((t > 10 * US) & (t < 11 * US), high, tail))
        nb = 0.5 + np.where(t > 11 * US, -0.9e-3 * np.exp(-np.maximum(t - 11.1 * US, 0) / (0.5 * US)), 0.0)
        out, _ = step_figures(tmp_path, capsys, t, v, tail, nb)
        assert float(out["tail_rest_low_ua"]) == pytest.approx(low, abs=0.01)
        assert float(out["tail_rest_high_ua"]) == pytest.approx(high, abs=0.01)
        assert float(out["tail_rest_ratio"]) == pytest.approx(low / high, abs=0.005)
        assert float(out["nb_kick_rise_mv"]) == pytest.approx(0.0, abs=0.01)
        assert float(out["nb_kick_fall_mv"]) == pytest.approx(0.9, abs=0.01)


def test_step_main_fails_without_the_clamp_or_with_a_garbled_one(tmp_path, capsys):
    t, v = two_edges()
    step_figures(tmp_path, capsys, t, v, boost(t, 1 * US) + boost(t, 11 * US) - 2.0)
    for text in ("", "twelve\n", "12 13\n", "nan\n"):
        (tmp_path / "step.clamp").write_text(text)
        with pytest.raises(waves.MeasureError):
            step.main(tmp_path)
    (tmp_path / "step.clamp").unlink()
    with pytest.raises(waves.MeasureError):
        step.main(tmp_path)


# AC: gain and phase margin

def two_pole(f, a0, p1, p2, sign=1):
    s = 2j * np.pi * f
    return sign * a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_gain_and_phase_margin_of_a_two_pole_loop():
    f = np.logspace(0, 9, 901)
    a0, p1, p2 = 10 ** (80 / 20), 160.0, 2.0e6
    loop = two_pole(f, a0, p1, p2)
    # Unity gain near GBW = a0 p1 = 1.6 MHz: solve |T| = 1 exactly for the expected margin.
    mags = np.abs(two_pole(np.logspace(5, 8, 300001), a0, p1, p2))
    fu = np.logspace(5, 8, 300001)[np.argmin(abs(mags - 1))]
    expected = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    pm, unity = ac.phase_margin(f, loop)
    assert ac.gain_db(f, loop) == pytest.approx(80, abs=0.01)
    assert pm == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(fu, rel=0.01)
    # A second pole half as far in costs margin: the measurement must see it.
    assert ac.phase_margin(f, two_pole(f, a0, p1, p2 / 2))[0] < expected - 10


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    f = np.logspace(0, 9, 901)
    with pytest.raises(waves.NoFigure):
        ac.phase_margin(f, two_pole(f, 1e4, 160.0, 2e6, sign=-1))
    with pytest.raises(waves.NoFigure):
        ac.phase_margin(f, two_pole(f, 1e4, 1e9, 1e10))
    with pytest.raises(waves.NoFigure):
        ac.phase_margin(f, two_pole(f, 0.5, 160.0, 2e6))


def injections(f, gain, source_ohm, load_farad):
    """Tv and Ti at a wire whose driving side is -gain times the load side's voltage behind source_ohm, and whose
    load side is load_farad; the loop gain with the load in place is gain Zl / (Zl + Zs)."""
    zs = source_ohm + 0j * f
    zl = 1 / (2j * np.pi * f * load_farad)
    return gain + zs / zl, (gain + 1) * zl / zs, gain * zl / (zl + zs)


def write_injections(path, f, tv, ti):
    write(path, f, tv.real, tv.imag, f, ti.real, ti.imag)


def test_double_injection_recovers_the_loaded_loop():
    f = np.logspace(0, 9, 901)
    tv, ti, loaded = injections(f, two_pole(f, 1e4, 160.0, 2e6), 20e3, 1e-12)
    assert np.allclose(ac.double_injection(tv, ti), loaded, rtol=1e-9)
    # The voltage ratio alone misses the load's pole near the crossover.
    assert ac.phase_margin(f, tv)[0] > ac.phase_margin(f, loaded)[0] + 3


def test_ac_main_prints_both_switch_states(tmp_path, monkeypatch, capsys):
    f = np.logspace(0, 9, 901)
    expected = {}
    for name, p2 in (("closed", 4e6), ("open", 1e6)):
        tv, ti, loaded = injections(f, two_pole(f, 1e4, 160.0, p2), 20e3, 1e-12)
        write_injections(tmp_path / f"loop_{name}.txt", f, tv, ti)
        expected[name] = ac.phase_margin(f, loaded)[0]
    ac.main(tmp_path)
    lines = capsys.readouterr().out.strip().split("\n")
    pms = [float(line.split(" = ")[1]) for line in lines if line.startswith("pm_deg")]
    assert pms == pytest.approx([expected["closed"], expected["open"]], abs=1e-3)
    assert pms[0] > pms[1] + 10


def test_ac_main_refuses_a_file_of_one_ratio(tmp_path):
    f = np.logspace(0, 9, 901)
    loop = two_pole(f, 1e4, 160.0, 2e6)
    for name in ("closed", "open"):
        write(tmp_path / f"loop_{name}.txt", f, loop.real, loop.imag)
    with pytest.raises(waves.MeasureError):
        ac.main(tmp_path)


def test_ac_load_refuses_a_real_file_as_complex(tmp_path):
    write(tmp_path / "loop_closed.txt", np.arange(1.0, 5.0), np.ones(4))
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "loop_closed.txt", 1, complex_=True)


# Start-up: t95 with a floor

def test_t95_of_a_known_rise():
    t = np.linspace(0, 60 * US, 60001)
    tau, t0, final = 2 * US, 3 * US, 0.07
    v = np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))
    expected = (t0 + tau * np.log(20)) / US
    assert startup.t95(t, v) == pytest.approx(expected, abs=0.01)


def test_t95_refuses_a_dead_reference():
    t = np.linspace(0, 60 * US, 601)
    v = 1e-4 * (1 - np.exp(-t / US))  # a reference at its zero state, leaking
    with pytest.raises(waves.NoFigure):
        startup.t95(t, v)


def test_t95_counts_a_late_dip():
    t = np.linspace(0, 60 * US, 60001)
    v = np.where(t < 5 * US, 0.0, 0.07)
    v = np.where((t > 30 * US) & (t < 31 * US), 0.05, v)
    assert startup.t95(t, v) == pytest.approx(31, abs=0.01)


# Sample error

def sar_wave(cycles, t, settle_tau, offset=0.0):
    """The capacitor follows each track's input with time constant settle_tau, and holds between tracks."""
    top = np.zeros_like(t)
    held = cycles[0][2] - 0.8
    inp = np.zeros_like(t)
    for start, end, level in cycles:
        inp[t >= start - 2.5e-6] = level
    for k, (start, end, level) in enumerate(cycles):
        stop = cycles[k + 1][0] if k + 1 < len(cycles) else t[-1] + 1
        inside = (t >= start) & (t < end)
        top[inside] = level + offset + (held - level - offset) * np.exp(-(t[inside] - start) / settle_tau[k])
        held = level + offset + (held - level - offset) * np.exp(-(end - start) / settle_tau[k])
        after = (t >= end) & (t < stop)
        top[after] = held
    top[t < cycles[0][0]] = cycles[0][2] - 0.8
    return top, inp


def test_sample_error_is_the_worst_cycle_in_both_orders():
    t = np.linspace(0, 40e-6, 40001)
    cycles = [(5e-6, 17.5e-6, 1.3), (20e-6, 32.5e-6, 0.5)]
    # An error of 0.8 V exp(-2.5/tau): tau chosen for 0.3 mV and for 0.8 mV.
    taus = [2.5e-6 / np.log(800 / 0.3), 2.5e-6 / np.log(800 / 0.8)]
    for order in (taus, taus[::-1]):
        top, inp = sar_wave(cycles, t, order)
        found = sample.errors(t, top, inp, [(s, e) for s, e, _ in cycles])
        assert max(found) == pytest.approx(0.8, rel=0.02)
        assert min(found) == pytest.approx(0.3, rel=0.02)


def test_sample_refuses_a_capacitor_that_never_tracks():
    t = np.linspace(0, 40e-6, 4001)
    cycles = [(5e-6, 17.5e-6), (20e-6, 32.5e-6)]
    inp = np.where(t < 17.5e-6, 1.3, 0.5)
    top = np.full_like(t, 0.9)  # an inverted clock: the switch stays open and the held charge reads as settled
    with pytest.raises(waves.NoFigure):
        sample.errors(t, top, inp, cycles)


def test_sample_refuses_a_track_with_no_step():
    t = np.linspace(0, 40e-6, 4001)
    cycles = [(5e-6, 17.5e-6, 1.3), (20e-6, 32.5e-6, 1.3)]
    top, inp = sar_wave(cycles, t, [0.1e-6, 0.1e-6])
    with pytest.raises(waves.NoFigure):
        sample.errors(t, top, inp, [(s, e) for s, e, _ in cycles])


def test_sample_cycles_file_must_be_sound(tmp_path):
    (tmp_path / "sample.times").write_text("5e-6 4e-6\n")
    with pytest.raises(waves.MeasureError):
        sample.read_cycles(tmp_path / "sample.times")
    with pytest.raises(waves.MeasureError):
        sample.read_cycles(tmp_path / "absent.times")


# Offset

def test_offset_sign_and_size():
    t = np.linspace(0, 10e-6, 101)
    inp = np.full_like(t, 0.9)
    assert offset.offset_mv(t, inp + 0.7e-3, inp) == pytest.approx(0.7)
    assert offset.offset_mv(t, inp - 1.4e-3, inp) == pytest.approx(-1.4)


def test_offset_refuses_a_moving_output():
    t = np.linspace(0, 10e-6, 101)
    inp = np.full_like(t, 0.9)
    with pytest.raises(waves.NoFigure):
        offset.offset_mv(t, inp + 1e-3 * np.sin(t / 1e-6), inp)


def test_load_refuses_missing_ragged_and_nonfinite(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "none.txt", 1)
    (tmp_path / "ragged.txt").write_text("0 1\n1 2 3\n")
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "ragged.txt", 1)
    (tmp_path / "inf.txt").write_text("0 1\n1 inf\n")
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "inf.txt", 1)
    (tmp_path / "back.txt").write_text("0 1\n2 1\n1 1\n")
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "back.txt", 1)
