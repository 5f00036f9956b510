import math

import numpy as np
import pytest

from conftest import uneven_time, write_table
from gleq.measure import step
from gleq.measure.waveform import MeasureError

EDGE, STOP = 100e-9, 1100e-9


def second_order(t, zeta, frequency, initial, final):
    # unit-step response of a second-order system, starting at the edge
    x = np.clip(t - EDGE, 0, None)
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta ** 2)
    unit = 1 - np.exp(-zeta * omega * x) * (np.cos(damped * x) + zeta * omega / damped * np.sin(damped * x))
    return initial + (final - initial) * unit


def test_overshoot_of_a_second_order_step():
    t = uneven_time(1.2e-6, 40000)
    zeta = 0.3
    found = step.step_response(t, second_order(t, zeta, 50e6, 2.8, 0.4), EDGE, STOP)
    assert found.overshoot_pct == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.3)
    assert found.initial == pytest.approx(2.8, abs=1e-3) and found.final == pytest.approx(0.4, abs=1e-4)


def test_rising_and_falling_steps_read_alike():
    t = uneven_time(1.2e-6, 40000)
    falling = step.step_response(t, second_order(t, 0.5, 50e6, 2.8, 0.4), EDGE, STOP)
    rising = step.step_response(t, second_order(t, 0.5, 50e6, 0.4, 2.8), EDGE, STOP)
    assert falling.overshoot_pct == pytest.approx(rising.overshoot_pct, abs=0.05)
    assert falling.settle_s == pytest.approx(rising.settle_s, rel=0.02)
    assert falling.overshoot_pct == pytest.approx(16.3, abs=0.3)


def test_settling_of_a_first_order_step_is_tau_ln_100():
    t = uneven_time(1.2e-6, 40000)
    v = 0.4 + 2.4 * np.exp(-np.clip(t - EDGE, 0, None) / 20e-9)
    found = step.step_response(t, v, EDGE, STOP)
    assert found.overshoot_pct == pytest.approx(0.0, abs=1e-9)
    assert found.settle_s == pytest.approx(20e-9 * math.log(100), rel=0.01)
    assert step.step_response(t, v, EDGE, STOP, band=0.02).settle_s == pytest.approx(20e-9 * math.log(50), rel=0.01)


def test_less_damping_settles_later():
    t = uneven_time(1.2e-6, 40000)
    damped = step.step_response(t, second_order(t, 0.6, 50e6, 2.8, 0.4), EDGE, STOP)
    ringing = step.step_response(t, second_order(t, 0.15, 50e6, 2.8, 0.4), EDGE, STOP)
    assert ringing.settle_s > 2 * damped.settle_s
    assert ringing.overshoot_pct > damped.overshoot_pct + 30


def test_ringing_to_the_end_fails():
    t = uneven_time(1.2e-6, 40000)
    with pytest.raises(MeasureError, match="still outside"):
        step.step_response(t, second_order(t, 0.005, 50e6, 2.8, 0.4), EDGE, STOP)


def test_no_step_or_a_window_past_the_run_fails():
    t = uneven_time(1.2e-6, 40000)
    with pytest.raises(MeasureError, match="moves"):
        step.step_response(t, np.full_like(t, 1.2), EDGE, STOP)
    with pytest.raises(MeasureError, match="not inside"):
        step.step_response(t, second_order(t, 0.5, 50e6, 2.8, 0.4), EDGE, 2e-6)


def test_cli_prints_the_worst_over_nodes_and_edges_in_either_order(generated, capsys):
    t = uneven_time(1.2e-6, 40000)
    calm, ringing = second_order(t, 0.7, 50e6, 2.8, 0.4), second_order(t, 0.2, 50e6, 0.4, 2.8)
    expected = 100 * math.exp(-math.pi * 0.2 / math.sqrt(1 - 0.2 ** 2))
    for first, second in ((calm, ringing), (ringing, calm)):
        path = write_table(generated / "step.txt", {"time": t, "v(a)": first, "v(b)": second})
        assert step.main(["--file", str(path), "--node", "a=v(a)", "--node", "b=v(b)", "--edge", f"up={EDGE}",
                          "--window", "1e-6"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["overshoot_pct"]) == pytest.approx(expected, abs=0.3)
        assert float(printed["a_up_overshoot_pct"]) < 5 or float(printed["b_up_overshoot_pct"]) < 5


def test_cli_fails_on_a_garbled_or_missing_file(generated, capsys):
    path = generated / "step_garbled.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    for name in (path, generated / "step_absent.txt"):
        assert step.main(["--file", str(name), "--node", "a=v(a)", "--edge", "up=0", "--window", "1e-9"]) == 1
        assert capsys.readouterr().out.startswith("error: ")
