# ==============================================================================
# test_startup_excursion.py: VR's peak and undershoot after the start
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure   # noqa: E402
import startup   # noqa: E402


def ringing(peak=1.30, low=0.80, event=20e-6, t_end=400e-6):
    """VR steps after the event to a peak, rings down to a low and settles at 1.02 V."""
    t = np.linspace(0.0, t_end, 8001)
    vr = np.full_like(t, 0.0)
    vr[t >= event] = 1.02
    vr[(t >= event + 10e-6) & (t < event + 12e-6)] = peak
    vr[(t >= event + 15e-6) & (t < event + 17e-6)] = low
    return t, vr


def test_known_peak_and_undershoot():
    t, vr = ringing(peak=1.30, low=0.80)
    assert startup.excursion(t, vr, 20e-6) == pytest.approx((1.30, 0.80))


def test_a_dip_before_the_peak_is_not_an_undershoot():
    t, vr = ringing(peak=1.30, low=0.80)
    vr[(t >= 21e-6) & (t < 22e-6)] = 0.50
    assert startup.excursion(t, vr, 20e-6)[1] == pytest.approx(0.80)


def test_no_data_after_the_event_fails():
    t, vr = ringing()
    with pytest.raises(measure.MeasureError):
        startup.excursion(t, vr, 1.0)
