"""Start-up time of the reference: t95 with an absolute floor (DR-8).

The startup bench writes startup.txt (wrdata: time, the voltage across the reference resistor). The final value
is the mean of the last 5% of the run's samples. t95 is the time from the start of the supply ramp (t = 0) after which the
voltage stays at or above 95% of the final value, in us. A final value below the floor (a reference sitting in
its zero-current state, or one that never came up) gives no figure: against its own final value a dead
reference would otherwise reach "95%" at once.
"""
import numpy as np

from measure import waves

FLOOR_V = 0.010  # the resistor's voltage, n Ut ln K, is tens of mV at every corner; 10 mV is far below any live state


def t95(t, v, floor=FLOOR_V):
    final, _ = waves.settled(v)
    if final < floor:
        raise waves.NoFigure(f"the final reference voltage {final * 1e3:.3g} mV is below the floor {floor * 1e3:.3g} mV: no live reference")
    low = np.nonzero(v < 0.95 * final)[0]
    if len(low) == 0:
        return 0.0
    k = low[-1]
    if k + 1 >= len(t):
        raise waves.NoFigure("the reference is below 95% of its final value at the end of the run")
    level = 0.95 * final
    when = t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])
    return when * 1e6


def main(folder):
    t, (vr,) = waves.load(folder / "startup.txt", 1)
    waves.figure("t95_us", t95(t, vr))


if __name__ == "__main__":
    waves.main("startup", main)
