# ============================================================================
# test_closed.py  Closed-form noise factor against the nodal solution
# ============================================================================
import copy
import math
import tomllib

import numpy
import pytest
import sympy

from biarx import ROOT, closed, equations, model, passives
from biarx.equations import Rp, Rs, T, T0, Ycgs, Ysrc, Zs, gamma, gds, gm, gmb, gt, rb
from biarx.model import BOLTZMANN, Circuit

KELVIN = 358.15
FREQUENCY = 1.8e9
OMEGA = 2 * math.pi * FREQUENCY
DEVICE = {"gm": 0.045, "gmb": 0.006, "gds": 0.004, "gamma": 0.85}
RB = 170.0


def is_zero(expression):
    return sympy.simplify(expression) == 0


# ----------------------------------------------------------------------------
# The paper's forms
# ----------------------------------------------------------------------------
def test_real_source_gives_the_architecture_form():
    real = {Zs: Rs, Ysrc: 1 / Rs + 1 / rb, Ycgs: 0}
    bracket = (equations.rb_term_expression() + equations.channel_term_expression()).subs(real).subs(gt, gm + gmb + gds)
    extended = equations.extended_noise_factor_expression(extra=0) - 1
    assert is_zero(bracket - extended)

    tank = equations.tank_term_expression().subs(real)
    assert is_zero(tank - T / T0 * Rs / Rp * (1 + (1 + Rs / rb) / (gt * Rs)) ** 2)


def test_plain_stage_gives_equation_1():
    plain = {Zs: Rs, Ysrc: 1 / Rs, gt: gm, T: T0, Ycgs: 0}
    found = 1 + (equations.channel_term_expression() + equations.tank_term_expression()).subs(plain)
    assert is_zero(found - equations.plain_noise_factor_expression())


# ----------------------------------------------------------------------------
# Small networks where the closed form is exact
# ----------------------------------------------------------------------------
def device_circuit(gamma_value=DEVICE["gamma"], feedback=None):
    """Rs and rb at the source node in, mcg without capacitance, its drain d; returns the circuit and the gate."""
    net = Circuit()
    net.resistor("in", "0", model.RS, "source", model.T0)
    net.resistor("in", "0", RB, "rb", KELVIN)
    gate = "0"
    if feedback:
        upper, lower, bias = feedback
        gate = "g"
        net.capacitor("d", gate, upper)
        net.capacitor(gate, "0", lower)
        net.resistor(gate, "0", bias, "bias", KELVIN)
    net.vccs("d", "in", gate, "in", DEVICE["gm"])
    net.vccs("d", "in", "0", "in", DEVICE["gmb"])
    net.resistor("d", "in", 1 / DEVICE["gds"])
    net.noise("mcg", "d", "in", 4 * BOLTZMANN * KELVIN * gamma_value * DEVICE["gm"])
    return net


def closed_inputs(rp, gamma_value=DEVICE["gamma"], **given):
    gt_value = DEVICE["gm"] + DEVICE["gmb"] + DEVICE["gds"]
    values = {"Rs": model.RS, "Zs": model.RS, "Ysrc": 1 / model.RS + 1 / RB, "gm": DEVICE["gm"], "gt": gt_value,
              "gamma": gamma_value, "rb": RB, "rgate": 0.0, "rbias": math.inf, "Zgate": 0.0, "Rp": rp, "Rn": 0.0,
              "Zhg": 1.0, "Zo": 1e3, "Av": 1.0, "Rseries": 0.0, "Ycgs": 0.0, "Ycgd": 0.0, "Ycgb": 0.0, "Ycf1": 0.0,
              "Ycf2": 0.0, "T": KELVIN, "T0": model.T0}
    values.update(given)
    return values


def nodal_db(net, output="d"):
    net.node("out")
    if output != "out":
        net.resistor(output, "out", model.SHORT)
    return 10 * math.log10(model.point(net, FREQUENCY)["f"])


def closed_db(values):
    return 10 * math.log10(equations.closed_noise_factor(**values))


def test_resistive_tank():
    net = device_circuit()
    net.resistor("d", "0", 400.0, "tank", KELVIN)
    assert closed_db(closed_inputs(400.0)) == pytest.approx(nodal_db(net), abs=0.01)


@pytest.mark.parametrize("frequency_ratio", [0.97, 1.0, 1.04])
def test_lossy_inductor_and_capacitor(frequency_ratio):
    inductance, series = 5e-9, 12.0
    capacitance = 1 / ((OMEGA * frequency_ratio) ** 2 * inductance)
    net = device_circuit()
    net.inductor("d", "mid", inductance)
    net.resistor("mid", "0", series, "tank", KELVIN)
    net.capacitor("d", "0", capacitance)
    admittance = 1 / (series + 1j * OMEGA * inductance) + 1j * OMEGA * capacitance
    rp = equations.drain_resistance({"spiral": admittance.real})
    assert rp == pytest.approx((series ** 2 + (OMEGA * inductance) ** 2) / series, rel=1e-12)
    assert closed_db(closed_inputs(rp)) == pytest.approx(nodal_db(net), abs=0.01)


def test_rb_alone():
    net = device_circuit(gamma_value=0.0)
    net.capacitor("d", "0", 1e-12)
    found = closed_db(closed_inputs(math.inf, gamma_value=0.0))
    assert found == pytest.approx(nodal_db(net), abs=0.01)
    assert found == pytest.approx(10 * math.log10(1 + KELVIN / model.T0 * model.RS / RB), abs=1e-9)


def test_feedback_and_a_series_source_at_out():
    upper, lower, bias, tank, series, load = 60e-15, 6e-12, 20e3, 300.0, 35.0, 100e-15
    net = device_circuit(feedback=(upper, lower, bias))
    net.resistor("d", "0", tank, "tank", KELVIN)
    net.resistor("d", "out", series, "mhg", KELVIN)
    net.capacitor("out", "0", load)

    y_upper, y_lower = 1j * OMEGA * upper, 1j * OMEGA * lower
    zgate = 1 / (y_upper + y_lower + 1 / bias)
    zo = 1 / (1j * OMEGA * load)
    ysrc = 1 / model.RS + 1 / RB
    gt_value = DEVICE["gm"] + DEVICE["gmb"] + DEVICE["gds"]
    yt = 1 / tank + 1 / (series + zo)
    gain = equations.drain_gain(model.RS, ysrc, gt_value, DEVICE["gm"], DEVICE["gds"], 0.0, y_upper, 0.0, zgate, yt)
    values = closed_inputs(tank, rbias=bias, Zgate=zgate, Rn=series, Zhg=series, Zo=zo, Av=gain * zo / (series + zo),
                           Ycf1=y_upper, Ycf2=y_lower)
    assert closed_db(values) == pytest.approx(nodal_db(net, "out"), abs=0.01)

    # the gain itself, as the nodal solution gives it from the source voltage
    driven = model.solve(net, OMEGA, {"in": 1 / model.RS})
    assert abs(values["Av"]) == pytest.approx(abs(driven["out"]), rel=1e-6)


# ----------------------------------------------------------------------------
# Small network with Cgs between the gate and the source
# ----------------------------------------------------------------------------
# mcg near the committed design at tt, with a complex Zhg and a lossy Zo
SMALL = {
    "cin": 7.5e-12, "Rseries": 0.46, "rb": 170.0, "csb": 105e-15,
    "gm": 0.045, "gmb": 0.0036, "gds": 0.0032, "gamma": 0.85,
    "cgs": 203e-15, "cgd": 94e-15, "cgb": 12e-15, "cdb": 100e-15, "rgate": 2.9, "rg": 3.4,
    "rbias": 26e3, "cf1": 38e-15, "cf1 series": 2.9, "cf2 series": 0.25,
    "inductance": 5.5e-9, "spiral series": 13.8, "bank": 0.75e-12, "bank series": 1.2,
    "channel": 35.0, "excess": 1.9, "c1": 0.6e-12, "c1 series": 1.1, "Chg": 42e-15,
    "rout": 4e3, "c2": 0.7e-12, "c2 series": 0.9,
}
LINK = 1e-4                 # ohm, mcg's gate resistance where the closed form takes it as no impedance
DRAIN = 0.661               # ohm, the drain path that the closed form leaves out
# the nodal groups of each term of the closed form
GROUPS = {"series": ("series",), "rb": ("rb",), "channel": ("channel",), "gate": ("gate",), "bias": ("bias",),
          "tank": ("tank", "load"), "out": ("out",)}


def cf2_ends():
    """cf2's capacitance and plate resistance at tt at both ends of the sizing's square unit side."""
    sizing = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())["variables"]["cf2"]
    count = model.load()["cf2"]["count"]
    return {f"{side:g} um": passives.mim({"w": side, "l": side, "count": count}, "tt")
            for side in (sizing["low"], sizing["high"])}


CF2 = cf2_ends()


def small_network(cf2, plate, drawn=False):
    """The network element by element; drawn gives mcg's gate resistance its impedance and adds the drain path."""
    value = SMALL
    net = Circuit()

    # source
    net.resistor("in", "0", model.RS, "source", model.T0)
    net.resistor("in", "cin", value["Rseries"], "series", KELVIN)
    net.capacitor("cin", "s", value["cin"])
    net.resistor("s", "0", value["rb"], "rb", KELVIN)
    net.capacitor("s", "0", value["csb"])

    # mcg, its gate resistance between the divider at g and its capacitances at gi
    link = value["rg"] if drawn else LINK
    net.resistor("g", "gi", link)
    net.noise("gate", "g", "gi", 4 * BOLTZMANN * KELVIN * value["rgate"] / link ** 2)
    drain = "d"
    if drawn:
        drain = "md"
        net.resistor("d", drain, DRAIN, "drain path", KELVIN)
    net.capacitor("gi", "s", value["cgs"])
    net.capacitor("gi", drain, value["cgd"])
    net.capacitor("gi", "0", value["cgb"])
    net.capacitor(drain, "0", value["cdb"])
    net.vccs(drain, "s", "gi", "s", value["gm"])
    net.vccs(drain, "s", "0", "s", value["gmb"])
    net.resistor(drain, "s", 1 / value["gds"])
    net.noise("channel", drain, "s", 4 * BOLTZMANN * KELVIN * value["gamma"] * value["gm"])

    # divider
    net.resistor("g", "cf1", value["cf1 series"], "bias", KELVIN)
    net.capacitor("cf1", "d", value["cf1"])
    net.resistor("g", "cf2", plate + value["cf2 series"], "bias", KELVIN)
    net.capacitor("cf2", "0", cf2)
    net.resistor("g", "0", value["rbias"], "bias", KELVIN)

    # tank
    net.inductor("d", "spiral", value["inductance"])
    net.resistor("spiral", "0", value["spiral series"], "tank", KELVIN)
    net.resistor("d", "bank", value["bank series"], "tank", KELVIN)
    net.capacitor("bank", "0", value["bank"])

    # mhg's channel beside c1, then out's load
    net.resistor("d", "out", value["channel"])
    net.noise("out", "d", "out", 4 * BOLTZMANN * KELVIN * value["excess"] / value["channel"])
    net.resistor("d", "c1", value["c1 series"], "out", KELVIN)
    net.capacitor("c1", "out", value["c1"])
    net.capacitor("d", "0", value["Chg"])
    net.capacitor("out", "0", model.LOAD)
    net.resistor("out", "0", value["rout"], "load", KELVIN)
    net.resistor("out", "c2", value["c2 series"], "load", KELVIN)
    net.capacitor("c2", "0", value["c2"])
    return net


def small_closed(cf2, plate):
    """The closed form of the small network, from its element values through closed.assemble."""
    value = SMALL
    device = {name: value[name] for name in closed.DEVICE if name != "rb"}
    load = 1j * OMEGA * model.LOAD + 1 / value["rout"] + 1 / (value["c2 series"] + 1 / (1j * OMEGA * value["c2"]))
    zhg, rn, zo = closed.out_side(value["channel"], value["excess"] * value["channel"],
                                  value["c1 series"] + 1 / (1j * OMEGA * value["c1"]), value["c1 series"], load)
    elements = {
        "Zs": model.RS + value["Rseries"] + 1 / (1j * OMEGA * value["cin"]),
        "Rseries": value["Rseries"], "rb": value["rb"], "rgate": value["rgate"], "rbias": value["rbias"],
        "Ycf1": 1 / (value["cf1 series"] + 1 / (1j * OMEGA * value["cf1"])),
        "Ycf2": 1 / (plate + value["cf2 series"] + 1 / (1j * OMEGA * cf2)),
        "branches": {"spiral": 1 / (value["spiral series"] + 1j * OMEGA * value["inductance"]),
                     "bank": 1 / (value["bank series"] + 1 / (1j * OMEGA * value["bank"]))},
        "Zhg": zhg, "Rn": rn, "Zo": zo, "Chg": value["Chg"], "T": KELVIN,
    }
    return closed.assemble(elements, device, FREQUENCY)


def nodal_terms(net):
    """Each group's output noise over the source's, and the noise factor."""
    found = model.point(net, FREQUENCY)
    return {group: share * found["f"] for group, share in found["shares"].items()}, found["f"]


def term_error_db(ours, theirs, total):
    """NF's error (dB) if only this term of the closed form were off."""
    return 10 * math.log10((total + ours - theirs) / total)


@pytest.mark.parametrize("name", equations.TERMS)
@pytest.mark.parametrize("side", CF2)
def test_each_source_against_the_small_network(side, name):
    values, _ = small_closed(*CF2[side])
    ours = closed.terms(values)[name]
    found, total = nodal_terms(small_network(*CF2[side]))
    theirs = sum(found[group] for group in GROUPS[name])
    assert theirs > 0
    assert ours == pytest.approx(theirs, rel=1e-5)
    assert abs(term_error_db(ours, theirs, total)) < 0.01


@pytest.mark.parametrize("side", CF2)
def test_small_network_gain_and_load_share(side):
    values, context = small_closed(*CF2[side])
    net = small_network(*CF2[side])
    driven = model.solve(net, OMEGA, {"in": 1 / model.RS})
    assert complex(values["Av"]) == pytest.approx(complex(driven["out"]), rel=1e-6)

    # out's load, as its share of the tank term
    found, total = nodal_terms(net)
    share = context["losses"]["c1 and mhg"] / sum(context["losses"].values())
    assert closed.terms(values)["tank"] * share == pytest.approx(found["load"], rel=1e-5)
    assert 1 + sum(closed.terms(values).values()) == pytest.approx(total, rel=1e-6)


# the closed form against the network as drawn, each term within TERM_BOUND and F within TOTAL_BOUND (dB)
TERM_BOUND = 0.005
TOTAL_BOUND = 0.01


@pytest.mark.parametrize("side", CF2)
def test_small_network_as_drawn(side):
    """mcg's gate resistance with its impedance and the drain path, both of which the closed form leaves out."""
    values, _ = small_closed(*CF2[side])
    ours = closed.terms(values)
    found, total = nodal_terms(small_network(*CF2[side], drawn=True))
    for name in equations.TERMS:
        theirs = sum(found[group] for group in GROUPS[name])
        assert abs(term_error_db(ours[name], theirs, total)) < TERM_BOUND, name
    assert abs(10 * math.log10((1 + sum(ours.values())) / total)) < TOTAL_BOUND


# ----------------------------------------------------------------------------
# lna_core against the network model
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def data():
    return model.load()


@pytest.mark.parametrize("cf1", [5.0, 12.0])
@pytest.mark.parametrize("mhg", [32.0, 128.0])
def test_lna_core_against_the_network_model(data, cf1, mhg):
    sized = copy.deepcopy(data)
    sized["cf1"].update(w=cf1, l=cf1)
    sized["mhg"].update(w=mhg, ng=int(mhg / 4))
    for corner in ("tt", "ss_hot"):
        for band in ("18", "24"):
            ours = closed.band(sized, corner, band)["nf"]
            theirs = model.band(sized, corner, band)["nf"]
            assert ours == pytest.approx(theirs, abs=0.1), (corner, band)


# the closed form against the network model with every path, over the sizing's cf2 range (dB)
CF2_BOUND = 0.02


@pytest.mark.parametrize("side", ["low", "high"])
def test_lna_core_over_the_cf2_range(data, side):
    sized = copy.deepcopy(data)
    edge = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())["variables"]["cf2"][side]
    sized["cf2"].update(w=edge, l=edge)
    for corner in ("tt", "ss_hot"):
        ours = closed.band(sized, corner, "18")["nf"]
        theirs = model.band(sized, corner, "18")["nf"]
        assert ours == pytest.approx(theirs, abs=CF2_BOUND), corner


def test_each_term_dropped_lowers_the_hand_cut(data):
    values, _ = closed.inputs(data, "ss_hot", "18", 1.8e9)
    full = closed.terms(values)
    lossless = {name: 1j * values[name].imag for name in ("Ycf1", "Ycf2")}
    drops = {"series": {"Rseries": 0.0}, "rb": {"rb": math.inf}, "channel": {"gamma": 0.0}, "gate": {"rgate": 0.0},
             "bias": {"rbias": math.inf, **lossless}, "tank": {"Rp": math.inf}, "out": {"Rn": 0.0}}
    assert sorted(drops) == sorted(equations.TERMS)
    for name, change in drops.items():
        dropped = closed.terms(dict(values, **change))
        assert full[name] > 0
        assert dropped[name] == 0

        # cf1's loss also sits in the gate's coupling, so the divider moves every term a little
        if name not in ("rb", "bias"):
            assert {key: term for key, term in dropped.items() if key != name} == \
                {key: term for key, term in full.items() if key != name}
        assert sum(dropped.values()) < sum(full.values())


def test_more_loss_at_the_drains_raises_the_tank_term(data):
    values, _ = closed.inputs(data, "tt", "18", 1.8e9)
    low = closed.terms(dict(values, Rp=values["Rp"] / 2))["tank"]
    assert low == pytest.approx(2 * closed.terms(values)["tank"], rel=1e-12)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_a_missing_input_fails_with_one_line(data):
    device = dict(model.bias(data, "tt", data["paths"]))
    del device["gamma"]
    with pytest.raises(model.ModelError, match="^mcg's values hold no gamma$"):
        closed.band(data, "tt", "18", device=device)
    sized = {key: value for key, value in data.items() if key != "c1"}
    with pytest.raises(model.ModelError, match="^the sizing has no c1$"):
        closed.band(sized, "tt", "18")


def test_a_negative_resistance_fails_with_one_line(data):
    device = dict(model.bias(data, "tt", data["paths"]), rb=-400.0)
    with pytest.raises(model.ModelError) as raised:
        closed.band(data, "tt", "18", device=device)
    assert len(str(raised.value).splitlines()) == 1
    assert "rb must be above 0" in str(raised.value)


def test_a_nan_fails_with_one_line(data):
    device = dict(model.bias(data, "tt", data["paths"]), gm=float("nan"))
    with pytest.raises(model.ModelError) as raised:
        closed.band(data, "tt", "18", device=device)
    assert len(str(raised.value).splitlines()) == 1
    assert "NaN" in str(raised.value)


@pytest.mark.parametrize("losses, message", [({}, "empty"), ({"spiral": -1e-4}, "must not be negative"),
                                             ({"spiral": float("nan")}, "NaN")])
def test_drain_resistance_fails_on_bad_losses(losses, message):
    with pytest.raises(ValueError, match=message):
        equations.drain_resistance(losses)


def test_drain_resistance_without_loss_is_infinite():
    assert equations.drain_resistance({"spiral": 0.0}) == math.inf
    assert equations.drain_resistance({"spiral": 2e-3, "ct1": 2e-3}) == pytest.approx(250.0)


# ----------------------------------------------------------------------------
# The point by hand
# ----------------------------------------------------------------------------
def test_the_worked_point_repeats_the_closed_form(data):
    values, _ = closed.inputs(data, "ss_hot", "18", 1.8e9)
    steps, found = closed.worked(values)
    assert found == pytest.approx(closed.terms(values), rel=1e-9, abs=1e-15)
    total = 1 + sum(found.values())
    assert steps[-1].startswith(f"F = 1 + {found['series']:.4f} + ")
    assert f"= {total:.4f}, which is {10 * math.log10(total):.3f} dB." in steps[-1]


@pytest.mark.parametrize("rising", [True, False])
def test_band_takes_the_worst_point_in_either_order(monkeypatch, data, rising):
    steps = list(range(model.POINTS)) if rising else list(range(model.POINTS))[::-1]
    factors = iter(steps)
    monkeypatch.setattr(closed, "inputs", lambda *args: ({"step": next(factors)}, {}))
    monkeypatch.setattr(closed, "terms", lambda values: {"tank": 0.5 + values["step"]})
    result = closed.band(data, "tt", "21")
    assert result["nf"] == pytest.approx(10 * math.log10(1.5 + model.POINTS - 1))
    assert result["f0"] == pytest.approx(10 * math.log10(1.5 + model.POINTS // 2))
