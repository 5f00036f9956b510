"""The main loop's gain from AC and the closed-loop distortion from the local loop's transient."""

import math
from dataclasses import dataclass

import numpy as np

from gleq.measure import pm
from gleq.measure.waveform import MeasureError
from gleq.model.output_stage import FitError


@dataclass
class LoopGain:
    """T(f) of one half's main loop, the return ratio that half_ac.inc defines (-v(out) / v(fb))."""

    frequency: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, float)
        self.value = np.asarray(self.value, complex)
        if len(self.frequency) < 4 or np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise FitError("a loop gain needs four or more rising, positive frequencies")
        if not np.all(np.isfinite(self.value)):
            raise FitError("the loop gain holds nan or inf")

    def at(self, frequency):
        """T by interpolation of magnitude in dB and unwrapped phase over log frequency."""
        frequency = np.asarray(frequency, float)
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise FitError(f"{frequency} Hz is outside the AC run's {self.frequency[0]:g} to {self.frequency[-1]:g} Hz")
        log_f = np.log(self.frequency)
        magnitude = np.interp(np.log(frequency), log_f, np.log(np.abs(self.value)))
        phase = np.interp(np.log(frequency), log_f, np.unwrap(np.angle(self.value)))
        return np.exp(magnitude + 1j * phase)

    def unity(self):
        """The unity-gain frequency and the phase margin (deg), by the pm bench's own measurement."""
        try:
            found = pm.margins(self.frequency, self.value)
        except MeasureError as error:
            raise FitError(str(error)) from None
        return found.unity_hz, found.phase_deg

    def gain_db(self, frequency):
        return 20 * math.log10(abs(complex(self.at(frequency))))


def closed_loop(lines, fundamental, loop, peak=None):
    """Each harmonic of the local loop's output over |1 + T| at its frequency.

    lines are the complex harmonics 1..N of the block run with the main loop open. With `peak`, harmonic k is
    first scaled by (peak / |H1|)^k, the power law of a weak nonlinearity, to the wanted amplitude.
    """
    lines = np.asarray(lines, complex)
    if abs(lines[0]) == 0:
        raise FitError("no fundamental in the block run")
    scaled = lines.copy()
    if peak is not None:
        ratio = peak / abs(lines[0])
        scaled = np.array([line * ratio ** order for order, line in enumerate(lines, start=1)])
    orders = np.arange(1, len(lines) + 1)
    suppression = np.abs(1 + loop.at(orders[1:] * fundamental))
    return np.concatenate([[scaled[0]], scaled[1:] / suppression])


def differential_thd(lines):
    """THD of the differential output: the halves' even harmonics cancel, their odd ones add."""
    lines = np.asarray(lines, complex)
    odd = lines[2::2]
    if abs(lines[0]) == 0:
        raise FitError("no fundamental")
    return 10 * math.log10(np.sum(np.abs(odd) ** 2) / abs(lines[0]) ** 2)
