"""Input offset of the unity-gain driver: v(out) - v(inp) at rest, in mV.

The offset bench writes offset.txt (wrdata: time, v(out), v(inp)) at rest. The offset is the mean of v(out) - v(inp)
over the last 5 us of the file; if the difference still moves by more than 50 uV across that time, the driver has
not settled (or oscillates) and there is no figure.
"""
import numpy as np

from measure import waves


def offset_mv(t, out, inp, moving=50e-6, last=5e-6):
    _, diff = waves.window(t, out - inp, t[-1] - last, t[-1])
    if np.ptp(diff) > moving:
        raise waves.NoFigure(f"out - inp moves by {np.ptp(diff) * 1e6:.0f} uV at rest: not settled")
    return float(np.mean(diff) * 1e3)


def main(folder):
    t, (out, inp) = waves.load(folder / "offset.txt", 2)
    waves.figure("vos_mv", offset_mv(t, out, inp))


if __name__ == "__main__":
    waves.main("offset", main)
