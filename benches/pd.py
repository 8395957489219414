# ==============================================================================
# pd.py: power-down currents and junction bias at every mode change
# ==============================================================================

import os

import junctions
import measure

# Each window opens 300 us after its event, so a current still decaying counts against the limit.
WINDOWS = {"ramp_dvdd_absent": (0.40e-3, 0.60e-3), "pd_dvdd_up": (0.95e-3, 1.15e-3),
           "reading_dvdd_absent": (2.30e-3, 2.50e-3), "pd_dvdd_back": (2.90e-3, 3.10e-3)}
DVDD_UP = ("pd_dvdd_up", "pd_dvdd_back")
# READY must rise before DVDD falls, else the case 'DVDD absent, entered from a reading' was not
# run and no figure is printed.
READING = (1.2e-3, 1.9975e-3)
# Junction figures, from each edge to the next: AVDD up with DVDD absent, DVDD up with PD high, PD
# falling (enable), DVDD lost in the reading (power-down), DVDD back with PD high.
EDGES = [("power_up", 0.0, 0.65e-3), ("dvdd_up", 0.65e-3, 1.2e-3), ("enable", 1.2e-3, 1.9975e-3),
         ("power_down", 1.9975e-3, 2.6e-3), ("dvdd_back", 2.6e-3, None)]


def figures(data):
    t, ready, dvdd = data["time"], data["v(ready)"], data["v(dvdd)"]
    level = 0.5 * dvdd.max()
    try:
        t_ready = measure.first_crossing(t, ready, level, rising=True, start=READING[0])
    except measure.MeasureError:
        raise measure.MeasureError("READY never rose in the reading") from None
    if t_ready > READING[1]:
        raise measure.MeasureError("READY rose only after DVDD fell")
    found = {}
    for name, (start, stop) in WINDOWS.items():
        found[f"i_avdd_{name}_na"] = -measure.window_mean(t, data["i(vavdd)"], start, stop) * 1e9
    for name in DVDD_UP:
        found[f"i_dvdd_{name}_na"] = -measure.window_mean(t, data["i(vdvdd)"], *WINDOWS[name]) * 1e9
    found["i_avdd_na"] = max(found[f"i_avdd_{name}_na"] for name in WINDOWS)
    found["i_dvdd_na"] = max(found[f"i_dvdd_{name}_na"] for name in DVDD_UP)
    return found


def main(folder):
    data = measure.read_columns(os.path.join(folder, "pd.txt"), ["time", "i(vavdd)", "i(vdvdd)", "v(ready)", "v(dvdd)"])
    for name, value in figures(data).items():
        print(f"{name} = {value:.5g}")
    junctions.print_figures(folder, "xdut", [("pd_junctions.raw", EDGES)])


if __name__ == "__main__":
    measure.run_post("pd.py", main)
