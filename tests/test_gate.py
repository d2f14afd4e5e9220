# ============================================================================
# test_gate.py  Gate resistance of mcg in the RF device model
# ============================================================================
import math

import pytest

from biarx import gate
from conftest import CASES, ROOT

SCHEMATIC = ROOT / "build" / "netlist" / "lna_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


def test_schematic_reads_the_extraction_within_20_percent(tmp_path):
    schematic = gate.resistance(built(SCHEMATIC), tmp_path / "schematic")
    extracted = gate.resistance(built(EXTRACTED), tmp_path / "extracted")
    print(f"gate resistance: schematic {schematic:.3f} ohm, extracted {extracted:.3f} ohm")
    assert schematic == pytest.approx(extracted, rel=0.20)


def test_one_instance_of_all_fingers_reads_far_higher(tmp_path):
    # the model adds its 40 ohm once per instance, so ng = 32 in one line is not mcg as drawn
    extracted = gate.resistance(built(EXTRACTED), tmp_path / "extracted")
    lumped = gate.measure([["xmcg", "tank", "gate", "src", "vss", "sg13_lv_nmos", "w=320u", "l=0.13u", "ng=32",
                            "rfmode=1"]], tmp_path / "lumped").real
    assert lumped > 10 * extracted


def test_known_series_resistor_and_capacitor(tmp_path):
    impedance = gate.measure([["rseries", "gate", "mid", "5"], ["cseries", "mid", "src", "1p"]], tmp_path)
    assert impedance.real == pytest.approx(5.0, rel=1e-3)
    assert impedance.imag == pytest.approx(-1 / (2 * math.pi * gate.FREQUENCY * 1e-12), rel=1e-3)


def test_fingers_of_an_rc_extraction_reduce_to_their_nets():
    text = "\n".join([
        ".subckt lna_core in out tank tune1 tune2 lg vdd vss",
        "X5 tank__label2xt9 gate src__a_1t5 vss__label7xt1 sg13_lv_nmos w=10u l=0.13u",
        "+ rfmode=1",
        "X23 src__a_1t6 gate tank__label2xt3 vss sg13_lv_nmos w=10u l=0.13u rfmode=1",
        "X11 vss tune2 sw2 vss sg13_lv_nmos w=5u l=0.13u",
        ".ends",
    ])
    found = gate.fingers(text)
    assert [words[:5] for words in found] == [["X5", "tank", "gate", "src", "vss"],
                                              ["X23", "src", "gate", "tank", "vss"]]
    assert found[0][-1] == "rfmode=1"


def test_missing_netlist(tmp_path):
    with pytest.raises(gate.GateError, match="no netlist"):
        gate.resistance(tmp_path / "lna_core.spice", tmp_path / "run")


def test_netlist_without_mcg(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text((CASES / "extracted_lna_core.spice").read_text().replace("Xmcg", "*Xmcg"))
    with pytest.raises(gate.GateError, match="no sg13_lv_nmos"):
        gate.resistance(path, tmp_path / "run")


def test_garbled_instance_fails_in_ngspice(tmp_path):
    with pytest.raises(gate.GateError, match="ngspice failed"):
        gate.measure([["xmcg", "tank", "gate", "src", "vss", "sg13_lv_nmos", "w=10u", "l="]], tmp_path)
