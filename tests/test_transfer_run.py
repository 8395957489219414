# ==============================================================================
# test_transfer_run.py: the transfer command's failed points, nodesets and retries
# ==============================================================================
# Known answers and refusals of what transfer_run.py reads and writes; the simulations themselves
# run under signoff.

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "transfer"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import transfer  # noqa: E402
import transfer_run  # noqa: E402

POWERUP = CASE / "powerup_nodes.txt"


def sweep(count=3):
    data = {"celsius": np.array([25.0, 26.0, 27.0][:count])}
    for name in transfer.QUANTITIES:
        for phase in transfer.PHASES:
            data[f"{name}_{phase}"] = np.full(count, 1.2 if name == "dvdd" else 0.7)
    return data


# ---- failed points ----

def test_a_point_left_at_zero_is_failed_in_either_phase():
    data = sweep()
    data["dvdd_b"][2] = 0.0
    data["dvdd_a"][0] = 0.0
    assert transfer_run.failed_points(data) == [("a", 0), ("b", 2)]
    assert transfer_run.failed_points(sweep()) == []


def test_a_converged_point_at_a_low_supply_is_not_failed():
    data = sweep()
    data["dvdd_a"][1] = 1e-3
    assert transfer_run.failed_points(data) == []


# ---- the power-up's nodesets ----

def test_nodesets_from_a_powerup_leave_the_supplies_out():
    assert transfer_run.powerup_nodesets(str(POWERUP)) == [
        ".nodeset v(vr)=1.0125", ".nodeset v(vrok_d)=1.19999", ".nodeset v(vout)=1.2003",
        ".nodeset v(xdut.xbg.ra_1)=0.6789"]


@pytest.mark.parametrize("line, match", [
    (".ic v(vr) = 0.03", "unstarted"),
    (".ic v(vr) = 1.25", "unstarted"),
    (".ic v(vrok_d) = 0.2", "VROK low"),
    (".ic v(vr) = 1.0x", "not a number"),
    (".ic v(vr) = nan", "not finite"),
    (".ic v(vr) 1.0125", "not '.ic"),
])
def test_a_wrong_powerup_gives_no_nodesets(tmp_path, line, match):
    name = line.split("(")[1].split(")")[0]
    text = [line if f"v({name})" in old else old for old in POWERUP.read_text().splitlines()]
    (tmp_path / "nodes.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match=match):
        transfer_run.powerup_nodesets(str(tmp_path / "nodes.txt"))


def test_a_powerup_without_vr_or_no_file_gives_no_nodesets(tmp_path):
    text = [old for old in POWERUP.read_text().splitlines() if "v(vr)" not in old]
    (tmp_path / "nodes.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match=r"no v\(vr\)"):
        transfer_run.powerup_nodesets(str(tmp_path / "nodes.txt"))
    with pytest.raises(measure.MeasureError, match="can't read"):
        transfer_run.powerup_nodesets(str(tmp_path / "missing.txt"))


# ---- a point alone ----

NETLIST = ".param phase_b=0\nvavdd avdd 0 {vdd}\n"


def test_a_point_alone_sets_its_phase_temperature_and_nodesets():
    body = transfer_run.point_body(NETLIST, "b", -5.0, [".nodeset v(vr)=1.02"])
    assert ".param phase_b=1\n" in body and ".param phase_b=0" not in body
    assert "option temp=-5\nop\n" in body
    assert ".nodeset v(vr)=1.02\n.control" in body
    assert "let q0 = v(vout)" in body and "let q5 = v(dvdd)" in body
    plain = transfer_run.point_body(NETLIST, "a", 65.0, [])
    assert ".param phase_b=0\n" in plain and "nodeset" not in plain and "option temp=65\n" in plain


def test_a_deck_without_the_phase_parameter_gives_no_point():
    with pytest.raises(measure.MeasureError, match="phase_b"):
        transfer_run.point_body("vavdd avdd 0 {vdd}\n", "b", 25.0, [])
    with pytest.raises(measure.MeasureError, match=".control"):
        transfer_run.netlist_part("vavdd avdd 0 {vdd}\n")


def test_a_retried_point_reads_its_area_and_values(tmp_path):
    (tmp_path / "transfer_point_area.txt").write_text("area 1.01234\n")
    (tmp_path / "transfer_point.txt").write_text(
        " vout q0 q1 q2 q3 q4 q5\n 7.2e-01 7.2360574778e-01 1.0230774591e+00 6.7e-01 6.3e-01 1.2e+00 1.2e+00\n")
    area, values = transfer_run.read_point(str(tmp_path))
    assert area == "1.01234"
    assert values["vout"] == pytest.approx(0.72360574778, abs=1e-12)
    assert values["vr"] == pytest.approx(1.0230774591, abs=1e-12)
    assert values["dvdd"] == pytest.approx(1.2)


@pytest.mark.parametrize("area, point", [
    ("area\n", " vout q0 q1 q2 q3 q4 q5\n 1 1 1 1 1 1 1\n"),
    ("area 1.0 extra\n", " vout q0 q1 q2 q3 q4 q5\n 1 1 1 1 1 1 1\n"),
    ("area 1.0\n", " vout q0 q1 q2 q3 q4\n 1 1 1 1 1 1\n"),
    ("area 1.0\n", " vout q0 q1 q2 q3 q4 q5\n 1 1 1 1 x 1 1\n"),
    ("area 1.0\n", " vout q0 q1 q2 q3 q4 q5\n 1 1 1 1 1 1 1\n 1 1 1 1 1 1 1\n"),
])
def test_a_garbled_retried_point_gives_no_values(tmp_path, area, point):
    (tmp_path / "transfer_point_area.txt").write_text(area)
    (tmp_path / "transfer_point.txt").write_text(point)
    with pytest.raises(measure.MeasureError):
        transfer_run.read_point(str(tmp_path))


def test_a_missing_retried_point_gives_no_values(tmp_path):
    (tmp_path / "transfer_point_area.txt").write_text("area 1.0\n")
    with pytest.raises(measure.MeasureError):
        transfer_run.read_point(str(tmp_path))


# ---- logs ----

def test_a_log_is_clean_only_without_errors_and_transient_points():
    assert transfer_run.clean(0, "Note: Dynamic gmin stepping completed\n")
    assert not transfer_run.clean(1, "Note: Dynamic gmin stepping completed\n")
    assert not transfer_run.clean(0, "Error: The operating point could not be simulated successfully.\n")
    assert not transfer_run.clean(0, "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not transfer_run.clean(0, "Warning from checkvalid: vector vr is not available or has zero length.\n")


def test_merged_points_are_written_as_transfer_reads_them(tmp_path):
    data = {name: np.array([25.0, 26.0]) if name == "celsius" else np.array([0.5, 0.25])
            for name in transfer.COLUMNS}
    data["vout_b"] = np.array([1.2345678901, 1.25])
    transfer_run.write_columns(str(tmp_path / "transfer.txt"), data)
    back = measure.read_columns(str(tmp_path / "transfer.txt"), transfer.COLUMNS)
    assert back["vout_b"][0] == pytest.approx(1.2345678901, abs=1e-10)
    assert list(back["celsius"]) == [25.0, 26.0]
