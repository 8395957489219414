# ==============================================================================
# model_records.py: model linearity, trim and mismatch records
# ==============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import model as bench

STEP = 0.1
NOMINAL_V25, NOMINAL_SLOPE = 1.200, 0.016
# The calibration is the PTAT trim that puts VOUT at 1.200 V at 25 C, and its errors are against
# the ideal transfer.
CALIBRATION_C = 25.0
# The mismatch draws rerun the blocks deck at the typical corner with the kit's _mismatch sections.
MISMATCH_SECTIONS = ("mos_tt", "res_typ", "cap_typ", "hbt_typ")


def corner_vdd(folder):
    text = open(os.path.join(folder, "header.spice")).read()
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not found:
        raise measure.MeasureError(f"{folder}: the header sets no vdd")
    return measure.parse_number(found.group(1))


def ideal(celsius):
    return NOMINAL_V25 + NOMINAL_SLOPE * (celsius - 25.0)


def worst_error_c(celsius, vout, low, high):
    inside = (celsius >= low - 1e-9) & (celsius <= high + 1e-9)
    return float(np.max(np.abs(vout[inside] - ideal(celsius[inside]))) / NOMINAL_SLOPE)


def records(model):
    """The model's long records, as {name: value}."""
    full = np.round(np.arange(bench.FULL_LOW, bench.FULL_HIGH + STEP / 2, STEP), 6)
    vout = model.output(full)
    slope, dev_fit = measure.linearity(full, vout, bench.FIT_LOW, bench.FIT_HIGH)
    _, dev_full = measure.linearity(full, vout, bench.FULL_LOW, bench.FULL_HIGH)
    trim = model.calibrate(CALIBRATION_C, NOMINAL_V25)
    trimmed = model.output(full, trim)
    trimmed_slope, _ = measure.linearity(full, trimmed, bench.FIT_LOW, bench.FIT_HIGH)
    return {
        "dev_fit_c": dev_fit,
        "dev_full_c": dev_full,
        "slope_mv_per_c": slope * 1e3,
        "err25_c": (measure.value_at(full, vout, 25.0) - NOMINAL_V25) / NOMINAL_SLOPE,
        "untrimmed_err_fit_c": worst_error_c(full, vout, bench.FIT_LOW, bench.FIT_HIGH),
        "untrimmed_err_full_c": worst_error_c(full, vout, bench.FULL_LOW, bench.FULL_HIGH),
        "trim": trim,
        "trimmed_slope_mv_per_c": trimmed_slope * 1e3,
        "trimmed_err_fit_c": worst_error_c(full, trimmed, bench.FIT_LOW, bench.FIT_HIGH),
        "trimmed_err_full_c": worst_error_c(full, trimmed, bench.FULL_LOW, bench.FULL_HIGH),
    }


def mismatch_header(text, seed):
    """The typical corner's header with the kit's mismatch sections and its own seed."""
    count = 0

    def mismatched(found):
        nonlocal count
        count += 1
        return f"{found.group(1)}{found.group(2)}_mismatch"

    sections = "|".join(MISMATCH_SECTIONS)
    text = re.sub(rf"^(\.lib\s+\S+\s+)({sections})\s*$", mismatched, text, flags=re.M)
    if count != 5:
        raise measure.MeasureError(f"the header is not the typical corner's: {count} of 5 sections found")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds != 1:
        raise measure.MeasureError("the header sets no seed")
    return text


def run_sample(source, folder, seed):
    """One mismatch draw of the blocks: its deck, run and model."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(mismatch_header(open(os.path.join(source, "header.spice")).read(), seed))
    deck = bench.write_blocks_deck(folder, header, os.path.abspath(os.path.join(source, "cells.spice")))
    bench.simulate(folder, deck)
    return bench.block_model(folder, corner_vdd(source))


def spread(source, samples, jobs):
    """Mean and sigma of the 25 C error and the slope, untrimmed, and the worst trimmed errors."""
    folders = [os.path.join(source, "mismatch", f"sample_{seed}") for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        models = list(pool.map(run_sample, [source] * samples, folders, range(1, samples + 1)))
    table = [records(model) for model in models]
    for seed, row in enumerate(table, 1):
        print(f"# sample {seed}: err25 {row['err25_c']:+.3f} C, slope {row['slope_mv_per_c']:.4f} mV/C,"
              f" trim {row['trim']:.5f}, trimmed error {row['trimmed_err_fit_c']:.4f} C (25..45),"
              f" {row['trimmed_err_full_c']:.4f} C (-20..85)")
    figures = {}
    for name in ("err25_c", "slope_mv_per_c", "trim"):
        values = np.array([row[name] for row in table])
        figures[f"mismatch.{name}_mean"] = float(values.mean())
        figures[f"mismatch.{name}_sigma"] = float(values.std(ddof=1))
    for name in ("trimmed_err_fit_c", "trimmed_err_full_c", "dev_fit_c"):
        figures[f"mismatch.{name}_worst"] = max(row[name] for row in table)
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="model_records.py")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("folders", nargs="*")
    options = parser.parse_args(arguments)
    folders = options.folders
    if not folders:
        raise measure.MeasureError("no run folder given")
    for folder in folders:
        model, _, figures = bench.analyse(folder, corner_vdd(folder))
        print(f"# {folder}: err_max_mv {figures['err_max_mv']:.4f}")
        for name, value in records(model).items():
            print(f"{os.path.basename(os.path.normpath(folder))}.{name} = {value:.6g}")
    if options.samples > 0:
        if options.samples < 2:
            raise measure.MeasureError("a spread needs two or more samples")
        for name, value in spread(folders[0], options.samples, options.jobs).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"model_records.py: no figure: {error}", file=sys.stderr)
        sys.exit(1)
