# ==============================================================================
# macro.py: wake-up, READY error and current of the macro
# ==============================================================================

import math
import os

import numpy as np

import measure

PERIOD = 10e-6                         # CLK, 100 kHz
FINAL_PERIODS = 2                      # whole periods before CLK stops: the chopped final
STATIC_WINDOW = 10e-6                  # VAMP's mean at the end of each held phase
EDGE_SLACK = 0.5e-6                    # CLK's buffered edges and the lift's ramp, generously
TOLERANCE = 0.8e-3                     # wake-up band, ripple included
AGREEMENT = 0.75e-3                    # chopped final against the held-phase static output
VR_MIN, VR_MAX = 0.90, 1.20            # the bandgap's started window


def windows(t, clk):
    """The run's windows from CLK: it chops, stops low (phase A) and is lifted high (phase B) after
    a hold, and the run must last one more hold. {'stop', 'lift', 'end', 'final', 'hold_a',
    'hold_b'}, times in seconds, windows as (start, stop)."""
    t, clk = np.asarray(t, float), np.asarray(clk, float)
    half = 0.5 * float(np.max(clk))
    if half < 0.25:
        raise measure.MeasureError("CLK never rises")
    rises = measure.crossings(t, clk, half, True, t[0], t[-1])
    falls = measure.crossings(t, clk, half, False, t[0], t[-1])
    # The lift is the first rise that comes more than two periods after the fall before it.
    lift = stop = None
    for rise in rises:
        before = [fall for fall in falls if fall < rise]
        if before and rise - before[-1] > 2 * PERIOD:
            lift, stop = rise, before[-1]
            break
    if lift is None:
        raise measure.MeasureError("CLK is never held low and then lifted: no held phases")
    # The deck ends one hold after the lift. Measured at the pin, the lift's slower edge makes the
    # hold read a few tens of ns long, so each held window ends EDGE_SLACK before its hold.
    end = lift + (lift - stop) - EDGE_SLACK
    if t[-1] < end:
        raise measure.MeasureError(
            f"the run ends at {t[-1] * 1e6:.2f} us, before the phase-B hold ends at {end * 1e6:.2f} us")
    lift_edge = lift - EDGE_SLACK
    return {
        "stop": stop,
        "lift": lift,
        "end": end,
        "final": (stop - FINAL_PERIODS * PERIOD, stop),
        "hold_a": (lift_edge - STATIC_WINDOW, lift_edge),
        "hold_b": (end - STATIC_WINDOW, end),
    }


def figures(data):
    """The macro's figures from the columns of macro.txt, or MeasureError if the run is not valid."""
    t, vout, ready, pd = data["time"], data["v(vout)"], data["v(ready)"], data["v(pd)"]
    vr, vrok, iavdd = data["v(xdut.vr)"], data["v(xdut.xchain.vrok)"], data["i(vavdd)"]
    avdd, vamp = data["v(avdd)"], data["v(xdut.vamp)"]
    found = windows(t, data["v(clk)"])
    final_window = found["final"]

    # PD and READY edges
    logic_high = pd.max()
    if logic_high < 0.5:
        raise measure.MeasureError("PD is never high: no power-down to wake from")
    # PD rises with DVDD when the run powers up, or is high from the start.
    high_from = t[0] if pd[0] >= 0.5 * logic_high else measure.first_crossing(t, pd, 0.5 * logic_high, rising=True)
    t_pd = measure.first_crossing(t, pd, 0.5 * logic_high, rising=False, start=high_from)
    try:
        t_ready = measure.first_crossing(t, ready, 0.5 * logic_high, rising=True, start=t_pd)
    except measure.MeasureError:
        raise measure.MeasureError("READY never rose") from None
    if t_ready > final_window[0]:
        raise measure.MeasureError(f"READY rose at {t_ready * 1e6:.1f} us, inside the final window")

    # started state at the end
    vr_final = measure.window_mean(t, vr, *final_window)
    vrok_final = measure.window_mean(t, vrok, *final_window)
    if not VR_MIN <= vr_final <= VR_MAX:
        raise measure.MeasureError(f"VR ended at {vr_final:.4f} V, outside its started window")
    if vrok_final < 0.8 * logic_high:
        raise measure.MeasureError("VROK is not high at the end")

    # chopped final against the held phases
    # VOUT settles to VAMP's held level through the passive filter, so VAMP's mean over the two
    # held phases is the static output without waiting for the filter.
    final = measure.window_mean(t, vout, *final_window)
    static = 0.5 * (measure.window_mean(t, vamp, *found["hold_a"]) + measure.window_mean(t, vamp, *found["hold_b"]))
    if abs(final - static) > AGREEMENT:
        raise measure.MeasureError(
            f"the chopped final {final:.5f} V and the held-phase static output {static:.5f} V differ "
            f"by more than {AGREEMENT * 1e3:.2f} mV")

    # figures
    chopping = t <= final_window[1]
    t_wake = measure.settle_time(t[chopping], vout[chopping], final, TOLERANCE, t_pd)
    v_ready = measure.value_at(t, vout, t_ready)
    periods = math.floor((final_window[1] - t_ready) / PERIOD)
    i_avdd = -measure.periods_mean(t, iavdd, final_window[1], PERIOD, periods)
    charge = -measure.window_mean(t, iavdd, t_pd, t_ready) * (t_ready - t_pd)
    energy = -measure.window_mean(t, avdd * iavdd, t_pd, t_ready) * (t_ready - t_pd)
    return {
        "t_wake_us": t_wake * 1e6,
        "ready_error_mv": abs(v_ready - final) * 1e3,
        "i_avdd_ua": i_avdd * 1e6,
        "t_ready_us": (t_ready - t_pd) * 1e6,
        "q_ready_nc": charge * 1e9,
        "e_ready_nj": energy * 1e9,
        "vout_ready_v": v_ready,
        "vout_final_v": final,
        "vout_static_v": static,
        "static_error_mv": (final - static) * 1e3,
        "vr_final_v": vr_final,
    }


COLUMNS = ["time", "v(vout)", "v(xdut.vamp)", "v(ready)", "v(pd)", "v(clk)", "v(xdut.vr)",
           "v(xdut.xchain.vrok)", "i(vavdd)", "v(avdd)"]


def main(folder):
    data = measure.read_columns(os.path.join(folder, "macro.txt"), COLUMNS)
    for name, value in figures(data).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run_post("macro.py", main)
