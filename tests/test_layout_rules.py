import importlib.util
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from tarmix import layout_rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STRIP_PATCH = os.path.join(ROOT, "tests", "faults", "core_strip_width.patch")


def lines(*boxes, layer=layout_rules.METAL1):
    """A cell holding the given Metal1 rectangles, each (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    index = layout.layer(*layer)
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
    return layout, cell


def faults(*boxes):
    return layout_rules.wide_space_faults(*lines(*boxes))


def test_two_wide_lines_too_close_give_one_fault_at_the_gap():
    # 0.31 um lines, 0.20 um apart, side by side for 2 um: the gap's centre is at (0.41, 1.0)
    assert faults((0.0, 0.0, 0.31, 2.0), (0.51, 0.0, 0.82, 2.0)) == [(0.41, 1.0)]


def test_space_of_the_rule_itself_passes_and_just_under_fails():
    assert faults((0.0, 0.0, 0.31, 2.0), (0.53, 0.0, 0.84, 2.0)) == []
    assert faults((0.0, 0.0, 0.31, 2.0), (0.525, 0.0, 0.835, 2.0)) == [(0.4175, 1.0)]


def test_lines_of_0p3_um_or_less_are_not_wide():
    assert faults((0.0, 0.0, 0.29, 2.0), (0.49, 0.0, 0.78, 2.0)) == []
    assert faults((0.0, 0.0, 0.30, 2.0), (0.50, 0.0, 0.80, 2.0)) == []


def test_a_run_of_1_um_or_less_passes():
    assert faults((0.0, 0.0, 0.31, 2.0), (0.51, 1.0, 0.82, 3.0)) == []
    assert faults((0.0, 0.0, 0.31, 2.0), (0.51, 0.9, 0.82, 3.0)) == [(0.41, 1.45)]


def test_one_wide_line_is_enough_on_either_side():
    wide, narrow_right = (0.0, 0.0, 0.31, 2.0), (0.51, 0.0, 0.67, 2.0)
    narrow_left, wide_right = (0.0, 0.0, 0.16, 2.0), (0.36, 0.0, 0.67, 2.0)
    assert faults(wide, narrow_right) == [(0.41, 1.0)]
    assert faults(narrow_right, wide) == [(0.41, 1.0)]
    assert faults(narrow_left, wide_right) == [(0.26, 1.0)]
    assert faults(wide_right, narrow_left) == [(0.26, 1.0)]


def test_two_narrow_lines_at_the_least_metal1_space_pass():
    assert faults((0.0, 0.0, 0.16, 2.0), (0.34, 0.0, 0.50, 2.0)) == []


def test_no_metal1_cannot_be_judged():
    layout, cell = lines((0.0, 0.0, 0.31, 2.0), layer=(10, 0))
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.wide_space_faults(layout, cell)
    layout.layer(*layout_rules.METAL1)
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.wide_space_faults(layout, cell)


def test_missing_or_garbled_file_or_wrong_cell_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.wide_space_faults_in_gds(str(tmp_path / "none.gds"), "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.wide_space_faults_in_gds(str(garbled), "top")
    layout, _ = lines((0.0, 0.0, 0.31, 2.0), (0.51, 0.0, 0.82, 2.0))
    good = tmp_path / "good.gds"
    layout.write(str(good))
    assert layout_rules.wide_space_faults_in_gds(str(good), "top") == [(0.41, 1.0)]
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.wide_space_faults_in_gds(str(good), "core")


def drawn_core(layout_dir):
    """The core drawn in memory by the drawing scripts in `layout_dir`.

    core.py puts its own folder on sys.path to import kit and lo_driver; the path and the modules are
    restored afterwards, so that the next call imports another folder's copies.
    """
    saved_path = list(sys.path)
    try:
        for name in ("kit", "lo_driver", "core"):
            sys.modules.pop(name, None)
        spec = importlib.util.spec_from_file_location("core", os.path.join(layout_dir, "core.py"))
        core = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(core)
        layout = core.kit.new_layout()
        return layout, core.draw(layout)
    finally:
        sys.path[:] = saved_path
        for name in ("kit", "lo_driver", "core"):
            sys.modules.pop(name, None)


def test_drawn_core_meets_m1e():
    assert layout_rules.wide_space_faults(*drawn_core(os.path.join(ROOT, "layout"))) == []


def test_planted_wide_strips_break_m1e_at_every_gap(tmp_path):
    shutil.copytree(os.path.join(ROOT, "layout"), tmp_path / "layout")
    with open(STRIP_PATCH) as patch:
        subprocess.run(["patch", "-p1", "--fuzz=0"], stdin=patch, cwd=tmp_path, check=True, capture_output=True)
    found = layout_rules.wide_space_faults(*drawn_core(str(tmp_path / "layout")))
    assert len(found) == 8 * 20
    assert (30.155, 0.0) in found
