# ============================================================================
# test_layout.py  GDS of lna_core and lna from the sizing file
# ============================================================================
import re

import klayout.db as db
import pytest

from biarx import cli, design, kit, netlist

LABEL = 25
AREA_LIMIT_UM2 = 30000


def ports(name, data):
    line = re.search(rf"^\.subckt {name} (.*)$", netlist.render(name, data), re.M)
    return line[1].split()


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
# Ports
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["lna_core", "lna"])
def test_every_port_is_a_label_on_metal_in_the_top_cell(built, name):
    folder, data = built
    layout = read(folder / f"{name}.gds")
    top = layout.top_cell()
    assert top.name == name

    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if metal.interacting(db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))).count():
                found[text.string] = info.layer
    assert sorted(found) == sorted(ports(name, data))


# ----------------------------------------------------------------------------
# Size and spiral
# ----------------------------------------------------------------------------
def test_core_area_is_within_the_limit(built):
    folder, _ = built
    layout = read(folder / "lna_core.gds")
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() <= AREA_LIMIT_UM2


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
    assert "lna_core" in [layout.cell(instance.cell_index).name for instance in top.each_inst()]


def test_sizes_follow_the_design(tmp_path):
    text = design.DEFAULT.read_text()
    side = design.load()["ct2"]["w"]
    block = re.search(r"^\[ct2\][^\[]*", text, re.M)[0]
    assert side != 22.2
    text = text.replace(block, re.sub(r"^(w|l)(\s*=\s*).*$", r"\g<1>\g<2>22.2", block, flags=re.M))
    sizing = tmp_path / "lna.toml"
    sizing.write_text(text)
    assert cli.main(["layout", "--design", str(sizing), "--out", str(tmp_path)]) == 0
    layout = read(tmp_path / "lna_core.gds")
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(36, 0)))
    sides = sorted({(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())})
    assert (22200, 22200) in sides and (round(side * 1000), round(side * 1000)) not in sides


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
