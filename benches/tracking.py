# ==============================================================================
# tracking.py: slope between two macro readings at READY
# ==============================================================================

import os
import sys

import macro
import measure

TEMPS = (25.0, 45.0)


def slope(reading_low, reading_high):
    return (reading_high - reading_low) / (TEMPS[1] - TEMPS[0])


def main(folders):
    readings = []
    for temp, folder in zip(TEMPS, folders):
        data = measure.read_columns(os.path.join(folder, "macro.txt"), macro.COLUMNS)
        found = macro.figures(data)
        readings.append(found["vout_ready_v"])
        print(f"vout_ready_{int(temp)}c_v = {found['vout_ready_v']:.6f}")
        print(f"t_wake_{int(temp)}c_us = {found['t_wake_us']:.2f}")
    print(f"slope_mv_per_c = {slope(*readings) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise measure.MeasureError("usage: tracking.py RUN25 RUN45")
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"tracking.py: no figure: {error}", file=sys.stderr)
        sys.exit(1)
