"""Open-loop gain and phase margin from a loop measured by double injection.

The loop and boost benches keep the unity-gain loop closed and inject at the out-to-inn wire, so that out carries
inn's gate as in use: once a voltage in series (Tv = -v(out)/v(inn)), once a current into out (Ti from the current
through the series source), and T = (Tv Ti - 1)/(Tv + Ti + 2). They write Tv and Ti with wrdata (for each, frequency,
real, imaginary), one file for each switch state: loop_closed.txt and loop_open.txt. At DC T is the open-loop gain,
positive and real.
- gain: 20 log10 |T| at the lowest frequency, in dB;
- phase margin: 180 degrees plus the phase of T (unwrapped from the lowest frequency) where |T| first falls
  through 1, in degrees.
A loop whose phase at the lowest frequency is not within 45 degrees of 0 (a feedback of the wrong sign), whose
|T| never falls through 1, or whose gain at the lowest frequency is below 1, gives no figure.
"""
import numpy as np

from measure import waves


def double_injection(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def load_loop(path):
    """(frequency, T) from a loop file of the loop or boost bench."""
    f, (tv, ti) = waves.load(path, 2, complex_=True)
    return f, double_injection(tv, ti)


def gain_db(f, loop):
    return float(20 * np.log10(abs(loop[0])))


def phase_margin(f, loop):
    mag = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise waves.NoFigure(f"the loop's phase at {f[0]:g} Hz is {phase[0]:.1f} deg, not near 0: wrong sign of feedback")
    if mag[0] <= 1:
        raise waves.NoFigure(f"the loop gain at {f[0]:g} Hz is {mag[0]:.3g}, not above 1")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise waves.NoFigure(f"the loop gain never falls to 1 up to {f[-1]:g} Hz")
    k = below[0]
    # Interpolate in log magnitude against log frequency.
    a, b = np.log(mag[k - 1]), np.log(mag[k])
    x = a / (a - b)
    phase_at = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return float(180 + phase_at), float(np.exp(np.log(f[k - 1]) + x * (np.log(f[k]) - np.log(f[k - 1]))))


def main(folder, names=("closed", "open")):
    for name in names:
        f, loop = load_loop(folder / f"loop_{name}.txt")
        pm, unity = phase_margin(f, loop)
        waves.figure("gain_db", gain_db(f, loop))
        waves.figure("pm_deg", pm)
        waves.figure(f"ugf_{name}_mhz", unity * 1e-6)


if __name__ == "__main__":
    waves.main("ac", main)
