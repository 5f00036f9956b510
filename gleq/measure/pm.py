"""Loop gain by double injection (Tian's method) in the time domain, and the phase margin taken from it.

The loop is broken between the driving side L (the output) and the loaded side R (the feedback resistor) by a
voltage source E (v_R = v_L + E), and a current I is injected into R. Both carry a sum of tones. In a voltage
window the voltage return ratio is Tv = -v_L / v_R; in a current window the current return ratio is
Ti = -i_a / (i_a + I), where i_a is the current from L into R through E. Then
T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for bilateral loops too. Each phasor is the tone's DFT bin over
a window of whole periods.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from gleq.measure.thd import harmonics
from gleq.measure.waveform import MeasureError, guarded, read_table

BASE = 50e3
OBSERVE = 20e-6
TONES = {"a": [50e3, 200e3, 400e3, 600e3, 800e3, 1.0e6, 1.2e6, 1.5e6, 2.0e6, 3.0e6],
         "b": [100e3, 250e3, 450e3, 650e3, 850e3, 1.05e6, 1.25e6, 1.55e6, 2.05e6, 3.05e6]}
# observation starts of the voltage and the current window of each load case
WINDOWS = {"load": (160e-6, 190e-6), "open": (220e-6, 250e-6)}
OUTPUTS = {"a": "v(outp)", "b": "v(outn)"}


def loop_gain(v_left, v_right, i_probe, i_injected=1.0):
    """T from the responses: v_L and v_R under E, and i(E) (R to L, ngspice's sign) under the injected I."""
    v_left, v_right, i_probe = (np.asarray(x, dtype=complex) for x in (v_left, v_right, i_probe))
    i_injected = np.broadcast_to(np.asarray(i_injected, dtype=complex), v_left.shape)
    if not (v_left.shape == v_right.shape == i_probe.shape) or v_left.ndim != 1:
        raise MeasureError("the probe runs differ in length")
    i_a = -i_probe
    if np.any(v_right == 0) or np.any(i_a + i_injected == 0):
        raise MeasureError("a probe response is degenerate (zero drive)")
    tv = -v_left / v_right
    ti = -i_a / (i_a + i_injected)
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(freq, t):
    """Unity-gain crossings from above, as (frequency, phase in degrees) with the phase unwrapped from the lowest."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or len(freq) < 3 or freq.shape != t.shape:
        raise MeasureError("loop gain needs at least three frequencies, one value each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain holds nan or inf")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above 1")
    first_phase = math.degrees(np.angle(t[0]))
    if not -135 < first_phase < 45:
        raise MeasureError(f"loop gain's phase {first_phase:.0f} deg at the lowest frequency: the feedback is not negative")
    if magnitude[-1] >= 1:
        raise MeasureError("loop gain does not fall below 1 within the frequencies measured")
    phase = np.degrees(np.unwrap(np.angle(t)))
    found = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        # interpolate on log frequency and log magnitude
        share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        f = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
        found.append((f, phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def phase_margin(freq, t):
    """Worst phase margin over every unity-gain crossing, and the frequency of the first one."""
    found = crossings(freq, t)
    margins = [180 + phase for _, phase in found]
    return min(margins), found[0][0]


def phasors(time, signal, start, tones):
    lines = harmonics(time, signal, BASE, start, count=int(round(max(tones) / BASE)), points=8192)
    return np.array([lines[int(round(f / BASE)) - 1] for f in tones])


def tone_loop_gain(data, half, case, shift=0.0):
    """Loop gain of one half at its tones, from the voltage and the current window of one load case, every window
    moved by `shift` seconds."""
    tones = TONES[half]
    v_start, i_start = (start + shift for start in WINDOWS[case])
    out, fb, probe, ref = OUTPUTS[half], f"v(fb_{half})", f"ip_{half}", f"v(ref_{half})"
    time = data["time"]
    v_left = phasors(time, data[out], v_start, tones)
    v_right = phasors(time, data[fb], v_start, tones)
    i_probe = phasors(time, data[probe], i_start, tones)
    i_injected = phasors(time, data[ref], i_start, tones)
    # the injections must be the tones that this code expects, all alike
    for name, drive in (("voltage", v_right - v_left), ("current", i_injected)):
        size = np.abs(drive)
        if size.min() <= 0 or size.max() / size.min() > 1.05:
            raise MeasureError(f"half {half}, {case}: the {name} injection is not the expected set of equal tones")
    return np.array(tones), loop_gain(v_left, v_right, i_probe, i_injected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin from the pm bench's double-injection windows")
    parser.add_argument("--file", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "pm_wave.txt")
    parser.add_argument("--shift", type=float, default=0.0,
                        help="seconds by which the bench moved every window, a multiple of the 20 us base period")
    args = parser.parse_args(argv)
    periods = args.shift * BASE
    if abs(periods - round(periods)) > 1e-6:
        parser.error(f"--shift {args.shift:g} is not a whole number of periods of {BASE:g} Hz")
    columns = ["time", "v(outp)", "v(outn)", "v(fb_a)", "v(fb_b)", "ip_a", "ip_b", "v(ref_a)", "v(ref_b)"]

    def body():
        data = read_table(args.file, columns)
        unity = []
        for case in WINDOWS:
            for half in TONES:
                freq, t = tone_loop_gain(data, half, case, args.shift)
                margin, crossing = phase_margin(freq, t)
                print(f"pm_deg = {margin:.2f}")
                print(f"pm_{half}_{case}_deg = {margin:.2f}")
                print(f"ugf_{half}_{case}_mhz = {crossing / 1e6:.4f}")
                unity.append(crossing)
        print(f"ugf_mhz = {max(unity) / 1e6:.4f}")

    return guarded(body)


if __name__ == "__main__":
    sys.exit(main())
