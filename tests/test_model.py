# ==============================================================================
# test_model.py: known answers and refusals of the model bench
# ==============================================================================

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dapple_model  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402

RUN_FILES = ("model_blocks.txt", "model_loop.txt", "model_chain.txt", "model_noise_core.txt",
             "model_noise_amp.txt", "model_noise_filter.txt", "model_noise_chain.txt")


def copy_run(folder):
    for name in RUN_FILES:
        shutil.copy(CASE / name, folder / name)
    return folder


def rewrite(path, change):
    lines = path.read_text().splitlines()
    header, rows = lines[0].split(), [line.split() for line in lines[1:]]
    change(header, rows)
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")


# ---- equations ----

def test_transfer_at_a_hand_point():
    # 13.5 * 0.674 - 12.5 * 0.633 = 1.1865 V
    assert dapple_model.transfer(0.674, 0.633, 12.5, math.inf) == pytest.approx(1.1865, abs=1e-9)
    assert dapple_model.transfer(0.674, 0.633, 12.5, 1000.0) == pytest.approx(1.1865 / 1.001, abs=1e-9)
    assert dapple_model.transfer(0.674, 0.633, 12.5, math.inf, vos=1e-4) == pytest.approx(1.18785, abs=1e-9)


def test_sense_voltage_with_and_without_the_rd_load():
    n_vt, vr, current = 0.026, 1.0, 1.8e-6
    rs = (vr - 0.6) / current
    saturation = current * math.exp(-0.6 / n_vt)
    # VN = VS: Rd carries nothing, QS takes the feed alone
    assert dapple_model.sense_voltage(vr, 0.6, saturation, n_vt, rs, 1e5) == pytest.approx(0.6, abs=1e-9)
    # at VS = 0.626 V QS takes e times the current: the feed gives (1 - 0.026/0.4) of it, Rd the rest
    rd = 0.074 / (current * (math.e - (vr - 0.626) / (vr - 0.6)))
    assert dapple_model.sense_voltage(vr, 0.7, saturation, n_vt, rs, rd) == pytest.approx(0.626, abs=1e-9)


def test_core_loop_without_an_offset():
    # equal legs: R1 I = n VT ln 8, and VR = n VT ln(I / (8 Is)) + R I
    n_vt, r, r1, log_is = 0.0265, 224e3, 31e3, math.log(1e-17)
    current = n_vt * math.log(8) / r1
    ia, ib = dapple_model.core_currents(n_vt, r, r, r1, 0.0)
    assert ia == pytest.approx(current, rel=1e-9)
    assert ib == pytest.approx(current, rel=1e-9)
    vr = n_vt * math.log(current / 8 / 1e-17) + r * current
    assert dapple_model.reference_voltage(log_is, n_vt, r, r, r1, 0.0) == pytest.approx(vr, abs=1e-9)


def test_core_loop_with_unequal_legs():
    # RB 1 % above RA: IB = RA IA / RB, and the legs' density ratio grows by RB/RA
    n_vt, ra, r1 = 0.0265, 224e3, 31e3
    rb = 1.01 * ra
    ia, ib = dapple_model.core_currents(n_vt, ra, rb, r1, 0.0)
    assert ib == pytest.approx(ia / 1.01, rel=1e-9)
    assert r1 * ib == pytest.approx(n_vt * math.log(8 * 1.01), rel=1e-9)


def test_core_offset_moves_vr_down_by_one_plus_r_over_r1():
    # NA 100 uV above NB: to first order VR falls by (1 + R/R1 + 1/ln 8)(1 + R1/(R ln 8)) times
    # the offset, 0.929 mV here, the last terms from the junctions' own slope n VT / I = R1 / ln 8
    n_vt, r, r1, log_is = 0.0265, 224e3, 31e3, math.log(1e-17)
    shift = (dapple_model.reference_voltage(log_is, n_vt, r, r, r1, 100e-6)
             - dapple_model.reference_voltage(log_is, n_vt, r, r, r1, 0.0))
    factor = (1 + r / r1 + 1 / math.log(8)) * (1 + r1 / (r * math.log(8)))
    assert shift == pytest.approx(-factor * 100e-6, rel=0.01)
    with pytest.raises(dapple_model.ModelError):
        dapple_model.core_currents(n_vt, r, r, r1, 0.2)


def test_junction_voltage_and_its_saturation_law():
    assert dapple_model.junction_voltage(8e-6, 8, math.log(1e-18), 0.026) == pytest.approx(0.026 * math.log(1e12))
    celsius = np.array([-20.0, 0.0, 25.0, 50.0, 85.0])
    law = np.array([math.log(2e-18), 3.5, 1.12 / 8.617333e-5 / 1.02])
    n_vt = 1.02 * dapple_model.thermal_voltage(celsius)
    current = np.full(5, 1e-7)
    vbe = np.array([dapple_model.junction_voltage(1e-7, 1, dapple_model.log_saturation(law, t), v)
                    for t, v in zip(celsius, n_vt)])
    assert np.allclose(dapple_model.fit_saturation(celsius, current, vbe, n_vt), law, rtol=1e-9)


def test_offset_law_follows_a_drift_and_a_headroom_term():
    celsius = np.array([-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 65.0, 75.0, 80.0, 85.0])
    scale = dapple_model.HEADROOM_SCALES[60]
    offset = -12e-6 - 0.2e-6 * celsius - 150e-6 * np.exp((celsius - 85.0) / scale)
    law = dapple_model.OffsetLaw(celsius, offset)
    assert law.scale == pytest.approx(scale)
    for t in (-20.0, 70.0, 82.5, 85.0):
        assert law(t) == pytest.approx(-12e-6 - 0.2e-6 * t - 150e-6 * math.exp((t - 85.0) / scale), abs=1e-9)


def test_emission_voltage_from_a_one_to_eight_core():
    # equal leg currents: Q1's units run at 8 times Q2's density
    assert dapple_model.emission_voltage(0.70, 0.70 - 0.026 * math.log(8), 2e-6, 2e-6) == pytest.approx(0.026)
    with pytest.raises(dapple_model.ModelError):
        dapple_model.emission_voltage(0.70, 0.65, 2e-6, 32e-6)


def test_loop_gain_from_two_injections():
    # Tv = Ti = 1000 gives T = (1e6 - 1) / 2002
    loop = dapple_model.loop_gain_double(-1.0, 1e-3, -1 / 1001)
    assert loop == pytest.approx((1e6 - 1) / 2002, rel=1e-9)


def test_noise_adds_in_power():
    frequency = np.array([0.1, 1.0, 10.0])
    total = dapple_model.output_noise_density(np.full(3, 3e-6), np.full(3, 4e-6), np.zeros(3))
    assert np.allclose(total, 5e-6)
    assert dapple_model.noise_rms(frequency, total, 0.1, 10.0) == pytest.approx(5e-6 * math.sqrt(9.9))
    with pytest.raises(dapple_model.ModelError):
        dapple_model.noise_rms(frequency, total, 0.01, 10.0)


# ---- the model from a recorded run (tt, extracted chopamp) ----

def recorded_model():
    blocks = measure.read_columns(CASE / "model_blocks.txt", bench.phase_columns(bench.BLOCK_NAMES))
    loop = measure.read_columns(CASE / "model_loop.txt", bench.LOOP_NAMES)
    return dapple_model.DappleModel(bench.block_points(blocks, loop))


def test_recorded_model_parameters():
    parameters = recorded_model().parameters()
    assert parameters["g"] == pytest.approx(75 / 6, rel=1e-3)
    assert parameters["beta"] == pytest.approx(29 / 44, rel=1e-3)
    assert parameters["vr_v"] == pytest.approx(1.0231, abs=1e-3)
    assert 1.0 < parameters["n"] < 1.05
    assert parameters["rd_kohm"] == pytest.approx(125.7, rel=1e-3)
    assert parameters["loop_gain_db"] > 90


def test_recorded_core_by_its_equations():
    # VR from the loop, not from the block points, against the core's own VR at each block
    # temperature and the whole chain's VR at its temperatures between them
    model = recorded_model()
    blocks = measure.read_columns(CASE / "model_blocks.txt", bench.phase_columns(bench.BLOCK_NAMES))
    chain = measure.read_columns(CASE / "model_chain.txt", bench.phase_columns(bench.CHAIN_NAMES))
    for data in (blocks, chain):
        for t, vr in zip(data["celsius"], bench.chopped(data, "vr")):
            assert model.reference(float(t)) == pytest.approx(vr, abs=10e-6)
    parameters = model.parameters()
    assert parameters["r_over_r1"] == pytest.approx(7.218, abs=2e-3)
    assert parameters["core_offset_uv"] == pytest.approx(-19.6, abs=0.5)
    assert 1.0 < parameters["eg_ev"] < 1.2


def test_recorded_model_stays_inside_its_range():
    with pytest.raises(dapple_model.ModelError):
        recorded_model().output([90.0])


def test_bench_figures_of_the_recorded_run(tmp_path):
    _, _, figures = bench.analyse(str(copy_run(tmp_path)), 3.0)
    assert figures["err_max_mv"] == pytest.approx(0.048, abs=0.002)
    assert figures["err_at_c"] == 50
    assert figures["chain_slope_mv_per_c"] == pytest.approx(15.963, abs=1e-3)
    assert figures["model_slope_mv_per_c"] == pytest.approx(figures["chain_slope_mv_per_c"], abs=0.01)
    assert figures["chain_noise_held_uvrms"] == pytest.approx(137.6, abs=0.1)
    assert figures["model_noise_held_uvrms"] == pytest.approx(148.8, abs=0.1)


def test_a_chain_that_moved_fails_agreement(tmp_path):
    copy_run(tmp_path)

    def raise_vout_at_45(header, rows):
        for row in rows:
            if float(row[0]) == 45.0:
                for name in ("vout_a", "vout_b"):
                    i = header.index(name)
                    row[i] = repr(float(row[i]) + 3e-3)

    rewrite(tmp_path / "model_chain.txt", raise_vout_at_45)
    _, _, figures = bench.analyse(str(tmp_path), 3.0)
    assert figures["err_max_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["err_signed_mv"] < 0
    assert figures["err_at_c"] == 45


def test_largest_error_in_both_orders():
    celsius = np.array([0.0, 10.0, 20.0])
    assert bench.largest_error(celsius, [1.0, 2.0, 3.0], [1.0, 2.5, 2.2]) == pytest.approx((20.0, 0.8))
    assert bench.largest_error(celsius[::-1], [3.0, 2.0, 1.0], [2.2, 2.5, 1.0]) == pytest.approx((20.0, 0.8))
    assert bench.largest_error(celsius, [1.0, 2.0, 3.0], [1.0, 2.9, 2.2]) == pytest.approx((10.0, -0.9))


# ---- refusals ----

def test_a_garbled_chain_file_gives_no_figure(tmp_path):
    copy_run(tmp_path)
    shutil.copy(CASE / "model_chain_garbled.txt", tmp_path / "model_chain.txt")
    with pytest.raises(measure.MeasureError):
        bench.analyse(str(tmp_path), 3.0)


@pytest.mark.parametrize("missing", RUN_FILES)
def test_a_missing_file_gives_no_figure(tmp_path, missing):
    copy_run(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(measure.MeasureError):
        bench.analyse(str(tmp_path), 3.0)


def test_an_unstarted_point_gives_no_figure(tmp_path):
    copy_run(tmp_path)

    def unstarted_at_85(header, rows):
        rows[-1][header.index("vr_b")] = "0.03"

    rewrite(tmp_path / "model_chain.txt", unstarted_at_85)
    with pytest.raises(measure.MeasureError, match="wrong state"):
        bench.analyse(str(tmp_path), 3.0)


def test_vrok_low_in_the_blocks_gives_no_figure(tmp_path):
    copy_run(tmp_path)

    def vrok_low(header, rows):
        rows[0][header.index("vrok_a")] = "0.1"

    rewrite(tmp_path / "model_blocks.txt", vrok_low)
    with pytest.raises(measure.MeasureError, match="wrong state"):
        bench.analyse(str(tmp_path), 3.0)


def test_ngspice_errors_in_a_log():
    bench.check_log("Note: Simulation executed from .control section\n", "deck")
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n",
                 "Error: no such vector onoise_spectrum\n",
                 "ngspice: simulation(s) aborted\n"):
        with pytest.raises(measure.MeasureError):
            bench.check_log(text, "deck")


def test_a_transient_operating_point_gives_no_figure():
    bench.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
                    "deck")
    text = ("Warning: source stepping failed\nNote: Transient op started\n"
            "Note: Transient op finished successfully\n")
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        bench.check_log(text, "deck")


def test_the_bench_refuses_to_run_outside_signoff(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "err_max_mv" not in result.stdout


# ---- calibration and records ----

def test_trim_scales_the_ptat_current():
    # R1 over 1.1: about 10 % more current in both legs, so VR rises by about R I / 10
    model = recorded_model()
    ia, _ = dapple_model.core_currents(model.n_vt(25.0), float(model.ra(25.0)), float(model.rb(25.0)),
                                       float(model.r1(25.0)), model.core_offset(25.0))
    rise = model.reference(25.0, 1.1) - model.reference(25.0)
    assert rise == pytest.approx(0.1 * float(model.ra(25.0)) * ia + model.n_vt(25.0) * math.log(1.1), rel=0.02)


def test_calibration_puts_25c_on_target():
    model = recorded_model()
    trim = model.calibrate(25.0, 1.200)
    assert model.output([25.0], trim)[0] == pytest.approx(1.200, abs=1e-9)
    assert trim > 1
    with pytest.raises(dapple_model.ModelError):
        model.calibrate(25.0, 3.0)


def test_records_of_the_recorded_model():
    import model_records

    figures = model_records.records(recorded_model())
    assert figures["slope_mv_per_c"] == pytest.approx(15.963, abs=2e-3)
    assert figures["trimmed_err_fit_c"] < figures["untrimmed_err_fit_c"] / 4
    assert figures["dev_fit_c"] < figures["dev_full_c"]


def test_records_need_the_corner_vdd(tmp_path):
    import model_records

    (tmp_path / "header.spice").write_text(".temp 25\n.param dvdd=1.2\n")
    with pytest.raises(measure.MeasureError):
        model_records.corner_vdd(str(tmp_path))
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=2.7\n")
    assert model_records.corner_vdd(str(tmp_path)) == 2.7


def test_mismatch_header_of_the_typical_corner():
    import model_records

    typical = (CASE / "header_tt.spice").read_text()
    text = model_records.mismatch_header(typical, 7)
    assert text.count("_mismatch") == 5
    assert "dio_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text
    with pytest.raises(measure.MeasureError):
        model_records.mismatch_header(typical.replace("mos_tt", "mos_ss"), 7)


# ---- a run that goes to the transient fallback is stopped ----

def fake_ngspice(folder, text, seconds):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\nprintf '{text}'\nsleep {seconds}\n")
    script.chmod(0o755)
    return str(script.parent)


def test_a_transient_fallback_stops_the_run_at_once(tmp_path, monkeypatch):
    import time
    path = fake_ngspice(tmp_path, "Note: Starting true gmin stepping\\nNote: Transient op started\\n", 60)
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ["PATH"])
    (tmp_path / "deck.sp").write_text("* deck\n")
    start = time.monotonic()
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        bench.simulate(str(tmp_path), str(tmp_path / "deck.sp"))
    assert time.monotonic() - start < 20


def test_a_clean_run_is_waited_for(tmp_path, monkeypatch):
    path = fake_ngspice(tmp_path, "Note: Dynamic gmin stepping completed\\n", 3)
    monkeypatch.setenv("PATH", path + os.pathsep + os.environ["PATH"])
    (tmp_path / "deck.sp").write_text("* deck\n")
    bench.simulate(str(tmp_path), str(tmp_path / "deck.sp"))
    assert "completed" in (tmp_path / "deck.log").read_text()
