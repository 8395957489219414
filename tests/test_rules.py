# ==============================================================================
# test_rules.py: latch-up and wide-metal checks on small layouts
# ==============================================================================

import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def gds(case, folder):
    """The case's boxes in one top cell, written as a GDS in folder."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        layer, datatype = int(words[0]), int(words[1])
        x1, y1, x2, y2 = (float(word) for word in words[2:6])
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{case}.gds"
    layout.write(str(path))
    return str(path)


def judge(case, folder):
    layout, cell = rules.read(gds(case, folder))
    return layout, rules.lu_b(layout, cell), rules.wide_spacing(layout, cell)


def test_clean_case_passes(tmp_path, capsys):
    assert rules.main([gds("rules_clean", tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_violations = 0" in out
    assert "wide_space_violations = 0" in out


def test_lu_b_flags_the_strip_beyond_20um(tmp_path):
    layout, far, close = judge("rules_lu_far", tmp_path)
    assert close == []
    assert len(far) == 1
    box = far[0].to_dtype(layout.dbu)
    # The tie ends at x = -1, so the N+ strip is out of reach from x = 19 to its end at 30.
    assert box.left == pytest.approx(19.0, abs=0.05)
    assert box.right == pytest.approx(30.0, abs=0.01)


def test_lu_b_fails_the_main_exit(tmp_path, capsys):
    assert rules.main([gds("rules_lu_far", tmp_path)]) == 1
    assert "lu_b_violations = 1" in capsys.readouterr().out


@pytest.mark.parametrize("case, metal, space, distance", [
    ("rules_metal1_wide", "Metal1", "0.22", 0.20),
    ("rules_metal2_wide", "Metal2", "0.24", 0.22),
    ("rules_metal3_wide10", "Metal3", "0.6", 0.50),
    ("rules_topmetal2_wide", "TopMetal2", "5.0", 4.00),
])
def test_wide_spacing_one_violation(tmp_path, case, metal, space, distance):
    layout, far, close = judge(case, tmp_path)
    assert far == []
    assert len(close) == 1
    text, box = close[0]
    assert text.startswith(f"{metal} space {distance:.3f} um < {space} um")
    assert box.to_dtype(layout.dbu).width() == pytest.approx(distance, abs=0.002)


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_gds_fails(capsys):
    assert rules.main([str(CASES / "rules_garbled.txt")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert rules.main([gds("rules_clean", tmp_path), "--cell", "other"]) == 1
    assert "has no cell other" in capsys.readouterr().err
