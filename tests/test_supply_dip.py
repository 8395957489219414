# ==============================================================================
# test_supply_dip.py: VROK's response to a supply dip and a sag
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import measure     # noqa: E402
import supply_dip  # noqa: E402
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import test_junctions  # noqa: E402


def junction_files(folder, dips=()):
    """The junction case's netlist and a rawfile of its nodes over the bench's 8.8 ms, S1
    dipping by each (time, volts)."""
    for name in ("cells.spice", "run.sp"):
        shutil.copy(test_junctions.CASE / name, folder / name)
    t = np.linspace(0, 8.8e-3, 8801)
    run = {"time": t, "avdd": np.full_like(t, 3.0), "vout": np.full_like(t, 1.0), "vr": np.full_like(t, 1.2),
           "xdut.xamp.s1": np.full_like(t, 0.4), "xdut.xcore.na": np.full_like(t, 0.7)}
    for when, volts in dips:
        run["xdut.xamp.s1"] = run["xdut.xamp.s1"] + volts * np.clip(1 - np.abs(t - when) / 2e-6, 0, None)
    test_junctions.write_raw(folder / "supply_dip_junctions.raw", run)

VDD, TRIP = 3.0, 2.35


def avdd_at(t):
    """The deck's AVDD: up in 1 ms, a slow fall to 1.9 V and back, a dip and a sag."""
    fall_end = 1.5e-3 + (VDD - 1.9) / 300.0
    points = [(0, 0), (1e-3, VDD), (1.5e-3, VDD), (fall_end, 1.9), (fall_end + 0.1e-3, VDD),
              (8e-3, VDD), (8.001e-3, 1.4), (8.004e-3, 1.4), (8.005e-3, VDD),
              (8.5e-3, VDD), (8.501e-3, 2.2), (8.531e-3, 2.2), (8.532e-3, VDD), (8.8e-3, VDD)]
    x, y = zip(*points)
    return np.interp(t, x, y)


def case(delays={"dip": 0.5e-6, "sag": 1.5e-6}, stuck=None):
    """VROK falls as AVDD passes TRIP, after the given delay in each event, and rises with AVDD
    back above TRIP + 50 mV."""
    t = np.unique(np.concatenate((np.linspace(0, 8.8e-3, 20001), np.arange(7.99e-3, 8.55e-3, 5e-9))))
    avdd = avdd_at(t)
    high = np.zeros(len(t), bool)
    state = False
    for k in range(len(t)):
        if avdd[k] > TRIP + 0.05:
            state = True
        if avdd[k] < TRIP:
            state = False
        high[k] = state
    for name, delay in delays.items():
        start, stop = supply_dip.EVENTS[name]
        inside = (t >= start) & (t <= stop)
        crossing = t[inside][np.argmax(avdd[inside] < TRIP)]
        late = inside & (t >= crossing) & (t < crossing + delay)
        high[late] = True
    if stuck:
        start, stop = supply_dip.EVENTS[stuck]
        high[(t >= start) & (t <= stop)] = True
    return {"time": t, "v(avdd)": avdd, "v(vrok_d)": np.where(high, 1.2, 0.0),
            "v(dvdd)": np.full(len(t), 1.2), "v(vamp)": np.full(len(t), 2.16)}


def test_known_trip_and_responses():
    found = supply_dip.figures(case())
    assert found["trip_fall_v"] == pytest.approx(TRIP, abs=2e-3)
    assert found["dip_response_us"] == pytest.approx(0.5, abs=0.02)
    assert found["sag_response_us"] == pytest.approx(1.5, abs=0.02)
    assert found["response_us"] == pytest.approx(1.5, abs=0.02)
    assert found["dip_vamp_over_avdd_v"] == pytest.approx(2.16 - 1.4, abs=1e-3)


def test_worst_event_either_order():
    found = supply_dip.figures(case({"dip": 1.8e-6, "sag": 0.3e-6}))
    assert found["response_us"] == pytest.approx(1.8, abs=0.02)


def test_vrok_that_never_falls_gives_a_failing_lower_bound():
    found = supply_dip.figures(case(stuck="sag"))
    # AVDD is below the trip until about 8.532 ms; the bound runs 10 us past that
    assert found["sag_response_us"] > 30
    assert found["response_us"] == found["sag_response_us"]


def test_refuses_no_slow_fall_or_vrok_low_before_an_event():
    data = case()
    low = dict(data, **{"v(vrok_d)": np.zeros(len(data["time"]))})
    with pytest.raises(measure.MeasureError):
        supply_dip.figures(low)
    short = {key: value[value.size // 3:] if key != "time" else value[value.size // 3:] for key, value in data.items()}
    with pytest.raises(measure.MeasureError):
        supply_dip.figures(short)


def test_script_prints_and_refuses_garbled(tmp_path):
    data = case()
    with open(tmp_path / "supply_dip.txt", "w") as handle:
        handle.write(" ".join(supply_dip.COLUMNS) + "\n")
        for row in zip(*(data[name] for name in supply_dip.COLUMNS)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    # no junction rawfile: no figure
    run = subprocess.run([sys.executable, str(BENCHES / "supply_dip.py")], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "no figure" in run.stderr
    # S1 to -0.6 V in the dip and to -0.2 V in the sag
    junction_files(tmp_path, [(8.002e-3, -1.0), (8.51e-3, -0.6)])
    run = subprocess.run([sys.executable, str(BENCHES / "supply_dip.py")], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if not line.startswith("#"))
    assert float(printed["response_us"]) == pytest.approx(1.5, abs=0.02)
    assert float(printed["node_min_dip_v"]) == pytest.approx(-0.6, abs=1e-3)
    assert float(printed["node_min_sag_v"]) == pytest.approx(-0.2, abs=1e-3)
    assert float(printed["node_min_v"]) == pytest.approx(-0.6, abs=1e-3)
    (tmp_path / "supply_dip.txt").write_text("time v(avdd)\n0 oops\n")
    run = subprocess.run([sys.executable, str(BENCHES / "supply_dip.py")], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1 and "no figure" in run.stderr
