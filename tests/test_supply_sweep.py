# ==============================================================================
# test_supply_sweep.py: the supply sweep's failure point, margin and trips
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure       # noqa: E402
import supply_sweep  # noqa: E402


def sweep(fail=2.30, trip_fall=2.40, trip_rise=2.45, step=1e-3):
    """AVDD from 0 to 3.6 V, a rest, down to 0 V, a rest, back to 3.6 V. VOUT departs at 1 V/V
    below `fail`; VROK (on DVDD, 1.2 V) falls at trip_fall and rises at trip_rise."""
    up = np.arange(0.0, 3.6, 0.05)
    down = np.arange(3.6, -step / 2, -step)
    back = np.arange(0.0, 3.6 + step / 2, step)
    avdd = np.concatenate((up, np.full(20, 3.6), down, np.zeros(20), back, np.full(20, 3.6)))
    t = np.arange(len(avdd)) * 1e-6
    vout = 1.2 + 1e-4 * (avdd - 2.7) - np.clip(fail - avdd, 0, None)
    n_up, n_rest, n_down = len(up), 20, len(down)
    falling = np.arange(len(avdd)) < n_up + n_rest + n_down
    high = np.where(falling, avdd > trip_fall, avdd > trip_rise)
    high[:n_up] = False
    return {"time": t, "v(avdd)": avdd, "v(vout)": vout,
            "v(vrok_d)": np.where(high, 1.2, 0.0), "v(dvdd)": np.full(len(t), 1.2)}


def test_known_failure_point_margin_and_hysteresis():
    found = supply_sweep.figures(sweep())
    assert found["fail_fall_v"] == pytest.approx(2.30 - 0.8e-3, abs=2e-4)
    assert found["margin_mv"] == pytest.approx(100.8, abs=1.5)
    assert found["hysteresis_mv"] == pytest.approx(50, abs=2)
    assert found["trip_fall_v"] == pytest.approx(2.40, abs=2e-3)
    assert found["trip_rise_v"] == pytest.approx(2.45, abs=2e-3)
    assert found["dvout_davdd_mv_per_v"] == pytest.approx(0.1, abs=1e-3)


def test_vrok_high_below_the_failure_point_gives_a_negative_margin():
    found = supply_sweep.figures(sweep(fail=2.30, trip_fall=2.20, trip_rise=2.25))
    assert found["margin_mv"] == pytest.approx(-99.2, abs=1.5)


def test_vrok_falling_after_it_rose_is_no_hysteresis():
    found = supply_sweep.figures(sweep(trip_fall=2.45, trip_rise=2.40))
    assert found["hysteresis_mv"] == pytest.approx(-50, abs=2)


def test_refuses_a_sweep_that_stops_short_or_a_vrok_low_at_the_reference():
    data = sweep()
    short = {key: value[: len(value) // 2] for key, value in data.items()}
    with pytest.raises(measure.MeasureError):
        supply_sweep.figures(short)
    with pytest.raises(measure.MeasureError):
        supply_sweep.figures(sweep(trip_fall=2.8, trip_rise=2.9))
    flat = dict(data, **{"v(vout)": np.full(len(data["time"]), 1.2)})
    with pytest.raises(measure.MeasureError):
        supply_sweep.figures(flat)


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" ".join(supply_sweep.COLUMNS) + "\n")
        for row in zip(*(data[name] for name in supply_sweep.COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_script_prints_and_refuses_garbled_or_missing(tmp_path):
    write(tmp_path / "supply_sweep.txt", sweep(trip_fall=2.35))
    run = subprocess.run([sys.executable, str(BENCHES / "supply_sweep.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["margin_mv"]) == pytest.approx(50.8, abs=1.5)
    (tmp_path / "supply_sweep.txt").write_text("time v(avdd)\n1 2 3\n")
    run = subprocess.run([sys.executable, str(BENCHES / "supply_sweep.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "no figure" in run.stderr
    (tmp_path / "supply_sweep.txt").unlink()
    run = subprocess.run([sys.executable, str(BENCHES / "supply_sweep.py")], cwd=tmp_path,
                         capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1


def test_margin_is_the_worse_sweep_either_order():
    falling_worse = supply_sweep.figures(sweep(trip_fall=2.40, trip_rise=2.48))
    rising_worse = supply_sweep.figures(sweep(trip_fall=2.48, trip_rise=2.40))
    assert falling_worse["margin_mv"] == pytest.approx(100.8, abs=1.5)
    assert rising_worse["margin_mv"] == pytest.approx(100.8, abs=1.5)


def test_line_slope_ignores_the_start_settling_above_3v4():
    data = sweep()
    avdd = data["v(avdd)"]
    # VOUT 9 mV low at the top of the fall, as after the core's start at slow, -20 C
    data["v(vout)"] = data["v(vout)"] - np.where(avdd > 3.45, 9e-3, 0.0)
    found = supply_sweep.figures(data)
    assert found["dvout_davdd_mv_per_v"] == pytest.approx(0.1, abs=1e-3)


def test_line_slope_keeps_its_sign():
    avdd = np.linspace(3.6, 2.0, 200)
    assert supply_sweep.line_slope(avdd, 1.2 - 2e-3 * avdd) == pytest.approx(-2e-3, rel=1e-6)
    assert supply_sweep.line_slope(avdd, 1.2 + 2e-3 * avdd) == pytest.approx(2e-3, rel=1e-6)


def test_line_slope_needs_points_between_3v4_and_2v7():
    with pytest.raises(measure.MeasureError):
        supply_sweep.line_slope(np.linspace(3.6, 3.45, 50), np.full(50, 1.2))
