# ==============================================================================
# test_measure.py: known answers of the benches' measurements
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---- best line and linearity ----

def test_best_line_known_slope_and_bow():
    temp = np.arange(-20, 86, 1.0)
    # 16 mV/°C with a parabola of 0.2 mV/°C^2 around 35 °C: its best-line deviation over 25..45
    # is known in closed form: the parabola (t-35)^2 * c against its own best line.
    c = 0.2e-6
    vout = 1.2 + 0.016 * (temp - 25) + c * (temp - 35) ** 2
    slope, dev = measure.linearity(temp, vout, 25, 45)
    assert slope == pytest.approx(0.016, rel=1e-6)
    t = np.arange(25, 46, 1.0)
    parabola = c * (t - 35) ** 2
    expected = np.max(np.abs(parabola - np.polyval(np.polyfit(t, parabola, 1), t))) / 0.016
    assert dev == pytest.approx(expected, rel=1e-6)
    assert 0.0005 < dev < 0.002


def test_best_line_sign_of_slope_and_worst():
    temp = np.arange(25, 46, 1.0)
    vout = 2.0 - 0.010 * temp
    vout[10] += 0.5e-3          # one point high by 0.5 mV at 35 °C
    slope, intercept, worst = measure.best_line(temp, vout, 25, 45)
    assert slope == pytest.approx(-0.010, rel=0.01)
    assert worst > 0 and worst == pytest.approx(0.5e-3 * (1 - 1 / 21), rel=0.05)
    # the same bump downwards gives the same size with the other sign
    vout[10] -= 1.0e-3
    _, _, worst_down = measure.best_line(temp, vout, 25, 45)
    assert worst_down == pytest.approx(-worst, rel=1e-6)


def test_linearity_picks_largest_deviation_either_order():
    temp = np.arange(25, 46, 1.0)
    small, large = 0.1e-3, 0.4e-3
    for first, second in ((small, large), (large, small)):
        vout = 0.016 * temp
        vout[3] += first
        vout[17] -= second
        slope, dev = measure.linearity(temp, vout, 25, 45)
        assert dev == pytest.approx(abs(measure.best_line(temp, vout, 25, 45)[2]) / slope)
        assert dev > 0.6 * large / 0.016


def test_best_line_window_must_hold_data():
    with pytest.raises(measure.MeasureError):
        measure.best_line([0, 1, 2], [0, 1, 2], 25, 45)
    with pytest.raises(measure.MeasureError):
        measure.linearity(np.arange(25, 46.0), np.ones(21), 25, 45)


# ---- intercept (offset at the output level where Rc carries no current) ----

def test_intercept_known_offset_and_gain():
    # vos = 30 µV, plus a finite-gain term of (VAMP - VN) / 1e4
    offset, gain = 30e-6, 1e4
    x = np.array([0.3, 0.9])
    y = offset + x / gain
    assert measure.intercept_at(x, y) == pytest.approx(offset, rel=1e-9)
    assert measure.intercept_at(x[::-1], y[::-1]) == pytest.approx(offset, rel=1e-9)
    # extrapolating to another x counts the gain term
    assert measure.intercept_at(x, y, x0=-0.72) == pytest.approx(offset - 0.72 / gain, rel=1e-9)


def test_intercept_needs_two_distinct_points():
    with pytest.raises(measure.MeasureError):
        measure.intercept_at([0.5], [1e-6])
    with pytest.raises(measure.MeasureError):
        measure.intercept_at([0.5, 0.5], [1e-6, 2e-6])


# ---- averages, settling and crossings ----

def test_window_mean_of_square_wave_over_whole_periods():
    t = np.linspace(0, 100e-6, 100001)
    square = np.where((t % 10e-6) < 5e-6, 1.0, -1.0) + 0.25
    assert measure.periods_mean(t, square, 100e-6, 10e-6, 5) == pytest.approx(0.25, abs=2e-3)
    # half a period more takes the mean away from 0.25
    assert abs(measure.window_mean(t, square, 45e-6, 100e-6) - 0.25) > 0.05


def test_window_outside_data_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 0.5e-3, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 0.5e-3, 0.5e-3)


def test_settle_time_of_exponential():
    tau, step, tol = 50e-6, 0.06, 0.8e-3
    t = np.linspace(0, 2e-3, 20001)
    start = 300e-6
    v = 1.2 - step * np.exp(-np.clip(t - start, 0, None) / tau)
    v[t < start] = 1.2 - step
    expected = tau * math.log(step / tol)
    assert measure.settle_time(t, v, 1.2, tol, start) == pytest.approx(expected, rel=1e-3)
    # from above, the same time
    v_above = 2.4 - v
    assert measure.settle_time(t, v_above, 1.2, tol, start) == pytest.approx(expected, rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    t = np.linspace(0, 1e-3, 1001)
    v = np.full_like(t, 1.0)
    v[700] = 1.002
    assert measure.settle_time(t, v, 1.0, 0.8e-3, 0.0) == pytest.approx(0.7e-3, abs=2e-6)


def test_settle_time_outside_at_end_fails():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t, 0.0, 1e-6, 0.0)


def test_first_crossing_edges():
    t = np.linspace(0, 10, 101)
    v = np.sin(t)
    assert measure.first_crossing(t, v, 0.5, rising=True) == pytest.approx(math.asin(0.5), abs=2e-3)
    assert measure.first_crossing(t, v, 0.5, rising=False) == pytest.approx(math.pi - math.asin(0.5), abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, v, 2.0)


def test_high_time_known_answer_and_window_edges():
    # a square wave of 0.3 high in each unit period, 1e-3 edges, over 10 periods
    t = np.sort(np.concatenate([np.arange(10) + x for x in (0.0, 0.001, 0.3, 0.301)] + [[10.0]]))
    v = np.where(((t % 1.0) > 0.0005) & ((t % 1.0) < 0.3005), 1.0, 0.0)
    assert measure.high_time(t, v, 0.5, 2.0, 9.0) == pytest.approx(7 * 0.3, abs=1e-3)
    # a window that opens while high counts from its start
    assert measure.high_time(t, v, 0.5, 2.1, 3.0) == pytest.approx(0.2, abs=1e-3)
    assert len(measure.crossings(t, v, 0.5, True, 2.0, 9.0)) == 7
    assert len(measure.crossings(t, v, 0.5, False, 2.0, 9.0)) == 7
    with pytest.raises(measure.MeasureError):
        measure.high_time(t, v, 0.5, 5.0, 11.0)


# ---- noise ----

def test_noise_rms_white_and_flicker():
    f = np.logspace(-1, 1, 201)
    white = np.full_like(f, 1e-6)                     # 1 µV/√Hz over 9.9 Hz
    assert measure.noise_rms(f, white, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-6)
    k = 1e-12                                          # density² = k / f: integral k ln(100)
    flicker = np.sqrt(k / f)
    assert measure.noise_rms(f, flicker, 0.1, 10) == pytest.approx(math.sqrt(k * math.log(100)), rel=1e-3)


def test_noise_rms_band_must_be_covered():
    f = np.logspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(f, np.ones(11), 0.1, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_rms(f[::-1], np.ones(11), 1, 10)


# ---- loop gain and phase margin ----

def _lumped_double_injection(gain, r_out, r_load):
    """A driver -gain*v_load behind r_out into a load r_load: the two runs' results."""
    v_load = 1 / (1 + gain + r_out / r_load)
    v_driver = v_load - 1
    node = 1 / (1 / r_load + (1 + gain) / r_out)
    return v_driver, v_load, node * (1 + gain) / r_out, node / r_load


def test_tian_known_loop_gain():
    for gain, r_out, r_load in ((100, 1e3, 9e3), (100, 9e3, 1e3), (10, 1e3, 1e3)):
        loop = measure.tian_loop_gain(*map(lambda x: [x], _lumped_double_injection(gain, r_out, r_load)))
        assert loop[0].real == pytest.approx(gain * r_load / (r_out + r_load), rel=1e-9)


def test_tian_positive_feedback_is_negative():
    loop = measure.tian_loop_gain(*map(lambda x: [x], _lumped_double_injection(-100, 1e3, 9e3)))
    assert loop[0].real == pytest.approx(-90, rel=1e-9)


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(0, 8, 2001)
    s = 2j * math.pi * f
    t0, p1 = 1e4, 10.0
    # unity gain near t0 * p1 = 100 kHz; second pole at 100 kHz gives a margin near 180 - 90 - 38
    p2 = 100e3
    loop = t0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))
    f_unity, pm, dc_db = measure.phase_margin(f, loop)
    # closed form: |T| = 1 where f^2 (1 + f^2/p2^2) = (t0 p1)^2 for f >> p1
    fu = p2 * math.sqrt((-1 + math.sqrt(1 + 4 * (t0 * p1 / p2) ** 2)) / 2)
    assert f_unity == pytest.approx(fu, rel=5e-3)
    assert pm == pytest.approx(180 - 90 - math.degrees(math.atan(fu / p2)), abs=0.3)
    assert dc_db == pytest.approx(20 * math.log10(t0 / math.sqrt(1 + (1 / p1) ** 2)), abs=0.01)


def test_phase_margin_refuses_bad_loops():
    f = np.logspace(0, 6, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(61, 0.5 + 0j))          # never above 1
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, np.full(61, 100 + 0j))          # never falls to 1
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, -100 / (1 + 1j * f / 10))       # positive feedback


# ---- reading ngspice's wrdata ----

def test_read_columns_real_and_complex():
    real = measure.read_columns(CASES / "wrdata_real.txt", ["time", "v(vout)", "v(ready)"])
    assert real["v(vout)"][1] == pytest.approx(1.2001)
    assert real["time"][-1] == pytest.approx(2e-6)
    ac = measure.read_columns(CASES / "wrdata_complex.txt", ["frequency", "v(a)"])
    assert ac["v(a)"][0] == pytest.approx(2 - 1j)


def test_read_columns_garbled_and_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "wrdata_garbled.txt", ["time", "v(vout)"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "wrdata_real.txt", ["time", "v(nothing)"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["time"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(empty, ["time"])
