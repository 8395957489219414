# ==============================================================================
# supply_dip.py: VROK's response to a supply dip and a sag
# ==============================================================================

import os

import numpy as np

import junctions
import measure

COLUMNS = ["time", "v(avdd)", "v(vrok_d)", "v(dvdd)", "v(vamp)"]
SLOW = (1.5e-3, 7.9e-3)                 # the slow fall and rise that give the falling trip
EVENTS = {"dip": (8.0e-3, 8.5e-3), "sag": (8.5e-3, 8.8e-3)}
LATE = 10e-6                            # VROK may still fall this long after AVDD is back
# The junction figures' windows: each event with the recovery after it
EDGES = [("dip", EVENTS["dip"][0], EVENTS["dip"][1]), ("sag", EVENTS["sag"][0], None)]


def falling_trip(t, avdd, high, start, stop):
    """AVDD at VROK's first fall between start and stop, while AVDD falls slowly."""
    inside = np.where((t >= start) & (t <= stop))[0]
    if len(inside) < 2 or not high[inside[0]]:
        raise measure.MeasureError("VROK is not high when the slow fall starts")
    falls = inside[:-1][high[inside[:-1]] & ~high[inside[1:]]]
    if not len(falls):
        raise measure.MeasureError("VROK never falls in the slow fall")
    k = falls[0]
    return float(0.5 * (avdd[k] + avdd[k + 1]))


def response(t, avdd, high, trip, start, stop):
    """Seconds from AVDD crossing the falling trip to VROK's fall, in an event from start to stop.

    A VROK that does not fall before AVDD is back for LATE gives the time to then, a lower bound."""
    inside = np.where((t >= start) & (t <= stop))[0]
    if len(inside) < 2 or not high[inside[0]]:
        raise measure.MeasureError(f"VROK is not high before the event at {start * 1e3:.3f} ms")
    below = inside[avdd[inside] < trip]
    if not len(below):
        raise measure.MeasureError(f"AVDD never crosses the falling trip in the event at {start * 1e3:.3f} ms")
    crossing = measure.first_crossing(t, avdd, trip, rising=False, start=t[inside[0]])
    low = inside[~high[inside] & (t[inside] >= t[below[0]] - 5e-6)]
    back = t[below[-1]] + LATE
    if not len(low) or t[low[0]] > back:
        return float(back - crossing)
    return float(t[low[0]] - crossing)


def figures(data):
    t, avdd = data["time"], data["v(avdd)"]
    high = data["v(vrok_d)"] > 0.5 * data["v(dvdd)"]
    trip = falling_trip(t, avdd, high, *SLOW)
    found = {"trip_fall_v": trip}
    for name, window in EVENTS.items():
        found[f"{name}_response_us"] = response(t, avdd, high, trip, *window) * 1e6
        inside = (t >= window[0]) & (t <= window[1])
        found[f"{name}_vamp_over_avdd_v"] = float(np.max(data["v(vamp)"][inside] - avdd[inside]))
    found["response_us"] = max(found[f"{name}_response_us"] for name in EVENTS)
    return found


def main(folder):
    data = measure.read_columns(os.path.join(folder, "supply_dip.txt"), COLUMNS)
    for name, value in figures(data).items():
        print(f"{name} = {value:.5g}")
    junctions.print_figures(folder, "xdut", [("supply_dip_junctions.raw", EDGES)])


if __name__ == "__main__":
    measure.run_post("supply_dip.py", main)
