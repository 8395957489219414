# ==============================================================================
# brownout.py: brown-out trip point of the start-up cell
# ==============================================================================

import os

import numpy as np

import measure

COLUMNS = ["v-sweep", "v(vrok)", "i(vavdd)"]
SUPPLY = 3.0                           # the cell's current is printed at this AVDD


def trip(avdd, vrok):
    """AVDD above which VROK stays above half of AVDD, on a rising sweep."""
    if len(avdd) < 2 or np.any(np.diff(avdd) <= 0):
        raise measure.MeasureError("the AVDD sweep does not rise")
    margin = vrok - 0.5 * avdd
    high = margin > 0
    if high[0]:
        raise measure.MeasureError(f"VROK is high at the bottom of the sweep ({avdd[0]:.3f} V)")
    if not high[-1]:
        raise measure.MeasureError(f"VROK is low at the top of the sweep ({avdd[-1]:.3f} V)")
    k = np.where(~high)[0][-1]
    return float(avdd[k] + (avdd[k + 1] - avdd[k]) * -margin[k] / (margin[k + 1] - margin[k]))


def main(folder):
    data = measure.read_columns(os.path.join(folder, "brownout.txt"), COLUMNS)
    avdd, vrok, current = data["v-sweep"], data["v(vrok)"], -data["i(vavdd)"]
    print(f"trip_v = {trip(avdd, vrok):.4f}")
    if not avdd[0] <= SUPPLY <= avdd[-1]:
        raise measure.MeasureError(f"the sweep does not reach {SUPPLY} V")
    print(f"cell_current_na = {np.interp(SUPPLY, avdd, current) * 1e9:.2f}")


if __name__ == "__main__":
    measure.run_post("brownout.py", main)
