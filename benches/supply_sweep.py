# ==============================================================================
# supply_sweep.py: chain's failure point and VROK's brown-out margin
# ==============================================================================

import os

import numpy as np

import measure

COLUMNS = ["time", "v(avdd)", "v(vout)", "v(vrok_d)", "v(dvdd)"]
REFERENCE = 2.7                         # VOUT's reference supply, the bottom of the range
DEPARTURE = 0.8e-3                      # VOUT's allowed departure from its value at REFERENCE
FLAT = 1e-3                             # AVDD within this of its top or bottom is a rest
SLOPE_TOP = 3.4                         # dVOUT/dAVDD is fitted from here down to REFERENCE


def sweeps(t, avdd):
    """(falling, rising): index arrays of the sweep from the top rest to the bottom and back."""
    top, bottom = avdd.max(), avdd.min()
    if bottom > 0.05:
        raise measure.MeasureError(f"AVDD never falls to 0 V (lowest {bottom:.3f} V)")
    at_top = np.where(avdd >= top - FLAT)[0]
    at_bottom = np.where(avdd <= bottom + FLAT)[0]
    first_bottom = at_bottom[at_bottom > at_top[0]]
    if not len(first_bottom):
        raise measure.MeasureError("AVDD never falls from its top rest")
    start = at_top[at_top < first_bottom[0]][-1]
    end = first_bottom[0]
    leave = at_bottom[at_bottom >= end]
    leave = leave[np.concatenate(([True], np.diff(leave) == 1))][-1]
    back = at_top[at_top > leave]
    if not len(back):
        raise measure.MeasureError("AVDD does not return to its top rest")
    falling, rising = np.arange(start, end + 1), np.arange(leave, back[0] + 1)
    if np.any(np.diff(avdd[falling]) > FLAT) or np.any(np.diff(avdd[rising]) < -FLAT):
        raise measure.MeasureError("a sweep of AVDD is not monotonic")
    return falling, rising


def failure_point(avdd, vout):
    """(AVDD below REFERENCE at which VOUT departs by DEPARTURE from its value there, that value).

    The highest such AVDD, interpolated with its neighbour above, is taken, so a sweep in either
    direction gives its own point."""
    order = np.argsort(-avdd)
    a, v = avdd[order], vout[order]
    if not (a[-1] < REFERENCE < a[0]):
        raise measure.MeasureError(f"the sweep does not cross {REFERENCE} V")
    reference = float(np.interp(REFERENCE, a[::-1], v[::-1]))
    excess = np.abs(v - reference) - DEPARTURE
    bad = np.where((a < REFERENCE) & (excess > 0))[0]
    if not len(bad):
        raise measure.MeasureError("VOUT never departs from its value at 2.7 V")
    k = bad[0]
    if k == 0 or a[k - 1] >= REFERENCE:
        return float(a[k]), reference
    return float(a[k] + (a[k - 1] - a[k]) * excess[k] / (excess[k] - excess[k - 1])), reference


def trip(avdd, high, falling):
    """AVDD of VROK's first fall on a falling sweep, or of its last rise on a rising one."""
    edges = np.where(np.diff(high.astype(int)) == (-1 if falling else 1))[0]
    if not len(edges):
        raise measure.MeasureError(f"VROK never {'falls' if falling else 'rises'} on the {'falling' if falling else 'rising'} sweep")
    k = edges[0] if falling else edges[-1]
    return float(0.5 * (avdd[k] + avdd[k + 1]))


def line_slope(avdd, vout):
    """dVOUT/dAVDD in V/V: a straight line through the sweep's points from SLOPE_TOP to REFERENCE.

    The sweep leaves its top rest 0.6 ms after the start, while VOUT may still settle from the core's
    start (9 mV at slow, -20 C, the run of 2026-12-27), so the first 0.2 V of the fall are not
    used."""
    inside = (avdd <= SLOPE_TOP) & (avdd >= REFERENCE)
    if np.count_nonzero(inside) < 10 or np.ptp(avdd[inside]) < 0.5 * (SLOPE_TOP - REFERENCE):
        raise measure.MeasureError(f"the falling sweep has too few points from {SLOPE_TOP} V to {REFERENCE} V")
    return float(np.polyfit(avdd[inside], vout[inside], 1)[0])


def figures(data):
    t, avdd, vout = data["time"], data["v(avdd)"], data["v(vout)"]
    high = data["v(vrok_d)"] > 0.5 * data["v(dvdd)"]
    falling, rising = sweeps(t, avdd)
    found = {}
    margins = []
    for name, index in (("fall", falling), ("rise", rising)):
        point, reference = failure_point(avdd[index], vout[index])
        if not high[index][np.argmin(np.abs(avdd[index] - REFERENCE))]:
            raise measure.MeasureError(f"VROK is low at {REFERENCE} V on the {name} sweep")
        found[f"fail_{name}_v"] = point
        margins.append(np.min(avdd[index][high[index]]) - point)
        found[f"trip_{name}_v"] = trip(avdd[index], high[index], name == "fall")
        if name == "fall":
            found["dvout_davdd_mv_per_v"] = line_slope(avdd[index], vout[index]) * 1e3
    found["fail_v"] = max(found["fail_fall_v"], found["fail_rise_v"])
    found["margin_mv"] = min(margins) * 1e3
    found["hysteresis_mv"] = (found["trip_rise_v"] - found["trip_fall_v"]) * 1e3
    return found


def main(folder):
    data = measure.read_columns(os.path.join(folder, "supply_sweep.txt"), COLUMNS)
    for key, value in figures(data).items():
        print(f"{key} = {value:.5g}")


if __name__ == "__main__":
    measure.run_post("supply_sweep.py", main)
