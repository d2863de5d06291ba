"""Figures of the step on the sampling capacitor, from the step bench's step.txt (wrdata: time, v(top), v(inp),
v(ng), the pair's tail in uA, the bias line nb), step.times (each edge's start and window end, in seconds) and
step.clamp (the tail's DC clamp in uA)."""
import numpy as np

from measure import waves


def slew(t, v, start, stop, rising):
    """10-90% slew rate of the edge within [start, stop] in V/us (positive for either edge), on the swing from
    the window's first sample to its settled value, so an offset does not move it."""
    tw, vw = waves.window(t, v, start, stop)
    before, (after, _) = vw[0], waves.settled(vw)
    swing = after - before
    if (swing > 0) != rising or abs(swing) < 1e-3:
        raise waves.NoFigure(f"the edge from {start:g} s goes {'down' if swing < 0 else 'up'} by {swing:.4g} V, "
                                 f"expected a {'rising' if rising else 'falling'} step")
    t10 = _first_crossing(tw, vw, before + 0.1 * swing)
    t90 = _first_crossing(tw, vw, before + 0.9 * swing)
    if t90 <= t10:
        raise waves.NoFigure("the 90% crossing is not after the 10% crossing")
    return 0.8 * abs(swing) / (t90 - t10) * 1e-6


def settle(t, v, start, stop, tol=1e-3):
    """Time in us from `start` until v stays within tol of its settled value (the mean of the window's last
    5%) up to `stop`."""
    tw, vw = waves.window(t, v, start, stop)
    final, moving = waves.settled(vw)
    if moving > tol / 2:
        raise waves.NoFigure(f"the output still moves by {moving * 1e3:.3g} mV at the end of the window")
    outside = np.nonzero(np.abs(vw - final) > tol)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(tw):
        raise waves.NoFigure("the output is outside the band at the end of the window")
    # Interpolate the band crossing between the last sample outside and the next one inside.
    level = final + np.sign(vw[k] - final) * tol
    when = tw[k] + (tw[k + 1] - tw[k]) * (vw[k] - level) / (vw[k] - vw[k + 1])
    return (when - start) * 1e6


def overshoot(t, v, start, stop, rising):
    """How far v passes its settled value in the edge's direction within [start, stop], in mV (0 if never)."""
    tw, vw = waves.window(t, v, start, stop)
    final, _ = waves.settled(vw)
    if (final > vw[0]) != rising:
        raise waves.NoFigure(f"the edge from {start:g} s ends {'below' if rising else 'above'} where it started")
    beyond = (np.max(vw) - final) if rising else (final - np.min(vw))
    return max(0.0, float(beyond)) * 1e3


def half_crossing(t, v, start, stop, rising):
    """t50: the first crossing, after `start`, of the level halfway between the window's first sample and its
    settled value."""
    tw, vw = waves.window(t, v, start, stop)
    before, after = vw[0], waves.settled(vw)[0]
    if (after > before) != rising or abs(after - before) < 1e-3:
        raise waves.NoFigure(f"the edge from {start:g} s goes from {before:.4g} to {after:.4g} V, "
                             f"expected a {'rising' if rising else 'falling'} step")
    return _first_crossing(tw, vw, (before + after) / 2)


def undershoot(t, v, start, stop, rising):
    """The undershoot after the rising edge's boost, the rebound of the falling edge, in mV (design review, R4-9)."""
    return trough(t, v, start, stop, rising)[0]


def trough(t, v, start, stop, rising):
    """(mV, time) of the largest move against the edge's direction from the running extreme since t50: below
    the running maximum on the rising edge, above the running minimum on the falling one (its rebound).
    (0, t50) for a monotonic edge."""
    t50 = half_crossing(t, v, start, stop, rising)
    tw, vw = waves.window(t, v, t50, stop)
    ahead = vw if rising else -vw
    against = np.maximum.accumulate(ahead) - ahead
    k = int(np.argmax(against))
    if against[k] <= 0:
        return 0.0, t50
    return float(against[k]) * 1e3, float(tw[k])


def lobes(t, v, start, stop, rising, tol=1e-3):
    """Runs of v outside tol of its settled value after the undershoot's trough, less the trough's own run;
    a run that crosses the band to the other side counts twice."""
    final, moving = waves.settled(waves.window(t, v, start, stop)[1])
    if moving > tol / 2:
        raise waves.NoFigure(f"the output still moves by {moving * 1e3:.3g} mV at the end of the window")
    _, when = trough(t, v, start, stop, rising)
    _, vw = waves.window(t, v, when, stop)
    side = np.sign(vw - final) * (np.abs(vw - final) > tol)
    opened = (side != 0) & (side != np.concatenate(([0], side[:-1])))
    return int(np.sum(opened)) - int(side[0] != 0)


def boost_end(t, v, tail, start, stop, rising, near=0.1, edge=30e-9):
    """(time, rest) of the boost's end: the first time after v's t50 and the tail's peak that the tail is within
    `near` uA of rest, the settled tail. The input edge's kick in its first `edge` is no boost."""
    t50 = half_crossing(t, v, start, stop, rising)
    tw, iw = waves.window(t, tail, start, stop)
    rest = waves.settled(iw)[0]
    boosted = tw >= start + edge
    peak = int(np.argmax(np.where(boosted, iw, -np.inf)))
    if iw[peak] < 2 * rest:
        raise waves.NoFigure(f"no boost fired: the tail peaks at {iw[peak]:.3g} uA against {rest:.3g} uA at rest")
    back = np.nonzero((tw >= max(t50, tw[peak])) & (np.abs(iw - rest) <= near))[0]
    if len(back) == 0:
        raise waves.NoFigure(f"the boost never ends: the tail never comes back within {near} uA of {rest:.3g} uA")
    return float(tw[back[0]]), rest


def refire(t, v, tail, start, stop, rising, settle=100e-9, span=2e-6):
    """The tail's largest excursion above rest (uA) from the boost's end to `span` later. The collapse's own ring
    in its first `settle` is not a re-fire."""
    end, rest = boost_end(t, v, tail, start, stop, rising)
    after = tail[(t >= end + settle) & (t <= min(end + span, stop))]
    return float(np.max(after - rest, initial=0.0))


def release(t, v, tail, start, stop, rising):
    """The release level (mV): how far v is still short of its settled value at the boost's end, in the edge's
    direction (negative once past it)."""
    end, _ = boost_end(t, v, tail, start, stop, rising)
    final = waves.settled(waves.window(t, v, start, stop)[1])[0]
    short = final - waves.value_at(t, v, end)
    return (short if rising else -short) * 1e3


def onset(t, tail, start, stop, clamp, edge=30e-9):
    """The boost's onset delay (ns): from the input edge's start to the tail's last rise through half the DC clamp
    before its peak. The input edge's kick in its first `edge` (the tail node's charge through Rs, which can pass
    half the clamp by itself) is no boost; where it runs into the boost without falling back under half the clamp
    the onset is withheld."""
    if not clamp > 0:
        raise waves.MeasureError(f"the DC clamp {clamp:g} uA is not a current")
    tw, iw = waves.window(t, tail, start + edge, stop)
    peak = int(np.argmax(iw))
    under = np.nonzero(iw[:peak + 1] < clamp / 2)[0]
    if iw[peak] < clamp / 2:
        raise waves.NoFigure(f"the tail never reaches half the clamp ({clamp / 2:.3g} uA)")
    if len(under) == 0:
        raise waves.NoFigure("the input edge's kick runs into the boost over half the clamp")
    k = under[-1] + 1
    when = tw[k - 1] + (tw[k] - tw[k - 1]) * (clamp / 2 - iw[k - 1]) / (iw[k] - iw[k - 1])
    return (when - start) * 1e9


def returned(t, v, start, stop, rising):
    """The return (mV, design review R5-7): the largest excursion of either sign from the settled value after v
    first reaches it, so a jump past final counts as well as a recovery that comes back past it; 0 for an edge
    that never reaches its final value."""
    tw, vw = waves.window(t, v, start, stop)
    final, _ = waves.settled(vw)
    if (final > vw[0]) != rising:
        raise waves.NoFigure(f"the edge from {start:g} s ends {'below' if rising else 'above'} where it started")
    ahead = (vw - final) if rising else (final - vw)
    reached = np.nonzero(ahead >= 0)[0]
    if len(reached) == 0:
        return 0.0
    return float(np.max(np.abs(vw[reached[0]:] - final))) * 1e3


def rest_level(t, v, start, before=0.9e-6, guard=50e-9):
    """The mean of v over [start - before, start - guard]: a level at rest ahead of an edge."""
    return float(np.mean(waves.window(t, v, start - before, start - guard)[1]))


def kick(t, v, start, span=2e-6):
    """The largest deviation (mV) of v from its rest level ahead of the edge, within `span` of the edge."""
    rest = rest_level(t, v, start)
    return float(np.max(np.abs(waves.window(t, v, start, start + span)[1] - rest))) * 1e3


def _first_crossing(t, v, level):
    times, _ = waves.crossings(t, v, level)
    if len(times) == 0:
        raise waves.NoFigure(f"the output never crosses {level:.4g} V")
    return float(times[0])


def read_numbers(path, count, what):
    try:
        numbers = [float(word) for word in open(path).read().split()]
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    if len(numbers) != count or not np.all(np.isfinite(numbers)):
        raise waves.MeasureError(f"{path}: expected {what}")
    return numbers


def read_times(path):
    numbers = read_numbers(path, 4, "rise start, rise window end, fall start, fall window end")
    if not (numbers[0] < numbers[1] <= numbers[2] < numbers[3]):
        raise waves.MeasureError(f"{path}: expected rise start, rise window end, fall start, fall window end")
    return numbers


def main(folder):
    rise, rise_end, fall, fall_end = read_times(folder / "step.times")
    clamp, = read_numbers(folder / "step.clamp", 1, "one number, the DC clamp in uA")
    t, (top, _inp, ng, tail, nb) = waves.load(folder / "step.txt", 5)
    shown("slew_rise_vus", slew, t, top, rise, rise_end, True)
    shown("slew_fall_vus", slew, t, top, fall, fall_end, False)
    shown("settle_rise_us", settle, t, top, rise, rise_end)
    shown("settle_fall_us", settle, t, top, fall, fall_end)
    shown("ng_recover_us", settle, t, ng, rise, rise_end, tol=10e-3)  # second review of the plan, case 1
    shown("overshoot_rise_mv", overshoot, t, top, rise, rise_end, True)  # review of the first circuit, R3-2
    shown("overshoot_fall_mv", overshoot, t, top, fall, fall_end, False)
    shown("undershoot_rise_mv", undershoot, t, top, rise, rise_end, True)
    shown("rebound_fall_mv", undershoot, t, top, fall, fall_end, False)
    refires = [shown("refire_rise_ua", refire, t, top, tail, rise, rise_end, True),
               shown("refire_fall_ua", refire, t, top, tail, fall, fall_end, False)]
    shown("refire_ua", worse, refires)
    counts = [shown("lobes_rise", lobes, t, top, rise, rise_end, True),
              shown("lobes_fall", lobes, t, top, fall, fall_end, False)]
    shown("lobes", worse, counts)

    # the boost's onset and release, the return (design review, R5-7, R5-14)
    shown("onset_rise_ns", onset, t, tail, rise, rise_end, clamp)
    shown("onset_fall_ns", onset, t, tail, fall, fall_end, clamp)
    shown("release_rise_mv", release, t, top, tail, rise, rise_end, True)
    shown("release_fall_mv", release, t, top, tail, fall, fall_end, False)
    returns = [shown("return_rise_mv", returned, t, top, rise, rise_end, True),
               shown("return_fall_mv", returned, t, top, fall, fall_end, False)]
    shown("return_mv", worse, returns)

    # the rest tail at each end of the range and the bias line's kick (R5-12, R5-15)
    low, high = rest_level(t, tail, rise), rest_level(t, tail, fall)
    waves.figure("tail_rest_low_ua", low)
    waves.figure("tail_rest_high_ua", high)
    waves.figure("tail_rest_ratio", low / high)
    waves.figure("nb_kick_rise_mv", kick(t, nb, rise))
    waves.figure("nb_kick_fall_mv", kick(t, nb, fall))


def shown(name, measure, *args, **options):
    """Print the measure as the figure `name` and return it; a figure the circuit never gave is withheld alone
    (None), with its reason, and the others are still printed."""
    try:
        value = measure(*args, **options)
    except waves.NoFigure as error:
        print(f"step: no figure {name}: {error}")
        return None
    waves.figure(name, value)
    return value


def worse(values):
    """The larger of the two edges' figures; none when either edge gave none."""
    if None in values:
        raise waves.NoFigure("an edge gave no figure")
    return max(values)


if __name__ == "__main__":
    waves.main("step", main)
