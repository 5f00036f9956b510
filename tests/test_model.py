import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from gleq.model import netlist, noise, offset, output_stage, quiescent_loop, signal_loop, spice
from gleq.model.netlist import Device, NetlistError
from gleq.model.output_stage import FitError

ROOT = Path(__file__).resolve().parents[1]


def one_pole(unity=1e6, pole=1e6):
    frequency = np.geomspace(100, 100e6, 601)
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    return signal_loop.LoopGain(frequency, gain / (1j * frequency * (1 + 1j * frequency / pole)))


def test_phase_margin_of_an_integrator_with_a_pole_at_unity():
    unity, margin = one_pole().unity()
    assert unity == pytest.approx(1e6, rel=2e-3)
    assert margin == pytest.approx(45.0, abs=0.2)


def test_margin_grows_as_the_pole_moves_out():
    assert one_pole(pole=4e6).unity()[1] == pytest.approx(90 - math.degrees(math.atan(0.25)), abs=0.3)


def test_flat_loop_gain_of_99_takes_40_db_off_each_harmonic():
    loop = signal_loop.LoopGain(np.geomspace(1e3, 1e6, 50), np.full(50, 99.0 + 0j))
    lines = signal_loop.closed_loop([1.0, 0.0, 1e-2, 0.0, 0.0], 10e3, loop)
    assert signal_loop.differential_thd(lines) == pytest.approx(-80.0, abs=1e-6)


def test_even_harmonics_cancel_and_odd_ones_add():
    assert signal_loop.differential_thd([1.0, 0.5, 1e-3]) == pytest.approx(-60.0, abs=1e-9)
    assert signal_loop.differential_thd([1.0, 0.0, 1e-3, 0.0, 1e-3]) == pytest.approx(-56.99, abs=0.01)


def test_doubled_third_harmonic_reads_6_db_higher():
    loop = one_pole()
    low = signal_loop.differential_thd(signal_loop.closed_loop([1.0, 0, 1e-3], 10e3, loop))
    high = signal_loop.differential_thd(signal_loop.closed_loop([1.0, 0, 2e-3], 10e3, loop))
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_harmonics_scale_to_the_wanted_peak():
    loop = signal_loop.LoopGain(np.geomspace(1e3, 1e6, 50), np.full(50, 1e-9 + 0j))
    lines = signal_loop.closed_loop([2.0, 0, 1e-3], 10e3, loop, peak=1.0)
    assert abs(lines[0]) == pytest.approx(1.0)
    assert abs(lines[2]) == pytest.approx(1e-3 / 8)


def test_loop_gain_refuses_garbled_input():
    with pytest.raises(FitError):
        signal_loop.LoopGain([1e3, 1e4, 1e4, 1e5], [1, 1, 1, 1])
    with pytest.raises(FitError):
        signal_loop.LoopGain([1e3, 1e4, 1e5, 1e6], [1, np.nan, 1, 1])
    with pytest.raises(FitError):
        one_pole().at(1e9)


def cubic_stage(c, gain=5.0):
    move = np.linspace(-0.5, 0.5, 2001)
    return output_stage.Transfer(move, 1.65 - gain * (move + c * move ** 3), np.zeros_like(move),
                                 np.zeros_like(move), 1.65)


def test_third_harmonic_of_a_cubic_stage():
    stage = cubic_stage(0.4)
    lines = stage.own_harmonics(0.75)
    a = 0.75 / 5.0
    # y = x + c x^3 with x = a sin: H1 = a + 3 c a^3 / 4, H3 = c a^3 / 4, solved for H1 = 0.15 / 5 x 5
    drive = np.roots([3 * 0.4 / 4, 0, 1, -a])
    drive = float(drive[np.isreal(drive)].real[0])
    assert abs(lines[2]) / abs(lines[0]) == pytest.approx(0.4 * drive ** 3 / 4 / a, rel=1e-3)
    assert stage.variation(0.75) > 1.0


def test_stage_refuses_a_sweep_that_runs_backwards():
    move = np.linspace(0.5, -0.5, 101)
    with pytest.raises(FitError):
        output_stage.Transfer(move, 1.65 - move, move, move, 1.65)


def test_trip_current_and_gm_over_id():
    current = np.linspace(150e-6, 250e-6, 101)
    state = np.where(current > 197.5e-6, 1.2, 0.0)
    assert output_stage.trip_current(current, state, 1.2) == pytest.approx(197.5e-6, abs=1e-6)
    gate = np.linspace(0.5, 0.7, 201)
    assert output_stage.gm_over_id(gate, 200e-6 * np.exp(15 * (gate - 0.6)), 200e-6) == pytest.approx(15, rel=1e-3)
    with pytest.raises(FitError):
        output_stage.trip_current(current, np.zeros_like(current), 1.2)


def test_pelgrom_known_answers():
    nmos = Device("m1", "sg13_hv_nmos", 10.0, 1.0)
    assert offset.sigma_vt_mv(nmos) == pytest.approx(7 / math.sqrt(10))
    pmos = Device("m2", "sg13_hv_pmos", 160.0, 1.5)
    assert offset.pair_offset_mv(pmos, nmos, 1.0, 0.5) == pytest.approx(
        math.sqrt(2) * math.hypot(4.5 / math.sqrt(240), 0.5 * 7 / math.sqrt(10)))
    with pytest.raises(ValueError):
        offset.sigma_vt_mv(Device("r1", "rppd", 1.0, 1.0))


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.geomspace(10, 1e6, 51)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrated(frequency, density, 100, 10100) == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(ValueError):
        noise.integrated(frequency, density, 1, 1e3)


def gap_then_overlap(clocks_of_gap, total=200):
    """Edges of a detector that sees a gap for a while and an overlap after it: the UP and DN pulse lengths."""
    detector = quiescent_loop.Detector(acq=True)
    pulses, current, level = [], None, 0
    for n in range(total):
        gap = n < clocks_of_gap
        detector.edge(not gap, not gap, rst_n=n >= 2)
        state = "up" if detector.up else "dn" if detector.dn else None
        if state != current:
            if current:
                pulses.append((current, level, n - start))
            current, start, level = state, n, detector.fast
    return pulses


def test_detector_steps_fast_then_halves_at_the_reversal():
    pulses = gap_then_overlap(40)
    first_up = pulses[0]
    assert first_up == ("up", 1, 1)
    downs = [pulse for pulse in pulses if pulse[0] == "dn"]
    assert downs[0] == ("dn", 0, 8)
    assert all(pulse == ("dn", 0, 8) for pulse in downs[1:3])
    assert len([pulse for pulse in pulses if pulse[0] == "up"]) >= 5


@pytest.mark.parametrize("settled", [6, 20])
def test_en_acts_two_clocks_after_it_changes(settled):
    def first_up(rise):
        detector = quiescent_loop.Detector(acq=False, en=False)
        detector.edge(False, False, rst_n=False)
        for n in range(60):
            detector.en = n >= rise
            detector.edge(False, False)
            if detector.up:
                return n
        return None

    # with EN high from the start the wait after reset ends first; a later EN adds its two synchroniser clocks
    # to the four of the wait that EN low holds
    assert first_up(0) == 6
    assert first_up(settled) == settled + 2 + 4


def test_fine_step_moves_hold_by_half_a_millivolt_a_clock():
    plant = quiescent_loop.Plant(iq_preset=150e-6, slope_per_v=25.0, trip_p=197.5e-6, trip_n=202.5e-6)
    trace = quiescent_loop.simulate(plant, stop=20e-6, acq=False)
    steps = np.diff(trace.hold)
    assert steps.max() == pytest.approx(0.5e-3, rel=1e-9)


def test_loop_lands_between_the_thresholds_from_either_side():
    for start in (120e-6, 400e-6):
        plant = quiescent_loop.Plant(iq_preset=start, slope_per_v=25.0, trip_p=197.5e-6, trip_n=202.5e-6)
        trace = quiescent_loop.simulate(plant)
        assert 195e-6 < trace.final < 205e-6
        assert trace.settle < 130e-6


def test_signal_path_keeps_the_compensation_and_drops_the_iq_loop():
    text = netlist.signal_path(ROOT / "cells" / "gleq_half.spice")
    assert "xcc1 " in text and "xcc2p " in text and "xrc1 " in text
    assert "gleq_cp" not in text and "gleq_buf" not in text and "gleq_lsu" not in text
    with pytest.raises(NetlistError):
        netlist.signal_path(CASES / "half_without_buffer.spice")


def test_printed_figures_and_a_missing_one():
    log = "iq_op_ua = 2.0e+02\nforward = 179.4\n"
    assert spice.printed(log, "iq_op_ua") == 200.0
    with pytest.raises(spice.SimulationError):
        spice.printed(log, "drive")


def test_reach_counts_from_the_release_of_a_forced_hold():
    plant = quiescent_loop.Plant(iq_preset=200e-6, slope_per_v=25.0, trip_p=197.5e-6, trip_n=202.5e-6)
    high = quiescent_loop.simulate(plant, hold_start=0.3, enable=10e-6)
    low = quiescent_loop.simulate(plant, hold_start=-0.3, enable=10e-6)
    assert high.hold[0] == pytest.approx(0.3) and low.hold[0] == pytest.approx(-0.3)
    # 0.3 V at 8 mV a decision of six clocks is 38 decisions, 113 us at the least
    assert 100e-6 < high.settle < 200e-6 and 100e-6 < low.settle < 200e-6
    assert 195e-6 < high.final < 205e-6
