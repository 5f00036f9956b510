"""The quiescent-current loop as a sampled system at 2 MHz: comparators, gleq_pd, charge pump, attenuator, lag."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

CLOCK = 0.5e-6
WAIT_CLOCKS = 3
ACQ_CLOCKS = 260
FAST, GEAR8, GEAR4, GEAR2, FINE = range(5)
PULSE_CLOCKS = {GEAR8: 8, GEAR4: 4, GEAR2: 2}
NEXT_CLOCKS = {FAST: 8, GEAR8: 4, GEAR4: 2}


class Detector:
    """gleq_pd clock by clock, register for register (rtl/gleq_pd.sv), behind gleq_pd_pair's synchroniser of EN
    and ACQ."""

    def __init__(self, acq=True, en=True):
        self.acq, self.en = acq, en
        self.en_sync, self.acq_sync = [0, 0], [0, 0]
        self.reset_sync = [0, 0]
        self.cmpp_sync = [0, 0]
        self.cmpn_sync = [0, 0]
        self.clear()

    def clear(self):
        self.preset, self.up, self.dn, self.fast = 1, 0, 0, 0
        self.pulsing, self.count, self.gear = 0, WAIT_CLOCKS + 1, FINE
        self.have_last, self.last_up, self.acq_timer = 0, 0, 0

    def edge(self, cmpp, cmpn, rst_n=True):
        """One rising clock edge with the comparators' levels at that edge."""
        if not rst_n:
            self.en_sync, self.acq_sync = [0, 0], [0, 0]
            self.reset_sync = [0, 0]
            self.cmpp_sync, self.cmpn_sync = [0, 0], [0, 0]
            self.clear()
            return
        en, acq = self.en_sync[1], self.acq_sync[1]
        self.en_sync = [int(self.en), self.en_sync[0]]
        self.acq_sync = [int(self.acq), self.acq_sync[0]]
        reset_n = self.reset_sync[1]
        self.reset_sync = [1, self.reset_sync[0]]
        if not reset_n:
            return

        overlap = self.cmpp_sync[1] and self.cmpn_sync[1]
        gap = not self.cmpp_sync[1] and not self.cmpn_sync[1]
        self.cmpp_sync = [int(cmpp), self.cmpp_sync[0]]
        self.cmpn_sync = [int(cmpn), self.cmpn_sync[0]]

        acq_over = self.acq_timer == ACQ_CLOCKS
        ready = en and not self.pulsing and self.count == 0
        decide_up, decide_dn = ready and gap, ready and overlap
        reversal = self.have_last and ((decide_up and not self.last_up) or (decide_dn and self.last_up))
        pulse_clocks = PULSE_CLOCKS.get(self.gear, 1)

        gear, preset = self.gear, self.preset
        if preset:
            gear = FAST if acq else FINE
        elif acq_over:
            gear = FINE
        if not acq_over and not preset:
            self.acq_timer += 1
        self.preset = 0

        if self.pulsing:
            if self.count == 1:
                self.up = self.dn = self.fast = self.pulsing = 0
                self.count = WAIT_CLOCKS + 1
            else:
                self.count -= 1
        elif self.count != 0:
            if en:
                self.count -= 1
        elif decide_up or decide_dn:
            if reversal and self.gear != FINE and not preset:
                gear = self.gear + 1
            self.up, self.dn = int(decide_up), int(decide_dn)
            self.fast = int(self.gear == FAST and not reversal)
            self.pulsing = 1
            self.count = NEXT_CLOCKS.get(self.gear, 1) if reversal and self.gear != FINE else pulse_clocks
            self.last_up, self.have_last = int(decide_up), 1
        self.gear = gear


@dataclass
class Plant:
    """Charge pump, hold capacitor, attenuator and the output stage's Iq against HOLD.

    Iq = iq_preset * exp(slope * (HOLD - preset)), held above the error amplifiers' minimum-current clamps and
    reached through a first-order lag. slope = d ln(Iq) / d VCORR times the attenuation k.
    """

    iq_preset: float
    slope_per_v: float
    trip_p: float
    trip_n: float
    fine_step: float = 0.5e-3
    fast_step: float = 8e-3
    lag: float = 0.2e-6
    minimum: float = 100e-6
    split: float = 0.0
    hold_low: float = -0.6
    hold_high: float = 0.9

    def static(self, hold):
        return max(self.iq_preset * math.exp(self.slope_per_v * hold), self.minimum)


@dataclass
class Trace:
    time: np.ndarray
    hold: np.ndarray
    iq: np.ndarray
    up: np.ndarray
    dn: np.ndarray
    final: float = field(default=math.nan)
    settle: float = field(default=math.nan)


def simulate(plant, stop=300e-6, reset=2e-6, acq=True, substeps=4, window=20e-6, band=0.05, hold_start=None,
             enable=None):
    """Power-up: reset held to `reset`, then the loop; returns the trace, its final Iq (mean of the last `window`)
    and the time after the loop starts when Iq last left `band` of that final value.

    By default HOLD starts at the preset. With hold_start (V from the preset) HOLD is forced there until
    `enable`, with the detector's EN low, as the reach bench does.
    """
    detector = Detector(acq=acq)
    clocks = int(round(stop / CLOCK))
    start = reset if enable is None else enable
    hold = 0.0 if hold_start is None else hold_start
    log_iq = math.log(plant.static(hold))
    times, holds, currents, ups, dns = [], [], [], [], []
    step = CLOCK / substeps
    decay = math.exp(-step / plant.lag) if plant.lag > 0 else 0.0
    for n in range(clocks):
        time = n * CLOCK
        iq = math.exp(log_iq)
        cmpp = iq + plant.split / 2 > plant.trip_p
        cmpn = iq - plant.split / 2 > plant.trip_n
        detector.en = time >= start
        detector.edge(cmpp, cmpn, rst_n=time >= reset)
        if hold_start is not None and time < start:
            hold = hold_start
        elif detector.preset:
            hold = 0.0
        rate = 0.0
        if detector.up or detector.dn:
            size = plant.fast_step if detector.fast else plant.fine_step
            rate = (size if detector.up else -size) / CLOCK
        for _ in range(substeps):
            hold = min(max(hold + rate * step, plant.hold_low), plant.hold_high)
            target = math.log(plant.static(hold))
            log_iq = target + (log_iq - target) * decay
        times.append(time)
        holds.append(hold)
        currents.append(math.exp(log_iq))
        ups.append(detector.up)
        dns.append(detector.dn)
    trace = Trace(np.array(times), np.array(holds), np.array(currents), np.array(ups), np.array(dns))
    last = trace.time >= trace.time[-1] - window
    trace.final = float(np.mean(trace.iq[last]))
    outside = np.nonzero(np.abs(trace.iq - trace.final) > band * trace.final)[0]
    after = trace.time - start
    trace.settle = float(after[outside[-1]] + CLOCK) if len(outside) else 0.0
    return trace


def from_preset(plant, iq_start):
    """The same plant started at another Iq, as from a HOLD preset away from the settled level."""
    return replace(plant, iq_preset=iq_start)
