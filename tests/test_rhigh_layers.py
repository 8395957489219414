# ==============================================================================
# test_rhigh_layers.py: layers added over an rhigh unit
# ==============================================================================

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_rules import gds  # noqa: E402

SCRIPT = ROOT / "layout" / "rhigh_layers.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_layers_cover_body_and_ends(tmp_path):
    out = tmp_path / "out.gds"
    assert run(gds("rhigh_unit", tmp_path), out).returncode == 0
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.top_cell()
    for layer in [(14, 0), (7, 0), (111, 0)]:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        assert region.count() == 1
        box = region.bbox().to_dtype(layout.dbu)
        assert (box.left, box.bottom) == pytest.approx((-0.18, -0.61), abs=1e-6)
        assert (box.right, box.top) == pytest.approx((1.18, 14.61), abs=1e-6)


def test_layout_without_rhigh_fails(tmp_path):
    result = run(gds("rules_metal1_wide", tmp_path), tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no rhigh body" in result.stderr


def test_garbled_input_fails(tmp_path):
    result = run(ROOT / "tests" / "cases" / "rules_garbled.txt", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "can't read" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_input_fails(tmp_path):
    assert run(tmp_path / "absent.gds", tmp_path / "out.gds").returncode != 0
