# ============================================================================
# test_model.py  Extended small-signal model of lna_core
# ============================================================================
import math

import pytest

from biarx import design, model
from conftest import CASES

KT0 = 4 * model.BOLTZMANN * model.T0


# ----------------------------------------------------------------------------
# Nodal analysis against hand figures
# ----------------------------------------------------------------------------
def divider():
    """Rs into R1 (100 ohm) to out, R2 (100 ohm) from out to ground, every resistor at 290 K."""
    net = model.Circuit()
    net.resistor("in", "0", model.RS, "source", model.T0)
    net.resistor("in", "out", 100.0, "r1", model.T0)
    net.resistor("out", "0", 100.0, "r2", model.T0)
    return net


def test_divider_gain_reflection_and_noise_by_hand():
    figures = model.point(divider(), 1e9)
    # v(out)/v(in) = 100/200; Zin = 200 ohm, S11 = 150/250
    assert figures["gain"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert figures["s11"] == pytest.approx(20 * math.log10(0.6), abs=1e-9)
    assert figures["zin"] == pytest.approx(200.0, rel=1e-9)
    # at out: the source 50 x (100/250)^2 = 8, R1 100 x 0.16 = 16, R2 seen across 100 || 150 = 60: 60^2/100 = 36
    assert figures["f"] == pytest.approx((8 + 16 + 36) / 8, rel=1e-9)
    assert figures["shares"]["r2"] == pytest.approx(36 / 60, rel=1e-9)


def common_gate(rb=None, load=400.0, gm=0.04, gmb=0.004, gds=0.002, gamma=0.9, alpha=None):
    """Rs into the source of a CG device with a resistive drain load, and rb to ground where given."""
    net = model.Circuit()
    net.resistor("in", "0", model.RS, "source", model.T0)
    if rb is not None:
        net.resistor("in", "0", rb, "rb", model.T0)
    gate = "0"
    if alpha is not None:
        # an ideal divider from the drain through a voltage-controlled source at the gate
        gate = "g"
        net.vccs("0", "g", "out", "0", alpha)
        net.resistor("g", "0", 1.0)
    net.vccs("out", "in", gate, "in", gm)
    net.vccs("out", "in", "0", "in", gmb)
    net.resistor("out", "in", 1 / gds)
    net.noise("mcg", "out", "in", KT0 * gamma * gm)
    net.resistor("out", "0", load)
    return net


def test_input_impedance_follows_zdev():
    for alpha in (0.0, 0.05):
        zin = model.point(common_gate(alpha=alpha), 1e9)["zin"]
        expected = model.device_impedance(0.04, 0.004, 0.002, alpha, 400.0)
        assert zin == pytest.approx(expected, rel=1e-9)
    # by hand: (1 + (0.05 x 0.04 + 0.002) 400) / 0.046 = 2.6 / 0.046
    assert model.device_impedance(0.04, 0.004, 0.002, 0.05, 400.0) == pytest.approx(2.6 / 0.046, rel=1e-12)


def test_feedback_factor_by_hand():
    # (37.5 + 3) / (37.5 + 3 + 11274 + 200 + 10) fF
    assert model.feedback_factor(37.5, 3.0, 11274.0, 200.0, 10.0) == pytest.approx(40.5 / 11524.5, rel=1e-12)


def test_rb_loads_the_device_noise_by_one_plus_rs_over_rb_squared():
    ratios = []
    for rb in (200.0, None):
        shares = model.point(common_gate(rb=rb), 1e9)["shares"]
        ratios.append(shares["mcg"] / shares["source"])
    assert ratios[0] / ratios[1] == pytest.approx((1 + model.RS / 200.0) ** 2, rel=1e-9)


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------
def test_wiring_merges_pieces_and_ground_nets(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text("* case\nC1 tank__a1 vss__b2 1e-15\nC2 vdd__x tank 2e-15\nC3 gate__q tank__r 3e-15\n"
                    "C4 tank gate 4e-15\nC5 vdd vss 9e-15\nR1 tank__a1 tank 1\n")
    pairs = model.wiring(path)
    assert pairs[("0", "tank")] == pytest.approx(3e-15)
    assert pairs[("gate", "tank")] == pytest.approx(7e-15)
    assert len(pairs) == 2


@pytest.mark.parametrize("text", ["C1 tank vss\n", "C1 tank vss 1x\n", "C1 tank vss -1e-15\n", "R1 tank vss 1\n"])
def test_wiring_fails_on_a_garbled_or_empty_extraction(tmp_path, text):
    path = tmp_path / "a.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.wiring(path)


def test_wiring_fails_on_a_missing_extraction(tmp_path):
    with pytest.raises(model.ModelError, match="no extracted netlist"):
        model.wiring(tmp_path / "missing.spice")


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False])
def test_band_takes_the_worst_point_in_either_order(monkeypatch, rising):
    steps = list(range(model.POINTS)) if rising else list(range(model.POINTS))[::-1]
    figures = iter([{"gain": 10.0 + step, "s11": -20.0 + step, "f": 2.0 + step, "shares": {}, "zin": 50.0}
                    for step in steps])
    monkeypatch.setattr(model, "circuit", lambda *args, **kwargs: (None, {}))
    monkeypatch.setattr(model, "point", lambda net, frequency: next(figures))
    result = model.band(design.load(), "tt", "21")
    assert result["gain"] == 10.0
    assert result["s11"] == -20.0 + model.POINTS - 1
    assert result["nf"] == pytest.approx(10 * math.log10(2.0 + model.POINTS - 1))


@pytest.mark.parametrize("order", [("18", "21", "24"), ("24", "21", "18")])
def test_idd_takes_the_greatest_band_in_either_order(monkeypatch, order):
    currents = {band: 1e-3 * (index + 1) for index, band in enumerate(order)}
    monkeypatch.setattr(model, "band", lambda data, corner, name, **kwargs: {
        "gain": 0.0, "nf": 0.0, "s11": 0.0, "centre": {"gain": 0.0}})
    monkeypatch.setattr(model, "idd", lambda data, corner, name, paths=None: currents[name])
    figures = model.evaluate(design.load(), ["tt"])
    assert figures["tt"]["idd_ma"] == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# The committed design
# ----------------------------------------------------------------------------
def test_scaled_keeps_each_finger_gate_resistance_and_takes_the_view():
    point = {name: 1.0 + index for index, name in enumerate(model.devices.COLUMNS)}
    layout = model.scaled(point, 4)
    schematic = model.scaled(point, 4, "schematic")
    assert layout["rg"] == point["rg"] / 4 and layout["rgate"] == point["rgate"] / 4
    assert layout["gm"] == 4 * point["gm"] and layout["gamma"] == point["gamma"]
    assert layout["cgd"] == 4 * point["cgd"] and schematic["cgd"] == 4 * point["cgd_sch"]
    with pytest.raises(model.ModelError, match="no view 'extracted'"):
        model.scaled(point, 4, "extracted")


@pytest.mark.parametrize("width, message", [(1.99, "w = 1.99e-06 is outside the grid"),
                                            (10.01, "w = 1.001e-05 is outside the grid")])
def test_finger_outside_the_width_axis(width, message):
    data = design.load()
    data["mcg"].update(w=width * data["mcg"]["ng"])
    with pytest.raises(model.ModelError, match=f"mcg at tt: {message}"):
        model.bias(data, "tt", {})


@pytest.mark.parametrize("fingers", [7, 66])
def test_switch_outside_the_finger_axis(fingers):
    data = design.load()
    data["mt1"].update(ng=fingers, w=5.0 * fingers)
    with pytest.raises(model.ModelError, match=f"mt1 at tt: ng = {fingers} is outside the table"):
        model.switch(data, "mt1", "tt", True)


def test_bias_carries_the_current_that_rb_sets():
    data = design.load()
    device = model.bias(data, "tt", data["paths"])
    rb = device["rb"] + data["paths"]["rb return"]
    assert device["id"] == pytest.approx(device["vs"] / rb, rel=1e-5)
    assert 0.3 < device["vs"] < 0.9


def test_design_figures_are_plausible():
    data = design.load()
    parasitics = model.wiring(CASES / "extracted_lna_core_rc.spice")
    result = model.band(data, "tt", "21", parasitics=parasitics)
    assert 10 < result["gain"] < 25 and result["s11"] < -5 and 1 < result["nf"] < 8


def test_peak_of_a_parallel_tank_by_hand(monkeypatch):
    # 5 nH with 1.5 pF peaks at 1 / (2 pi sqrt(7.5e-21)) = 1.8378 GHz
    net = model.Circuit()
    net.resistor("in", "0", model.RS, "source", model.T0)
    net.resistor("in", "out", 1000.0)
    net.inductor("out", "0", 5e-9)
    net.capacitor("out", "0", 1.5e-12)
    net.resistor("out", "0", 2000.0)
    monkeypatch.setattr(model, "circuit", lambda *args, **kwargs: (net, {}))
    frequency, _ = model.peak(design.load(), "tt", "18", step=0.5e6)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(7.5e-21)), abs=1e6)


@pytest.mark.parametrize("name, drain", [("mt1", "vdd"), ("mlg", "vdd"), ("mhg", 0.0)])
def test_a_switch_off_takes_its_own_bias(name, drain):
    data = design.load()
    entry = data[name]
    vdd = model.passives.CORNERS["ss_hot"].vdd
    point = model.table(model.SWITCHES[name], "ss_hot").off_at(
        entry["w"] / entry["ng"] * 1e-6, entry["l"] * 1e-6, vdd if drain == "vdd" else drain, int(entry["ng"]))
    values = model.switch(data, name, "ss_hot", False)
    assert values["cdb"] + values["cgd"] == pytest.approx(point["cdd"] * entry["ng"], rel=1e-12)
    assert values["csb"] + values["cgs"] == pytest.approx(point["css"] * entry["ng"], rel=1e-12)


@pytest.mark.parametrize("view, suffix", [("layout", ""), ("schematic", "_sch")])
def test_mcg_nodes_hold_the_tables_node_capacitances(view, suffix):
    data = design.load()
    device = model.bias(data, "tt", {}, view=view)
    entry = data["mcg"]
    point = model.table("nmos_rf", "tt").at(entry["w"] / entry["ng"] * 1e-6, entry["l"] * 1e-6, device["vgs"],
                                           1.2 - device["vs"], device["vs"])
    assert device["csb"] + device["cgs"] == pytest.approx(point["css" + suffix] * entry["ng"], rel=1e-9)
    assert device["cdb"] + device["cgd"] == pytest.approx(point["cdd" + suffix] * entry["ng"], rel=1e-9)
