"""Output noise from .noise runs. ngspice has no periodic noise analysis and its devices are silent in
transient, so the clocked loop's share is an estimate: the buffer's noise at VCORR with HOLD held, carried
to the output by VCORR's closed-loop transfer, while the pump's steps are taken as the limit cycle's
deterministic ripple rather than noise."""

import math

import numpy as np


def interpolate(frequency, density, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high):
    """RMS of a density (V/rtHz) from low to high, trapezoids over the AC grid's points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if low < frequency[0] or high > frequency[-1] or not high > low:
        raise ValueError(f"{low:g} to {high:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.geomspace(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(float(np.trapezoid(values, grid)))


def combine(*densities):
    """Uncorrelated densities on one grid add in power."""
    return np.sqrt(np.sum([np.asarray(d, float) ** 2 for d in densities], axis=0))

