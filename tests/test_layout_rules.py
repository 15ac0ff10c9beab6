import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sram256 import layout_rules
from sram256.layout_rules import LayoutError, measure

ROOT = Path(__file__).resolve().parents[1]

# SG13G2 layer numbers, written out here so that a wrong number in the script shows
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
NSD = (7, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# drawing

def write(path, shapes, children=()):
    """Shapes are (layer, x1, y1, x2, y2) in um; children are (shapes, x, y), placed once each."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    _fill(layout, top, shapes)
    for number, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"part{number}")
        _fill(layout, child, child_shapes)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def _fill(layout, cell, shapes):
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def nplus(x, y, size=0.5):
    return [(ACTIV, x, y, x + size, y + size)]


def tie(x, y, size=1.0, contact=True):
    shapes = [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]
    if contact:
        middle = size / 2
        shapes.append((CONT, x + middle - 0.08, y + middle - 0.08, x + middle + 0.08, y + middle + 0.08))
    return shapes


def line(layer, x, width, length, y=0.0):
    return [(layer, x, y, x + width, y + length)]


def lines(layer, wide, gap, narrow, length=5.0, narrow_length=None):
    """A line of width wide and, gap to its right, one of width narrow, both from y = 0."""
    return (line(layer, 0, wide, length)
            + line(layer, wide + gap, narrow, length if narrow_length is None else narrow_length))


def pair(layer, wide, gap, narrow, **lengths):
    return tie(-30, 0) + nplus(-10, 0) + lines(layer, wide, gap, narrow, **lengths)


def figures(path, **options):
    return measure(path, **options).figures


def clean(path):
    """Ties, N+ and lines on every rule's limit, with the tie in a placed subcell."""
    shapes = nplus(49, 0.25)
    shapes += lines(METAL[1], 0.5, 0.22, 0.2)
    for level in (2, 3, 4, 5):
        shapes += lines(METAL[level], 0.5, 0.24, 0.2)
    shapes += line(METAL[1], 10, 12, 20) + line(METAL[1], 22.6, 12, 20)
    shapes += lines(TOPMETAL2, 6, 5, 6, length=60)
    return write(path, shapes, children=[(tie(0, 0), 30, 0)])


# a clean layout

def test_clean_layout_passes(tmp_path):
    result = measure(clean(tmp_path / "clean.gds"))
    assert result.figures["lu_b_violations"] == 0
    assert result.figures["wide_space_violations"] == 0
    assert result.violations == []
    assert result.figures["lu_b_nplus_areas"] == 1
    assert result.figures["lu_b_ties"] == 1
    # the tie only reaches the N+ area from where its instance puts it
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(18.5, abs=0.01)


def test_command_line_prints_figures(tmp_path):
    path = write(tmp_path / "column.gds", nplus(22, 0.25) + tie(0, 0) + lines(METAL[1], 0.5, 0.2, 0.2))
    run = subprocess.run([sys.executable, "-m", "sram256.layout_rules", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    output = run.stdout.splitlines()
    printed = dict(FIGURE.match(text).groups() for text in output if FIGURE.match(text))
    assert int(printed["lu_b_violations"]) == 1
    assert int(printed["wide_space_violations"]) == 1
    assert int(printed["m1_e_violations"]) == 1
    assert float(printed["lu_b_worst_distance_um"]) == pytest.approx(21.5, abs=0.01)
    places = [text for text in output if not FIGURE.match(text)]
    assert len(places) == 2
    assert all(" = " not in text for text in places)
    assert any(text.startswith("LU.b at (22.250, 0.500) um") for text in places)
    assert any(text.startswith("M1.e at (0.600, 2.500) um") and "0.200 um" in text for text in places)


# LU.b

@pytest.mark.parametrize("gap, count", [(19.0, 0), (21.0, 1)])
def test_lu_b_limit(tmp_path, gap, count):
    found = figures(write(tmp_path / "lu.gds", tie(0, 0) + nplus(1 + gap, 0.25)))
    assert found["lu_b_violations"] == count
    assert found["lu_b_worst_distance_um"] == pytest.approx(gap + 0.5, abs=0.01)


@pytest.mark.parametrize("offset, count", [(13.0, 0), (15.0, 1)])
def test_lu_b_is_measured_as_a_circle(tmp_path, offset, count):
    # a square reach would pass 21.2 um on the diagonal, a diamond would fail 19.1 um
    found = figures(write(tmp_path / "lu.gds", tie(0, 0) + nplus(1 + offset, 1 + offset)))
    assert found["lu_b_violations"] == count


@pytest.mark.parametrize("distance, count", [(19.95, 0), (20.05, 1)])
def test_lu_b_reach_off_the_axes(tmp_path, distance, count):
    # at 30 degrees from the tie's corner, where a coarse circle falls short
    x = round(1 + distance * math.cos(math.radians(30)), 3)
    y = round(1 + distance * math.sin(math.radians(30)), 3)
    if count == 0:
        x, y = x - 0.1, y - 0.1
    found = figures(write(tmp_path / "lu.gds", tie(0, 0) + nplus(x, y, size=0.1)))
    assert found["lu_b_violations"] == count
    assert found["lu_b_worst_distance_um"] == pytest.approx(math.hypot(x - 0.9, y - 0.9), abs=0.01)


def test_lu_b_counts_each_far_area_once(tmp_path):
    shapes = tie(0, 0) + nplus(22, 0.25, size=2.0) + nplus(-30, 0.25) + nplus(10, 0.25)
    result = measure(write(tmp_path / "lu.gds", shapes))
    assert result.figures["lu_b_nplus_areas"] == 3
    assert result.figures["lu_b_violations"] == 2
    assert sorted(round(violation.x) for violation in result.violations) == [-30, 23]


def test_long_area_fails_on_its_far_part(tmp_path):
    result = measure(write(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, 5, 0.25, 30, 0.75)]))
    assert result.figures["lu_b_violations"] == 1
    assert "from (21.000, 0.250) to (30.000, 0.750) um" in result.violations[0].text


@pytest.mark.parametrize("decoy", [
    tie(10, 0, contact=False),
    tie(10, 0) + [(NWELL, 8, -2, 13, 3)],
    tie(10, 0) + [(PWELL_BLOCK, 8, -2, 13, 3)],
    tie(10, 0)[:1] + tie(10, 0)[2:] + [(NSD, 9.9, -0.1, 11.1, 1.1)],
], ids=["no_contact", "in_nwell", "under_pwell_block", "n_plus"])
def test_lu_b_ignores_what_is_not_a_tie(tmp_path, decoy):
    result = measure(write(tmp_path / "lu.gds", tie(-20, 0) + decoy + nplus(22, 0.25)))
    assert result.figures["lu_b_ties"] == 1
    assert [violation.x for violation in result.violations if violation.x > 20] == [22.25]


def test_lu_b_skips_active_in_nwell(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0.25) + [(NWELL, 38, -2, 43, 3)]
    found = figures(write(tmp_path / "lu.gds", shapes))
    assert found["lu_b_nplus_areas"] == 0
    assert found["lu_b_violations"] == 0


def test_n_plus_without_any_tie(tmp_path):
    found = figures(write(tmp_path / "lu.gds", nplus(0, 0) + nplus(5, 0)))
    assert found["lu_b_ties"] == 0
    assert found["lu_b_violations"] == 2
    assert "lu_b_worst_distance_um" not in found


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_nearest_tie(tmp_path, order):
    # ties 19 um to the left and 25 um to the right of one N+ area
    shapes = [tie(0, 0), tie(45.5, 0)][::order]
    found = figures(write(tmp_path / "lu.gds", shapes[0] + nplus(20, 0.25) + shapes[1]))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_distance_um"] == pytest.approx(19.5, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_is_the_farthest_area(tmp_path, order):
    areas = [nplus(6, 0.25), nplus(-15.5, 0.25)][::order]
    found = figures(write(tmp_path / "lu.gds", areas[0] + tie(0, 0) + areas[1]))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_distance_um"] == pytest.approx(15.5, abs=0.01)


# spacing beside wide lines

@pytest.mark.parametrize("gap, count", [(0.20, 1), (0.21, 1), (0.22, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, count):
    found = figures(write(tmp_path / "m1.gds", pair(METAL[1], 0.35, gap, 0.2)))
    assert found["m1_e_violations"] == count
    assert found["wide_space_violations"] == count


@pytest.mark.parametrize("level", [2, 3, 4, 5])
@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.24, 0)])
def test_upper_metal_beside_wide_line(tmp_path, level, gap, count):
    found = figures(write(tmp_path / "mn.gds", pair(METAL[level], 0.5, gap, 0.2)))
    assert found[f"m{level}_e_violations"] == count
    assert found["wide_space_violations"] == count


@pytest.mark.parametrize("layer, width, gap", [
    (METAL[1], 0.3, 0.19),
    (METAL[2], 0.39, 0.22),
    (METAL[2], 0.35, 0.22),
    (METAL[5], 0.39, 0.22),
])
def test_narrow_lines_are_not_counted(tmp_path, layer, width, gap):
    found = figures(write(tmp_path / "narrow.gds", pair(layer, width, gap, width)))
    assert found["wide_space_violations"] == 0


@pytest.mark.parametrize("level", [1, 4])
@pytest.mark.parametrize("run, count", [(1.0, 0), (1.2, 1)])
def test_short_parallel_run_is_not_counted(tmp_path, level, run, count):
    found = figures(write(tmp_path / "run.gds", pair(METAL[level], 0.5, 0.2, 0.2, narrow_length=run)))
    assert found[f"m{level}_e_violations"] == count


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    found = figures(write(tmp_path / "m2.gds", pair(METAL[2], 0.5, 0.2, 0.6)))
    assert found["m2_e_violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_place_reports_its_smallest_gap(tmp_path, order):
    # one narrow line with a jog, 0.20 um from the wide line along one half and 0.21 along the other
    halves = [line(METAL[1], 0.5 + gap, 0.2, 2.5, y=y) for gap, y in zip([0.20, 0.21][::order], [0.0, 2.5])]
    shapes = tie(-30, 0) + nplus(-10, 0) + line(METAL[1], 0, 0.5, 5) + halves[0] + halves[1]
    result = measure(write(tmp_path / "jog.gds", shapes))
    assert result.figures["m1_e_violations"] == 1
    (violation,) = result.violations
    assert "gap of 0.200 um" in violation.text


@pytest.mark.parametrize("level", [1, 3])
@pytest.mark.parametrize("width, gap, length, count", [
    (12.0, 0.5, 20.0, 1),
    (12.0, 0.6, 20.0, 0),
    (10.0, 0.5, 20.0, 0),
    (12.0, 0.5, 10.0, 0),
])
def test_ten_micron_lines(tmp_path, level, width, gap, length, count):
    found = figures(write(tmp_path / "wide.gds", pair(METAL[level], width, gap, width, length=length)))
    assert found[f"m{level}_f_violations"] == count
    assert found[f"m{level}_e_violations"] == 0
    assert found["wide_space_violations"] == count


@pytest.mark.parametrize("gap, count", [(4.5, 1), (5.0, 0)])
def test_topmetal2_beside_wide_line(tmp_path, gap, count):
    found = figures(write(tmp_path / "tm2.gds", pair(TOPMETAL2, 6.0, gap, 6.0, length=60.0)))
    assert found["tm2_br_violations"] == count


# files that cannot be measured

def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="No such file"):
        measure(tmp_path / "none.gds")
    run = subprocess.run([sys.executable, "-m", "sram256.layout_rules", str(tmp_path / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "none.gds" in run.stderr
    assert run.stdout == ""


def test_text_file(tmp_path):
    path = tmp_path / "column.gds"
    path.write_text("column\n")
    with pytest.raises(LayoutError, match="not a GDS file"):
        measure(path)
    assert layout_rules.main([str(path)]) == 1


def test_cut_off_gds(tmp_path):
    whole = clean(tmp_path / "clean.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(LayoutError):
        measure(path)


def test_oasis_file(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("column")
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "column.oas"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="not a GDS file"):
        measure(path)


def test_layout_without_active_area(tmp_path):
    path = write(tmp_path / "metal.gds", line(METAL[1], 0, 0.5, 5))
    with pytest.raises(LayoutError, match="no active area"):
        measure(path)


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name, gap in (("near", 19.0), ("far", 21.0)):
        _fill(layout, layout.create_cell(name), tie(0, 0) + nplus(1 + gap, 0.25))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="2 top cells"):
        measure(path)
    assert figures(path, top="near")["lu_b_violations"] == 0
    assert figures(path, top="far")["lu_b_violations"] == 1
    with pytest.raises(LayoutError, match="no cell named"):
        measure(path, top="column")
    assert layout_rules.main([str(path)]) == 1
    assert layout_rules.main([str(path), "--top", "far"]) == 0


def test_layout_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(LayoutError, match="no top cell"):
        measure(path)
