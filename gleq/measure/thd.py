"""Total harmonic distortion and gain from one period of a transient run.

The period [start, start + 1/f0) is resampled on a uniform grid, so that the fundamental and its
harmonics fall exactly on DFT bins; THD is the power of harmonics 2 to N over the fundamental's.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from gleq.measure.waveform import MeasureError, guarded, read_table, window

POINTS = 4096
# benches/thd.sp starts its tone with the reset release
TONE_START = 10e-6


def second_period(f0, tone_start=TONE_START):
    """Start of the tone's second period, which the THD bench analyses."""
    return tone_start + 1 / f0


def harmonics(t, v, f0, start, count=10, points=POINTS):
    """Complex amplitudes of harmonics 1 to count over one period starting at `start`."""
    if f0 <= 0:
        raise MeasureError(f"fundamental {f0} Hz")
    if count + 1 > points // 2:
        raise MeasureError(f"{count} harmonics need more than {points} points")
    _, samples = window(t, v, start, start + 1 / f0, points)
    spectrum = np.fft.rfft(samples) * 2 / points
    return spectrum[1:count + 1]


def thd_dbc(t, v, f0, start, count=10):
    lines = harmonics(t, v, f0, start, count)
    fundamental = abs(lines[0])
    if fundamental == 0:
        raise MeasureError("no fundamental in the window")
    rest = np.sum(np.abs(lines[1:]) ** 2)
    if rest == 0:
        return -math.inf
    return 10 * math.log10(rest / fundamental ** 2)


def gain(t, v_out, v_in, f0, start):
    """Magnitude of the fundamental's ratio, output over input."""
    out = harmonics(t, v_out, f0, start, 1)[0]
    reference = harmonics(t, v_in, f0, start, 1)[0]
    if abs(reference) == 0:
        raise MeasureError("no fundamental at the input")
    return abs(out / reference)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and gain of the THD bench's second period")
    parser.add_argument("--file", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "thd_wave.txt")
    parser.add_argument("--f0", type=float, default=10e3)
    parser.add_argument("--tone-start", type=float, default=TONE_START, help="time at which the tone starts")
    parser.add_argument("--start", type=float, help="start of the analysed period (default: the tone's second)")
    parser.add_argument("--out", default="v(outp),v(outn)", help="output pair, positive then negative")
    parser.add_argument("--in", dest="inputs", default="v(inp),v(inn)", help="input pair, positive then negative")
    args = parser.parse_args(argv)
    start = args.start if args.start is not None else second_period(args.f0, args.tone_start)
    out_p, out_n = args.out.split(",")
    in_p, in_n = args.inputs.split(",")

    def body():
        data = read_table(args.file, ["time", out_p, out_n, in_p, in_n])
        out = data[out_p] - data[out_n]
        print(f"thd_dbc = {thd_dbc(data['time'], out, args.f0, start):.3f}")
        print(f"gain = {gain(data['time'], out, data[in_p] - data[in_n], args.f0, start):.5f}")

    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
