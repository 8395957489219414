# ==============================================================================
# startup.py: bandgap start time, worse of two power-ups
# ==============================================================================

import os

import numpy as np

import junctions
import measure

VR_MIN, VR_MAX = 0.90, 1.20             # started window
END_WINDOW = 20e-6                      # final value: the mean of the last 20 us
EDGES_ENABLE = [("avdd_up", 0.0, 20e-6), ("enable", 20e-6, 400e-6), ("disable", 400e-6, None)]
EDGES_RAMP = [("ramp", 0.0, None)]


def start_time(t, vr, event, end=None):
    """(seconds from event until VR settles within 1 % of its final value, final VR, True).

    The final value is the mean of the last 20 us before end (the run's end if None). A VR that
    ends outside the started window has not started, and gives the time to end (a lower bound)
    and False."""
    end = t[-1] if end is None else end
    final = measure.window_mean(t, vr, end - END_WINDOW, end)
    if not VR_MIN <= final <= VR_MAX:
        if end <= event:
            raise measure.MeasureError("no data after the event")
        return float(end - event), final, False
    before = t <= end
    return measure.settle_time(t[before], vr[before], final, 0.01 * final, event), final, True


def excursion(t, vr, event):
    """(VR's peak after the event, the lowest VR after that peak): the start's overshoot and its
    undershoot."""
    after = np.where(t >= event)[0]
    if len(after) < 2:
        raise measure.MeasureError("no data after the event")
    k = after[np.argmax(vr[after])]
    return float(vr[k]), float(vr[k:].min())


def main(folder):
    columns = ["time", "v(vr)", "v(en_s)", "v(avdd)"]
    enable = measure.read_columns(os.path.join(folder, "startup_en.txt"), columns)
    ramp = measure.read_columns(os.path.join(folder, "startup_ramp.txt"), columns)
    t_enable = measure.first_crossing(enable["time"], enable["v(en_s)"], 0.5 * enable["v(en_s)"].max(), rising=True)
    if ramp["v(avdd)"][0] > 0.05 * ramp["v(avdd)"].max():
        raise measure.MeasureError("the ramp case does not start from AVDD = 0")
    half = 0.5 * enable["v(en_s)"].max()
    try:
        t_disable = measure.first_crossing(enable["time"], enable["v(en_s)"], half, rising=False, start=t_enable)
    except measure.MeasureError:
        t_disable = None
    t_en, vr_en, started_en = start_time(enable["time"], enable["v(vr)"], t_enable, t_disable)
    t_ramp, vr_ramp, started_ramp = start_time(ramp["time"], ramp["v(vr)"], 0.0)
    for case, final, started in (("enable", vr_en, started_en), ("ramp", vr_ramp, started_ramp)):
        if not started:
            print(f"# {case} case: VR ends at {final:.4f} V, outside its started window: the core did not "
                  "start, and its time is the run's length after the event, a lower bound")
    on = enable["time"] <= (t_disable if t_disable is not None else enable["time"][-1])
    peak_en, low_en = excursion(enable["time"][on], enable["v(vr)"][on], t_enable)
    peak_ramp, low_ramp = excursion(ramp["time"], ramp["v(vr)"], 0.0)
    print(f"vr_peak_v = {max(peak_en, peak_ramp):.4f}")
    print(f"vr_undershoot_v = {min(low_en, low_ramp):.4f}")
    print(f"t_start_en_us = {t_en * 1e6:.3f}")
    print(f"t_start_ramp_us = {t_ramp * 1e6:.3f}")
    print(f"t_start_us = {max(t_en, t_ramp) * 1e6:.3f}")
    junctions.print_figures(folder, "xdut", [("startup_en_junctions.raw", EDGES_ENABLE),
                                             ("startup_ramp_junctions.raw", EDGES_RAMP)])


if __name__ == "__main__":
    measure.run_post("startup.py", main)
