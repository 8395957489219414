# ==============================================================================
# test_benches.py: known answers and refusals of the post scripts
# ==============================================================================

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import adc_sample # noqa: E402
import brownout   # noqa: E402
import macro      # noqa: E402
import measure    # noqa: E402
import noise      # noqa: E402
import pd         # noqa: E402
import startup    # noqa: E402
import test_junctions  # noqa: E402
import tracking   # noqa: E402


def write_columns(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames (real vectors)."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


# ---- macro ----

def macro_clk(t, stop=0.66e-3, hold=100e-6):
    """CLK at 100 kHz, stopped low at `stop` and lifted high one hold later."""
    toggling = np.where((t % 10e-6) < 5e-6, 0.0, 1.2)
    return np.where(t < stop, toggling, np.where(t < stop + hold, 0.0, 1.2))


def macro_run(tau=60e-6, final=1.2, t_ready=0.62e-3, vr=1.04, static_shift=0.0, ripple=0.2e-3,
              i_active=25e-6, held=5e-3, stop=0.66e-3, hold=100e-6, end=None, chop=250e-6):
    """A macro run: PD falls at 20 us; VOUT rises from 0 to its held value, chopping from `chop`
    with a step of 40 mV settling with tau; READY at t_ready; CLK stopped at `stop` and lifted one
    hold later. VAMP chops about the final and holds final + static_shift +- held in the two held
    phases, where VOUT has not moved yet."""
    end = stop + 2 * hold if end is None else end
    t = np.linspace(0, end, int(round(end / 0.1e-6)) + 1)
    t_pd = 20e-6
    vout = np.where(t < t_pd, 0.0, final + 0.040)
    vout = np.where(t >= chop, final + 0.040 * np.exp(-(t - chop) / tau), vout)
    vout = vout + np.where((t > chop) & (t < stop), ripple * np.sin(2 * np.pi * 100e3 * t), 0)
    clk = macro_clk(t, stop, hold)
    vamp = np.where(clk > 0.6, vout - held, vout + held)
    vamp = np.where(t < stop, vamp, np.where(clk > 0.6, final + static_shift - held, final + static_shift + held))
    ready = np.where(t >= t_ready, 1.2, 0.0)
    pd_pin = np.where(t < t_pd, 1.2, 0.0)
    iavdd = np.where(t < t_pd, -10e-9, -i_active)
    return {"time": t, "v(vout)": vout, "v(xdut.vamp)": vamp, "v(ready)": ready, "v(pd)": pd_pin,
            "v(clk)": clk, "v(xdut.vr)": np.where(t < 100e-6, 0.0, vr),
            "v(xdut.xchain.vrok)": np.where(t < 150e-6, 0.0, 3.0), "i(vavdd)": iavdd,
            "v(avdd)": np.full_like(t, 3.0)}


def test_macro_known_wake_and_current():
    found = macro.figures(macro_run())
    # the band is left for good where 40 mV * exp(-dt/tau) = 0.8 mV minus the ripple's 0.2 mV
    expected = 250e-6 - 20e-6 + 60e-6 * math.log(0.040 / (0.8e-3 - 0.2e-3))
    assert found["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert found["i_avdd_ua"] == pytest.approx(25.0, rel=1e-3)
    assert found["ready_error_mv"] < 0.3
    assert found["t_ready_us"] == pytest.approx(600.0, abs=0.2)
    assert found["q_ready_nc"] == pytest.approx(25e-6 * 600e-6 * 1e9, rel=2e-3)
    assert found["e_ready_nj"] == pytest.approx(3.0 * 25e-6 * 600e-6 * 1e9, rel=2e-3)


def test_macro_powered_up_from_zero_gives_the_same_figures():
    run = macro_run()
    t = run["time"]
    run["v(pd)"] = np.where(t < 5e-6, 1.2 * t / 5e-6, run["v(pd)"])
    run["v(avdd)"] = np.where(t < 5e-6, 3.0 * t / 5e-6, 3.0)
    ramped, held = macro.figures(run), macro.figures(macro_run())
    assert ramped["t_wake_us"] == pytest.approx(held["t_wake_us"], rel=1e-6)
    assert ramped["t_ready_us"] == pytest.approx(held["t_ready_us"], rel=1e-6)


def test_macro_refuses_pd_never_high():
    run = macro_run()
    run["v(pd)"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError, match="never high"):
        macro.figures(run)


def test_macro_slower_settling_is_later():
    slow = macro.figures(macro_run(tau=90e-6))["t_wake_us"]
    fast = macro.figures(macro_run(tau=45e-6))["t_wake_us"]
    assert slow > fast + 100


def test_macro_refuses_dead_core():
    with pytest.raises(measure.MeasureError, match="started window"):
        macro.figures(macro_run(vr=0.02))


def test_macro_refuses_no_ready():
    run = macro_run()
    run["v(ready)"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError, match="READY never rose"):
        macro.figures(run)


def test_macro_refuses_disagreement_with_static_output():
    with pytest.raises(measure.MeasureError, match="static output"):
        macro.figures(macro_run(static_shift=3e-3))
    # within 0.75 mV the run stands, either sign
    macro.figures(macro_run(static_shift=0.7e-3, tau=30e-6))
    macro.figures(macro_run(static_shift=-0.7e-3, tau=30e-6))


def test_macro_ready_error_sees_early_ready():
    found = macro.figures(macro_run(t_ready=400e-6))
    assert found["ready_error_mv"] == pytest.approx(40 * math.exp(-150 / 60), rel=0.05)


def test_macro_file_garbled(tmp_path):
    (tmp_path / "macro.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    result = subprocess.run([sys.executable, str(BENCHES / "macro.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "= " not in result.stdout


def test_macro_script_prints_figures(tmp_path):
    write_columns(tmp_path / "macro.txt", macro_run())
    result = subprocess.run([sys.executable, str(BENCHES / "macro.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "t_wake_us = " in result.stdout and "i_avdd_ua = 25" in result.stdout


# ---- tracking ----

def test_tracking_slope_sign_and_size():
    assert tracking.slope(1.200, 1.520) == pytest.approx(0.016)
    assert tracking.slope(1.520, 1.200) == pytest.approx(-0.016)


def test_tracking_script(tmp_path):
    for temp, level in ((25, 1.2), (45, 1.52)):
        folder = tmp_path / f"t{temp}"
        folder.mkdir()
        write_columns(folder / "macro.txt", macro_run(final=level))
    result = subprocess.run([sys.executable, str(BENCHES / "tracking.py"), str(tmp_path / "t25"), str(tmp_path / "t45")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("slope_mv_per_c = ")[1].split()[0])
    assert value == pytest.approx(16.0, rel=0.01)


# ---- startup ----

STARTUP_JUNCTIONS = ("startup_en_junctions.raw", "startup_ramp_junctions.raw")

def startup_case(tau=20e-6, event=20e-6, vr_final=1.02, t_end=450e-6, t_off=400e-6):
    """VR as a first-order rise from 0 after event, with EN stepping and AVDD up; in the enable
    case (event after 0) EN falls again at t_off and VR with it."""
    t = np.linspace(0.0, t_end, 4501)
    vr = np.where(t < event, 0.0, vr_final * (1.0 - np.exp(-(t - event) / tau)))
    en = np.where(t < event, 0.0, 1.2)
    if event > 0:
        en = np.where(t >= t_off, 0.0, en)
        vr = np.where(t >= t_off, 0.0, vr)
    return {"time": t, "v(vr)": vr, "v(en_s)": en, "v(avdd)": np.full_like(t, 3.0)}


def run_startup_folder(folder, case_of):
    """startup.py on a folder holding case_of(name) for both cases (the ramp case's AVDD ramping
    over 100 us) and the junction files; its completed process."""
    folder.mkdir()
    for name in ("startup_en.txt", "startup_ramp.txt"):
        case = case_of(name)
        if name == "startup_ramp.txt":
            case["v(avdd)"] = np.minimum(3.0, 3.0 * case["time"] / 100e-6)
        write_columns(folder / name, case)
    junction_files(folder, [(name, junction_run(450e-6)) for name in STARTUP_JUNCTIONS])
    return subprocess.run([sys.executable, str(BENCHES / "startup.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_startup_known_time():
    case = startup_case(tau=20e-6)
    seconds, final, started = startup.start_time(case["time"], case["v(vr)"], 20e-6, 400e-6)
    # 1 % band of a first-order rise: tau * ln(100) = 92.1 us after the event
    assert started and final == pytest.approx(1.02, rel=1e-3)
    assert seconds == pytest.approx(20e-6 * math.log(100), rel=0.02)


def test_startup_dead_core_gives_the_run_length_after_the_event():
    case = startup_case(vr_final=0.0)
    seconds, final, started = startup.start_time(case["time"], case["v(vr)"], 20e-6, 400e-6)
    assert not started and seconds == pytest.approx(380e-6)


def test_startup_script_takes_the_worse_case_either_order(tmp_path):
    for slow_case in ("startup_en.txt", "startup_ramp.txt"):
        result = run_startup_folder(tmp_path / slow_case,
                                    lambda name: startup_case(tau=30e-6 if name == slow_case else 10e-6,
                                                              event=20e-6 if name == "startup_en.txt" else 0.0))
        assert result.returncode == 0, result.stderr
        worst = float(result.stdout.split("t_start_us = ")[1].split()[0])
        assert worst == pytest.approx(30 * math.log(100), rel=0.02)


def test_startup_script_prints_a_failing_figure_for_a_dead_core(tmp_path):
    write_columns(tmp_path / "startup_en.txt", startup_case(vr_final=0.0))
    ramp = startup_case(event=0.0)
    ramp["v(avdd)"] = np.minimum(3.0, 3.0 * ramp["time"] / 100e-6)
    write_columns(tmp_path / "startup_ramp.txt", ramp)
    junction_files(tmp_path, [(name, junction_run(450e-6)) for name in STARTUP_JUNCTIONS])
    result = subprocess.run([sys.executable, str(BENCHES / "startup.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "did not start" in result.stdout
    assert float(result.stdout.split("t_start_us = ")[1].split()[0]) == pytest.approx(380.0, rel=1e-3)


def test_startup_script_prints_the_higher_peak_and_lower_undershoot_either_order(tmp_path):
    for high_case in ("startup_en.txt", "startup_ramp.txt"):
        def with_peak(name, high_case=high_case):
            case = startup_case(event=20e-6 if name == "startup_en.txt" else 0.0)
            start = 150e-6
            peak, low = (1.40, 0.70) if name == high_case else (1.10, 0.95)
            case["v(vr)"] = np.where((case["time"] >= start) & (case["time"] < start + 2e-6), peak, case["v(vr)"])
            case["v(vr)"] = np.where((case["time"] >= start + 5e-6) & (case["time"] < start + 7e-6), low, case["v(vr)"])
            return case
        result = run_startup_folder(tmp_path / high_case, with_peak)
        assert result.returncode == 0, result.stderr
        printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        assert float(printed["vr_peak_v"]) == pytest.approx(1.40)
        assert float(printed["vr_undershoot_v"]) == pytest.approx(0.70)


def test_startup_missing_or_garbled_file(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "startup.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "= " not in result.stdout
    (tmp_path / "startup_en.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    (tmp_path / "startup_ramp.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    result = subprocess.run([sys.executable, str(BENCHES / "startup.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "= " not in result.stdout


# ---- pd ----

def pd_run(levels=(5e-9, 20e-9, 8e-9, 12e-9), ready_at=1.8e-3):
    t = np.linspace(0, 3.1e-3, 31001)
    windows = list(pd.WINDOWS.values())
    iavdd = np.full_like(t, -30e-6)
    for (start, stop), level in zip(windows, levels):
        iavdd[(t >= start - 0.05e-3) & (t <= stop + 0.02e-3)] = -level
    dvdd = np.where(((t > 0.65e-3) & (t < 1.9975e-3)) | (t > 2.6e-3), 1.2, 0.0)
    return {"time": t, "i(vavdd)": iavdd, "i(vdvdd)": np.full_like(t, -3e-9),
            "v(ready)": np.where((t > ready_at) & (t < 1.9975e-3), 1.2, 0.0), "v(dvdd)": dvdd}


def test_pd_worst_window_either_order():
    assert pd.figures(pd_run())["i_avdd_na"] == pytest.approx(20.0, rel=1e-6)
    assert pd.figures(pd_run(levels=(20e-9, 5e-9, 8e-9, 12e-9)))["i_avdd_na"] == pytest.approx(20.0, rel=1e-6)
    assert pd.figures(pd_run(levels=(5e-9, 8e-9, 12e-9, 20e-9)))["i_avdd_na"] == pytest.approx(20.0, rel=1e-6)
    assert pd.figures(pd_run())["i_dvdd_na"] == pytest.approx(3.0, rel=1e-6)


def test_pd_needs_a_reading():
    with pytest.raises(measure.MeasureError, match="READY"):
        pd.figures(pd_run(ready_at=5e-3))


def junction_files(folder, runs):
    """The case netlist of test_junctions and a rawfile of its nodes for each (name, run)."""
    for name in ("cells.spice", "run.sp"):
        shutil.copy(test_junctions.CASE / name, folder / name)
    for name, run in runs:
        test_junctions.write_raw(folder / name, run)


def junction_run(t_end, dips=()):
    """The case's nodes at rest over 0..t_end, S1 dipping by each (time, volts) of dips."""
    t = np.linspace(0, t_end, round(t_end / 0.1e-6) + 1)
    run = {"time": t, "avdd": np.full_like(t, 3.0), "vout": np.full_like(t, 1.0), "vr": np.full_like(t, 1.2),
           "xdut.xamp.s1": np.full_like(t, 0.4), "xdut.xcore.na": np.full_like(t, 0.7)}
    for when, volts in dips:
        run["xdut.xamp.s1"] = run["xdut.xamp.s1"] + volts * np.clip(1 - np.abs(t - when) / 2e-6, 0, None)
    return run


def test_pd_script_prints_the_junction_figures_of_each_edge(tmp_path):
    write_columns(tmp_path / "pd.txt", pd_run())
    junction_files(tmp_path, [("pd_junctions.raw", junction_run(3.1e-3, [(2.0e-3, -1.0), (1.21e-3, -0.5)]))])
    result = subprocess.run([sys.executable, str(BENCHES / "pd.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "i_avdd_na") == pytest.approx(20.0, rel=1e-6)
    assert figure(result.stdout, "node_min_power_down_v") == pytest.approx(-0.6, abs=1e-3)
    assert figure(result.stdout, "node_min_enable_v") == pytest.approx(-0.1, abs=1e-3)
    assert figure(result.stdout, "node_min_power_up_v") == pytest.approx(0.4, abs=1e-3)
    assert figure(result.stdout, "node_min_v") == pytest.approx(-0.6, abs=1e-3)
    assert figure(result.stdout, "node_max_v") == pytest.approx(-1.8, abs=1e-3)
    assert figure(result.stdout, "hbt_junction_max_v") == pytest.approx(0.7, abs=1e-3)


def test_pd_script_fails_without_the_junction_nodes(tmp_path):
    write_columns(tmp_path / "pd.txt", pd_run())
    junction_files(tmp_path, [])
    result = subprocess.run([sys.executable, str(BENCHES / "pd.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "pd_junctions.raw" in result.stderr


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def test_parse_number_suffixes():
    assert measure.parse_number("300u") == pytest.approx(300e-6)
    assert measure.parse_number("2meg") == pytest.approx(2e6)
    assert measure.parse_number("1.5e-3") == pytest.approx(1.5e-3)
    for bad in ("nan", "inf", "x1", ""):
        with pytest.raises(ValueError):
            measure.parse_number(bad)


# ---- noise ----

CHOPPED = ["n.xdut.xamp.xmp1.nsg13_hv_pmos", "n.xdut.xamp.xmp2.nsg13_hv_pmos",
           "n.xdut.xamp.xmn1.nsg13_hv_nmos", "n.xdut.xamp.xmn2.nsg13_hv_nmos",
           "n.xdut.xamp.xmpm1.nsg13_hv_pmos", "n.xdut.xamp.xmpm2.nsg13_hv_pmos"]


def noise_vectors():
    """0.1 Hz..100 kHz: six chopped devices of 1 uV/sqrt(Hz) white and a 1/f part split over two
    components of one name (as the kit's PSP writes them), a cascode of 10 uV/sqrt(Hz) white, and
    a bandgap rhigh with 1/f and thermal noise."""
    f = np.logspace(-1, 5, 121)
    chopped_flicker = np.sqrt(1e-12 / f)
    chopped = np.sqrt(chopped_flicker ** 2 + (1e-6) ** 2)
    cascode = np.full_like(f, 10e-6)
    flicker = np.sqrt(1e-10 / f)
    core = np.sqrt(flicker ** 2 + (2e-6) ** 2)
    pairs = [("frequency", f), ("inoise_spectrum", cascode)]
    for device in CHOPPED:
        pairs += [("onoise_" + device, chopped),
                  ("onoise_" + device + "_flicker", chopped_flicker / math.sqrt(2)),
                  ("onoise_" + device + "_flicker", chopped_flicker / math.sqrt(2)),
                  ("onoise_" + device + "_idid", np.full_like(f, 1e-6))]
    pairs += [("onoise_n.xdut.xamp.xmnc1.nsg13_hv_nmos", cascode),
              ("onoise_n.xdut.xamp.xmnc1.nsg13_hv_nmos_flicker", np.zeros_like(f)),
              ("onoise_n.xdut.xbg.xr1.nr1", core),
              ("onoise_n.xdut.xbg.xr1.nr1_body 1/f noise", flicker),
              ("onoise_n.xdut.xbg.xr1.nr1_body thermal noise", np.full_like(f, 2e-6)),
              ("onoise_spectrum", np.sqrt(6 * chopped ** 2 + cascode ** 2 + core ** 2))]
    return f, pairs


def write_raw(path, pairs):
    """An ASCII rawfile as ngspice writes it (real vectors, one value a line)."""
    points = len(pairs[0][1])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(pairs)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, (name, _) in enumerate(pairs)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{pairs[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in pairs[1:]]
    path.write_text("\n".join(lines) + "\n")


CHOPAMP_CELLS = """* cells as simulated
.subckt chopamp AVDD VSS EN ENB VP VS VAMP VFB IB PH1 PH1B PH2 PH2B PO POB
XMP1 F1 G1 TAIL TAIL sg13_hv_pmos w=40u l=4u ng=4 m=1
XMP2 F2 G2 TAIL TAIL sg13_hv_pmos w=40u l=4u ng=4 m=1
XMN1 F1 IB VSS VSS sg13_hv_nmos w=4u l=24u ng=1 m=1
XMN2 F2 IB VSS VSS sg13_hv_nmos w=4u l=24u ng=1 m=1
XMNO VAMP IB VSS VSS sg13_hv_nmos w=12u l=24u ng=3 m=1
XMNC1 D1 VCN S1 VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMPM1 M1 D1 AVDD AVDD sg13_hv_pmos w=8u l=8u ng=1 m=1
XMPM2 M2 D1 AVDD AVDD
+ sg13_hv_pmos w=8u l=8u ng=1 m=1
.ends
"""

# The same amplifier as an extraction names it: new instance names, drain and source either way,
# the pair in fingers, a shorted dummy.
EXTRACTED_CELLS = """.subckt chopamp AVDD VSS EN ENB VP VS VAMP VFB IB PH1 PH1B PH2 PH2B PO POB
X3 tail g1 f1 tail sg13_hv_pmos w=10u l=4u
X4 f1 g1 tail tail sg13_hv_pmos w=10u l=4u
X5 tail g2 f2 tail sg13_hv_pmos w=10u l=4u
X6 f2 g2 tail tail sg13_hv_pmos w=10u l=4u
X7 VSS IB f1 VSS sg13_hv_nmos w=4u l=24u
X8 f2 IB VSS VSS sg13_hv_nmos w=4u l=24u
X9 VSS VSS VSS VSS sg13_hv_nmos w=4u l=24u
X10 AVDD d1 m1 AVDD sg13_hv_pmos w=8u l=8u
X11 m2 d1 AVDD AVDD sg13_hv_pmos w=8u l=8u
.ends chopamp
"""


def run_noise(folder, cells=CHOPAMP_CELLS):
    (folder / "cells.spice").write_text(cells)
    return subprocess.run([sys.executable, str(BENCHES / "noise.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_noise_estimate_moves_only_the_chopped_flicker(tmp_path):
    _, pairs = noise_vectors()
    write_raw(tmp_path / "noise_spectra.raw", pairs)
    result = run_noise(tmp_path)
    assert result.returncode == 0, result.stderr
    band, decades = 9.9, math.log(100)
    chopped_est = 6 * (1e-6) ** 2 * band * math.pi ** 2 / 8
    chopped_held = 6 * (1e-12 * decades + (1e-6) ** 2 * band)
    cascode = (10e-6) ** 2 * band
    flicker = 1e-10 * decades
    core = flicker + (2e-6) ** 2 * band
    assert figure(result.stdout, "vn_chopamp_uvrms") == pytest.approx(math.sqrt(chopped_est + cascode) * 1e6, rel=3e-3)
    assert figure(result.stdout, "vn_bgr_uvrms") == pytest.approx(math.sqrt(core) * 1e6, rel=3e-3)
    assert figure(result.stdout, "rhigh_flicker_uvrms") == pytest.approx(math.sqrt(flicker) * 1e6, rel=3e-3)
    assert figure(result.stdout, "vn_uvrms") == pytest.approx(math.sqrt(chopped_est + cascode + core) * 1e6, rel=3e-3)
    assert figure(result.stdout, "vn_held_uvrms") == pytest.approx(
        math.sqrt(chopped_held + cascode + core) * 1e6, rel=3e-3)


def test_noise_single_reading_band(tmp_path):
    _, pairs = noise_vectors()
    write_raw(tmp_path / "noise_spectra.raw", pairs)
    result = run_noise(tmp_path)
    band = 100e3 - 10
    expected = (6 * (1e-6) ** 2 * math.pi ** 2 / 8 + (10e-6) ** 2 + (2e-6) ** 2) * band + 1e-10 * math.log(1e4)
    assert figure(result.stdout, "vn_reading_uvrms") == pytest.approx(math.sqrt(expected) * 1e6, rel=3e-3)


def test_noise_refuses_no_flicker_missing_device_and_garbled(tmp_path):
    _, pairs = noise_vectors()
    no_flicker = [(n, np.zeros_like(v) if n.endswith("body 1/f noise") else v) for n, v in pairs]
    write_raw(tmp_path / "noise_spectra.raw", no_flicker)
    assert run_noise(tmp_path).returncode != 0
    missing = [(n, v) for n, v in pairs if "xmpm2" not in n]
    write_raw(tmp_path / "noise_spectra.raw", missing)
    result = run_noise(tmp_path)
    assert result.returncode != 0 and "chopped devices" in result.stderr
    write_raw(tmp_path / "noise_spectra.raw", pairs)
    result = run_noise(tmp_path, cells=CHOPAMP_CELLS.replace("XMPM2 M2", "XMPM2 M1"))
    assert result.returncode != 0 and "mirror" in result.stderr
    result = run_noise(tmp_path, cells="* no amplifier here\n")
    assert result.returncode != 0 and "vn_uvrms" not in result.stdout
    (tmp_path / "noise_spectra.raw").write_text("Title: test\nNo. Variables: 2\nVariables:\n")
    result = run_noise(tmp_path)
    assert result.returncode != 0 and "vn_uvrms" not in result.stdout


def test_noise_refuses_devices_that_do_not_add_up(tmp_path):
    _, pairs = noise_vectors()
    short = [(n, v * 0.5 if n == "onoise_spectrum" else v) for n, v in pairs]
    write_raw(tmp_path / "noise_spectra.raw", short)
    result = run_noise(tmp_path)
    assert result.returncode != 0 and "add up" in result.stderr


def test_noise_devices_and_blocks():
    _, pairs = noise_vectors()
    assert sorted(noise.devices(dict(pairs))) == sorted(CHOPPED + ["n.xdut.xamp.xmnc1.nsg13_hv_nmos",
                                                                   "n.xdut.xbg.xr1.nr1"])
    assert noise.block_of("n.xdut.xbg.xm1.nsg13_hv_pmos") == "bgr"
    assert noise.block_of("n.xdut.xflt.xr1.nr1") == "rcfilt"
    chopped = noise.chopped_instances(CHOPAMP_CELLS)
    assert chopped == {"xmp1", "xmp2", "xmn1", "xmn2", "xmpm1", "xmpm2"}
    assert noise.is_chopped("n.xdut.xamp.xmpm1.nsg13_hv_pmos", chopped)
    assert not noise.is_chopped("n.xdut.xbg.xmp1.nsg13_hv_pmos", chopped)
    assert not noise.is_chopped("n.xdut.xamp.xmnc1.nsg13_hv_nmos", chopped)


def test_noise_finds_the_chopped_devices_of_an_extraction():
    assert noise.chopped_instances(EXTRACTED_CELLS) == {"x3", "x4", "x5", "x6", "x7", "x8", "x10", "x11"}


# ---- psrr ----

def write_complex(path, freq, columns):
    """A file as wrdata writes complex vectors: each name twice, real then imaginary."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for i, f in enumerate(freq):
            values = [f"{f:.8e}"] + [f"{columns[n][i].real:.8e} {columns[n][i].imag:.8e}" for n in names]
            handle.write(" " + " ".join(values) + "\n")


def test_psrr_worse_phase_either_order(tmp_path):
    freq = np.logspace(2, 4, 21)
    for gains in ((1e-2, 1e-3), (1e-3, 1e-2)):        # -40 dB and -60 dB, both orders
        for phase, gain in zip("ab", gains):
            write_complex(tmp_path / f"psrr_{phase}.txt", freq,
                          {"v(vout)": np.full(len(freq), gain * (1 + 1j) / math.sqrt(2)),
                           "v(avdd)": np.ones(len(freq), complex)})
        result = subprocess.run([sys.executable, str(BENCHES / "psrr.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert float(result.stdout.split("rej_1khz_db = ")[1].split()[0]) == pytest.approx(40.0, abs=1e-6)


# ---- adc_sample ----


def adc_run(tau_0v=50e-6, tau_avdd=80e-6, unloaded=1.2):
    """VOUT kicked 200 mV down at 20 us and 300 mV up at 520 us, each recovering with its tau."""
    t = np.linspace(0, 1.02e-3, 102001)
    vout = np.full_like(t, unloaded)
    down = (t >= 20e-6) & (t < 520e-6)
    vout[down] -= 0.2 * np.exp(-(t[down] - 20e-6) / tau_0v)
    up = t >= 520e-6
    vout[up] += 0.3 * np.exp(-(t[up] - 520e-6) / tau_avdd)
    return t, vout


def test_adc_track_known_times_either_order():
    t, vout = adc_run()
    times = adc_sample.track_times(t, vout)
    assert times["0v"] == pytest.approx(50e-6 * math.log(0.2 / 0.8e-3), rel=1e-3)
    assert times["avdd"] == pytest.approx(80e-6 * math.log(0.3 / 0.8e-3), rel=1e-3)
    t, vout = adc_run(tau_0v=80e-6, tau_avdd=50e-6)
    times = adc_sample.track_times(t, vout)
    assert times["0v"] > times["avdd"]


def test_adc_track_refuses_a_kick_the_wrong_way_or_none():
    t, vout = adc_run()
    with pytest.raises(measure.MeasureError):
        adc_sample.track_times(t, 2 * 1.2 - vout)
    with pytest.raises(measure.MeasureError):
        adc_sample.track_times(t, np.full_like(t, 1.2))


def test_adc_track_refuses_a_run_cut_short():
    t, vout = adc_run()
    kept = t <= 0.9e-3
    with pytest.raises(measure.MeasureError, match="before the avdd track window"):
        adc_sample.track_times(t[kept], vout[kept])


def test_adc_script_prints_the_longer_and_refuses_garbled(tmp_path):
    t, vout = adc_run()
    write_columns(tmp_path / "adc_sample.txt", {"time": t, "v(vout)": vout, "v(cs)": vout})
    result = subprocess.run([sys.executable, str(BENCHES / "adc_sample.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "track_us") == pytest.approx(80e-6 * math.log(0.3 / 0.8e-3) * 1e6, rel=1e-3)
    (tmp_path / "adc_sample.txt").write_text(" time v(vout)\n 0 garbled\n")
    result = subprocess.run([sys.executable, str(BENCHES / "adc_sample.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "track_us" not in result.stdout


# ---- brownout ----

def brownout_sweep(trip=1.9, low=1.0, high=3.6, step=2e-3):
    avdd = np.arange(low, high + step / 2, step)
    vrok = np.where(avdd > trip, avdd, 0.0)
    return avdd, vrok


def test_brownout_known_trip():
    avdd, vrok = brownout_sweep(trip=1.9)
    assert brownout.trip(avdd, vrok) == pytest.approx(1.9, abs=2e-3)
    avdd, vrok = brownout_sweep(trip=2.45)
    assert brownout.trip(avdd, vrok) == pytest.approx(2.45, abs=2e-3)


def test_brownout_takes_the_last_low_point():
    avdd, vrok = brownout_sweep(trip=2.2)
    vrok[(avdd > 1.5) & (avdd < 1.6)] = avdd[(avdd > 1.5) & (avdd < 1.6)]
    assert brownout.trip(avdd, vrok) == pytest.approx(2.2, abs=2e-3)


def test_brownout_refuses_inverted_or_stuck_vrok():
    avdd, vrok = brownout_sweep()
    with pytest.raises(measure.MeasureError, match="bottom"):
        brownout.trip(avdd, np.where(vrok > 0, 0.0, avdd))
    with pytest.raises(measure.MeasureError, match="top"):
        brownout.trip(avdd, np.zeros_like(avdd))
    with pytest.raises(measure.MeasureError, match="does not rise"):
        brownout.trip(avdd[::-1], vrok[::-1])


def test_brownout_script_prints_and_refuses_garbled(tmp_path):
    avdd, vrok = brownout_sweep(trip=1.7)
    write_columns(tmp_path / "brownout.txt", {"v-sweep": avdd, "v(vrok)": vrok, "i(vavdd)": -0.78e-6 * np.ones_like(avdd)})
    result = subprocess.run([sys.executable, str(BENCHES / "brownout.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figure(result.stdout, "trip_v") == pytest.approx(1.7, abs=2e-3)
    assert figure(result.stdout, "cell_current_na") == pytest.approx(780.0, rel=1e-6)
    (tmp_path / "brownout.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    result = subprocess.run([sys.executable, str(BENCHES / "brownout.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "= " not in result.stdout
    (tmp_path / "brownout.txt").unlink()
    result = subprocess.run([sys.executable, str(BENCHES / "brownout.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0 and "= " not in result.stdout

