"""Settling of the quiescent current after the supply ramp, and its residual ripple.

For each half, the final value is the mean over the last `final_s` of the run; the half has
settled from the last time its current lay outside +/- band of that value. The worst half counts.
Each half's final value is printed too (iq_final_ua, once a half and run), since a half that never left
its start also stays within its band: only the final value shows that it did not converge.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gleq.measure.waveform import MeasureError, check_series, check_time, guarded, read_table

# the final window: the mean of the run's last 20 us is its final value
FINAL_S = 20e-6


def final_value(t, current, final_s):
    t = check_time(t)
    current = check_series(t, current, "current")
    if t[-1] - t[0] < 2 * final_s:
        raise MeasureError(f"run of {t[-1] - t[0]:.3g} s is too short for a final window of {final_s:.3g} s")
    tail = t >= t[-1] - final_s
    # time-weighted mean, since the simulator's steps are uneven
    return np.trapezoid(current[tail], t[tail]) / (t[tail][-1] - t[tail][0])


def settle_time(t, current, reference, band=0.05, final_s=FINAL_S):
    """Seconds from `reference` until the current stays within +/- band of its final value."""
    t = check_time(t)
    current = check_series(t, current, "current")
    final = final_value(t, current, final_s)
    if final <= 0:
        raise MeasureError(f"final current {final:.3g} A is not positive")
    if not t[0] <= reference < t[-1]:
        raise MeasureError(f"reference time {reference:.3g} s lies outside the run")
    outside = np.abs(current - final) > band * final
    if outside[-1]:
        raise MeasureError("the current is outside the band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # the crossing back into the band, between the last sample outside and the next one
    edge = final * (1 + band * np.sign(current[last] - final))
    t0, t1, i0, i1 = t[last], t[last + 1], current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return max(0.0, crossing - reference)


def ripple_pct(t, current, final_s=FINAL_S):
    """Half the peak-to-peak current over the final window, in percent of its mean."""
    t = check_time(t)
    current = check_series(t, current, "current")
    final = final_value(t, current, final_s)
    tail = current[t >= t[-1] - final_s]
    return 100 * (tail.max() - tail.min()) / (2 * final)


def worst(values):
    values = list(values)
    if not values:
        raise MeasureError("no halves to compare")
    return max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Quiescent-current settling of the settle bench")
    parser.add_argument("--file", type=Path, nargs="+", help="one or more runs; the worst counts",
                        default=[Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle_iq.txt"])
    parser.add_argument("--folder", type=Path, help="read the files from this folder (default: $SIGNOFF_DIR or here)")
    parser.add_argument("--reference", type=float, default=10e-6, help="time from which settling counts, s")
    parser.add_argument("--halves", default="iq_a,iq_b", help="columns of each half's quiescent current")
    args = parser.parse_args(argv)
    names = args.halves.split(",")
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    def body():
        times, ripples, finals = [], [], []
        for path in args.file:
            data = read_table(path if path.is_absolute() else folder / path, ["time", *names])
            times += [settle_time(data["time"], data[name], args.reference) for name in names]
            ripples += [ripple_pct(data["time"], data[name]) for name in names]
            finals += [final_value(data["time"], data[name], FINAL_S) for name in names]
        print(f"t_settle_us = {worst(times) * 1e6:.2f}")
        print(f"iq_ripple_pct = {worst(ripples):.2f}")
        for final in finals:
            print(f"iq_final_ua = {final * 1e6:.3f}")

    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
