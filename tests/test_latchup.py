import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "latchup.py"
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
DBU = 0.001


def write_layout(path, shapes, cells=("core",)):
    # shapes: (layer, left, bottom, right, top) in um, all in the first cell
    layout = db.Layout()
    layout.dbu = DBU
    first = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for number, *box in shapes:
        first.shapes(layout.layer(*number)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left, bottom, right, top)]


def nplus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def check(tmp_path, shapes, *options):
    return run(write_layout(tmp_path / "case.gds", shapes), *options)


def test_nplus_5_um_from_a_tie_passes(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(6, 0, 8, 1))
    assert result.returncode == 0, result.stderr
    assert figures["lub_nplus_regions"] == 1
    assert figures["lub_tie_regions"] == 1
    assert figures["lub_uncovered_regions"] == 0
    assert figures["lub_uncovered_area_um2"] == 0
    assert 7.0 <= figures["lub_worst_distance_um"] <= 7.2


def test_nplus_25_um_from_its_tie_fails(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(26, 0, 28, 1))
    assert result.returncode == 1, result.stderr
    assert figures["lub_uncovered_regions"] == 1
    assert figures["lub_uncovered_area_um2"] == pytest.approx(2.0, abs=0.01)
    assert 27.0 <= figures["lub_worst_distance_um"] <= 27.2


@pytest.mark.parametrize("far, code, area", [(19, 0, 0.0), (21, 1, 1.0)])
def test_far_edge_at_19_um_passes_and_at_21_um_fails(tmp_path, far, code, area):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(1 + far - 2, 0, 1 + far, 1))
    assert result.returncode == code, result.stderr
    assert figures["lub_uncovered_area_um2"] == pytest.approx(area, abs=0.01)
    assert far <= figures["lub_worst_distance_um"] <= far + 0.2


@pytest.mark.parametrize("distance, code", [(19.92, 0), (20.08, 1)])
def test_oblique_corner_is_measured_to_a_tenth(tmp_path, distance, code):
    # the far corner sits 20 degrees off the axis, between vertices of the grown outline
    x = round(distance * math.cos(math.radians(20)), 3)
    y = round(distance * math.sin(math.radians(20)), 3)
    result, figures = check(tmp_path, tie(-1, -1, 0, 0) + nplus(x - 0.5, y - 0.5, x, y))
    assert result.returncode == code, result.stderr
    assert math.hypot(x, y) <= figures["lub_worst_distance_um"] <= math.hypot(x, y) + 0.2


def test_long_strip_tied_at_one_end_fails(tmp_path):
    shapes = tie(0, 0, 2, 2) + nplus(2, 0, 62, 2)
    path = write_layout(tmp_path / "strip.gds", shapes)
    result, figures = run(path)
    assert result.returncode == 1, result.stderr
    assert figures["lub_uncovered_regions"] == 1
    # beyond 20 um of the tie: x from 22 to 62, 2 um high
    assert figures["lub_uncovered_area_um2"] == pytest.approx(80.0, rel=0.02)
    assert 60.0 <= figures["lub_worst_distance_um"] <= 60.2
    # the kit deck's form (N+ touching no grown tie) flags nothing here
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*PSD)))
    grown = (activ & psd).sized(round(20 / layout.dbu))
    assert (activ - psd).not_interacting(grown).is_empty()


def test_gate_channel_counts_as_nplus(tmp_path):
    shapes = tie(0, 0, 2, 2) + nplus(2, 0, 30, 2) + [(GATPOLY, 24, -0.5, 30, 2.5)]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1, result.stderr
    assert figures["lub_uncovered_area_um2"] == pytest.approx(16.0, rel=0.02)


def test_nplus_inside_an_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + nplus(60, 0, 62, 1) + [(NWELL, 58, -2, 64, 3)]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 0, result.stderr
    assert figures["lub_nplus_regions"] == 1
    assert figures["lub_uncovered_regions"] == 0


def test_pplus_inside_an_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, -2, -2, 3, 3)] + nplus(6, 0, 8, 1)
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1, result.stderr
    assert figures["lub_tie_regions"] == 0
    assert figures["lub_worst_distance_um"] == math.inf


def test_nplus_with_no_tie_fails_every_region(tmp_path):
    result, figures = check(tmp_path, nplus(0, 0, 2, 1) + nplus(10, 0, 13, 1))
    assert result.returncode == 1, result.stderr
    assert figures["lub_nplus_regions"] == 2
    assert figures["lub_uncovered_regions"] == 2
    assert figures["lub_uncovered_area_um2"] == pytest.approx(5.0, abs=0.01)
    assert figures["lub_worst_distance_um"] == math.inf


@pytest.mark.parametrize("inner, code", [(15, 0), (50, 1)])
def test_nplus_inside_a_guard_ring(tmp_path, inner, code):
    # ring of 2 um width around a 2 um square of N+; the centre is farthest from it
    outer = inner + 2
    shapes = (tie(-outer, -outer, outer, -inner) + tie(-outer, inner, outer, outer)
              + tie(-outer, -inner, -inner, inner) + tie(inner, -inner, outer, inner)
              + nplus(-1, -1, 1, 1))
    result, figures = check(tmp_path, shapes)
    assert result.returncode == code, result.stderr
    assert inner <= figures["lub_worst_distance_um"] <= inner + 0.2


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
    assert "latchup:" in result.stderr


def test_unknown_top_cell_is_an_error(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(3, 0, 4, 1), "--top", "nokit")
    assert result.returncode == 2
    assert figures == {}
    assert "nokit" in result.stderr


def test_named_top_cell_is_measured(tmp_path):
    path = write_layout(tmp_path / "two.gds", nplus(0, 0, 1, 1), cells=("core", "spare"))
    result, figures = run(path)
    assert result.returncode == 2
    assert figures == {}
    result, figures = run(path, "--top", "core")
    assert result.returncode == 1, result.stderr
    assert figures["lub_uncovered_regions"] == 1


def test_layout_without_activ_is_an_error(tmp_path):
    result, figures = check(tmp_path, [(NWELL, 0, 0, 5, 5)])
    assert result.returncode == 2
    assert figures == {}
    assert "Activ" in result.stderr
