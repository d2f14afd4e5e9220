# ============================================================================
# test_ties.py  Reach of the substrate ties over every N+ active area (LU.b)
# ============================================================================
import math

import klayout.db as db
import pytest

from biarx import cli, design, kit, ties
from biarx.layout import core
from biarx.layout.draw import new_layout

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)


def um(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def write(path, shapes, cell="lna_core"):
    """A GDS whose one cell holds each (layer, box) of shapes; a tie is Activ and pSD over one box."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, shape in shapes:
        top.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def tie(shape):
    return [(ACTIV, shape), (PSD, shape)]


def nplus(shape):
    return [(ACTIV, shape)]


def judged(path):
    layout = ties.read(path)
    return ties.judge(layout, layout.top_cell())


# ----------------------------------------------------------------------------
# The limit, along an axis and on a diagonal
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("space, held", [(20.0, True), (20.005, False), (19.995, True)])
def test_an_nplus_area_at_the_limit_passes_and_one_grid_step_past_it_fails(tmp_path, space, held):
    # a 1 um tie, then N+ 2 um wide whose far edge lies space to its right
    path = write(tmp_path / "a.gds", tie(box(0, 0, 1, 10)) + nplus(box(space - 1, 0, 1 + space, 10)))
    far, parts = judged(path)
    assert (parts == []) is held
    assert far == pytest.approx(space, abs=ties.RESOLUTION)


@pytest.mark.parametrize("dx, dy, held", [(11.995, 15.995, True), (12.005, 16.005, False),
                                          (15.0, 15.0, False), (13.5, 14.5, True)])
def test_the_reach_is_round_past_a_corner(tmp_path, dx, dy, held):
    # the far corner of the N+ lies dx, dy from the tie's corner; 12, 16 is 20 um, 15, 15 is 21.2 um
    path = write(tmp_path / "a.gds", tie(box(0, 0, 1, 1)) + nplus(box(dx - 1, dy - 1, 1 + dx, 1 + dy)))
    far, parts = judged(path)
    assert (parts == []) is held
    assert far == pytest.approx(math.hypot(dx, dy), abs=ties.RESOLUTION + 0.003)


def test_the_middle_of_a_device_inside_a_ring_is_judged(tmp_path):
    # a ring of ptap 1 um wide, 61 um high inside, around N+ from 3 to 59 um: its middle lies 29.5 um from the ring
    ring = db.Region(box(0, 0, 80, 63)) - db.Region(box(1, 1, 79, 62))
    shapes = [(ACTIV, polygon) for polygon in ring.each()] + [(PSD, polygon) for polygon in ring.each()]
    path = write(tmp_path / "a.gds", shapes + nplus(box(4, 3, 76, 59)))
    far, parts = judged(path)
    # by hand: (62 - 1) / 2 from either side of the ring's inside
    assert far == pytest.approx(30.5, abs=ties.RESOLUTION)
    assert len(parts) == 1
    assert parts[0].center().y == pytest.approx(31.5)


# ----------------------------------------------------------------------------
# The farthest part, in both orders
# ----------------------------------------------------------------------------
def parts_beside_a_tie(path, spaces):
    """A tie 100 um high, and N+ 1 um wide whose far edge lies each of spaces to its right, in that order."""
    shapes = tie(box(0, 0, 1, 100))
    for index, space in enumerate(spaces):
        shapes += nplus(box(space, 40 * index, 1 + space, 40 * index + 2))
    return write(path, shapes)


@pytest.mark.parametrize("order", [(12.0, 18.0), (18.0, 12.0)])
def test_the_farthest_part_is_found_in_either_order(tmp_path, order):
    far, parts = judged(parts_beside_a_tie(tmp_path / "a.gds", order))
    assert far == pytest.approx(18.0, abs=ties.RESOLUTION)
    assert parts == []


@pytest.mark.parametrize("order", [(25.0, 30.0), (30.0, 25.0)])
def test_every_part_out_of_reach_is_listed_in_either_order(tmp_path, order):
    path = parts_beside_a_tie(tmp_path / "a.gds", order)
    far, parts = judged(path)
    assert far == pytest.approx(30.0, abs=ties.RESOLUTION)
    assert len(parts) == 2
    lines, problems = ties.check(path)
    assert len(problems) == 2 and all("beyond 20 um" in problem for problem in problems)


# ----------------------------------------------------------------------------
# Layers, as the kit's deck derives them
# ----------------------------------------------------------------------------
def test_nplus_in_nwell_is_no_part_and_a_tie_in_nwell_is_no_tie(tmp_path):
    far_in_well = write(tmp_path / "a.gds", tie(box(0, 0, 1, 1)) + nplus(box(50, 0, 52, 2))
                        + [(NWELL, box(48, -2, 54, 4))])
    assert judged(far_in_well)[1] == []
    tie_in_well = write(tmp_path / "b.gds", tie(box(0, 0, 1, 1)) + [(NWELL, box(-1, -1, 2, 2))]
                        + nplus(box(10, 0, 12, 2)))
    assert judged(tie_in_well)[0] is None


def test_blocked_areas_are_no_parts_and_no_ties(tmp_path):
    blocked = write(tmp_path / "a.gds", tie(box(0, 0, 1, 1)) + nplus(box(50, 0, 52, 2))
                    + [(NSD_BLOCK, box(49, -1, 53, 3))])
    assert judged(blocked)[1] == []
    no_well = write(tmp_path / "b.gds", tie(box(0, 0, 1, 1)) + [(PWELL_BLOCK, box(-1, -1, 2, 2))]
                    + nplus(box(10, 0, 12, 2)))
    assert judged(no_well)[0] is None


def test_the_swept_ties_equal_klayouts_minkowski_sum():
    # a ring with a hole and a slanted piece, against klayout.db's own sum with the same disc
    shapes = db.Region(box(0, 0, 40, 30)) - db.Region(box(2, 2, 38, 28))
    shapes.insert(db.Polygon([db.Point(60000, 0), db.Point(70000, 5000), db.Point(66000, 13000)]))
    radius = 20000
    ours = ties.grown(shapes.merged(), radius)
    theirs = shapes.merged().minkowski_sum(ties.disc(radius)).merged()
    assert (ours ^ theirs).area() <= 1e-6 * theirs.area()


def test_the_disc_stays_inside_its_circle_within_3_nm():
    corners = list(ties.disc(20000).each_point_hull())
    assert all(math.hypot(point.x, point.y) <= 20000 for point in corners)
    least = min(abs(a.x * b.y - b.x * a.y) / math.hypot(b.x - a.x, b.y - a.y)
                for a, b in zip(corners, corners[1:] + corners[:1]))
    assert 20000 - 3 < least < 20000


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_nplus_without_any_tie_fails(tmp_path):
    lines, problems = ties.check(write(tmp_path / "a.gds", nplus(box(0, 0, 2, 2))))
    assert lines == [] and problems and "no substrate tie" in problems[0]


def test_a_missing_garbled_empty_or_cell_less_gds_fails(tmp_path):
    with pytest.raises(ties.TieError, match="does not exist"):
        ties.check(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(ties.TieError, match="can't be read"):
        ties.check(garbled)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(ties.TieError):
        ties.check(empty)
    bare = tmp_path / "bare.gds"
    layout = db.Layout()
    layout.write(str(bare))
    with pytest.raises(ties.TieError, match="holds no cell"):
        ties.check(bare)


def test_the_command_fails_on_a_part_out_of_reach(tmp_path, capsys):
    path = write(tmp_path / "a.gds", tie(box(0, 0, 1, 10)) + nplus(box(21.005, 0, 23, 10)))
    assert cli.main(["ties", str(path)]) == 1
    captured = capsys.readouterr()
    assert "lies beyond 20 um of every substrate tie" in captured.out
    assert "out of reach" in captured.err


# ----------------------------------------------------------------------------
# cdec as the layout draws it
# ----------------------------------------------------------------------------
def cdec_cell(tmp_path, rows):
    """cdec of the committed sizing, alone with its ring, its fingers in rows of the same height as drawn."""
    kit.pcells()
    layout = new_layout()
    entry = design.load()["cdec"]
    entry = dict(entry, ng=entry["ng"] * rows // core.CDEC_ROWS)
    macro = core.transistor(layout, "lna_core_cdec", "nmos", entry, "s", frame=True, rows=rows)
    path = tmp_path / f"cdec_{rows}.gds"
    macro.canvas.cell.write(str(path))
    return path


def test_cdec_in_its_rows_passes_and_in_one_row_of_fingers_twice_as_long_fails(tmp_path):
    # one row of 26 fingers of 50 um, the same width, fails in its middle
    far, parts = judged(cdec_cell(tmp_path, core.CDEC_ROWS))
    assert parts == [] and far < ties.REACH
    far, parts = judged(cdec_cell(tmp_path, 1))
    assert parts and far > ties.REACH


def test_cdec_with_an_odd_finger_count_fails():
    kit.pcells()
    entry = dict(design.load()["cdec"], ng=51)
    with pytest.raises(design.DesignError, match="do not split into 2 rows"):
        core.transistor(new_layout(), "lna_core_cdec", "nmos", entry, "s", frame=True, rows=core.CDEC_ROWS)
