# ==============================================================================
# macro.py: wake-up, READY error and current of the macro
# ==============================================================================

import math
import os

import measure

PERIOD = 10e-6                         # CLK, 100 kHz
FINAL = (0.7e-3, 0.8e-3)               # the last 100 us of chopping: 10 whole periods
HOLD_A = (1.0e-3, 1.05e-3)             # CLK held low from 0.800 ms: phase A, settled
HOLD_B = (1.25e-3, 1.3e-3)             # CLK held high from 1.05 ms: phase B, settled
TOLERANCE = 0.8e-3                     # wake-up band, ripple included
AGREEMENT = 2e-3                       # chopped final against the held-phase static output
VR_MIN, VR_MAX = 0.90, 1.20            # the bandgap's started window


def figures(data):
    """The macro's figures from the columns of macro.txt, or MeasureError if the run is not valid."""
    t, vout, ready, pd = data["time"], data["v(vout)"], data["v(ready)"], data["v(pd)"]
    vr, vrok, iavdd = data["v(xdut.vr)"], data["v(xdut.xchain.vrok)"], data["i(vavdd)"]
    avdd = data["v(avdd)"]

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
    if t_ready > FINAL[0]:
        raise measure.MeasureError(f"READY rose at {t_ready * 1e6:.1f} us, inside the final window")

    # started state at the end
    vr_final = measure.window_mean(t, vr, *FINAL)
    vrok_final = measure.window_mean(t, vrok, *FINAL)
    if not VR_MIN <= vr_final <= VR_MAX:
        raise measure.MeasureError(f"VR ended at {vr_final:.4f} V, outside its started window")
    if vrok_final < 0.8 * logic_high:
        raise measure.MeasureError("VROK is not high at the end")

    # chopped final against the held phases
    final = measure.window_mean(t, vout, *FINAL)
    static = 0.5 * (measure.window_mean(t, vout, *HOLD_A) + measure.window_mean(t, vout, *HOLD_B))
    if abs(final - static) > AGREEMENT:
        raise measure.MeasureError(
            f"the chopped final {final:.5f} V and the held-phase static output {static:.5f} V differ by more than 2 mV")

    # figures
    chopping = t <= FINAL[1]
    t_wake = measure.settle_time(t[chopping], vout[chopping], final, TOLERANCE, t_pd)
    v_ready = measure.value_at(t, vout, t_ready)
    periods = math.floor((FINAL[1] - t_ready) / PERIOD)
    i_avdd = -measure.periods_mean(t, iavdd, FINAL[1], PERIOD, periods)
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
        "vr_final_v": vr_final,
    }


COLUMNS = ["time", "v(vout)", "v(ready)", "v(pd)", "v(clk)", "v(xdut.vr)",
           "v(xdut.xchain.vrok)", "i(vavdd)", "v(avdd)"]


def main(folder):
    data = measure.read_columns(os.path.join(folder, "macro.txt"), COLUMNS)
    for name, value in figures(data).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    measure.run_post("macro.py", main)
