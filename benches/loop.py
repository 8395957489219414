# ==============================================================================
# loop.py: loop gain and phase margin of the loop benches
# ==============================================================================

import os
import sys

import numpy as np

import measure


def main(folder, prefix):
    volts = measure.read_columns(os.path.join(folder, f"{prefix}_v.txt"), ["frequency", "v(drv)", "v(lod)"])
    amps = measure.read_columns(os.path.join(folder, f"{prefix}_i.txt"), ["frequency", "i(vinj)"])
    freq = np.real(volts["frequency"])
    if len(freq) != len(amps["frequency"]) or np.any(np.abs(np.real(amps["frequency"]) / freq - 1) > 1e-9):
        raise measure.MeasureError("the two runs' frequencies differ")
    # 1 A (ac) is injected into the driver side. ngspice counts the 0 V source's current from its
    # + terminal, on the load side, through it, so the load side's share is -i(vinj).
    i_load = -np.asarray(amps["i(vinj)"], complex)
    loop = measure.tian_loop_gain(volts["v(drv)"], volts["v(lod)"], 1.0 - i_load, i_load)
    f_unity, pm, dc_db = measure.phase_margin(freq, loop)
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_khz = {f_unity / 1e3:.4f}")
    print(f"loop_gain_db = {dc_db:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("loop.py: no figure: usage: loop.py PREFIX", file=sys.stderr)
        sys.exit(1)
    measure.run_post("loop.py", main, sys.argv[1])
