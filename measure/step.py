"""Slew rate (10% to 90%) and settling to 1 mV of a step, on the sampling capacitor.

The step bench writes step.txt (wrdata: time, v(top), v(inp), v(ng)) and step.times (the start of the rising and of the
falling input edge, in seconds, and the end of each window). For each edge:
- slew: 80% of the step's swing over the time from its 10% to its 90% crossing, in V/us; the swing is taken from
  the settled levels before and after the edge, so an offset does not move it;
- settling: from the start of the input edge to the last time the capacitor is more than `tol` (1 mV) away from
  its settled value (the mean of the last 5% of the window's samples), in us.
- ng recovery: the same settling measure on the NMOS output gate ng after the rising edge, to a 10 mV band: the
  time ng, pushed by the step, takes to come back (second review of the plan, case 1).
- overshoot: how far the capacitor passes its settled value in the edge's own direction (up on the rising edge,
  down on the falling one), in mV; 0 when it never passes it (R3-2 of the review of the first circuit).
An edge whose output never crosses 10% and 90%, or still moves by more than tol/2 over the last 5% of the window,
gives no figure.
"""
import numpy as np

from measure import waves


def slew(t, v, start, stop, rising):
    """10-90% slew rate of the edge within [start, stop] in V/us (positive for either edge)."""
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
    """Time in us from `start` until v stays within tol of its settled value up to `stop`."""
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


def _first_crossing(t, v, level):
    times, _ = waves.crossings(t, v, level)
    if len(times) == 0:
        raise waves.NoFigure(f"the output never crosses {level:.4g} V")
    return float(times[0])


def read_times(path):
    try:
        numbers = [float(word) for word in open(path).read().split()]
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    if len(numbers) != 4 or not (numbers[0] < numbers[1] <= numbers[2] < numbers[3]):
        raise waves.MeasureError(f"{path}: expected rise start, rise window end, fall start, fall window end")
    return numbers


def main(folder):
    rise, rise_end, fall, fall_end = read_times(folder / "step.times")
    t, (top, _inp, ng) = waves.load(folder / "step.txt", 3)
    waves.figure("slew_rise_vus", slew(t, top, rise, rise_end, True))
    waves.figure("slew_fall_vus", slew(t, top, fall, fall_end, False))
    waves.figure("settle_rise_us", settle(t, top, rise, rise_end))
    waves.figure("settle_fall_us", settle(t, top, fall, fall_end))
    waves.figure("ng_recover_us", settle(t, ng, rise, rise_end, tol=10e-3))
    waves.figure("overshoot_rise_mv", overshoot(t, top, rise, rise_end, True))
    waves.figure("undershoot_fall_mv", overshoot(t, top, fall, fall_end, False))


if __name__ == "__main__":
    waves.main("step", main)
