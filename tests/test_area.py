# ============================================================================
# test_area.py  Area estimate of lna_core against the drawn layout
# ============================================================================
import copy

import klayout.db as db
import pytest

from biarx import area, cli, design
from conftest import CASES

CASE = CASES / "sizing"
TOLERANCE = 0.15


def drawn(path, folder):
    """Bounding-box area (um2) of lna_core as `biarx layout` draws it from a sizing file."""
    assert cli.main(["layout", "--design", str(path), "--out", str(folder)]) == 0
    layout = db.Layout()
    layout.read(str(folder / "lna_core.gds"))
    cell = layout.cell("lna_core")
    assert cell is not None
    box = cell.bbox()
    return box.width() * box.height() * layout.dbu ** 2


@pytest.mark.parametrize("path", [design.DEFAULT, CASE / "area_small.toml", CASE / "area_large.toml"],
                         ids=["committed", "small", "large"])
def test_estimate_within_tolerance_of_the_drawn_layout(path, tmp_path):
    estimate = area.estimate(design.load(path))
    assert estimate == pytest.approx(drawn(path, tmp_path), rel=TOLERANCE)


def test_committed_estimate_equals_the_first_cut():
    # the drawn first cut is 166.58 um by 150.8 um
    assert area.estimate(design.load()) == pytest.approx(166.58 * 150.8, rel=1e-3)


def test_either_mcg_or_the_row_sets_the_right_edge():
    small, large = (design.load(CASE / name) for name in ("area_small.toml", "area_large.toml"))

    # the small case's row reaches past its mcg, so one finger less moves nothing
    narrower = copy.deepcopy(small)
    narrower["mcg"].update(w=150.0, ng=15)
    assert area.placed(narrower)[0] == pytest.approx(area.placed(small)[0])

    # the large case's mcg reaches past its row, so one finger less takes one pitch (L + 0.38 um)
    narrower = copy.deepcopy(large)
    narrower["mcg"].update(w=470.0, ng=47)
    assert area.placed(large)[0] - area.placed(narrower)[0] == pytest.approx(0.35 + 0.38)


def test_mim_footprint_by_hand():
    # two units of 50 um, 0.6 um of Metal5 round each
    assert area.mim({"cin": {"w": 50.0, "l": 50.0, "count": 2}}, "cin") == pytest.approx((102.4, 51.2))


def test_cdec_too_large_for_cf2_fails_like_the_layout(tmp_path):
    data = copy.deepcopy(design.load())
    data["cdec"].update(w=2000.0, ng=40)
    assert area.cdec_overflow(data) > 0
    with pytest.raises(area.AreaError, match="cdec does not fit"):
        area.estimate(data)


def test_cdec_in_two_rows_by_hand():
    # 26 pitches of 4 + 0.38 um beside the frame, and two rows of 25 um fingers with the
    # 2.2 um tie row between them under the frame's 9.72 um; the layout draws 122.64 by 61.92 um
    width, height = area.framed(design.load(), "cdec", 2)
    assert width == pytest.approx(area.FRAMED_SIDE + 0.6 * 2 - 0.3 * 2 + 26 * 4.38)
    assert height == pytest.approx(2 * 25.0 + 2.2 + 9.72)
    assert (width, height) == pytest.approx((122.64, 61.92))


def test_cdec_fingers_that_do_not_split_into_its_rows_fail():
    data = copy.deepcopy(design.load())
    data["cdec"].update(ng=51)
    with pytest.raises(area.AreaError, match="does not split into 2 rows"):
        area.estimate(data)


def test_missing_sizing_fails():
    with pytest.raises(design.DesignError, match="no sizing file"):
        design.load(CASE / "missing.toml")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("cf2"),
    lambda data: data["mcg"].update(w=-320.0),
    lambda data: data["cin"].update(count=1.5),
    lambda data: data["rb"].update(l="6.2"),
    lambda data: data["mhg"].update(ng=float("nan")),
], ids=["no cf2", "negative width", "part of a unit", "text", "nan"])
def test_garbled_sizing_fails(change):
    data = copy.deepcopy(design.load())
    change(data)
    with pytest.raises(area.AreaError):
        area.estimate(data)
