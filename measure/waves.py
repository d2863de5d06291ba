"""Reading ngspice's wrdata files, and the crossing helpers that the measurements share.

wrdata writes, for each vector, its scale column then its value: one column for a real vector, two (real and
imaginary) for a complex one. Every reader here refuses a file that is missing, empty, ragged or not numbers:
a measurement that can't read its input must fail, never give a figure.
"""
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input can't be read: missing, garbled or inconsistent. The measurement crashes (exit 1)."""


class NoFigure(MeasureError):
    """The input is sound but the circuit never did what is measured (a dead reference, a capacitor that never
    tracked, an output still moving, a bias off its window). The figure is withheld and the row fails; the
    script says why and exits 0, since the run itself worked."""


def run_dir():
    """The run's folder: $SIGNOFF_DIR, where the deck wrote its files."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(folder)


def load(path, vectors, complex_=False):
    """Return (scale, [vector, ...]) from a wrdata file of `vectors` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    width = 3 if complex_ else 2
    if data.shape[0] < 2 or data.shape[1] != width * vectors:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {width * vectors} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not increase")
    if complex_:
        return scale, [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    return scale, [data[:, width * k + 1] for k in range(vectors)]


def settled(v, share=0.05):
    """The end of a waveform: (mean, peak-to-peak) of its last `share` of samples (at least two). The benches
    take their last microseconds at a fixed time step, so these samples are evenly spread in time."""
    tail = v[-max(2, int(len(v) * share)):]
    return float(np.mean(tail)), float(np.ptp(tail))


def crossings(t, v, level):
    """Times at which v crosses level (linear interpolation), with the sign of each crossing (+1 rising)."""
    d = v - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) | (d[:-1] > 0) & (d[1:] <= 0))[0]
    times = t[idx] + (t[idx + 1] - t[idx]) * (-d[idx]) / (d[idx + 1] - d[idx])
    return times, np.sign(d[idx + 1] - d[idx])


def value_at(t, v, when):
    slack = 1e-9 * (t[-1] - t[0])
    if not t[0] - slack <= when <= t[-1] + slack:
        raise MeasureError(f"time {when:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def window(t, v, start, stop):
    """The samples in [start, stop]; refuses a window outside the waveform or with fewer than two samples."""
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return t[keep], v[keep]


def bias_checked(folder):
    """Refuse the figure when the deck found its bias off its window and wrote the marker file bias.off."""
    marker = Path(folder) / "bias.off"
    if marker.exists():
        raise NoFigure(f"the deck found the bias off its window: {marker.read_text().strip()}")


def main(name, body):
    """Run a post script's body: NoFigure prints the reason and exits 0 with no figure; MeasureError exits 1."""
    try:
        folder = run_dir()
        bias_checked(folder)
        body(folder)
    except NoFigure as error:
        print(f"{name}: no figure: {error}")
    except MeasureError as error:
        sys.exit(f"{name}: can't measure: {error}")


def figure(name, value):
    """Print one figure in the form that the sign-off reads: 'name = number'."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
