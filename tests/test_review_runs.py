# ==============================================================================
# test_review_runs.py: known answers of the design review runs' script
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import measure      # noqa: E402
import review_runs  # noqa: E402


# ---- runs ----
def run(t_stop=1.3e-3, ready=None, avdd=None, vout=None, clk=None):
    """PD falls at 20 us, the core starts at 100 us, VOUT sits at 1.2 V."""
    t = np.linspace(0, t_stop, int(round(t_stop / 0.1e-6)) + 1)
    return {
        "time": t,
        "v(vout)": np.full_like(t, 1.2) if vout is None else vout(t),
        "v(xdut.vamp)": np.full_like(t, 1.2),
        "v(ready)": np.zeros_like(t) if ready is None else ready(t),
        "v(pd)": np.where(t < 20e-6, 1.2, 0.0),
        "v(clk)": np.where((t % 10e-6) < 5e-6, 0.0, 1.2) if clk is None else clk(t),
        "v(xdut.vr)": np.where(t < 100e-6, 0.0, 1.02),
        "v(xdut.xchain.vrok)": np.where(t < 150e-6, 0.0, 1.2),
        "i(vavdd)": np.full_like(t, -18e-6),
        "v(avdd)": np.full_like(t, 3.0) if avdd is None else avdd(t),
    }


def pulse(start, stop):
    return lambda t: np.where((t >= start) & (t < stop), 1.2, 0.0)


# ---- core held off ----
def test_core_off_ready_low_reads_zero():
    dead = run()
    dead["v(xdut.vr)"] = np.zeros_like(dead["time"])
    found = review_runs.core_off(dead)
    assert found["ready_high_us"] == 0.0
    assert found["vr_max_v"] == 0.0


def test_core_off_counts_ready_high_time():
    found = review_runs.core_off(run(ready=pulse(600e-6, 700e-6)))
    assert found["ready_high_us"] == pytest.approx(100.0, abs=0.2)
    assert found["vrok_high_us"] == pytest.approx(1150.0, abs=0.2)


def test_core_off_needs_pd():
    quiet = run()
    quiet["v(pd)"] = np.zeros_like(quiet["time"])
    with pytest.raises(measure.MeasureError, match="PD"):
        review_runs.core_off(quiet)


# ---- AVDD dip ----
def dip_avdd(t):
    """A dip to 1.4 V at 700-703 us and a sag to 2.2 V at 1400-1430 us."""
    return np.where((t >= 700e-6) & (t < 703e-6), 1.4, np.where((t >= 1400e-6) & (t < 1430e-6), 2.2, 3.0))


def two_readings(t):
    return pulse(575e-6, 702e-6)(t) + pulse(1250e-6, 1401e-6)(t) + pulse(1950e-6, 3e-3)(t)


def test_avdd_dip_known_times():
    found = review_runs.avdd_dip(run(t_stop=2.2e-3, avdd=dip_avdd, ready=two_readings))
    assert found["t_ready_us"] == pytest.approx(555.0, abs=0.2)
    assert found["faults"] == 2
    assert found["depth_1_v"] == pytest.approx(1.6, abs=1e-6)
    assert found["depth_2_v"] == pytest.approx(0.8, abs=1e-6)
    assert found["ready_fall_1_us"] == pytest.approx(2.0, abs=0.2)
    assert found["ready_again_1_us"] == pytest.approx(550.0, abs=0.2)
    assert found["ready_fall_2_us"] == pytest.approx(1.0, abs=0.2)
    assert found["ready_again_2_us"] == pytest.approx(550.0, abs=0.2)
    assert found["ready_wrong_us"] == 0


def test_avdd_dip_counts_ready_high_over_a_wrong_vout():
    # VOUT 3 mV high from 1.30 to 1.35 ms while READY is high from 1.25 ms
    found = review_runs.avdd_dip(run(t_stop=2.2e-3, avdd=dip_avdd, ready=two_readings,
                                     vout=lambda t: np.where((t >= 1.30e-3) & (t < 1.35e-3), 1.203, 1.2)))
    assert found["ready_wrong_us"] == pytest.approx(50.0, abs=0.3)


def test_avdd_dip_ready_that_never_falls_fails():
    with pytest.raises(measure.MeasureError, match="never fell"):
        review_runs.avdd_dip(run(t_stop=2.2e-3, avdd=dip_avdd, ready=pulse(575e-6, 3e-3)))


def test_avdd_dip_ready_that_never_returns_fails():
    with pytest.raises(measure.MeasureError, match="final window"):
        review_runs.avdd_dip(run(t_stop=2.2e-3, avdd=dip_avdd, ready=pulse(575e-6, 702e-6)))


# ---- CLK stopped after READY ----
def stopped_clk(t):
    toggling = np.where((t % 10e-6) < 5e-6, 0.0, 1.2)
    return np.where(t < 0.8e-3, toggling, np.where(t < 1.05e-3, 0.0, 1.2))


def held_vout(shift_a, shift_b, leave=0.9e-3):
    """1.2 V while chopping; in phase A the final + shift_a from `leave`, in phase B final + shift_b."""
    return lambda t: np.where(t < leave, 1.2, np.where(t < 1.05e-3, 1.2 + shift_a, 1.2 + shift_b))


def test_clk_stop_drift_and_time_in_band():
    found = review_runs.clk_stop(run(ready=pulse(595e-6, 2e-3), clk=stopped_clk,
                                     vout=held_vout(1.0e-3, -1.0e-3)))
    assert found["drift_a_mv"] == pytest.approx(1.0, rel=5e-3)
    assert found["drift_b_mv"] == pytest.approx(-1.0, rel=5e-3)
    assert found["t_in_band_us"] == pytest.approx(100.0, abs=0.3)


def test_clk_stop_within_band_lasts_the_whole_hold():
    found = review_runs.clk_stop(run(ready=pulse(595e-6, 2e-3), clk=stopped_clk,
                                     vout=held_vout(0.5e-3, -0.5e-3)))
    assert found["t_in_band_us"] == pytest.approx(250.0, abs=0.3)
    assert found["drift_a_mv"] == pytest.approx(0.5, rel=5e-3)


def test_clk_stop_signs_follow_the_phases():
    found = review_runs.clk_stop(run(ready=pulse(595e-6, 2e-3), clk=stopped_clk,
                                     vout=held_vout(-1.0e-3, 1.0e-3)))
    assert found["drift_a_mv"] == pytest.approx(-1.0, rel=5e-3)
    assert found["drift_b_mv"] == pytest.approx(1.0, rel=5e-3)


# ---- files ----
def test_unknown_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no run"):
        review_runs.main(str(tmp_path), "tracking")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        review_runs.main(str(tmp_path), "clk_stop")
