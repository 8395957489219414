# ==============================================================================
# psrr.py: 1 kHz supply rejection, worse held phase
# ==============================================================================

import math
import os

import numpy as np

import measure

F_RIPPLE = 1e3


def rejection_db(data):
    freq = np.real(data["frequency"])
    ratio = np.abs(data["v(vout)"]) / np.abs(data["v(avdd)"])
    if np.any(ratio <= 0):
        raise measure.MeasureError("a zero response: the supply does not reach VOUT at all, or was not driven")
    gain_db = 20 * np.log10(ratio)
    return -measure.value_at(np.log10(freq), gain_db, math.log10(F_RIPPLE))


def main(folder):
    found = {}
    for phase in ("a", "b"):
        data = measure.read_columns(os.path.join(folder, f"psrr_{phase}.txt"), ["frequency", "v(vout)", "v(avdd)"])
        found[phase] = rejection_db(data)
        print(f"rej_1khz_{phase}_db = {found[phase]:.3f}")
    print(f"rej_1khz_db = {min(found.values()):.3f}")


if __name__ == "__main__":
    measure.run_post("psrr.py", main)
