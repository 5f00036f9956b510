"""Class-AB transfer of the output stage from the DC sweeps of gleq_core."""

from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """Block results that can't give a parameter."""


def crossing(x, y, level):
    """x where y first crosses level, by linear interpolation."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if len(change) == 0:
        raise FitError(f"no crossing of {level:g}")
    i = change[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def gm_over_id(gate, current, at):
    """d ln(I) / d V_gate at the current `at` (positive for either device)."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if np.any(current <= 0):
        current = np.maximum(current, 1e-15)
    slope = np.gradient(np.log(current), gate)
    v = crossing(gate, current, at)
    return abs(float(np.interp(v, gate, slope)))


def trip_current(current, state, high):
    """The current at which a comparator's output crosses half its high level."""
    order = np.argsort(current)
    return crossing(np.asarray(current)[order], np.asarray(state)[order], high / 2)


@dataclass
class Transfer:
    """Output against the common gate move x (both gates moved together) into the half-load."""

    move: np.ndarray
    out: np.ndarray
    ip: np.ndarray
    in_: np.ndarray
    quiescent: float

    def __post_init__(self):
        if len(self.move) < 8 or np.any(np.diff(self.move) <= 0):
            raise FitError("the gate sweep needs eight or more rising points")
        if np.any(np.diff(self.out) >= 0):
            raise FitError("the output does not fall as both gates rise")

    def gain(self):
        """|d out / d x|, the stage's small-signal gain along the sweep."""
        return np.abs(np.gradient(self.out, self.move))

    def gain_at(self, swing):
        """Gain where the output sits `swing` from its quiescent level."""
        order = np.argsort(self.out)
        return float(np.interp(self.quiescent + swing, self.out[order], self.gain()[order]))

    def variation(self, peak):
        """Largest over smallest gain within +/- peak of the quiescent output."""
        inside = np.abs(self.out - self.quiescent) <= peak
        if np.count_nonzero(inside) < 4:
            raise FitError(f"the sweep covers no +/-{peak:g} V about the quiescent output")
        gain = self.gain()[inside]
        return float(gain.max() / gain.min())

    def own_harmonics(self, peak, count=10, points=4096):
        """Harmonics of the stage alone, driven by a sine at its gates for `peak` at the output's fundamental."""
        x0 = float(np.interp(self.quiescent, self.out[::-1], self.move[::-1]))
        gain0 = self.gain_at(0.0)
        drive = peak / gain0
        for _ in range(30):
            t = np.arange(points) / points
            x = x0 + drive * np.sin(2 * np.pi * t)
            if x.min() < self.move[0] or x.max() > self.move[-1]:
                raise FitError(f"a drive of {drive:g} V leaves the gate sweep")
            lines = (np.fft.rfft(np.interp(x, self.move, self.out)) * 2 / points)[1:count + 1]
            error = peak / abs(lines[0])
            if abs(error - 1) < 1e-6:
                break
            drive *= error
        return lines


def thd_of(lines, odd_only=False):
    lines = np.asarray(lines)
    rest = lines[1:]
    if odd_only:
        rest = rest[1::2]
    return 10 * np.log10(np.sum(np.abs(rest) ** 2) / abs(lines[0]) ** 2)
