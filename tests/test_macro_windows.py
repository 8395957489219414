# ==============================================================================
# test_macro_windows.py: the macro's windows and its static-output guard
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import macro        # noqa: E402
import measure      # noqa: E402
import review_runs  # noqa: E402
from test_benches import macro_clk, macro_run  # noqa: E402


# ---- windows from CLK ----
@pytest.mark.parametrize("stop, hold", [(0.66e-3, 100e-6), (0.80e-3, 250e-6)])
def test_windows_follow_the_clock(stop, hold):
    t = np.linspace(0, stop + 2 * hold, int(round((stop + 2 * hold) / 0.1e-6)) + 1)
    found = macro.windows(t, macro_clk(t, stop, hold))
    assert found["stop"] == pytest.approx(stop, abs=0.1e-6)
    assert found["lift"] == pytest.approx(stop + hold, abs=0.1e-6)
    assert found["end"] == pytest.approx(stop + 2 * hold - 0.5e-6, abs=0.2e-6)
    assert found["final"] == pytest.approx((stop - 20e-6, stop), abs=0.1e-6)
    assert found["hold_a"] == pytest.approx((stop + hold - 10.5e-6, stop + hold - 0.5e-6), abs=0.1e-6)
    assert found["hold_b"] == pytest.approx((stop + 2 * hold - 10.5e-6, stop + 2 * hold - 0.5e-6), abs=0.2e-6)


def test_windows_refuse_a_clock_never_held():
    t = np.linspace(0, 0.86e-3, 8601)
    with pytest.raises(measure.MeasureError, match="never held"):
        macro.windows(t, np.where((t % 10e-6) < 5e-6, 0.0, 1.2))


def test_a_run_cut_off_in_a_held_phase_gives_no_figure():
    # cut in phase B, 5 us before its end, and in phase A, before the lift
    for end in (0.855e-3, 0.75e-3):
        with pytest.raises(measure.MeasureError):
            macro.figures(macro_run(end=end))


# ---- static output ----
def test_static_output_is_the_mean_of_vamp_in_the_two_held_phases():
    found = macro.figures(macro_run(static_shift=0.3e-3, held=20e-3, tau=30e-6))
    assert found["vout_static_v"] == pytest.approx(1.2003, abs=1e-7)
    assert found["static_error_mv"] == pytest.approx(-0.3, abs=1e-4)


def test_guard_is_below_the_wake_band():
    for shift in (0.78e-3, -0.78e-3):
        with pytest.raises(measure.MeasureError, match="static output"):
            macro.figures(macro_run(static_shift=shift, tau=30e-6))


def test_guard_reads_vamp_not_an_unsettled_vout():
    # VOUT still at the chopped final when CLK is lifted, VAMP's held phases 1 mV away
    with pytest.raises(measure.MeasureError, match="static output"):
        macro.figures(macro_run(static_shift=1e-3))


# ---- the review's longer hold ----
def test_clk_stop_reads_a_250_us_hold():
    run = macro_run(stop=0.80e-3, hold=250e-6, tau=30e-6)
    t = run["time"]
    run["v(vout)"] = np.where(t < 0.9e-3, run["v(vout)"], np.where(t < 1.05e-3, 1.201, 1.199))
    found = review_runs.clk_stop(run)
    assert found["drift_a_mv"] == pytest.approx(1.0, abs=2e-3)
    assert found["drift_b_mv"] == pytest.approx(-1.0, abs=2e-3)
    assert found["t_in_band_us"] == pytest.approx(100.0, abs=0.3)


def test_clk_stop_refuses_a_hold_shorter_than_its_window():
    with pytest.raises(measure.MeasureError, match="shorter"):
        review_runs.clk_stop(macro_run(hold=40e-6))
