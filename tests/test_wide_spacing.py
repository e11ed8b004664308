import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "wide_spacing.py"
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
PREFIXES = ["wide_m1", "wide_m2", "wide_m3", "wide_m4", "wide_m5", "wide10_m1", "wide10_m2", "wide10_m3",
            "wide10_m4", "wide10_m5", "wide_tm2"]
DBU = 0.001


def insert(cell, layout, shapes):
    # shapes: (layer, left, bottom, right, top) boxes or (layer, [(x, y), ...]) polygons, in um
    for number, *geometry in shapes:
        if len(geometry) == 1:
            shape = db.DPolygon([db.DPoint(x, y) for x, y in geometry[0]])
        else:
            shape = db.DBox(*geometry)
        cell.shapes(layout.layer(*number)).insert(shape)


def write_layout(path, shapes, child=(), offset=(0, 0)):
    # shapes in the top cell core, child shapes in a sub-cell placed at offset
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    insert(top, layout, shapes)
    if child:
        cell = layout.create_cell("block")
        insert(cell, layout, child)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def check(tmp_path, shapes, **cells):
    return run(write_layout(tmp_path / "case.gds", shapes, **cells))


def pair(layer, width, space, run=5.0, neighbour=0.2, left_run=None):
    # a line of the given width and length left_run, and to its right a neighbour of length run,
    # centred on it
    left_run = run if left_run is None else left_run
    bottom = round((left_run - run) / 2, 3)
    right = width + space
    return [(layer, 0, 0, width, left_run), (layer, right, bottom, right + neighbour, bottom + run)]


def others_clean(figures, prefix):
    for other in PREFIXES:
        if other != prefix:
            assert figures[f"{other}_violations"] == 0, other


@pytest.mark.parametrize("space, code", [(0.21, 1), (0.219, 1), (0.22, 0), (0.23, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, code):
    result, figures = check(tmp_path, pair(METAL1, 0.5, space, neighbour=0.16))
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_shapes"] == 2
    assert figures["wide_m1_wide_edges"] == 4
    assert figures["wide_m1_long_sides"] == 2
    assert figures["wide_m1_violations"] == code
    assert figures["wide_m1_least_space_um"] == pytest.approx(space, abs=0.0005)
    others_clean(figures, "wide_m1")
    # no TopMetal2 drawn: measured on no shapes, and no space claimed
    assert figures["wide_tm2_shapes"] == 0
    assert figures["wide_tm2_wide_edges"] == 0
    assert figures["wide_tm2_least_space_um"] == math.inf


@pytest.mark.parametrize("layer, prefix", [(METAL2, "wide_m2"), (METAL4, "wide_m4")])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.239, 1), (0.24, 0), (0.25, 0)])
def test_metaln_space_beside_a_wide_line(tmp_path, layer, prefix, space, code):
    result, figures = check(tmp_path, pair(layer, 0.5, space))
    assert result.returncode == code, result.stderr
    assert figures[f"{prefix}_shapes"] == 2
    assert figures[f"{prefix}_violations"] == code
    assert figures[f"{prefix}_least_space_um"] == pytest.approx(space, abs=0.0005)
    assert figures["wide_m1_shapes"] == 0
    others_clean(figures, prefix)


@pytest.mark.parametrize("layer, prefix, code", [(METAL1, "wide_m1", 1), (METAL2, "wide_m2", 0),
                                                 (METAL3, "wide_m3", 0), (METAL4, "wide_m4", 0),
                                                 (METAL5, "wide_m5", 0)])
def test_a_line_0_35_um_wide_is_wide_on_metal1_only(tmp_path, layer, prefix, code):
    result, figures = check(tmp_path, pair(layer, 0.35, 0.2))
    assert result.returncode == code, result.stderr
    assert figures[f"{prefix}_violations"] == code
    assert figures[f"{prefix}_wide_edges"] == 4 * code


@pytest.mark.parametrize("width, code", [(0.29, 0), (0.3, 0), (0.301, 1), (0.31, 1)])
def test_metal1_width_threshold_is_strict(tmp_path, width, code):
    result, figures = check(tmp_path, pair(METAL1, width, 0.2))
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_violations"] == code
    assert figures["wide_m1_wide_edges"] == 4 * code


@pytest.mark.parametrize("width, code", [(0.39, 0), (0.391, 1)])
def test_metal5_width_threshold_is_strict(tmp_path, width, code):
    result, figures = check(tmp_path, pair(METAL5, width, 0.22))
    assert result.returncode == code, result.stderr
    assert figures["wide_m5_violations"] == code


@pytest.mark.parametrize("run, code", [(0.99, 0), (1.0, 0), (1.001, 1), (1.01, 1)])
def test_metal1_run_threshold_is_strict(tmp_path, run, code):
    result, figures = check(tmp_path, pair(METAL1, 0.5, 0.2, run=run, left_run=5.0))
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_violations"] == code
    if code:
        assert figures["wide_m1_least_space_um"] == pytest.approx(0.2, abs=0.0005)
    else:
        # the only neighbour runs too short, and nothing else faces the line
        assert figures["wide_m1_least_space_um"] == math.inf


@pytest.mark.parametrize("beside, code", [(0.5, 0), (1.0, 0), (1.01, 1)])
def test_run_is_counted_beside_the_wide_part_only(tmp_path, beside, code):
    # a 0.2 um wide tail continues the wide line's side; the neighbour runs 3 um beside the two, and
    # only as far as beside along the wide part
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.3, 5, 0.5, 8), (METAL1, 0.7, 5 - beside, 0.9, 8 - beside)]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_shapes"] == 2
    assert figures["wide_m1_long_sides"] == 2
    assert figures["wide_m1_violations"] == code


def test_pad_too_short_for_the_run_is_not_checked(tmp_path):
    # a 0.4 um square pad on Metal2 is wide, but no side of it runs 1 um
    result, figures = check(tmp_path, [(METAL2, 0, 0, 0.4, 0.4), (METAL2, 0.6, -2, 0.8, 2)])
    assert result.returncode == 0, result.stderr
    assert figures["wide_m2_wide_edges"] == 4
    assert figures["wide_m2_long_sides"] == 0
    assert figures["wide_m2_least_space_um"] == math.inf


@pytest.mark.parametrize("space, code", [(0.55, 1), (0.59, 1), (0.6, 0), (0.65, 0)])
def test_10_um_line_on_metal3(tmp_path, space, code):
    result, figures = check(tmp_path, pair(METAL3, 10.5, space, run=12.0, neighbour=0.5))
    assert result.returncode == code, result.stderr
    assert figures["wide10_m3_violations"] == code
    assert figures["wide10_m3_least_space_um"] == pytest.approx(space, abs=0.0005)
    assert figures["wide_m3_violations"] == 0
    others_clean(figures, "wide10_m3")


@pytest.mark.parametrize("width, run, code",
                         [(10.0, 12.0, 0), (10.01, 12.0, 1), (10.5, 10.0, 0), (10.5, 10.01, 1)])
def test_10_um_thresholds_on_metal1(tmp_path, width, run, code):
    result, figures = check(tmp_path, pair(METAL1, width, 0.5, run=run, neighbour=0.5, left_run=12.0))
    assert result.returncode == code, result.stderr
    assert figures["wide10_m1_violations"] == code
    assert figures["wide_m1_violations"] == 0


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.0, 0), (5.1, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, space, code):
    result, figures = check(tmp_path, pair(TOPMETAL2, 6.0, space, run=60.0, neighbour=2.0))
    assert result.returncode == code, result.stderr
    assert figures["wide_tm2_shapes"] == 2
    assert figures["wide_tm2_violations"] == code
    assert figures["wide_tm2_least_space_um"] == pytest.approx(space, abs=0.0005)
    assert figures["wide_m1_shapes"] == 0
    others_clean(figures, "wide_tm2")


@pytest.mark.parametrize("width, run, code",
                         [(5.0, 60.0, 0), (5.01, 60.0, 1), (6.0, 50.0, 0), (6.0, 50.01, 1)])
def test_topmetal2_thresholds(tmp_path, width, run, code):
    result, figures = check(tmp_path, pair(TOPMETAL2, width, 4.0, run=run, neighbour=2.0, left_run=60.0))
    assert result.returncode == code, result.stderr
    assert figures["wide_tm2_violations"] == code


def test_gap_between_two_wide_lines_fails(tmp_path):
    path = write_layout(tmp_path / "two.gds", pair(METAL1, 0.5, 0.2, neighbour=0.5))
    result, figures = run(path)
    assert result.returncode == 1, result.stderr
    assert figures["wide_m1_violations"] == 1
    assert figures["wide_m1_least_space_um"] == pytest.approx(0.2, abs=0.0005)


def test_only_the_narrow_gap_in_a_row_of_wide_lines_fails(tmp_path):
    shapes, left = [], 0.0
    for gap in [0.3, 0.25, 0.2, 0.3, 0.23, 0.3]:
        shapes.append((METAL1, left, 0, left + 0.5, 5))
        left = round(left + 0.5 + gap, 3)
    shapes.append((METAL1, left, 0, left + 0.5, 5))
    # drawn out of order, so that the sides do not come in order along the row
    result, figures = check(tmp_path, shapes[::2] + shapes[1::2])
    assert result.returncode == 1, result.stderr
    assert figures["wide_m1_shapes"] == 7
    assert figures["wide_m1_violations"] == 1
    assert figures["wide_m1_least_space_um"] == pytest.approx(0.2, abs=0.0005)


def test_notch_between_wide_arms_fails(tmp_path):
    shapes = [(METAL1, [(0, 0), (1.2, 0), (1.2, 4), (0.7, 4), (0.7, 1), (0.5, 1), (0.5, 4), (0, 4)])]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1, result.stderr
    assert figures["wide_m1_shapes"] == 1
    assert figures["wide_m1_violations"] == 1
    assert figures["wide_m1_least_space_um"] == pytest.approx(0.2, abs=0.0005)


def test_abutting_narrow_boxes_merge_into_a_wide_line(tmp_path):
    shapes = [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.2, 0, 0.4, 5), (METAL1, 0.6, 0, 0.8, 5)]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1, result.stderr
    assert figures["wide_m1_shapes"] == 2
    assert figures["wide_m1_violations"] == 1


@pytest.mark.parametrize("step, gap, code", [(0.297, 0.21, 1), (0.325, 0.2298, 0)])
def test_diagonal_lines(tmp_path, step, gap, code):
    # 45 degree lines 0.5 um wide: one 9.9 um long, and beside its middle one 4.2 um long, whose side
    # lies step um further in x - y; the check cuts the long line's side half-way between grid points
    long = [(0, 0), (7, 7), (7.354, 6.646), (0.354, -0.354)]
    left, right = (3 + 0.708 + step, 3), (6 + 0.708 + step, 6)
    short = [left, right, (right[0] + 0.354, right[1] - 0.354), (left[0] + 0.354, left[1] - 0.354)]
    result, figures = check(tmp_path, [(METAL1, long), (METAL1, short)])
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_violations"] == code
    assert figures["wide_m1_least_space_um"] == pytest.approx(gap, abs=0.001)


@pytest.mark.parametrize("gap, code", [(0.21, 1), (0.23, 0)])
def test_oblique_lines(tmp_path, gap, code):
    # lines along (2, 1): one 0.6 um wide and 11 um long, and beside its middle one 4 um long; their
    # corners fall off the grid, and so do the ends of the cut side
    along, across = (2 / math.sqrt(5), 1 / math.sqrt(5)), (1 / math.sqrt(5), -2 / math.sqrt(5))

    def strip(start, length, offset, width):
        corners = [(start, offset), (start + length, offset), (start + length, offset + width),
                   (start, offset + width)]
        return [(round(t * along[0] + a * across[0], 3), round(t * along[1] + a * across[1], 3))
                for t, a in corners]
    shapes = [(METAL1, strip(0, 11, 0, 0.6)), (METAL1, strip(3.37, 4, 0.6 + gap, 0.3))]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == code, result.stderr
    assert figures["wide_m1_violations"] == code
    assert figures["wide_m1_least_space_um"] == pytest.approx(gap, abs=0.003)


def test_lone_wide_line_has_no_space_to_report(tmp_path):
    result, figures = check(tmp_path, [(METAL1, 0, 0, 0.5, 5)])
    assert result.returncode == 0, result.stderr
    assert figures["wide_m1_wide_edges"] == 4
    assert figures["wide_m1_violations"] == 0
    assert figures["wide_m1_least_space_um"] == math.inf


def test_far_neighbour_is_found_by_the_wider_search(tmp_path):
    result, figures = check(tmp_path, pair(METAL1, 0.5, 3.0))
    assert result.returncode == 0, result.stderr
    assert figures["wide_m1_least_space_um"] == pytest.approx(3.0, abs=0.0005)


def test_neighbour_in_a_sub_cell_counts(tmp_path):
    shapes = [(METAL2, 0, 0, 0.5, 5)]
    child = [(METAL2, 0, 0, 0.2, 5)]
    result, figures = check(tmp_path, shapes, child=child, offset=(0.72, 0))
    assert result.returncode == 1, result.stderr
    assert figures["wide_m2_shapes"] == 2
    assert figures["wide_m2_violations"] == 1
    assert figures["wide_m2_least_space_um"] == pytest.approx(0.22, abs=0.0005)


def test_wide_line_in_a_sub_cell_counts(tmp_path):
    shapes = [(METAL2, 0.72, 0, 0.92, 5)]
    child = [(METAL2, 0, 0, 0.5, 5)]
    result, figures = check(tmp_path, shapes, child=child, offset=(0, 0))
    assert result.returncode == 1, result.stderr
    assert figures["wide_m2_violations"] == 1


def test_every_rule_is_printed(tmp_path):
    result, figures = check(tmp_path, [(METAL5, 0, 0, 1, 1)])
    assert result.returncode == 0, result.stderr
    names = ["shapes", "wide_edges", "long_sides", "violations", "least_space_um"]
    assert sorted(figures) == sorted(f"{prefix}_{name}" for prefix in PREFIXES for name in names)
    assert figures["wide_m5_shapes"] == 1
    assert figures["wide10_m5_shapes"] == 1


def test_missing_file_is_an_error(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert figures == {}
    assert "no such file" in result.stderr


def test_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream at all")
    result, figures = run(path)
    assert result.returncode == 2
    assert figures == {}
    assert "wide_spacing:" in result.stderr


def test_unknown_top_cell_is_an_error(tmp_path):
    path = write_layout(tmp_path / "case.gds", pair(METAL1, 0.5, 0.2))
    result, figures = run(path, "--top", "nokit")
    assert result.returncode == 2
    assert figures == {}
    assert "nokit" in result.stderr


def test_layout_without_metal_is_an_error(tmp_path):
    result, figures = check(tmp_path, [(ACTIV, 0, 0, 5, 5)])
    assert result.returncode == 2
    assert figures == {}
    assert "Metal1" in result.stderr
