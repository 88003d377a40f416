"""Known-answer tests of the latch-up tie and wide-line space rules."""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from filtemp.rules import LayoutError, check, load_top

ROOT = Path(__file__).resolve().parents[1]
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
NPN_PITCH = (6.70, 7.11)


def write_gds(folder, name, boxes, cells=(), references=()):
    """Write one top cell of (layer, box) rectangles, with optional references."""
    library = gdstk.Library()
    library.add(*cells)
    top = library.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    top.add(*references)
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1, contact=True, metal=True):
    """Return a p+ Activ box under pSD, contacted in its middle."""
    boxes = [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    if contact:
        boxes.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    if metal:
        boxes.append((METAL1, (x - 0.15, y - 0.15, x + 0.15, y + 0.15)))
    return boxes


def results(path, cell):
    return {result.rule: result for result in check(path, cell, report=lambda line: None)}


def broken(path, cell):
    """Return {rule: violations} of the rules that fail."""
    return {rule: result.violations for rule, result in results(path, cell).items()
            if result.violations}


# LU.b

@pytest.mark.parametrize("gap, fails", [(19.9, False), (20.1, True)])
def test_nplus_at_the_reach_of_a_tie(tmp_path, gap, fails):
    boxes = tie(0, 0, 2, 10) + [(ACTIV, (2 + gap - 0.4, 2, 2 + gap, 8))]
    found = broken(write_gds(tmp_path, "reach", boxes), "reach")
    assert ("LU.b" in found) == fails
    if fails:
        [violation] = found["LU.b"]
        assert violation.value == pytest.approx(gap, abs=0.005)
        assert violation.x == pytest.approx(2 + gap, abs=0.005)


@pytest.mark.parametrize("dx, dy, fails", [
    (14.0, 14.0, False), (14.3, 14.3, True),
    (18.3, 7.6, False), (18.6, 7.7, True),
])
def test_reach_is_euclidean_off_the_axes(tmp_path, dx, dy, fails):
    # 14.3 um along both axes passes a square grow, 22.5 degrees passes an octagon
    boxes = tie(0, 0, 2, 2) + [(ACTIV, (2 + dx - 0.3, 2 + dy - 0.3, 2 + dx, 2 + dy))]
    found = broken(write_gds(tmp_path, "diagonal", boxes), "diagonal")
    assert ("LU.b" in found) == fails
    if fails:
        assert found["LU.b"][0].value == pytest.approx(math.hypot(dx, dy), abs=0.005)


@pytest.mark.parametrize("name, near", [
    ("uncontacted", tie(0, 0, 2, 10, contact=False, metal=False)),
    ("no_metal", tie(0, 0, 2, 10, metal=False)),
    ("no_psd", [box for box in tie(0, 0, 2, 10) if box[0] != PSD]),
    ("in_nwell", tie(0, 0, 2, 10) + [(NWELL, (-1, -1, 3, 11))]),
])
def test_nplus_near_anything_but_a_contacted_tie_fails(tmp_path, name, near):
    boxes = near + [(ACTIV, (5, 2, 6, 8))]
    found = broken(write_gds(tmp_path, name, boxes), name)
    assert list(found) == ["LU.b"]
    assert all(math.isinf(violation.value) for violation in found["LU.b"])


def test_activ_in_nwell_or_under_psd_is_not_nplus(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)),
             (ACTIV, (50, 0, 51, 1)), (PSD, (49.9, -0.1, 51.1, 1.1))]
    assert not broken(write_gds(tmp_path, "wells", boxes), "wells")


@pytest.mark.parametrize("mirror", [1, -1])
def test_farthest_part_of_a_long_nplus_strip_is_reported(tmp_path, mirror):
    # Tie on one side, strip 26 um from it at its far end
    def flip(box):
        x0, y0, x1, y1 = box
        return (min(mirror * x0, mirror * x1), y0, max(mirror * x0, mirror * x1), y1)
    boxes = [(layer, flip(box)) for layer, box in tie(-1, -3, 1, 3)]
    boxes.append((ACTIV, flip((3, -0.5, 27, 0.5))))
    found = broken(write_gds(tmp_path, "strip", boxes), "strip")
    [violation] = found["LU.b"]
    assert violation.value == pytest.approx(26.0, abs=0.005)
    assert violation.x == pytest.approx(27 * mirror, abs=0.005)


@pytest.mark.parametrize("left, right, worst", [(0, 59, None), (0, 64, 24.0), (-20, 59, None)])
def test_nearer_of_two_ties_counts(tmp_path, left, right, worst):
    # N+ from 40 to 41 um, ties 2 um wide
    boxes = tie(left, 0, left + 2, 2) + tie(right, 0, right + 2, 2) + \
        [(ACTIV, (40, 0.5, 41, 1.5))]
    found = broken(write_gds(tmp_path, "two", boxes), "two")
    if worst is None:
        assert not found
    else:
        [violation] = found["LU.b"]
        assert violation.value == pytest.approx(worst, abs=0.005)
        assert violation.x == pytest.approx(40.0, abs=0.005)


# Space beside a wide line

def lines(layer, width, space, run):
    """Return a wide line along x and a 0.2 um line above it over the given run."""
    number = METALS[layer]
    top = width + space
    return [(number, (0, 0, run + 2, width)), (number, (1, top, 1 + run, top + 0.2))]


CASES = [
    ("Metal1", 0.31, 0.21, 1.1, "M1.e"),
    ("Metal1", 0.31, 0.23, 1.1, None),
    ("Metal1", 0.29, 0.21, 1.1, None),
    ("Metal1", 0.31, 0.21, 1.0, None),
    ("Metal1", 0.5, 0.19, 0.8, None),
    ("Metal1", 0.5, 0.19, 5.0, "M1.e"),
    ("Metal1", 0.35, 0.21, 5.0, "M1.e"),
    *[(f"Metal{n}", 0.40, 0.23, 1.1, f"M{n}.e") for n in range(2, 6)],
    *[(f"Metal{n}", 0.40, 0.25, 1.1, None) for n in range(2, 6)],
    *[(f"Metal{n}", 0.40, 0.23, 0.9, None) for n in range(2, 6)],
    *[(f"Metal{n}", 0.35, 0.21, 5.0, None) for n in range(2, 6)],
    *[(f"Metal{n}", 10.2, 0.58, 10.2, f"M{n}.f") for n in range(1, 6)],
    *[(f"Metal{n}", 10.2, 0.62, 10.2, None) for n in range(1, 6)],
    *[(f"Metal{n}", 9.8, 0.58, 10.2, None) for n in range(1, 6)],
    *[(f"Metal{n}", 10.2, 0.58, 9.8, None) for n in range(1, 6)],
    ("TopMetal2", 5.2, 4.9, 50.5, "TM2.bR"),
    ("TopMetal2", 5.2, 5.1, 50.5, None),
    ("TopMetal2", 4.8, 4.9, 50.5, None),
    ("TopMetal2", 5.2, 4.9, 49.5, None),
    ("TopMetal1", 5.2, 4.9, 50.5, None),
    ("Metal5", 5.2, 4.9, 50.5, None),
]


@pytest.mark.parametrize("layer, width, space, run, rule", CASES)
def test_space_beside_a_wide_line(tmp_path, layer, width, space, run, rule):
    found = broken(write_gds(tmp_path, "pair", lines(layer, width, space, run)), "pair")
    assert list(found) == ([rule] if rule else [])
    if rule:
        [violation] = found[rule]
        assert violation.layer == layer
        assert violation.value == pytest.approx(space, abs=0.0005)
        assert violation.x == pytest.approx(1 + run / 2, abs=0.005)
        assert violation.y == pytest.approx(width + space / 2, abs=0.005)


@pytest.mark.parametrize("below, above", [(0.20, 0.21), (0.21, 0.20)])
def test_each_neighbour_is_reported_with_its_own_space(tmp_path, below, above):
    boxes = [(METAL1, (0, 0, 3, 0.4)),
             (METAL1, (0.5, 0.4 + above, 2.5, 0.6 + above)),
             (METAL1, (0.5, -below - 0.2, 2.5, -below))]
    [result] = [result for rule, result in results(write_gds(tmp_path, "both", boxes), "both")
                .items() if rule == "M1.e"]
    spaces = {round(violation.y, 3): round(violation.value, 3) for violation in result.violations}
    assert spaces == {round(0.4 + above / 2, 3): above, round(-below / 2, 3): below}


def test_two_wide_lines_give_one_violation(tmp_path):
    boxes = [(METAL1, (0, 0, 3, 0.4)), (METAL1, (0, 0.61, 3, 1.01))]
    [violation] = broken(write_gds(tmp_path, "wide", boxes), "wide")["M1.e"]
    assert violation.value == pytest.approx(0.21, abs=0.0005)


def test_a_lone_wide_line_with_a_stub_passes(tmp_path):
    boxes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (2, 0.5, 2.2, 3))]
    assert not broken(write_gds(tmp_path, "stub", boxes), "stub")


# Inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file"):
        load_top(tmp_path / "absent.gds", "top")


@pytest.mark.parametrize("content", [b"", b"not a stream file", "truncated"])
def test_unreadable_gds_fails(tmp_path, content):
    if content == "truncated":
        whole = write_gds(tmp_path, "whole", lines("Metal1", 0.5, 0.3, 2)).read_bytes()
        content = whole[:len(whole) // 2]
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    with pytest.raises(LayoutError, match="cannot read as GDS"):
        load_top(path, "top")


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, "present", lines("Metal1", 0.5, 0.3, 2))
    with pytest.raises(LayoutError, match="no cell 'absent'.*present"):
        load_top(path, "absent")


def run_script(*args):
    return subprocess.run([sys.executable, "-m", "filtemp.rules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    failing = write_gds(tmp_path, "failing", lines("Metal2", 0.40, 0.23, 1.1))
    done = run_script(failing, "--cell", "failing")
    assert done.returncode == 1
    assert "M2.e Metal2 at (1.550, 0.515) um" in done.stdout
    assert "M2.e: Metal2 shapes: 2, wider than 0.39 um: 1, violations: 1" in done.stdout
    assert done.stdout.strip().endswith("FAIL: violations: 1 (M2.e)")

    passing = write_gds(tmp_path, "passing", lines("Metal2", 0.40, 0.25, 1.1))
    done = run_script(passing, "--cell", "passing")
    assert done.returncode == 0
    assert "PASS" in done.stdout

    for args, message in [((tmp_path / "absent.gds", "--cell", "x"), "no such GDS file"),
                          ((passing, "--cell", "nokit"), "no cell 'nokit'")]:
        done = run_script(*args)
        assert done.returncode == 2
        assert message in done.stderr


# Kit's npn13G2

needs_kit = pytest.mark.skipif(not KIT_GDS.is_file(),
                               reason=f"no SG13G2 kit at {KIT_GDS} (set PDK_ROOT)")


def kit_npn():
    library = gdstk.read_gds(str(KIT_GDS))
    npn = {cell.name: cell for cell in library.cells}["npn13G2"]
    return npn, [npn, *npn.dependencies(True)]


def ring(left, bottom, right, top, width=1.0):
    """Return a contacted p+ ring around the box, one contact on each side."""
    boxes = []
    for x0, y0, x1, y1 in [(left - width, bottom - width, right + width, bottom),
                           (left - width, top, right + width, top + width),
                           (left - width, bottom, left, top), (right, bottom, right + width, top)]:
        boxes += tie(x0, y0, x1, y1)
    return boxes


def npn_array(folder, count, tied_cells=False, gap=1.0):
    """Write a count x count array of npn13G2 inside a contacted p+ ring at gap um."""
    npn, cells = kit_npn()
    unit = npn
    if tied_cells:
        # Contact each cell's own p+ ring on its bottom side
        unit = gdstk.Cell("npn13G2_tied")
        unit.add(gdstk.Reference(npn))
        unit.add(gdstk.rectangle((-0.08, -2.96), (0.08, -2.80), layer=6, datatype=0))
        unit.add(gdstk.rectangle((-0.2, -3.0), (0.2, -2.76), layer=8, datatype=0))
        cells.append(unit)
    (left, bottom), _ = npn.bounding_box()
    array = gdstk.Reference(unit, (-left, -bottom), columns=count, rows=count,
                            spacing=NPN_PITCH)
    width, height = count * NPN_PITCH[0], count * NPN_PITCH[1]
    boxes = ring(-gap, -gap, width + gap, height + gap) if gap is not None else []
    name = f"npn_{count}x{count}"
    return write_gds(folder, name, boxes, cells=cells, references=[array]), name


@needs_kit
def test_npn13g2_alone_has_no_tie(tmp_path):
    npn, cells = kit_npn()
    path = write_gds(tmp_path, "single", [], cells=cells, references=[gdstk.Reference(npn)])
    assert list(broken(path, "single")) == ["LU.b"]


@needs_kit
def test_npn13g2_beside_a_tie_passes(tmp_path):
    npn, cells = kit_npn()
    path = write_gds(tmp_path, "beside", tie(5, -3, 7, 3), cells=cells,
                     references=[gdstk.Reference(npn)])
    assert not broken(path, "beside")


@needs_kit
@pytest.mark.parametrize("count", [3, 6])
def test_npn13g2_array_up_to_40um_passes(tmp_path, count):
    path, name = npn_array(tmp_path, count)
    assert "LU.b" not in broken(path, name)


def farthest_collectors(count, gap=1.0, step=0.005):
    """Return each collector's largest distance to the ring, on a fine grid."""
    # Collector N+ of npn13G2 relative to the cell's origin
    left, bottom, right, top = -0.925, 0.98, 0.925, 1.28
    inner = (-gap, -gap, count * NPN_PITCH[0] + gap, count * NPN_PITCH[1] + gap)
    farthest = []
    for column in range(count):
        for row in range(count):
            x0 = 3.35 + column * NPN_PITCH[0]
            y0 = 3.33 + row * NPN_PITCH[1]
            xs = [x0 + left + k * step for k in range(round((right - left) / step) + 1)]
            ys = [y0 + bottom + k * step for k in range(round((top - bottom) / step) + 1)]
            farthest.append(max(min(x - inner[0], inner[2] - x, y - inner[1], inner[3] - y)
                                for x in xs for y in ys))
    return farthest


@needs_kit
@pytest.mark.parametrize("count", [7, 12])
def test_npn13g2_array_above_40um_fails(tmp_path, count):
    path, name = npn_array(tmp_path, count)
    violations = broken(path, name)["LU.b"]
    expected = sorted(d for d in farthest_collectors(count) if d > 20.0)
    assert len(violations) == len(expected) > 0
    found = sorted(violation.value for violation in violations)
    assert found == pytest.approx(expected, abs=0.02)


@needs_kit
def test_npn13g2_array_with_contacted_rings_passes(tmp_path):
    path, name = npn_array(tmp_path, 7, tied_cells=True, gap=None)
    assert "LU.b" not in broken(path, name)


# Plot

@needs_kit
def test_plot_of_an_npn13g2_array(tmp_path):
    path, name = npn_array(tmp_path, 3)
    out = tmp_path / "array.png"
    done = subprocess.run([sys.executable, "layout/plot.py", str(path), "--cell", name,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    assert "24.30 x 25.53 um" in done.stdout
    assert out.stat().st_size < 300_000
    assert b"layout/plot.py" in out.read_bytes()
