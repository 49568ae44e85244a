import klayout.db as db
import pytest

from cusp_cells.kit import LAYERS
from tests.wide_metal import wide_spacing_errors


def drawn(*boxes, name="TopMetal2"):
    """A layout with one cell holding the boxes, each (x0, y0, x1, y1) in um, on the named layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    index = layout.layer(*LAYERS[name])
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
    return layout


def beside(width, gap, run, length=60.0, flip=False):
    """A line of the given width and a 2 um line beside it, the gap apart, overlapping over run um; flip puts the
    wide line on the right and turns the pair upright."""
    wide = (0.0, 0.0, width, length)
    narrow = (width + gap, length - run, width + gap + 2.0, 2 * length - run)
    if flip:
        wide, narrow = ((y0, -x1, y1, -x0) for x0, y0, x1, y1 in (wide, narrow))
    return drawn(wide, narrow)


@pytest.mark.parametrize("flip", [False, True])
def test_gap_just_under_the_space_beside_a_wide_line_fails(flip):
    assert len(wide_spacing_errors(beside(5.005, 4.995, 50.005, flip=flip))) == 1


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("width, gap, run", [(5.005, 5.0, 60.0), (5.0, 2.0, 60.0), (5.005, 2.0, 50.0)])
def test_space_width_or_run_at_the_limit_passes(flip, width, gap, run):
    assert wide_spacing_errors(beside(width, gap, run, flip=flip)) == []


def test_two_wide_lines_in_either_order_fail_once():
    first = (0.0, 0.0, 8.0, 60.0)
    second = (10.0, 0.0, 16.0, 60.0)
    assert wide_spacing_errors(drawn(first, second)) == wide_spacing_errors(drawn(second, first)) == [(9.0, 30.0)]


def test_the_wide_part_of_a_bent_line_counts():
    """A 2 um line with a wide stretch: only the stretch's run counts, as the kit takes it."""
    bent = [(0.0, 0.0, 2.0, 120.0), (0.0, 10.0, 6.0, 65.0)]
    assert len(wide_spacing_errors(drawn(*bent, (8.0, 0.0, 10.0, 120.0)))) == 1
    shorter = [(0.0, 0.0, 2.0, 120.0), (0.0, 10.0, 6.0, 55.0)]
    assert wide_spacing_errors(drawn(*shorter, (8.0, 0.0, 10.0, 120.0))) == []


def test_cell_without_topmetal2_is_refused():
    with pytest.raises(ValueError, match="holds no TopMetal2"):
        wide_spacing_errors(drawn((0.0, 0.0, 8.0, 60.0), name="TopMetal1"))
    with pytest.raises(ValueError, match="holds no TopMetal2"):
        wide_spacing_errors(drawn())


def test_the_issues_report_on_the_first_if_filter():
    """The IF filter's TopMetal2 buses as the mixer drew them at 1394a4b, 7.82 um wide with 2.0 um and 2.46 um gaps
    (tests/cases/if_filter_tm2_1394a4b.txt). A report on that layout named five gaps, at (10.05, 332.36),
    (0, 342.41) and (0, 352.46) and two more."""
    from pathlib import Path
    text = (Path(__file__).parent / "cases" / "if_filter_tm2_1394a4b.txt").read_text()
    boxes = [tuple(float(value) for value in line.split()) for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    assert len(boxes) == 8
    errors = wide_spacing_errors(drawn(*boxes))
    assert len(errors) == 5
    assert {(10.05, 332.36), (0.0, 342.41), (0.0, 352.46)} <= set(errors)
