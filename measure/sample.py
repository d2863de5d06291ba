"""Sample error of the SAR cycle: each sample at 2.5 us of track against the capacitor at the end of the track.

The sample bench writes sample.txt (wrdata: time, v(top) the capacitor, v(inp) the driver's input) and
sample.times, one line a cycle: track start, track end (the switch opens just after), in seconds. For each cycle:
- the sample is v(top) at track start + 2.5 us; the reference is v(top) just before the track's end; the error is
  their difference in mV;
- the reference must lie within `agree` (5 mV) of the input at that time, or the capacitor never tracked the
  input (a clock of the wrong sense, a switch that never closes, a driver stuck at a wrong level): no figure;
- the capacitor must start the track at least `away` (0.7 V) from that input, as the bench steps every cycle
  by 0.8 V, during hold or at the start of track: otherwise the cycle shows no recovery, and gives no figure.
The figure is the largest error over the cycles, in mV.
"""
import numpy as np

from measure import waves

SAMPLE_AT = 2.5e-6
BEFORE_END = 20e-9


def errors(t, top, inp, cycles, agree=5e-3, away=0.7):
    found = []
    for start, end in cycles:
        if end - start < SAMPLE_AT + BEFORE_END:
            raise waves.MeasureError(f"the track from {start:g} s to {end:g} s is shorter than the sampling time")
        target = waves.value_at(t, inp, end - BEFORE_END)
        held = waves.value_at(t, top, end - BEFORE_END)
        first = waves.value_at(t, top, start)
        if abs(held - target) > agree:
            raise waves.NoFigure(f"at the end of the track at {end:g} s the capacitor is {held:.4f} V against an input of "
                                     f"{target:.4f} V: it did not track")
        if abs(first - target) < away:
            raise waves.NoFigure(f"the track at {start:g} s starts only {abs(first - target) * 1e3:.0f} mV from its input: "
                                     f"no step to recover from")
        found.append(abs(waves.value_at(t, top, start + SAMPLE_AT) - held) * 1e3)
    if not found:
        raise waves.MeasureError("no cycle")
    return found


def read_cycles(path):
    try:
        rows = [tuple(float(word) for word in line.split()) for line in open(path) if line.strip()]
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"{path}: {error}") from None
    if not rows or any(len(row) != 2 or row[1] <= row[0] for row in rows):
        raise waves.MeasureError(f"{path}: expected lines of 'track start, track end'")
    return rows


def main(folder):
    cycles = read_cycles(folder / "sample.times")
    t, (top, inp) = waves.load(folder / "sample.txt", 2)
    found = errors(t, top, inp, cycles)
    for k, err in enumerate(found):
        print(f"cycle {k + 1}: error {err:.4g} mV")
    waves.figure("err_mv", max(found))


if __name__ == "__main__":
    waves.main("sample", main)
