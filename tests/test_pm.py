import math

import numpy as np
import pytest

from conftest import write_table
from gleq.measure import pm
from gleq.measure.waveform import MeasureError

FREQ = np.logspace(2, 9, 1401)


def two_pole(t0, p1, p2):
    s = 2j * math.pi * FREQ
    return t0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def probe_runs(t, z1, z2):
    """Responses of the two probe runs for a unilateral loop: a source of gain a = -t (z1 + z2) / z2
    behind z1 drives the break, and z2 loads it."""
    a = -t * (z1 + z2) / z2
    # run 1: v_R = v_L + 1 and (a v_R - v_L) / z1 = v_R / z2
    v_right = (1 - 0j) / (1 - a + z1 / z2) * np.ones_like(t)
    v_left = v_right - 1
    # run 2: v_L = v_R = v, (a - 1) v / z1 + 1 = v / z2, and i(E) = -(a - 1) v / z1
    v = 1 / (1 / z2 - (a - 1) / z1)
    i_probe = -(a - 1) * v / z1
    return v_left, v_right, i_probe


@pytest.mark.parametrize("z1, z2", [(10.0, 1e6), (1e6, 10.0), (1e3, 1e3)])
def test_double_injection_recovers_the_loop_gain(z1, z2):
    t = two_pole(1e4, 1e3, 2e6)
    assert np.allclose(pm.loop_gain(*probe_runs(t, z1, z2)), t, rtol=1e-9)


def test_two_pole_margin():
    # t0 = 1e4, p1 = 1 kHz, p2 = 10 MHz: crossing near 10 MHz, where the second pole gives 45 degrees... solve exactly
    t = two_pole(1e4, 1e3, 10e6)
    margin, crossing = pm.phase_margin(FREQ, t)
    # |t| = 1 solved numerically on a fine grid
    fine = np.logspace(6, 8, 200001)
    s = 2j * math.pi * fine
    exact = 1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 10e6)))
    k = np.argmin(np.abs(np.abs(exact) - 1))
    assert crossing == pytest.approx(fine[k], rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(exact[k])), abs=0.2)
    assert 50 < margin < 55


def test_single_pole_is_ninety_degrees():
    t = two_pole(1e3, 1e3, 1e12)
    margin, crossing = pm.phase_margin(FREQ, t)
    assert margin == pytest.approx(90, abs=0.5)
    assert crossing == pytest.approx(1e6, rel=5e-3)


def shaped_loop(first_margin, second_margin):
    """A loop gain that crosses unity downwards twice, at 10^(2 + 40/11) and 10^6.55 Hz."""
    logf = np.log10(FREQ)
    magnitude_db = np.interp(logf, [2, 6, 6.4, 6.7, 9], [60, -6, 6, -6, -80])
    crossing_phase = [first_margin - 180, second_margin - 180]
    phase = np.interp(logf, [2, 2 + 40 / 11, 6.55, 9], [-90, crossing_phase[0], crossing_phase[1], -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_crossing_in_either_order(first, second):
    found = pm.crossings(FREQ, shaped_loop(first, second))
    assert len(found) == 2
    margin, crossing = pm.phase_margin(FREQ, shaped_loop(first, second))
    assert margin == pytest.approx(min(first, second), abs=1.0)
    assert crossing == pytest.approx(found[0][0])


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative"):
        pm.phase_margin(FREQ, -two_pole(1e4, 1e3, 10e6))


def test_sweep_that_stops_too_early_fails():
    t = two_pole(1e4, 1e3, 10e6)
    with pytest.raises(MeasureError, match="does not fall below 1"):
        pm.phase_margin(FREQ[:600], t[:600])


def test_swapped_probe_sign_is_caught():
    # reading i(E) with the wrong sign gives a different and wrong loop gain
    t = two_pole(1e4, 1e3, 10e6)
    v_left, v_right, i_probe = probe_runs(t, 1e3, 1e3)
    assert not np.allclose(pm.loop_gain(v_left, v_right, -i_probe), t, rtol=1e-2)


def synthetic_wave(path, loops, vtone=1e-3, itone=2e-6, ref_scale=None, shift=0.0):
    """A pm_wave.txt as the bench writes it, for known loop gains: loops[(half, case)] = (z1, z2, function of f)."""
    windows = {case: (v_start + shift, i_start + shift) for case, (v_start, i_start) in pm.WINDOWS.items()}
    pieces = []
    for case, (v_start, i_start) in windows.items():
        for start in (v_start, i_start):
            pieces.append(np.arange(start, start + pm.OBSERVE + 1e-9, 5e-9))
    time = np.concatenate(pieces)
    columns = {name: np.zeros_like(time) for name in ("v(outp)", "v(outn)", "v(fb_a)", "v(fb_b)", "ip_a", "ip_b", "v(ref_a)", "v(ref_b)")}
    for (half, case), (z1, z2, gain) in loops.items():
        v_start, i_start = windows[case]
        tones = np.array(pm.TONES[half])
        v_left, v_right, i_probe = probe_runs(gain(tones), z1, z2)
        for start, values in ((v_start, {pm.OUTPUTS[half]: vtone * v_left, f"v(fb_{half})": vtone * v_right}),
                              (i_start, {f"ip_{half}": itone * i_probe,
                                         f"v(ref_{half})": itone * (np.ones(len(tones)) if ref_scale is None else ref_scale)})):
            inside = (time >= start) & (time <= start + pm.OBSERVE + 1e-9)
            for name, lines in values.items():
                wave = sum((line * np.exp(2j * math.pi * f * (time[inside] - start))).real for f, line in zip(tones, lines))
                columns[name][inside] += wave
    return write_table(path, {"time": time, **columns})


def two_pole_at(t0, p1, p2):
    return lambda f: t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_cli_prints_four_margins(generated, capsys):
    gain = two_pole_at(1e3, 1e3, 1.2e6)
    loops = {(half, case): (1e3, 1e3, gain) for half in "ab" for case in ("load", "open")}
    path = synthetic_wave(generated / "pm_wave.txt", loops)
    assert pm.main(["--file", str(path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    margins = [float(line.split(" = ")[1]) for line in lines if line.startswith("pm_deg")]
    fine = np.logspace(5, 7, 20001)
    exact = gain(fine)
    k = np.argmin(np.abs(np.abs(exact) - 1))
    expected = 180 + math.degrees(np.angle(exact[k]))
    assert len(margins) == 4
    assert all(m == pytest.approx(expected, abs=1.5) for m in margins)


def test_cli_rejects_an_injection_it_does_not_expect(generated, capsys):
    # one tone missing from the injected current, as if the deck's tones and the code's had parted
    gain = two_pole_at(1e3, 1e3, 1.2e6)
    loops = {(half, case): (1e3, 1e3, gain) for half in "ab" for case in ("load", "open")}
    scale = np.ones(len(pm.TONES["a"]))
    scale[4] = 0.0
    path = synthetic_wave(generated / "pm_wave.txt", loops, ref_scale=scale)
    assert pm.main(["--file", str(path)]) == 1
    assert "not the expected set of equal tones" in capsys.readouterr().out


def test_cli_fails_on_a_missing_run(generated, capsys):
    missing = generated / "no_such_pm_wave.txt"
    assert pm.main(["--file", str(missing)]) == 1
    assert capsys.readouterr().out.startswith("error: ")


def test_cli_fails_on_a_truncated_run(generated, capsys):
    gain = two_pole_at(1e3, 1e3, 1.2e6)
    loops = {(half, case): (1e3, 1e3, gain) for half in "ab" for case in ("load", "open")}
    path = synthetic_wave(generated / "pm_wave.txt", loops)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert pm.main(["--file", str(path)]) == 1
    assert "error: " in capsys.readouterr().out


def expected_margin(gain):
    fine = np.logspace(4, 8, 40001)
    exact = gain(fine)
    k = np.argmin(np.abs(np.abs(exact) - 1))
    return 180 + math.degrees(np.angle(exact[k]))


@pytest.mark.parametrize("first, second", [(0.4e6, 3e6), (3e6, 0.4e6)])
def test_named_margins_follow_their_half_and_load(generated, capsys, first, second):
    # unequal loops in both orders: a name that follows the wrong half or load case reads the other's margin
    loops = {("a", "load"): (1e3, 1e3, two_pole_at(1e3, 1e3, first)),
             ("b", "load"): (1e3, 1e3, two_pole_at(1e3, 1e3, second)),
             ("a", "open"): (1e3, 1e3, two_pole_at(1e3, 1e3, second)),
             ("b", "open"): (1e3, 1e3, two_pole_at(1e3, 1e3, first))}
    path = synthetic_wave(generated / "pm_wave.txt", loops)
    assert pm.main(["--file", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    for (half, case), (_, _, gain) in loops.items():
        assert float(printed[f"pm_{half}_{case}_deg"]) == pytest.approx(expected_margin(gain), abs=1.5)


def test_shifted_windows_are_read_where_the_bench_put_them(generated, capsys):
    gain = two_pole_at(1e3, 1e3, 1.2e6)
    loops = {(half, case): (1e3, 1e3, gain) for half in "ab" for case in ("load", "open")}
    path = synthetic_wave(generated / "pm_wave.txt", loops, shift=-60e-6)
    assert pm.main(["--file", str(path), "--shift=-60e-6"]) == 0
    margins = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg")]
    assert len(margins) == 4
    assert all(m == pytest.approx(expected_margin(gain), abs=1.5) for m in margins)
    # the same run read at the unshifted windows must not pass
    assert pm.main(["--file", str(path)]) == 1


def test_shift_of_a_part_period_is_refused(generated):
    with pytest.raises(SystemExit):
        pm.main(["--file", str(generated / "pm_wave.txt"), "--shift=-50e-6"])
