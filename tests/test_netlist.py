# ============================================================================
# test_netlist.py  Schematics written from the sizing file
# ============================================================================
import re

import pytest

from biarx import design, netlist


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "x"]


def test_no_multiplier_on_any_instance():
    data = design.load()
    for cell in netlist.CELLS:
        for words in instances(netlist.render(cell, data)):
            assert not any(re.match(r"m\s*=", word, re.I) for word in words), words


def test_every_mim_unit_is_written_out():
    data = design.load()
    text = netlist.render("lna_core", data)
    units = [words for words in instances(text) if "cap_cmim" in words]
    expected = sum(data[name]["count"] for name, keys in design.SECTIONS.items() if keys is design.MIM)
    assert len(units) == expected


def test_sizes_follow_the_sizing_file():
    data = design.load()
    data["mcg"]["w"] = 160.0
    text = netlist.render("lna_core", data)
    line = next(words for words in instances(text) if words[0] == "xmcg_1")
    assert line[1:6] == ["tank", "gate", "src", "vss", "sg13_lv_nmos"]
    assert f"w={160.0 / data['mcg']['ng']:g}u" in line


@pytest.mark.parametrize("fingers", [32, 7])
def test_mcg_is_one_rf_instance_per_finger(fingers):
    # the RF model adds its fixed gate resistance once per instance
    data = design.load()
    data["mcg"]["ng"] = fingers
    found = [words for words in instances(netlist.render("lna_core", data)) if words[0].startswith("xmcg")]
    assert [words[0] for words in found] == [f"xmcg_{n + 1}" for n in range(fingers)]
    for words in found:
        assert words[1:6] == ["tank", "gate", "src", "vss", "sg13_lv_nmos"]
        assert {"ng=1", "rfmode=1", f"w={data['mcg']['w'] / fingers:g}u"} <= set(words)


def test_top_cell_holds_the_spiral():
    data = design.load()
    text = netlist.render("lna", data)
    line = next(words for words in instances(text) if words[0] == "xl1")
    assert line[1:5] == ["vdd", "tank", "vss", "inductor2"]
    assert f"nr_r={data['l1']['nr']}" in line
