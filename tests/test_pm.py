import math

import numpy as np
import pytest

from conftest import write_table
from gleq.measure import pm
from gleq.measure.waveform import MeasureError

FREQUENCY = np.geomspace(10, 1e9, 321)


def poles(gain, *corners):
    s = 1j * FREQUENCY
    loop = np.full(FREQUENCY.shape, complex(gain))
    for corner in corners:
        loop /= 1 + s / corner
    return loop


def two_pole_margin(gain, p1, p2):
    # |T| = 1 where (1 + x/p1^2)(1 + x/p2^2) = gain^2, x = f^2: a quadratic in x
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))


def write_loop(path, loop):
    db = 20 * np.log10(np.abs(loop))
    deg = np.degrees(np.unwrap(np.angle(loop)))
    return write_table(path, {"frequency": FREQUENCY, "loop_db": db, "loop_deg": deg})


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_two_pole_loop_against_its_closed_form():
    unity, margin = two_pole_margin(1000, 1e3, 1e6)
    found = pm.margins(FREQUENCY, poles(1000, 1e3, 1e6))
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.phase_deg == pytest.approx(margin, abs=0.1)
    assert found.gain_db == math.inf


def test_three_equal_poles_give_both_margins():
    # phase -180 deg at sqrt(3) times the pole, where |T| = gain / 8
    found = pm.margins(FREQUENCY, poles(2, 1e5, 1e5, 1e5))
    assert found.gain_db == pytest.approx(20 * math.log10(8 / 2), abs=0.02)
    unity = 1e5 * math.sqrt(2 ** (2 / 3) - 1)
    assert found.unity_hz == pytest.approx(unity, rel=2e-3)
    assert found.phase_deg == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e5)), abs=0.1)


def test_doubled_gain_moves_both_margins_by_their_known_amounts():
    single = pm.margins(FREQUENCY, poles(2, 1e5, 1e5, 1e5))
    double = pm.margins(FREQUENCY, poles(4, 1e5, 1e5, 1e5))
    assert single.gain_db - double.gain_db == pytest.approx(20 * math.log10(2), abs=0.02)
    unity = 1e5 * math.sqrt(4 ** (2 / 3) - 1)
    assert double.phase_deg == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e5)), abs=0.1)
    assert double.phase_deg < single.phase_deg - 20


def test_swapped_sign_is_refused():
    with pytest.raises(MeasureError, match="not negative feedback"):
        pm.margins(FREQUENCY, -poles(1000, 1e3, 1e6))


def test_integrator_start_is_negative_feedback():
    # the main loop's sweep starts above its dominant pole, near -80 deg
    found = pm.margins(FREQUENCY, poles(1e6, 1, 1e6))
    assert found.phase_deg == pytest.approx(two_pole_margin(1e6, 1, 1e6)[1], abs=0.1)


def test_least_margin_over_every_crossing():
    # |T| falls through 1 at 1 kHz (70 deg left), rises through it at 31.6 kHz (35 deg) and falls at 158 kHz (12 deg)
    frequency = np.geomspace(10, 1e6, 401)
    x = np.log10(frequency)
    db = np.interp(x, [1, 3, 4, 5, 6], [40, 0, -10, 10, -40])
    deg = np.interp(x, [1, 3, 4, 5, 6], [-10, -110, -130, -160, -200])
    loop = 10 ** (db / 20) * np.exp(1j * np.radians(deg))
    found = pm.margins(frequency, loop)
    assert found.unity_hz == pytest.approx(1e3, rel=1e-3)
    assert found.phase_deg == pytest.approx(12.0, abs=0.1)


def test_double_injection_recovers_the_loaded_loop():
    # forward gain t0 from a source impedance zs into a load zl: T = t0 zl / (zs + zl), while one injection
    # alone reads Tv = T (1 + zs/zl) + zs/zl and Ti = T (1 + zl/zs) + zl/zs
    s = 2j * math.pi * FREQUENCY
    t0 = 1e4 / ((1 + s / 2e3) * (1 + s / 2e7))
    zs = 20e3 / (1 + s * 20e3 * 50e-15)
    zl = 1 / (s * 20e-15)
    loop = t0 * zl / (zs + zl)
    tv = t0 + zs / zl
    ti = (1 + t0) * zl / zs
    assert np.allclose(pm.double_injection(tv, ti), loop, rtol=1e-9)
    # the voltage ratio alone flattens out at zs/zl above the crossing and hides most of the gain margin
    assert pm.margins(FREQUENCY, tv).gain_db < pm.margins(FREQUENCY, loop).gain_db - 20


def test_double_injection_file_reads_as_its_loop(generated, capsys):
    loop = poles(2, 1e5, 1e5, 1e5)
    zs_over_zl = 0.2j * FREQUENCY / 1e6
    tv, ti = loop * (1 + zs_over_zl) + zs_over_zl, loop * (1 + 1 / zs_over_zl) + 1 / zs_over_zl
    write_table(generated / "loop_inner.txt", {"frequency": FREQUENCY, "tv_re": tv.real, "tv_im": tv.imag,
                                               "ti_re": ti.real, "ti_im": ti.imag})
    assert pm.main(["inner", "--folder", str(generated)]) == 0
    figures = printed(capsys)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert figures["pm_deg"] == pytest.approx(pm.margins(FREQUENCY, loop).phase_deg, abs=1e-3)


def test_cli_prints_the_worst_case_in_either_order(generated, capsys):
    # the case with the lower phase margin has the higher gain margin, so each worst is picked on its own
    close, triple = poles(1000, 1e2, 1e5, 1e8), poles(2, 1e5, 1e5, 1e5)
    write_loop(generated / "loop_close.txt", close)
    write_loop(generated / "loop_triple.txt", triple)
    close, triple = pm.margins(FREQUENCY, close), pm.margins(FREQUENCY, triple)
    assert close.phase_deg < triple.phase_deg - 10 and close.gain_db > triple.gain_db + 10
    for order in (["close", "triple"], ["triple", "close"]):
        assert pm.main([*order, "--folder", str(generated)]) == 0
        figures = printed(capsys)
        assert figures["pm_deg"] == pytest.approx(close.phase_deg, abs=1e-3)
        assert figures["gm_db"] == pytest.approx(triple.gain_db, abs=1e-3)
        assert figures["pm_close_deg"] == pytest.approx(close.phase_deg, abs=1e-3)
        assert figures["pm_triple_deg"] == pytest.approx(triple.phase_deg, abs=1e-3)
        assert figures["gm_close_db"] == pytest.approx(close.gain_db, abs=1e-3)
        assert figures["ugf_triple_mhz"] == pytest.approx(triple.unity_hz / 1e6, rel=1e-4)


def test_no_gain_margin_is_printed_where_the_phase_stays_above_minus_180(generated, capsys):
    write_loop(generated / "loop_two.txt", poles(1000, 1e3, 1e6))
    assert pm.main(["two", "--folder", str(generated)]) == 0
    figures = printed(capsys)
    assert "gm_db" not in figures and "gm_two_db" not in figures
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 1e6)[1], abs=0.1)


def test_sweep_cut_before_the_crossing_fails():
    loop = poles(1000, 1e3, 1e6)
    with pytest.raises(MeasureError, match="never falls"):
        pm.margins(FREQUENCY[:120], loop[:120])


def test_loop_that_never_reaches_one_fails():
    with pytest.raises(MeasureError, match="never reaches 1"):
        pm.margins(FREQUENCY, poles(0.5, 1e3))


def band_pass(gain, fa, fb, fc):
    s = 1j * FREQUENCY
    return gain * (s / fa) / ((1 + s / fa) * (1 + s / fb) * (1 + s / fc))


def band_pass_margin(gain, fa, fb, fc):
    # |T| falls through 1 once above the passband: bisection on the closed form, then its phase there
    def level(f):
        return gain * (f / fa) / math.sqrt((1 + (f / fa) ** 2) * (1 + (f / fb) ** 2) * (1 + (f / fc) ** 2))
    low, high = math.sqrt(fa * fb), 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > 1 else (low, middle)
    phase = 90 - math.degrees(math.atan(low / fa) + math.atan(low / fb) + math.atan(low / fc))
    return low, 180 + phase


def test_loop_that_starts_below_unity_takes_its_margin_where_it_falls():
    # a local loop inside a larger one: |T| rises through 1 as the larger loop's gain falls, then falls again
    found = pm.margins(FREQUENCY, band_pass(30, 1e5, 2e6, 2e7))
    unity, margin = band_pass_margin(30, 1e5, 2e6, 2e7)
    assert found.unity_hz == pytest.approx(unity, rel=3e-3)
    assert found.phase_deg == pytest.approx(margin, abs=0.2)


def test_phase_below_unity_is_counted_from_the_first_crossing():
    # positive feedback below unity at the lowest frequencies, its phase just under +180 deg in one case and
    # just over -180 deg in the other, leaves the margin near the band-pass loop's own in both
    loop = band_pass(30, 1e5, 2e6, 2e7)
    plain = pm.margins(FREQUENCY, loop).phase_deg
    for offset in (-0.05 + 0.01j, -0.05 - 0.01j):
        start = math.degrees(np.angle(loop[0] + offset))
        assert abs(start) > 160
        assert pm.margins(FREQUENCY, loop + offset).phase_deg == pytest.approx(plain, abs=3)


def test_nan_and_falling_frequencies_fail():
    loop = poles(1000, 1e3, 1e6)
    broken = loop.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        pm.margins(FREQUENCY, broken)
    with pytest.raises(MeasureError, match="rising"):
        pm.margins(FREQUENCY[::-1], loop)


def test_cli_fails_on_a_truncated_garbled_or_missing_file(generated, capsys):
    path = write_loop(generated / "loop_whole.txt", poles(1000, 1e3, 1e6))
    lines = path.read_text().splitlines()
    (generated / "loop_ragged.txt").write_text("\n".join(lines[:200] + [lines[200][:30]]) + "\n")
    (generated / "loop_garbled.txt").write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 1)]
                                                          + lines[101:]) + "\n")
    for name in ("ragged", "garbled", "absent"):
        assert pm.main(["whole", name, "--folder", str(generated)]) == 1
        assert capsys.readouterr().out.startswith("error: ")


def test_cli_refuses_a_file_without_loop_columns(generated, capsys):
    write_table(generated / "loop_other.txt", {"frequency": FREQUENCY, "v(out)": np.ones_like(FREQUENCY)})
    assert pm.main(["other", "--folder", str(generated)]) == 1
    assert "no column" in capsys.readouterr().out


def test_case_names_must_make_figure_names(generated, capsys):
    write_loop(generated / "loop_250.txt", poles(1000, 1e3, 1e6))
    assert pm.main(["250", "--folder", str(generated)]) == 1
    assert pm.main(["loaded", "loaded", "--folder", str(generated)]) == 1
