# ============================================================================
# test_layout.py  GDS of lna_core and lna from the sizing file
# ============================================================================
import re

import klayout.db as db
import pytest

from biarx import cli, design, kit

TOPMETAL2 = (134, 0)



def read(path):
    kit.pcells()
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert cli.main(["layout", "--out", str(folder)]) == 0
    return folder, design.load()


# ----------------------------------------------------------------------------
# Spiral
# ----------------------------------------------------------------------------
def test_spiral_has_the_design_parameters(built):
    folder, data = built
    layout = read(folder / "lna.gds")
    top = layout.top_cell()
    spirals = [layout.cell(instance.cell_index) for instance in top.each_inst()
               if layout.cell(instance.cell_index).is_pcell_variant()
               and layout.cell(instance.cell_index).pcell_declaration().name() == "inductor2"]
    assert len(spirals) == 1
    params = spirals[0].pcell_parameters_by_name()
    spiral = data["l1"]
    assert params["w"] == f"{spiral['w']:g}u"
    assert params["s"] == f"{spiral['s']:g}u"
    assert params["d"] == f"{spiral['d']:g}u"
    assert int(params["nr_r"]) == spiral["nr"]

    # across flats: each turn adds w on both sides, each gap s and one 10 nm grid step
    outer = spiral["d"] + 2 * spiral["nr"] * spiral["w"] + 2 * (spiral["nr"] - 1) * (spiral["s"] + 0.01)
    box = spirals[0].dbbox_per_layer(layout.layer(*TOPMETAL2))
    assert box.width() == pytest.approx(outer, abs=0.005)
    assert box.height() == pytest.approx(outer, abs=0.005)
    assert "lna_core" in [layout.cell(instance.cell_index).name for instance in top.each_inst()]


def test_sizes_follow_the_design(tmp_path):
    original = design.load()["ct2"]["w"]
    pattern = r"(\[ct2\][^\n]*\nw\s*=\s*)[\d.]+(\nl\s*=\s*)[\d.]+"
    text = re.sub(pattern, lambda match: f"{match.group(1)}22.2{match.group(2)}22.2", design.DEFAULT.read_text())
    assert original != 22.2 and "22.2" in text
    sizing = tmp_path / "lna.toml"
    sizing.write_text(text)
    assert cli.main(["layout", "--design", str(sizing), "--out", str(tmp_path)]) == 0
    layout = read(tmp_path / "lna_core.gds")
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(36, 0)))
    sides = sorted({(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())})
    side = round(original * 1000)
    assert (22200, 22200) in sides and (side, side) not in sides


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("content", [None, "[mcg\nw = 320.0\n"])
def test_bad_sizing_file_fails(tmp_path, capsys, content):
    sizing = tmp_path / "lna.toml"
    if content is not None:
        sizing.write_text(content)
    assert cli.main(["layout", "--design", str(sizing), "--out", str(tmp_path / "gds")]) == 1
    assert "biarx:" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# ----------------------------------------------------------------------------
# mcg
# ----------------------------------------------------------------------------
def test_every_mcg_finger_is_contacted_at_both_ends(built):
    folder, data = built
    layout = read(folder / "lna_core.gds")
    cell = layout.cell("lna_core_mcg")

    def region(number):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()

    poly, active, contacts = region(5), region(1), region(6)
    gates = poly & active
    straps = (poly - active).interacting(contacts)
    assert gates.count() == data["mcg"]["ng"]
    assert straps.count() == 2
    for gate in gates.each():
        assert straps.interacting(db.Region(gate).sized(1)).count() == 2


def test_cdec_lies_under_cf2(built):
    folder, _ = built
    layout = read(folder / "lna_core.gds")
    boxes = {layout.cell(instance.cell_index).name: instance.bbox() for instance in layout.top_cell().each_inst()}
    assert boxes["lna_core_cf2"].contains(boxes["lna_core_cdec"].p1)
    assert boxes["lna_core_cf2"].contains(boxes["lna_core_cdec"].p2)


def test_cdec_too_large_for_cf2_fails(tmp_path, capsys):
    text = re.sub(r"(\[cdec\][^\n]*\nw\s*=\s*)[\d.]+(\nl\s*=\s*[\d.]+\nng\s*=\s*)\d+",
                  lambda match: f"{match.group(1)}2600.0{match.group(2)}52", design.DEFAULT.read_text())
    assert "2600.0" in text
    sizing = tmp_path / "lna.toml"
    sizing.write_text(text)
    assert cli.main(["layout", "--design", str(sizing), "--out", str(tmp_path)]) == 1
    assert "does not fit under cf2" in capsys.readouterr().err
