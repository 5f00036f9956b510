import math

import numpy as np
import pytest

from conftest import CASES, sine, uneven_time, write_table
from gleq.measure import thd
from gleq.measure.waveform import MeasureError

F0 = 10e3


def test_third_harmonic_at_minus_60_dbc():
    t = uneven_time(2 / F0, 6000)
    v = sine(t, 1.5, F0, harmonic=3, level=1e-3)
    assert thd.thd_dbc(t, v, F0, 1 / F0) == pytest.approx(-60.0, abs=0.05)


def test_two_harmonics_add_in_power():
    t = uneven_time(2 / F0, 6000)
    v = sine(t, 1.0, F0, harmonic=2, level=0.01) + 0.01 * np.sin(2 * math.pi * 3 * F0 * t)
    assert thd.thd_dbc(t, v, F0, 1 / F0) == pytest.approx(10 * math.log10(2e-4), abs=0.05)


def test_doubled_harmonic_reads_6_db_higher():
    t = uneven_time(2 / F0, 6000)
    low = thd.thd_dbc(t, sine(t, 1.0, F0, 3, 1e-3), F0, 1 / F0)
    high = thd.thd_dbc(t, sine(t, 1.0, F0, 3, 2e-3), F0, 1 / F0)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_only_the_named_period_is_analysed():
    # a glitch in the first period must not reach the second
    t = uneven_time(2 / F0, 6000)
    v = sine(t, 1.0, F0) + np.where(t < 0.5 / F0, 0.2 * np.sin(2 * math.pi * 5 * F0 * t), 0.0)
    assert thd.thd_dbc(t, v, F0, 1 / F0) < -90
    assert thd.thd_dbc(t, v, F0, 0.0) > -30


def test_gain_magnitude_and_not_its_inverse():
    t = uneven_time(2 / F0, 6000)
    v_in = sine(t, 1.056, F0)
    v_out = -1.42 * v_in
    assert thd.gain(t, v_out, v_in, F0, 1 / F0) == pytest.approx(1.42, rel=1e-4)
    assert thd.gain(t, v_in, v_out, F0, 1 / F0) == pytest.approx(1 / 1.42, rel=1e-4)


def bench_table(path, t, out, gain=1.42):
    return write_table(path, {"time": t, "v(outp)": 1.65 + out / 2, "v(outn)": 1.65 - out / 2,
                              "v(inp)": 1.65 + out / (2 * gain), "v(inn)": 1.65 - out / (2 * gain)})


def test_second_period_follows_the_tone_start():
    assert thd.second_period(F0) == pytest.approx(110e-6)
    assert thd.second_period(5e3, 0.0) == pytest.approx(200e-6)


def test_cli_reads_a_bench_table(generated, capsys):
    t = uneven_time(210e-6, 12000)
    path = bench_table(generated / "thd_wave.txt", t, sine(t - 10e-6, 1.5, F0, 3, 1e-3))
    assert thd.main(["--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-60.0, abs=0.05)
    assert float(printed["gain"]) == pytest.approx(1.42, rel=1e-4)


def test_cli_analyses_the_second_period_of_the_tone(generated, capsys):
    # the bench's tone starts at 10 us: a clean second period (110 to 210 us) after a distorted first one
    t = uneven_time(210e-6, 12000)
    distorted = np.where(t < 110e-6, 0.2 * np.sin(2 * math.pi * 5 * F0 * (t - 10e-6)), 0.0)
    path = bench_table(generated / "thd_wave.txt", t, sine(t - 10e-6, 1.5, F0, 3, 1e-3) + distorted)
    assert thd.main(["--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["thd_dbc"]) == pytest.approx(-60.0, abs=0.05)
    assert thd.main(["--file", str(path), "--start", "10e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["thd_dbc"]) > -25


def test_cli_fails_on_a_run_that_ends_inside_the_second_period(generated, capsys):
    t = uneven_time(200e-6, 12000)
    path = bench_table(generated / "thd_wave.txt", t, sine(t - 10e-6, 1.5, F0, 3, 1e-3))
    assert thd.main(["--file", str(path)]) == 1
    assert "not inside" in capsys.readouterr().out


def test_truncated_run_fails():
    t = uneven_time(1.6 / F0, 5000)
    with pytest.raises(MeasureError, match="not inside"):
        thd.thd_dbc(t, sine(t, 1.0, F0), F0, 1 / F0)


def test_sparse_run_fails():
    t = np.linspace(0, 2 / F0, 40)
    with pytest.raises(MeasureError):
        thd.thd_dbc(t, sine(t, 1.0, F0), F0, 1 / F0)


def test_flat_output_fails():
    t = uneven_time(2 / F0, 6000)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd.thd_dbc(t, np.zeros_like(t), F0, 1 / F0)


def test_time_running_backwards_fails():
    t = uneven_time(2 / F0, 6000)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError, match="increasing"):
        thd.thd_dbc(t, sine(t, 1.0, F0), F0, 1 / F0)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "ragged.txt", "no_column.txt", "missing.txt"])
def test_cli_rejects_bad_files(name, capsys):
    assert thd.main(["--file", str(CASES / name)]) == 1
    assert capsys.readouterr().out.startswith("error: ")
