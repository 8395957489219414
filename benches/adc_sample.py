# ==============================================================================
# adc_sample.py: track time after the ADC sampling kick
# ==============================================================================

import os

import numpy as np

import measure

UNLOADED = (10e-6, 19.9e-6)            # before the first connection
KICKS = {"0v": (20e-6, 500e-6, -1), "avdd": (520e-6, 1.02e-3, +1)}
TOLERANCE = 0.8e-3
# A kick that moves VOUT by less than SEEN the expected way means the switch did not close, so
# the run gives no figure.
SEEN = 10e-3
# A run cut short must not pass on the part of a window that it reached.
END_GAP = 1e-6


def track_times(t, vout):
    """{kick: seconds from the connection until VOUT stays within TOLERANCE of its unloaded value}."""
    unloaded = measure.window_mean(t, vout, *UNLOADED)
    times = {}
    for name, (start, stop, sign) in KICKS.items():
        inside = (t >= start) & (t <= stop)
        if not inside.any():
            raise measure.MeasureError(f"no data in the {name} track window")
        if t[inside][-1] < stop - END_GAP:
            raise measure.MeasureError(f"the data end at {t[inside][-1] * 1e6:.1f} us, before the {name} track window does")
        excursion = sign * (vout[inside] - unloaded)
        if excursion.max() < SEEN:
            raise measure.MeasureError(f"the {name} kick moved VOUT by less than {SEEN * 1e3:.0f} mV the expected way")
        times[name] = measure.settle_time(t[inside], vout[inside], unloaded, TOLERANCE, start)
    return times


def main(folder):
    data = measure.read_columns(os.path.join(folder, "adc_sample.txt"), ["time", "v(vout)"])
    times = track_times(np.asarray(data["time"]), np.asarray(data["v(vout)"]))
    for name, value in times.items():
        print(f"track_{name}_us = {value * 1e6:.2f}")
    print(f"track_us = {max(times.values()) * 1e6:.2f}")


if __name__ == "__main__":
    measure.run_post("adc_sample.py", main)
