# ============================================================================
# test_pins.py  Pins at the cell's edge on wide metal
# ============================================================================
import klayout.db as db
import pytest

from biarx import cli, pins
from biarx.layout.draw import LAYERS, PIN, TEXT

SIDE = 100.0                    # um, the test cell's outline
NAMES = pins.PINS["lna_core"]


def um(value):
    return round(value * 1000)


def write(path, cell="lna_core", boxes=None, skip_pin=(), skip_label=(), skip_metal=()):
    """A cell whose outline is a Metal1 square, with a Metal5 pin for each name in boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, um(SIDE), um(SIDE)))
    metal, pin, text = (layout.layer(LAYERS["Metal5"][0], datatype) for datatype in (0, PIN, TEXT))
    for name, (left, bottom, right, top_) in (boxes or default()).items():
        box = db.Box(um(left), um(bottom), um(right), um(top_))
        if name not in skip_metal:
            top.shapes(metal).insert(box)
        if name not in skip_pin:
            top.shapes(pin).insert(box)
        if name not in skip_label:
            top.shapes(text).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
    layout.write(str(path))
    return path


def default():
    """One 2 by 4 um pin per name, spread over the four edges."""
    boxes = {}
    for index, name in enumerate(NAMES):
        at = 10.0 + 10.0 * (index // 4)
        boxes[name] = [(0.0, at, 4.0, at + 2.0), (SIDE - 4.0, at, SIDE, at + 2.0),
                       (at, 0.0, at + 2.0, 4.0), (at, SIDE - 4.0, at + 2.0, SIDE)][index % 4]
    return boxes


def test_pins_on_every_edge_pass(tmp_path):
    assert pins.check(write(tmp_path / "a.gds")) == []


@pytest.mark.parametrize("side", range(4))
def test_a_pin_one_grid_step_inside_an_edge_fails(tmp_path, side):
    boxes = default()
    name = NAMES[side]
    left, bottom, right, top = boxes[name]
    step = 0.005
    boxes[name] = [(left + step, bottom, right + step, top), (left - step, bottom, right - step, top),
                   (left, bottom + step, right, top + step), (left, bottom - step, right, top - step)][side]
    [problem] = pins.check(write(tmp_path / "a.gds", boxes=boxes))
    assert f"pin {name} lies 0.005 um inside" in problem


@pytest.mark.parametrize("narrow", ["width", "height"])
def test_a_pin_one_grid_step_under_2_um_fails(tmp_path, narrow):
    boxes = default()
    left, bottom, right, top = boxes["in"]
    assert (right - left, top - bottom) == (4.0, 2.0)
    boxes["in"] = (left, bottom, right, top - 0.005) if narrow == "height" else (left, bottom, left + 1.995, top + 2.0)
    [problem] = pins.check(write(tmp_path / "a.gds", boxes=boxes))
    assert "pin in is 1.995 um wide" in problem


@pytest.mark.parametrize("skip, words", [("skip_pin", "no Metal5 pin shape"), ("skip_label", "has no label"),
                                         ("skip_metal", "not covered by Metal5")])
def test_a_pin_without_its_shape_label_or_metal_fails(tmp_path, skip, words):
    [problem] = pins.check(write(tmp_path / "a.gds", **{skip: ("vss",)}))
    assert "pin vss" in problem and words in problem


@pytest.mark.parametrize("pin, label", [("in", "in2"), ("tune1", "tune10")])
def test_a_label_that_only_begins_with_the_pin_name_fails(tmp_path, pin, label):
    boxes = default()
    boxes[label] = boxes.pop(pin)
    assert pins.check(write(tmp_path / "a.gds", boxes=boxes)) == [f"lna_core: pin {pin} has no label"]


def test_a_missing_pin_of_lna_fails(tmp_path):
    boxes = {name: box for name, box in default().items() if name != "tank"}
    assert pins.check(write(tmp_path / "a.gds", cell="lna", boxes=boxes)) == []
    boxes.pop("lg")
    assert pins.check(write(tmp_path / "b.gds", cell="lna", boxes=boxes)) == ["lna: pin lg has no label"]


def test_an_unknown_top_cell_fails(tmp_path):
    with pytest.raises(pins.PinError, match="not one of"):
        pins.check(write(tmp_path / "a.gds", cell="nokit_core"))


def test_a_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(pins.PinError, match="does not exist"):
        pins.check(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(pins.PinError, match="can't be read"):
        pins.check(garbled)
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(pins.PinError):
        pins.check(empty)


def test_the_built_cells_pass(tmp_path, capsys):
    assert cli.main(["layout", "--out", str(tmp_path)]) == 0
    assert cli.main(["pins", str(tmp_path / "lna_core.gds"), str(tmp_path / "lna.gds")]) == 0
    assert "every pin at its cell's edge" in capsys.readouterr().out


def test_the_command_fails_on_a_fault(tmp_path, capsys):
    path = write(tmp_path / "a.gds", skip_pin=("out",))
    assert cli.main(["pins", str(path)]) == 1
    assert "pin out has no Metal5 pin shape" in capsys.readouterr().out
