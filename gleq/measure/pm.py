"""Phase and gain margins of a feedback loop from the loop gain T(f) of an AC run.

T is the return ratio at the loop's break, positive at low frequency for negative feedback. The phase margin
is 180 deg plus T's continuous phase where |T| passes through 1, the least over every crossing; the gain margin
is the least attenuation of T wherever its phase lies beyond -180 deg. A loop nested in a larger one may start
below unity and rise through it, as the larger loop's gain falls away. A bench writes T either as magnitude and
phase (loop_db, loop_deg) or as the two ratios of a double injection at the break (tv, ti), which give T
exactly where the two sides of the break load each other.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gleq.measure.waveform import MeasureError, guarded, read_table

# where the sweep starts above unity, the phase of negative feedback: 0 deg, less the lag of poles below the
# first frequency
START_PHASE_DEG = (-135.0, 90.0)


@dataclass(frozen=True)
class Margins:
    unity_hz: float
    phase_deg: float
    gain_db: float


def double_injection(voltage_ratio, current_ratio):
    """T from the voltage ratio Tv = -v(driving side) / v(loaded side) and the current ratio
    Ti = i(into the driving side) / i(into the loaded side), each taken with its own injection."""
    tv = np.asarray(voltage_ratio, complex)
    ti = np.asarray(current_ratio, complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections cancel: Tv + Ti = -2")
    return (tv * ti - 1) / denominator


def check_loop(frequency, loop):
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.ndim != 1 or len(frequency) < 4:
        raise MeasureError("a loop gain needs four or more frequencies")
    if loop.shape != frequency.shape:
        raise MeasureError(f"{loop.shape} loop-gain points against {frequency.shape} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and rising")
    if np.any(loop == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    return frequency, loop


def margins(frequency, loop):
    frequency, loop = check_loop(frequency, loop)
    level = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if level[0] > 0 and not START_PHASE_DEG[0] <= phase[0] <= START_PHASE_DEG[1]:
        raise MeasureError(f"T's phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, the lowest, where |T| exceeds "
                           "1: not negative feedback there")
    if not np.any(level > 0):
        raise MeasureError(f"|T| never reaches 1 from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    log_f = np.log(frequency)

    # every crossing of |T| = 1; the first fall is the loop's unity-gain frequency
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    crossings = crossings[level[crossings] != level[crossings + 1]]
    if not np.any(level[crossings] > 0):
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:.4g} Hz")
    share = level[crossings] / (level[crossings] - level[crossings + 1])
    unity_log_f = log_f[crossings] + share * (log_f[crossings + 1] - log_f[crossings])
    first_fall = np.nonzero(level[crossings] > 0)[0][0]

    # below unity the phase has no meaning of its own, so a sweep that starts there takes its phase from the
    # first crossing, within +/-180 deg
    if level[0] <= 0:
        first = phase[crossings[0]] + share[0] * (phase[crossings[0] + 1] - phase[crossings[0]])
        phase = phase - 360 * math.ceil((first - 180) / 360)
    unity_phase = phase[crossings] + share * (phase[crossings + 1] - phase[crossings])

    # gain beyond -180 deg: the sampled points there and the interpolated edges of each such stretch
    beyond = phase < -180
    gains = list(level[beyond])
    for i in np.nonzero(beyond[:-1] != beyond[1:])[0]:
        part = (-180 - phase[i]) / (phase[i + 1] - phase[i])
        gains.append(level[i] + part * (level[i + 1] - level[i]))
    gain_db = -20 / math.log(10) * max(gains) if gains else math.inf

    return Margins(unity_hz=math.exp(unity_log_f[first_fall]), phase_deg=float(180 + unity_phase.min()),
                   gain_db=float(gain_db))


def read_loop(path):
    """Frequency and complex T from a bench's wrdata file, in either of the two forms."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    first = next((line for line in path.read_text(errors="replace").splitlines() if line.strip()), "")
    header = first.split()
    if "loop_db" in header or "loop_deg" in header:
        data = read_table(path, ["frequency", "loop_db", "loop_deg"])
        loop = 10 ** (data["loop_db"] / 20) * np.exp(1j * np.radians(data["loop_deg"]))
    else:
        data = read_table(path, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
        loop = double_injection(data["tv_re"] + 1j * data["tv_im"], data["ti_re"] + 1j * data["ti_im"])
    return data["frequency"], loop


def worst(cases):
    """The least phase margin and the least finite gain margin (inf where no case has one) over named cases."""
    if not cases:
        raise MeasureError("no cases to compare")
    return min(case.phase_deg for case in cases.values()), min(case.gain_db for case in cases.values())


def report(cases):
    """Lines of figures: the worst over the cases under the row's names, then each case's own."""
    phase, gain = worst(cases)
    lines = [f"pm_deg = {phase:.3f}"]
    if math.isfinite(gain):
        lines.append(f"gm_db = {gain:.3f}")
    for name, case in cases.items():
        lines.append(f"pm_{name}_deg = {case.phase_deg:.3f}")
        lines.append(f"ugf_{name}_mhz = {case.unity_hz / 1e6:.4f}")
        if math.isfinite(case.gain_db):
            lines.append(f"gm_{name}_db = {case.gain_db:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase and gain margins of a bench's loop-gain files")
    parser.add_argument("cases", nargs="+", help="case names; each one's file follows --pattern")
    parser.add_argument("--pattern", default="loop_{case}.txt", help="file name of a case (default loop_{case}.txt)")
    parser.add_argument("--folder", type=Path, help="folder of the files (default: $SIGNOFF_DIR or here)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))

    def body():
        if len(set(args.cases)) != len(args.cases):
            raise MeasureError("a case is named twice")
        cases = {}
        for name in args.cases:
            if not name.isidentifier():
                raise MeasureError(f"case name {name!r} can't be part of a figure's name")
            path = folder / args.pattern.format(case=name)
            frequency, loop = read_loop(path)
            try:
                cases[name] = margins(frequency, loop)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
        print("\n".join(report(cases)))

    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
