# ==============================================================================
# test_amp_offset.py: tests of the drawn amplifier's offset post script
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_benches import figure  # noqa: E402
from test_offset import offset_rows, write_offset_runs  # noqa: E402


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "amp_offset.py")],
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_worst_duty_either_order(tmp_path):
    for lo, hi in ((12e-6, -31e-6), (-31e-6, 12e-6)):
        write_offset_runs(tmp_path, offset_rows(lo, hi))
        result = run(tmp_path)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "vos_uv") == pytest.approx(-31.0, abs=0.01)
        assert figure(result.stdout, "vos_duty_lo_uv") == pytest.approx(lo * 1e6, abs=0.01)
        assert figure(result.stdout, "vos_duty_hi_uv") == pytest.approx(hi * 1e6, abs=0.01)


def test_input_current_counts(tmp_path):
    write_offset_runs(tmp_path, offset_rows(40e-6, 40e-6, injection=30e-6))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "vos_uv") == pytest.approx(40.0, abs=0.01)
    assert figure(result.stdout, "vd_duty_lo_uv") == pytest.approx(-10.0, abs=0.01)


def test_missing_run_gives_no_figure(tmp_path):
    write_offset_runs(tmp_path, offset_rows(10e-6, 10e-6))
    (tmp_path / "offset_4.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "vos_uv" not in result.stdout


def test_garbled_list_gives_no_figure(tmp_path):
    write_offset_runs(tmp_path, offset_rows(10e-6, 10e-6))
    (tmp_path / "offset_runs.txt").write_text("run duty lx\n1 half 1u\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no figure" in result.stderr
