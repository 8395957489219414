# ==============================================================================
# test_offset.py: known answers and refusals of the offset post script
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "tests"))
import measure  # noqa: E402
import offset   # noqa: E402
from test_benches import figure, write_columns  # noqa: E402

VR, VS = 1.04, 0.686


# ---- rows ----
def level_row(duty, vamp, error, injection, g=12.8, beta=0.7, lx=1e-6):
    """Means whose residual VN(ideal) - VP is `error`, of which `injection` comes from input current."""
    vp = beta * VR
    vn = vp - injection + error
    vfb = (1 + g) * (beta * VR + error) - g * VS
    return {"duty": duty, "lx": lx, "g": g, "beta": beta, "vfb": vfb, "vs": VS, "vr": VR,
            "vn": vn, "vamp": vamp, "vp": vp}


def with_gain(vos, vamp, vp, gain, injection):
    """The residual vos + (VAMP - VN) / gain solved for the residual."""
    return (vos + (vamp - vp + injection) / gain) / (1 + 1 / gain)


# The operating level (RX of 1 um) and a record's large level (RX of 300 um).
LEVELS = ((1.2, 1e-6), (1.4, 300e-6))


def middle_rows(vos, held, injection=0.0):
    """The run at 50 % duty at the operating level, whose residual there is `vos` and whose
    phase-A held error at t = 0 is `held`."""
    return [{**level_row(0.5, 1.2, vos, injection), "held": held}]


def level_rows(duty, vos, held, gain, injection=0.0):
    """A record's two output levels at one duty: residual vos at VAMP = VN and a finite-gain
    term of 1 / gain per volt of VAMP - VN."""
    return [{**level_row(duty, vamp, with_gain(vos, vamp, 0.7 * VR, gain, injection), injection, lx=lx),
             "held": held} for vamp, lx in LEVELS]


def offset_rows(vos_lo, vos_hi, gain=1e4, held=2e-3, injection=0.0):
    """Runs at the two CLK duty limits, two output levels each, and none at 50 %."""
    return level_rows(0.4995, vos_lo, held, gain, injection) + level_rows(0.5005, vos_hi, held, gain, injection)


def record_rows(vos, held, gain=1e4, injection=0.0, extra=(0.0, 0.0)):
    """A record's six runs: 50 % and both limits at two levels, the limits' simulated offsets at
    VAMP = VN off the held-phase prediction by `extra`."""
    rows = level_rows(0.5, vos, held, gain, injection)
    for duty, more in zip(offset.DUTY_LIMITS, extra):
        rows += level_rows(duty, vos + (1 - 2 * duty) * held + more, held, gain, injection)
    return rows


# ---- files ----
def chopper_phases(t, period, share_a, gap, swing=3.0, edge=1e-9, share_po=None):
    """PH1 and PH2 on the times t: in each period A is high from gap to a and B from a + gap to
    the period's end (crossings of half the swing), with a set so that tA / (tA + tB) = share_a;
    PO high from the period's start for share_po of it (default share_a); 1 ns linear edges."""
    a = gap + share_a * (period - 2 * gap)
    share_po = share_a if share_po is None else share_po
    ph = {}
    for name, (up, down) in (("v(xdut.ph1)", (gap, a)), ("v(xdut.ph2)", (a + gap, period)),
                             ("v(xdut.po)", (edge, share_po * period + edge))):
        corners, values = [0.0], [0.0]
        for k in range(int(round(t[-1] / period))):
            for x, rising in ((k * period + up, True), (k * period + down, False)):
                corners += [x - edge / 2, x + edge / 2]
                values += [0.0, swing] if rising else [swing, 0.0]
        ph[name] = np.interp(t, corners, values)
    return ph


def phase_times(period, shares, count=10, gap=25e-9, edge=1e-9):
    """A time grid of count periods that holds every edge's corners for the given shares."""
    t = set(np.linspace(0, count * period, 201))
    for k in range(count):
        for share in shares:
            a = gap + share * (period - 2 * gap)
            for x in (gap, a, a + gap, period, edge, share * period + edge):
                t.update((k * period + x - edge / 2, k * period + x + edge / 2))
    return np.array(sorted(x for x in t if 0 <= x <= count * period))


def write_offset_runs(folder, rows, period=10e-6, shares=None, gap=25e-9, po_shares=None, stop="100u"):
    """offset_runs.txt and one transient file a row, 10 periods long: the held-phase point (the
    row's own G and beta, VN - VP the row's held error at its level, VFB from them) at
    t = 0, then the row's means held, and chopper phases whose phase-A share is CLK's low fraction,
    1 - the row's duty (or shares[i]), with the given gap, and PO high for the same share (or
    po_shares[i]). `stop` is the deck's stop as offset_runs.txt gives it."""
    lines = [" ".join(offset.HEADER)]
    shares = [1 - row["duty"] for row in rows] if shares is None else shares
    po_shares = shares if po_shares is None else po_shares
    t = phase_times(period, list(shares) + list(po_shares), gap=gap)
    for number, row in enumerate(rows, 1):
        lines.append(f"{number} {row['duty']} {row['lx']} {stop}")
        share = shares[number - 1]
        columns = {"time": t, **chopper_phases(t, period, share, gap, share_po=po_shares[number - 1])}
        for key, name in offset.COLUMNS.items():
            columns[name] = np.full_like(t, row[key])
        # held phase A at t = 0: VN - VP is the row's held error at its own level
        vp0 = row["beta"] * row["vr"]
        vn0 = vp0 + row["held"]
        columns["v(xdut.xamp.vn)"][0] = vn0
        columns["v(xdut.vp)"][0] = vp0
        columns["v(vfb)"][0] = (1 + row["g"]) * vn0 - row["g"] * row["vs"]
        write_columns(folder / f"offset_{number}.txt", columns)
    (folder / "offset_runs.txt").write_text("\n".join(lines) + "\n")


def run_offset(folder):
    return subprocess.run([sys.executable, str(BENCHES / "offset.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


# ---- duty limits from the held phase ----
def test_duty_limits_lean_towards_the_held_phase_a_at_low_duty(tmp_path):
    # 4 mV held in phase A: 49.95 % gives phase A 0.05 % more, so +4 uV; 50.05 % gives -4 uV
    write_offset_runs(tmp_path, middle_rows(10e-6, 4e-3))
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "vos_held_a_uv") == pytest.approx(4000.0, abs=0.05)
    assert figure(result.stdout, "vos_duty_50_uv") == pytest.approx(10.0, abs=0.01)
    assert figure(result.stdout, "vos_duty_lo_uv") == pytest.approx(14.0, abs=0.01)
    assert figure(result.stdout, "vos_duty_hi_uv") == pytest.approx(6.0, abs=0.01)
    assert figure(result.stdout, "vos_uv") == pytest.approx(14.0, abs=0.01)


def test_worst_duty_limit_either_sign_of_the_held_phase(tmp_path):
    for held, worst in ((-20e-3, -30.0), (20e-3, 30.0)):
        write_offset_runs(tmp_path, middle_rows(-10e-6 if held < 0 else 10e-6, held))
        result = run_offset(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "vos_uv") == pytest.approx(worst, abs=0.02)


def test_figures_at_the_operating_level_either_order(tmp_path):
    # a record's two levels at 50 %: the figures come from the 1 um run whichever is listed first
    rows = level_rows(0.5, 5e-6, 1e-3, gain=1e4)
    at_level = with_gain(5e-6, 1.2, 0.7 * VR, 1e4, 0.0) * 1e6
    for order in (rows, rows[::-1]):
        write_offset_runs(tmp_path, order)
        result = run_offset(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "vos_duty_50_uv") == pytest.approx(at_level, abs=0.01)
        assert figure(result.stdout, "level_v") == pytest.approx(1.2 - 0.7 * VR - at_level * 1e-6, abs=1e-4)
        # the intercept at VAMP = VN, the 100 uV/V gain term and what the level adds to it
        assert figure(result.stdout, "vos_intercept_uv") == pytest.approx(5.0, abs=0.01)
        assert figure(result.stdout, "gain_term_uv_per_v") == pytest.approx(100.0, rel=1e-3)
        assert figure(result.stdout, "level_term_uv") == pytest.approx(at_level - 5.0, abs=0.01)


def test_one_level_prints_no_intercept(tmp_path):
    write_offset_runs(tmp_path, middle_rows(3e-6, 1e-3))
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "vos_intercept_uv" not in result.stdout and "gain_term" not in result.stdout


def test_input_current_is_the_same_at_both_limits(tmp_path):
    # 30 uV of the error comes from chopper current through Rc||Rd: VP - VN alone shows only the rest
    write_offset_runs(tmp_path, middle_rows(40e-6, 5e-3, injection=30e-6))
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "injection_duty_lo_uv") == pytest.approx(30.0, abs=0.01)
    assert figure(result.stdout, "injection_duty_hi_uv") == pytest.approx(30.0, abs=0.01)
    assert figure(result.stdout, "vd_duty_lo_uv") == pytest.approx(-15.0, abs=0.01)
    assert figure(result.stdout, "vd_duty_hi_uv") == pytest.approx(-5.0, abs=0.01)


# ---- the record: simulated limits beside the derived ones ----
def test_record_prints_the_differences(tmp_path):
    # a gain so high that the operating level adds nothing: the figures are those at VAMP = VN
    write_offset_runs(tmp_path, record_rows(5e-6, -6e-3, gain=1e12, extra=(0.4e-6, -0.7e-6)))
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "vos_duty_lo_simulated_uv") == pytest.approx(-0.6, abs=0.01)
    assert figure(result.stdout, "vos_duty_lo_difference_uv") == pytest.approx(-0.4, abs=0.01)
    assert figure(result.stdout, "vos_duty_hi_difference_uv") == pytest.approx(0.7, abs=0.01)
    assert figure(result.stdout, "injection_duty_lo_difference_uv") == pytest.approx(0.0, abs=0.01)
    # the figures stay those derived from the 50 % runs
    assert figure(result.stdout, "vos_duty_lo_uv") == pytest.approx(-1.0, abs=0.01)


def test_bench_without_the_middle_duty_gives_no_figure(tmp_path):
    write_offset_runs(tmp_path, offset_rows(10e-6, -10e-6))
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "vos_uv" not in result.stdout


# ---- the deck's stop ----
def test_run_that_ends_before_the_decks_stop_gives_no_figure(tmp_path):
    # the files hold 100 us; the deck meant to stop at 160 us
    write_offset_runs(tmp_path, middle_rows(1e-6, 1e-3), stop="160u")
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "= " not in result.stdout
    assert "before the deck's stop" in result.stderr


def test_window_ends_at_the_decks_stop(tmp_path):
    # the same data read up to 90 us: a later part changed to show which periods are read
    rows = middle_rows(2e-6, 1e-3)
    write_offset_runs(tmp_path, rows, stop="90u")
    for number in (1,):
        path = tmp_path / f"offset_{number}.txt"
        data = measure.read_columns(path, ["time"] + list(offset.COLUMNS.values()) + offset.PHASES + [offset.OUTPUT_PHASE])
        data["v(vfb)"] = np.where(data["time"] > 90.5e-6, data["v(vfb)"] + 0.1, data["v(vfb)"])
        write_columns(path, data)
    result = run_offset(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "vos_duty_50_uv") == pytest.approx(2.0, abs=0.01)


# ---- clock path ----
def test_phases_known_share_and_gap():
    t = phase_times(10e-6, [0.5015])
    ph = chopper_phases(t, 10e-6, 0.5015, 25e-9)
    share, gap = offset.phases(t, ph["v(xdut.ph1)"], ph["v(xdut.ph2)"], 20e-6, 100e-6)
    assert share == pytest.approx(0.5015, abs=2e-5)
    assert gap == pytest.approx(25e-9, abs=0.1e-9)
    # the phases swapped: the share of A becomes B's
    share, _ = offset.phases(t, ph["v(xdut.ph2)"], ph["v(xdut.ph1)"], 20e-6, 100e-6)
    assert share == pytest.approx(0.4985, abs=2e-5)


def test_phases_refuse_no_chopping():
    t = phase_times(10e-6, [0.5])
    flat = np.zeros_like(t)
    ph = chopper_phases(t, 10e-6, 0.5, 25e-9)
    with pytest.raises(measure.MeasureError):
        offset.phases(t, ph["v(xdut.ph1)"], flat, 20e-6, 100e-6)


def test_chop_duty_error_worst_either_order(tmp_path):
    rows = level_rows(0.5, 10e-6, 1e-3, gain=1e12)
    # errors of the two runs: +0.05 % and -0.2 % of duty, in both orders
    for errors in ((0.0005, -0.002), (-0.002, 0.0005)):
        shares = [0.5 + error for error in errors]
        write_offset_runs(tmp_path, rows, shares=shares, gap=30e-9)
        result = run_offset(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "chop_duty_error_pct") == pytest.approx(-0.2, abs=0.003)
        assert figure(result.stdout, "nonoverlap_ns") == pytest.approx(30.0, abs=0.2)


def test_output_chopper_duty_worst_either_order(tmp_path):
    rows = level_rows(0.5, 10e-6, 1e-3, gain=1e12)
    # PO 0.12 % long in one run, the input phases 0.03 % short in the other, in both orders
    for po_errors, errors in (((0.0012, 0), (0, -0.0003)), ((0, -0.0003), (0.0012, 0))):
        shares = [0.5 + error for error in errors]
        po_shares = [0.5 + error for error in po_errors]
        write_offset_runs(tmp_path, rows, shares=shares, po_shares=po_shares)
        result = run_offset(tmp_path)
        assert result.returncode == 0, result.stderr
        worst_po, worst_in = max(po_errors, key=abs) * 100, max(errors, key=abs) * 100
        assert figure(result.stdout, "output_duty_error_pct") == pytest.approx(worst_po, abs=0.003)
        assert figure(result.stdout, "input_duty_error_pct") == pytest.approx(worst_in, abs=0.003)
        assert figure(result.stdout, "chop_duty_error_pct") == pytest.approx(
            max(worst_po, worst_in, key=abs), abs=0.003)


# ---- refusals ----
def test_refuses_a_run_whose_output_phase_is_stuck(tmp_path):
    write_offset_runs(tmp_path, middle_rows(1e-6, 1e-3))
    path = tmp_path / "offset_1.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(xdut.po)")
    stuck = [lines[0]] + [" " + " ".join(f"{3.0: .8e}" if i == column else word
                                         for i, word in enumerate(line.split())) for line in lines[1:]]
    path.write_text("\n".join(stuck) + "\n")
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "= " not in result.stdout


def test_intercept_removes_gain_term():
    for vos, slope, _ in offset.intercepts(offset_rows(20e-6, 20e-6)).values():
        assert vos == pytest.approx(20e-6, abs=1e-9)
        assert slope == pytest.approx(1e-4, rel=1e-6)


def test_refuses_one_level_or_garbled(tmp_path):
    rows = middle_rows(1e-6, 1e-3)
    with pytest.raises(measure.MeasureError):
        offset.intercepts(rows[:1])
    write_offset_runs(tmp_path, rows)
    (tmp_path / "offset_1.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    assert run_offset(tmp_path).returncode != 0
    for garbled in ("run duty lx\n1 0.5 1u\n", "run duty lx stop\n1 0.5 1u\n", "run duty lx stop\n1 half 1u 100u\n"):
        write_offset_runs(tmp_path, rows)
        (tmp_path / "offset_runs.txt").write_text(garbled)
        result = run_offset(tmp_path)
        assert result.returncode != 0 and "no figure" in result.stderr


def test_refuses_a_run_without_the_chopper_phases(tmp_path):
    write_offset_runs(tmp_path, middle_rows(1e-6, 1e-3))
    path = tmp_path / "offset_1.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "v(xdut.ph2)"]
    path.write_text("\n".join(" " + " ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "= " not in result.stdout


def test_missing_run_or_list_gives_no_figure(tmp_path):
    write_offset_runs(tmp_path, middle_rows(1e-6, 1e-3))
    (tmp_path / "offset_1.txt").unlink()
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "= " not in result.stdout
    (tmp_path / "offset_runs.txt").unlink()
    result = run_offset(tmp_path)
    assert result.returncode != 0 and "no figure" in result.stderr
