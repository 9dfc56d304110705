import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import layout_rules  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(path, shapes):
    """a one-cell GDS of (layer, datatype, x1, y1, x2, y2) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def measure(path):
    layout, top = layout_rules.load(path)
    return layout_rules.tie_distance(layout, top), layout_rules.wide_spacing(layout, top)


def spacing(path):
    layout, top = layout_rules.load(path)
    return None, layout_rules.wide_spacing(layout, top)


def tie_case(tmp_path, distance):
    """an N+ Activ with a substrate tie distance um to its left"""
    tie = [(1, 0, -distance - 1, 0, -distance, 1), (14, 0, -distance - 1.03, -0.03, -distance + 0.03, 1.03)]
    return write(tmp_path / "tie.gds", [(1, 0, 0, 0, 2, 1)] + tie)


def test_tie_within_reach(tmp_path):
    far, _ = measure(tie_case(tmp_path, 10))
    assert far == []


def test_tie_too_far(tmp_path):
    far, _ = measure(tie_case(tmp_path, 25))
    assert len(far) == 1


def test_n_plus_in_nwell_needs_no_tie(tmp_path):
    path = write(tmp_path / "nwell.gds", [(1, 0, 0, 0, 2, 1), (31, 0, -1, -1, 3, 2), (1, 0, 50, 0, 51, 1), (14, 0, 49.9, -0.1, 51.1, 1.1)])
    far, _ = measure(path)
    assert far == []


def wide_pair(tmp_path, layer, width, space, run):
    return write(tmp_path / "wide.gds", [(layer, 0, 0, 0, run, width), (layer, 0, 0, width + space, run, 2 * width + space)])


def test_wide_metal1_clean(tmp_path):
    _, close = spacing(wide_pair(tmp_path, 8, 0.4, 0.22, 2.0))
    assert close == []


def test_wide_metal1_too_close(tmp_path):
    _, close = spacing(wide_pair(tmp_path, 8, 0.4, 0.2, 2.0))
    assert [c[0] for c in close] == ["Metal1"]


def test_narrow_metal1_at_minimum_space(tmp_path):
    _, close = spacing(wide_pair(tmp_path, 8, 0.3, 0.18, 2.0))
    assert close == []


def test_short_run_is_exempt(tmp_path):
    _, close = spacing(wide_pair(tmp_path, 8, 0.4, 0.2, 0.9))
    assert close == []


def test_wide_metal3_too_close(tmp_path):
    _, close = spacing(wide_pair(tmp_path, 30, 0.5, 0.22, 2.0))
    assert [c[0] for c in close] == ["Metal3"]


def test_very_wide_metal2(tmp_path):
    _, clean = spacing(wide_pair(tmp_path, 10, 11, 0.6, 12))
    _, close = spacing(wide_pair(tmp_path, 10, 11, 0.5, 12))
    assert clean == [] and [c[2] for c in close] == [0.6]


def test_wide_topmetal2(tmp_path):
    _, clean = spacing(wide_pair(tmp_path, 134, 6, 5, 60))
    _, close = spacing(wide_pair(tmp_path, 134, 6, 4, 60))
    assert clean == [] and [c[0] for c in close] == ["TopMetal2"]


def test_layout_without_activ_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        measure(wide_pair(tmp_path, 8, 0.4, 0.22, 2.0))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        measure(str(tmp_path / "none.gds"))


def test_unreadable_layout_fails():
    with pytest.raises(layout_rules.LayoutError):
        measure(str(CASES / "garbled_layout.bin"))


def test_drawn_core(tmp_path):
    import slicer_trim
    path = str(tmp_path / "slicer_trim.gds")
    slicer_trim.build(path)
    far, close = measure(path)
    assert far == [] and close == []
