import numpy as np
import pytest

from conftest import write_table
from gleq.measure import settle
from gleq.measure.waveform import MeasureError

RAMP = 10e-6


def exponential(t, start, tau, initial=100e-6, final=200e-6):
    return np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))


def test_first_order_settles_at_tau_ln20():
    t = np.linspace(0, 300e-6, 30001)
    iq = exponential(t, 12e-6, 20e-6)
    # |i - final| = 100 uA exp(-x/tau) = 10 uA at x = tau ln 10
    expected = 12e-6 + 20e-6 * np.log(10) - RAMP
    assert settle.settle_time(t, iq, RAMP) == pytest.approx(expected, rel=2e-3)


def test_overshoot_counts_from_the_last_exit():
    t = np.linspace(0, 300e-6, 30001)
    iq = 200e-6 + np.where(t < 150e-6, 0.0, 0.0)
    iq = np.where((t > 100e-6) & (t < 110e-6), 230e-6, iq)
    assert settle.settle_time(t, iq, RAMP) == pytest.approx(100e-6, rel=1e-3)


def test_ripple_inside_the_band_is_settled_and_measured():
    t = np.linspace(0, 300e-6, 30001)
    iq = 200e-6 * (1 + 0.03 * np.sin(2 * np.pi * t / 10e-6))
    assert settle.settle_time(t, iq, RAMP) == 0.0
    assert settle.ripple_pct(t, iq) == pytest.approx(3.0, rel=1e-3)


def test_worst_half_in_either_order():
    assert settle.worst([40.0, 90.0]) == 90.0
    assert settle.worst([90.0, 40.0]) == 90.0


def test_cli_prints_the_slower_half(generated, capsys):
    t = np.linspace(0, 300e-6, 30001)
    fast, slow = exponential(t, 12e-6, 10e-6), exponential(t, 12e-6, 30e-6)
    for first, second in ((fast, slow), (slow, fast)):
        path = write_table(generated / "settle_iq.txt", {"time": t, "iq_a": first, "iq_b": second})
        assert settle.main(["--file", str(path)]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["t_settle_us"]) == pytest.approx(2 + 30 * np.log(10), rel=2e-3)


def test_cli_prints_each_halfs_final_value_in_order(generated, capsys):
    # a half that never left its start is settled within its band; its final value shows it
    t = np.linspace(0, 300e-6, 30001)
    converged, stuck = exponential(t, 12e-6, 10e-6), np.full_like(t, 0.08e-6)
    for first, second in ((converged, stuck), (stuck, converged)):
        path = write_table(generated / "settle_iq.txt", {"time": t, "iq_a": first, "iq_b": second})
        assert settle.main(["--file", str(path)]) == 0
        lines = capsys.readouterr().out.strip().splitlines()
        finals = [float(line.split(" = ")[1]) for line in lines if line.startswith("iq_final_ua")]
        expected = [200.0, 0.08] if first is converged else [0.08, 200.0]
        assert finals == pytest.approx(expected, rel=1e-3)


def test_cli_takes_the_worst_of_several_runs(generated, capsys):
    t = np.linspace(0, 300e-6, 30001)
    fast, slow = exponential(t, 12e-6, 10e-6), exponential(t, 12e-6, 30e-6)
    write_table(generated / "run_fast.txt", {"time": t, "iq_a": fast, "iq_b": fast})
    write_table(generated / "run_slow.txt", {"time": t, "iq_a": fast, "iq_b": slow})
    for order in (["run_fast.txt", "run_slow.txt"], ["run_slow.txt", "run_fast.txt"]):
        assert settle.main(["--folder", str(generated), "--file", *order]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
        assert float(printed["t_settle_us"]) == pytest.approx(2 + 30 * np.log(10), rel=2e-3)


def test_current_still_moving_at_the_end_fails():
    t = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError):
        settle.settle_time(t, np.where(t < 280e-6, 100e-6, 100e-6 + 15 * (t - 280e-6)), RAMP)


def test_run_shorter_than_the_final_window_fails():
    t = np.linspace(0, 30e-6, 301)
    with pytest.raises(MeasureError, match="too short"):
        settle.settle_time(t, np.full_like(t, 200e-6), RAMP)


def test_nan_in_the_current_fails():
    t = np.linspace(0, 300e-6, 3001)
    iq = np.full_like(t, 200e-6)
    iq[1500] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        settle.settle_time(t, iq, RAMP)


def test_cli_rejects_a_garbled_file(generated, capsys):
    path = generated / "settle_garbled.txt"
    path.write_text("time iq_a iq_b\n0 1e-4 1e-4\n1e-6 1e-4 x\n")
    assert settle.main(["--file", str(path)]) == 1
    assert capsys.readouterr().out.startswith("error: ")
