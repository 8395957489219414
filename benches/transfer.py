# ==============================================================================
# transfer.py: slope, linearity and 25 C error of the transfer
# ==============================================================================

import os

import numpy as np

import measure
from startup import VR_MAX, VR_MIN

NOMINAL_V25, NOMINAL_SLOPE = 1.200, 0.016
VROK_HIGH = 0.8
FIT_LOW, FIT_HIGH = 25, 45
FULL_LOW, FULL_HIGH = -20, 85
COARSE_STEP = 5

PHASES = ("a", "b")
KINDS = ("nominal", "sample")
QUANTITIES = ("vout", "vr", "vp", "vs", "vrok", "dvdd")
COLUMNS = ["celsius"] + [f"{name}_{phase}" for name in QUANTITIES for phase in PHASES]


# ---- checks ----

def read_kind(folder):
    """'nominal' or 'sample', as the deck wrote it in transfer_run.txt."""
    path = os.path.join(folder, "transfer_run.txt")
    try:
        words = open(path).read().split()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if len(words) != 2 or words[0] != "kind" or words[1] not in KINDS:
        raise measure.MeasureError(f"{path} does not read 'kind nominal' or 'kind sample'")
    return words[1]


def check_temperatures(celsius, kind="nominal"):
    """The points rise and hold every 1 C point over the fit range; a nominal run also holds
    every point of the coarse grid over the full range, and a mismatch sample no other point."""
    if np.any(np.diff(celsius) <= 0):
        raise measure.MeasureError("the temperatures do not rise")
    grids = [(FIT_LOW, FIT_HIGH, 1)]
    if kind == "nominal":
        grids.append((FULL_LOW, FULL_HIGH, COARSE_STEP))
    elif np.any((celsius < FIT_LOW - 1e-6) | (celsius > FIT_HIGH + 1e-6)):
        raise measure.MeasureError("a mismatch sample with points outside the fit range")
    for low, high, step in grids:
        for t in np.arange(low, high + step, step):
            if not np.any(np.abs(celsius - t) < 1e-6):
                raise measure.MeasureError(f"no point at {t} C")


def coarse_grid(celsius):
    """Indices of the points on the coarse grid: the full-range line weighs the range evenly."""
    return np.nonzero(np.abs(celsius / COARSE_STEP - np.round(celsius / COARSE_STEP)) < 1e-6)[0]


def wrong_states(data):
    """Every (phase, temperature, reason) where the chain is not in its started state."""
    found = []
    for phase in PHASES:
        vr, vrok, dvdd = data[f"vr_{phase}"], data[f"vrok_{phase}"], data[f"dvdd_{phase}"]
        for t, level, ok, supply in zip(data["celsius"], vr, vrok, dvdd):
            if not VR_MIN <= level <= VR_MAX:
                found.append((phase, t, f"VR {level:.4f} V outside {VR_MIN}..{VR_MAX} V"))
            if ok < VROK_HIGH * supply:
                found.append((phase, t, f"VROK {ok:.3f} V low"))
    return found


# ---- figures ----

def figures(data, kind="nominal"):
    """The chopped output's figures from the checked data, as {name: value}; dev_full_c from a
    nominal run only."""
    celsius = data["celsius"]
    vout = 0.5 * (data["vout_a"] + data["vout_b"])
    slope, dev = measure.linearity(celsius, vout, FIT_LOW, FIT_HIGH)
    v25 = measure.value_at(celsius, vout, 25.0)
    split = measure.value_at(celsius, data["vout_a"] - data["vout_b"], 25.0)
    result = {
        "slope_mv_per_c": slope * 1e3,
        "dev_c": dev,
        "err25_c": (v25 - NOMINAL_V25) / NOMINAL_SLOPE,
        "vout25_v": v25,
        "phase_split_mv": split * 1e3,
    }
    if kind == "nominal":
        coarse = coarse_grid(celsius)
        _, result["dev_full_c"] = measure.linearity(celsius[coarse], vout[coarse], FULL_LOW, FULL_HIGH)
    return result


def main(folder):
    kind = read_kind(folder)
    data = measure.read_columns(os.path.join(folder, "transfer.txt"), COLUMNS)
    check_temperatures(data["celsius"], kind)
    # Any point outside the started state voids the run, because an operating point can converge
    # into the unstarted state without an error.
    wrong = wrong_states(data)
    for phase, t, reason in wrong:
        print(f"# phase {phase.upper()} at {t:g} C: {reason}")
    if wrong:
        raise measure.MeasureError(f"{len(wrong)} points in a wrong state")

    print("# T(C)   VOUT_A(V)  VOUT_B(V)  VOUT(V)    VR(V)      VP(V)      VS(V)")
    for t in (-20, 0, 25, 35, 45, 60, 85) if kind == "nominal" else (25, 35, 45):
        i = int(np.argmin(np.abs(data["celsius"] - t)))
        print(f"# {data['celsius'][i]:5.1f}  {data['vout_a'][i]:.6f}  {data['vout_b'][i]:.6f}"
              f"  {0.5 * (data['vout_a'][i] + data['vout_b'][i]):.6f}  {data['vr_a'][i]:.6f}"
              f"  {data['vp_a'][i]:.6f}  {data['vs_a'][i]:.6f}")
    result = figures(data, kind)
    if kind == "sample":
        print("# a mismatch sample: the fit range alone, no dev_full_c")
    print(f"slope_mv_per_c = {result['slope_mv_per_c']:.5f}")
    print(f"dev_c = {result['dev_c']:.5f}")
    if "dev_full_c" in result:
        print(f"dev_full_c = {result['dev_full_c']:.4f}")
    print(f"err25_c = {result['err25_c']:.4f}")
    print(f"vout25_v = {result['vout25_v']:.6f}")
    print(f"phase_split_mv = {result['phase_split_mv']:.4f}")


if __name__ == "__main__":
    measure.run_post("transfer.py", main)
