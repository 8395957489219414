# ==============================================================================
# test_startup_excursion.py: VR's peak and undershoot after the start
# ==============================================================================

import pathlib
import subprocess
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


def write(path, t, vr, en, avdd):
    with open(path, "w") as handle:
        handle.write("time v(vr) v(en_s) v(avdd)\n")
        for row in zip(t, vr, en, avdd):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_script_prints_the_higher_peak_and_lower_undershoot_either_order(tmp_path):
    for high_case in ("startup_en.txt", "startup_ramp.txt"):
        folder = tmp_path / high_case
        folder.mkdir()
        for name in ("startup_en.txt", "startup_ramp.txt"):
            event = 20e-6 if name == "startup_en.txt" else 0.0
            t, vr = ringing(peak=1.40 if name == high_case else 1.10,
                            low=0.70 if name == high_case else 0.95, event=event)
            en = np.where(t < 20e-6, 0.0, 1.2) if name == "startup_en.txt" else np.full_like(t, 1.2)
            avdd = np.minimum(3.0, 3.0 * t / 100e-6) if name == "startup_ramp.txt" else np.full_like(t, 3.0)
            write(folder / name, t, vr, en, avdd)
        run = subprocess.run([sys.executable, str(BENCHES / "startup.py")], env={"SIGNOFF_DIR": str(folder)},
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
        assert float(printed["vr_peak_v"]) == pytest.approx(1.40)
        assert float(printed["vr_undershoot_v"]) == pytest.approx(0.70)
