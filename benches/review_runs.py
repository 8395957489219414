# ==============================================================================
# review_runs.py: READY and VOUT in the design review's runs
# ==============================================================================

import os
import sys

import numpy as np

import macro
import measure

TOLERANCE = 0.8e-3                     # the ADC's band around the final value
DIP_DEPTH = 0.1                        # AVDD this far below its level marks the dip
DIP_FINAL = 100e-6                     # avdd_dip's final value: the run's last 10 periods
DRIFT_WINDOW = 50e-6                   # clk_stop: VOUT's mean at the end of each held phase


# ---- edges ----
def logic_levels(pd):
    """Half of the logic swing, from PD, which is high at some point of every run."""
    high = float(np.max(pd))
    if high < 0.5:
        raise measure.MeasureError("PD is never high")
    return 0.5 * high


def pd_fall(t, pd, half):
    high_from = t[0] if pd[0] >= half else measure.first_crossing(t, pd, half, rising=True)
    return measure.first_crossing(t, pd, half, rising=False, start=high_from)


# ---- core held off ----
def core_off(data):
    """READY's high time after PD falls (it must be zero) and the highest VR seen."""
    t, ready, pd, vr = data["time"], data["v(ready)"], data["v(pd)"], data["v(xdut.vr)"]
    half = logic_levels(pd)
    start = pd_fall(t, pd, half)
    return {
        "ready_high_us": measure.high_time(t, ready, half, start, t[-1]) * 1e6,
        "vrok_high_us": measure.high_time(t, data["v(xdut.xchain.vrok)"], half, start, t[-1]) * 1e6,
        "vr_max_v": float(np.max(vr[t >= start])),
    }


# ---- AVDD faults ----
def avdd_dip(data):
    """READY against VOUT through the run's supply faults: the time READY is high while VOUT lies
    more than 0.8 mV from the run's final value (READY's contract wants none), and READY's fall
    and return after each fault."""
    t, ready, pd, avdd, vout = data["time"], data["v(ready)"], data["v(pd)"], data["v(avdd)"], data["v(vout)"]
    half = logic_levels(pd)
    start = pd_fall(t, pd, half)
    first = measure.first_crossing(t, ready, half, rising=True, start=start)
    high = ready > half
    final_window = t >= t[-1] - DIP_FINAL
    if not np.all(high[final_window]):
        raise measure.MeasureError("READY is not high through the final window")
    final = measure.window_mean(t, vout, t[-1] - DIP_FINAL, t[-1])
    level = float(np.median(avdd[t >= start]))
    faults = measure.crossings(t, avdd, level - DIP_DEPTH, False, first, t[-1])
    if not faults:
        raise measure.MeasureError("AVDD never dips after READY")
    wrong = high & (np.abs(vout - final) > TOLERANCE) & (t >= first)
    step = np.diff(t)
    found = {"t_ready_us": (first - start) * 1e6, "faults": float(len(faults)),
             "ready_wrong_us": float(np.sum(step[wrong[:-1]])) * 1e6}
    for k, when in enumerate(faults, 1):
        stop = faults[k] if k < len(faults) else t[-1]
        found[f"depth_{k}_v"] = level - float(np.min(avdd[(t >= when) & (t <= stop)]))
        try:
            fall = measure.first_crossing(t, ready, half, rising=False, start=when - 5e-6)
        except measure.MeasureError:
            raise measure.MeasureError(f"READY never fell after fault {k}") from None
        if fall > stop:
            raise measure.MeasureError(f"READY never fell after fault {k}")
        try:
            again = measure.first_crossing(t, ready, half, rising=True, start=fall)
        except measure.MeasureError:
            raise measure.MeasureError(f"READY never rose again after fault {k}") from None
        found[f"ready_fall_{k}_us"] = (fall - when) * 1e6
        found[f"ready_again_{k}_us"] = (again - when) * 1e6
    return found


# ---- CLK stopped after READY ----
def clk_stop(data):
    """VOUT held in each phase against the chopped final, and how long after CLK stops VOUT
    stays within 0.8 mV of that final (the whole phase-A hold if it never leaves)."""
    t, vout = data["time"], data["v(vout)"]
    base = macro.figures(data)
    final = base["vout_final_v"]
    found = macro.windows(t, data["v(clk)"])
    stopped, lift = found["stop"], found["lift"]
    end_a, end_b = found["hold_a"][1], found["hold_b"][1]
    if lift - stopped < DRIFT_WINDOW:
        raise measure.MeasureError(f"a hold of {(lift - stopped) * 1e6:.1f} us is shorter than the drift window")
    held = (t >= stopped) & (t <= lift)
    outside = np.nonzero(np.abs(vout[held] - final) > TOLERANCE)[0]
    leaves = t[held][outside[0]] - stopped if len(outside) else lift - stopped
    return {
        "t_ready_us": base["t_ready_us"],
        "drift_a_mv": (measure.window_mean(t, vout, end_a - DRIFT_WINDOW, end_a) - final) * 1e3,
        "drift_b_mv": (measure.window_mean(t, vout, end_b - DRIFT_WINDOW, end_b) - final) * 1e3,
        "t_in_band_us": leaves * 1e6,
    }


RUNS = {
    "core_off": ("macro.txt", macro.COLUMNS, core_off),
    "avdd_dip": ("dip.txt", macro.COLUMNS, avdd_dip),
    "clk_stop": ("macro.txt", macro.COLUMNS, clk_stop),
}


def main(folder, run):
    if run not in RUNS:
        raise measure.MeasureError(f"no run '{run}': one of {', '.join(RUNS)}")
    name, columns, figures = RUNS[run]
    data = measure.read_columns(os.path.join(folder, name), columns)
    for key, value in figures(data).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: review_runs.py core_off|avdd_dip|clk_stop", file=sys.stderr)
        sys.exit(2)
    measure.run_post("review_runs.py", main, sys.argv[1])
