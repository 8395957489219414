# ==============================================================================
# test_transfer.py: known answers and refusals of the transfer post script
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import transfer  # noqa: E402

TEMPERATURES = np.concatenate((np.arange(-20, 25, 5), np.arange(25, 46), np.arange(50, 90, 5))).astype(float)


# ---- helpers ----

def chain_run(curve=0.0, split=5e-3, vr=1.02):
    """A started chain: VOUT = 1.2 V + 16 mV/C (T - 25) + curve (T - 35)^2, phase A above the
    mean by split and phase B below it."""
    t = TEMPERATURES
    vout = 1.2 + 0.016 * (t - 25) + curve * (t - 35) ** 2
    columns = {"celsius": t}
    for phase, sign in (("a", 1), ("b", -1)):
        columns[f"vout_{phase}"] = vout + sign * split
        columns[f"vr_{phase}"] = np.full_like(t, vr)
        columns[f"vp_{phase}"] = np.full_like(t, 0.7)
        columns[f"vs_{phase}"] = 0.63 - 1.5e-3 * (t - 25)
        columns[f"vrok_{phase}"] = np.full_like(t, 1.2)
        columns[f"dvdd_{phase}"] = np.full_like(t, 1.2)
    return columns


def write_run(folder, columns, kind="nominal"):
    (folder / "transfer_run.txt").write_text(f"kind {kind}\n")
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / "transfer.txt", "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(BENCHES / "transfer.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def assert_no_figure(result):
    assert result.returncode != 0
    assert " = " not in result.stdout


# ---- known answers ----

@pytest.mark.parametrize("curve", [2e-6, -2e-6])
def test_known_slope_linearity_and_error(tmp_path, curve):
    write_run(tmp_path, chain_run(curve=curve))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    # A parabola about 35 C leaves the best line's slope at 16 mV/C; its worst residual over
    # 25..45 C in 1 C steps is at the ends, (100 - 770/21) * curve.
    assert figure(result.stdout, "slope_mv_per_c") == pytest.approx(16.0, abs=1e-4)
    assert figure(result.stdout, "dev_c") == pytest.approx((100 - 770 / 21) * abs(curve) / 0.016, rel=1e-3)
    assert figure(result.stdout, "err25_c") == pytest.approx(100 * curve / 0.016, abs=2e-4)


def test_chopped_output_is_the_mean_of_the_phases(tmp_path):
    write_run(tmp_path, chain_run(split=8e-3))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "err25_c") == pytest.approx(0.0, abs=1e-4)
    assert figure(result.stdout, "vout25_v") == pytest.approx(1.2, abs=1e-6)
    assert figure(result.stdout, "phase_split_mv") == pytest.approx(16.0, rel=1e-4)


def test_error_sign_and_size():
    columns = chain_run()
    for phase in ("a", "b"):
        columns[f"vout_{phase}"] = columns[f"vout_{phase}"] + 0.032
    result = transfer.figures(columns)
    assert result["err25_c"] == pytest.approx(2.0, abs=1e-6)


def test_full_range_linearity():
    columns = chain_run(curve=1e-6)
    # Over -20..85 C the line is fitted to the 5 C grid alone, so the dense 25..45 C points
    # weigh no more than the rest; the worst residual of a parabola about 35 C sits at 85 C.
    t = np.arange(-20, 90, 5, dtype=float)
    square = (t - 35) ** 2
    coefficients = np.polyfit(t, square, 1)
    slope = 0.016 + 1e-6 * coefficients[0]
    worst = np.max(np.abs(square - np.polyval(coefficients, t))) * 1e-6 / slope
    assert transfer.figures(columns)["dev_full_c"] == pytest.approx(worst, rel=1e-6)


# ---- wrong states ----

@pytest.mark.parametrize("phase", ["a", "b"])
def test_unstarted_core_gives_no_figure(tmp_path, phase):
    columns = chain_run()
    columns[f"vr_{phase}"][0] = 0.03
    write_run(tmp_path, columns)
    result = run_script(tmp_path)
    assert_no_figure(result)
    assert f"phase {phase.upper()} at -20 C: VR" in result.stdout


@pytest.mark.parametrize("phase", ["a", "b"])
def test_vrok_low_gives_no_figure(tmp_path, phase):
    columns = chain_run()
    columns[f"vrok_{phase}"][-1] = 0.1
    write_run(tmp_path, columns)
    result = run_script(tmp_path)
    assert_no_figure(result)
    assert f"phase {phase.upper()} at 85 C: VROK" in result.stdout


def test_vr_above_window_gives_no_figure(tmp_path):
    columns = chain_run()
    columns["vr_a"][12] = 1.5
    write_run(tmp_path, columns)
    assert_no_figure(run_script(tmp_path))


# ---- coverage and files ----

def test_missing_fit_point_gives_no_figure(tmp_path):
    columns = chain_run()
    keep = columns["celsius"] != 33
    write_run(tmp_path, {name: values[keep] for name, values in columns.items()})
    assert_no_figure(run_script(tmp_path))


def test_short_range_or_wide_step_gives_no_figure(tmp_path):
    columns = chain_run()
    keep = columns["celsius"] <= 80
    write_run(tmp_path, {name: values[keep] for name, values in columns.items()})
    assert_no_figure(run_script(tmp_path))
    keep = columns["celsius"] != 10
    write_run(tmp_path, {name: values[keep] for name, values in columns.items()})
    assert_no_figure(run_script(tmp_path))


def test_unfilled_points_give_no_figure(tmp_path):
    # A deck whose count exceeds its list leaves zeros at the end: the temperatures stop rising.
    columns = chain_run()
    columns["celsius"][-1] = 0.0
    write_run(tmp_path, columns)
    assert_no_figure(run_script(tmp_path))


def test_missing_or_garbled_file(tmp_path):
    assert_no_figure(run_script(tmp_path))
    (tmp_path / "transfer.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    assert_no_figure(run_script(tmp_path))
    columns = chain_run()
    del columns["vrok_b"]
    write_run(tmp_path, columns)
    assert_no_figure(run_script(tmp_path))


# ---- mismatch samples: the fit range alone ----

def fit_range(columns):
    keep = (columns["celsius"] >= 25) & (columns["celsius"] <= 45)
    return {name: values[keep] for name, values in columns.items()}


def test_sample_gives_the_fit_range_figures_alone(tmp_path):
    write_run(tmp_path, fit_range(chain_run(curve=1e-5)), kind="sample")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "slope_mv_per_c") == pytest.approx(16.0, abs=1e-3)
    assert figure(result.stdout, "err25_c") == pytest.approx(0.0625, abs=1e-3)
    assert "dev_full_c =" not in result.stdout


def test_nominal_run_on_the_fit_range_alone_gives_no_figure(tmp_path):
    write_run(tmp_path, fit_range(chain_run()), kind="nominal")
    assert_no_figure(run_script(tmp_path))


def test_sample_with_points_outside_the_fit_range_gives_no_figure(tmp_path):
    write_run(tmp_path, chain_run(), kind="sample")
    assert_no_figure(run_script(tmp_path))


def test_missing_or_garbled_kind_gives_no_figure(tmp_path):
    write_run(tmp_path, chain_run())
    (tmp_path / "transfer_run.txt").unlink()
    assert_no_figure(run_script(tmp_path))
    for garbled in ("kind\n", "kind both\n", "sample\n", "kind sample extra\n"):
        (tmp_path / "transfer_run.txt").write_text(garbled)
        assert_no_figure(run_script(tmp_path))
