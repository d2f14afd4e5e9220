# ============================================================================
# test_pex.py  lna's extracted netlist
# ============================================================================
import pytest

from biarx import design, pex, spiral
from conftest import CASES

CASE = CASES / "extracted_lna_core.spice"
CASE_RC = CASES / "extracted_lna_core_rc.spice"


def test_compose_adds_the_spiral():
    data = design.load()
    text = pex.compose(data, CASE)
    lines = text.splitlines()
    assert ".subckt lna in out tune1 tune2 lg vdd vss" in lines
    assert "xcore in out tank tune1 tune2 lg vdd vss lna_core" in lines
    spiral_line = next(line for line in lines if line.startswith("xl1 "))
    assert spiral_line.split()[1:5] == ["vdd", "tank", "vss", "inductor2"]
    model = spiral.model(data)
    capacitance = sum(float(line.split()[3]) for line in lines if line.startswith("cl1_"))
    assert capacitance == pytest.approx(model["to_substrate"] + model["between"], rel=1e-5)
    assert "Xmcg tank gate src vss sg13_lv_nmos w=320u l=0.13u ng=32" in lines


def test_compose_keeps_the_wire_resistance():
    text = pex.compose(design.load(), CASE_RC)
    core = text[text.index(".subckt lna_core"):text.index(".ends", text.index(".subckt lna_core"))]
    assert core.count("\nRw") == 7
    assert "X5 tank__label2xt9 gate src__a_26246_20578t5 vss__label7xt1 sg13_lv_nmos" in core
    assert "rfmode=1" in core
    assert "xcore in out tank tune1 tune2 lg vdd vss lna_core" in text


def test_missing_extraction(tmp_path):
    with pytest.raises(pex.ExtractionError, match="no extraction"):
        pex.compose(design.load(), tmp_path / "lna_core.spice")


@pytest.mark.parametrize("old, new, message", [
    (".ends", "", "never closed"),
    ("lg vdd vss", "lg vss vdd", "ports"),
    (".subckt lna_core", ".subckt lna_kern", "0 lna_core"),
    ("Xmcg", "*Xmcg", None),
])
def test_garbled_extraction(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "lna_core.spice"
    text = text.replace(old, new)
    if message is None:
        text = text.replace("Xcin", "*Xcin")
        message = "no device"
    path.write_text(text)
    with pytest.raises(pex.ExtractionError, match=message):
        pex.compose(design.load(), path)
