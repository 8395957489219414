"""Post script of the transfer bench: the chopped transfer from the two held phases.

Reads transfer_{a,b}_{up,down}.txt (DC temperature sweeps from 25 C up to 85 C and down to -20 C,
phase A and phase B) from $SIGNOFF_DIR; the chopped output is the mean of the two phases. Prints the transfer table at a few temperatures,
then slope_mv_per_c and dev_c from the least-squares line over 25..45 C, dev_full_c over -20..85 C
and err25_c = (V(25 C) - 1.200 V) / 16 mV/C. Exits non-zero, printing no figure, when a file is
missing or garbled or the sweep doesn't cover the range."""

import os

import numpy as np

import measure

NOMINAL_V25, NOMINAL_SLOPE = 1.200, 0.016


COLUMNS = ["temp-sweep", "v(vout)", "v(vr)", "v(xdut.vp)", "v(xdut.vs)"]


def sweep(folder, phase):
    """One phase's two half sweeps joined into one, by rising temperature (25 C once)."""
    up = measure.read_columns(os.path.join(folder, f"transfer_{phase}_up.txt"), COLUMNS)
    down = measure.read_columns(os.path.join(folder, f"transfer_{phase}_down.txt"), COLUMNS)
    if abs(up["temp-sweep"][0] - 25) > 1e-6 or abs(down["temp-sweep"][0] - 25) > 1e-6:
        raise measure.MeasureError("a half sweep does not start at 25 C")
    joined = {}
    for name in COLUMNS:
        joined[name] = np.concatenate((down[name][::-1], up[name][1:]))
    if np.any(np.diff(joined["temp-sweep"]) <= 0):
        raise measure.MeasureError("the joined sweep does not rise")
    return joined


def main(folder):
    phase_a, phase_b = sweep(folder, "a"), sweep(folder, "b")
    temp = phase_a["temp-sweep"]
    if len(temp) != len(phase_b["temp-sweep"]) or np.any(np.abs(temp - phase_b["temp-sweep"]) > 1e-6):
        raise measure.MeasureError("the two phases' sweeps differ")
    vout = 0.5 * (phase_a["v(vout)"] + phase_b["v(vout)"])
    print("# T(C)   VOUT_A(V)   VOUT_B(V)   VOUT(V)    VR(V)      VP(V)      VS(V)")
    for t in (-20, 0, 25, 35, 45, 60, 85):
        i = int(np.argmin(np.abs(temp - t)))
        print(f"# {temp[i]:5.1f}  {phase_a['v(vout)'][i]:.6f}  {phase_b['v(vout)'][i]:.6f}  {vout[i]:.6f}"
              f"  {phase_a['v(vr)'][i]:.6f}  {phase_a['v(xdut.vp)'][i]:.6f}  {phase_a['v(xdut.vs)'][i]:.6f}")
    slope, dev = measure.linearity(temp, vout, 25, 45)
    _, dev_full = measure.linearity(temp, vout, -20, 85)
    v25 = measure.value_at(temp, vout, 25.0)
    print(f"slope_mv_per_c = {slope * 1e3:.5f}")
    print(f"dev_c = {dev:.5f}")
    print(f"dev_full_c = {dev_full:.4f}")
    print(f"err25_c = {(v25 - NOMINAL_V25) / NOMINAL_SLOPE:.4f}")
    print(f"vout25_v = {v25:.6f}")
    print(f"phase_split_mv = {1e3 * (measure.value_at(temp, phase_a['v(vout)'], 25.0) - measure.value_at(temp, phase_b['v(vout)'], 25.0)):.4f}")


if __name__ == "__main__":
    measure.run_post("transfer.py", main)
