# ============================================================================
# test_closed.py  Closed-form noise factor against the nodal solution
# ============================================================================
import copy
import math

import numpy
import pytest
import sympy

from biarx import closed, equations, model
from biarx.equations import Rp, Rs, T, T0, Ysrc, Zs, gamma, gds, gm, gmb, gt, rb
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
    real = {Zs: Rs, Ysrc: 1 / Rs + 1 / rb}
    bracket = (equations.rb_term_expression() + equations.channel_term_expression()).subs(real).subs(gt, gm + gmb + gds)
    extended = equations.extended_noise_factor_expression(extra=0) - 1
    assert is_zero(bracket - extended)

    tank = equations.tank_term_expression().subs(real)
    assert is_zero(tank - T / T0 * Rs / Rp * (1 + (1 + Rs / rb) / (gt * Rs)) ** 2)


def test_plain_stage_gives_equation_1():
    plain = {Zs: Rs, Ysrc: 1 / Rs, gt: gm, T: T0}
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
              "Zhg": 1.0, "Zo": 1e3, "Av": 1.0, "Rseries": 0.0, "T": KELVIN, "T0": model.T0}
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

    z_upper, z_lower = 1 / (1j * OMEGA * upper), 1 / (1j * OMEGA * lower) * bias / (1 / (1j * OMEGA * lower) + bias)
    alpha = z_lower / (z_upper + z_lower)
    zo = 1 / (1j * OMEGA * load)
    ysrc = 1 / model.RS + 1 / RB
    gt_value = DEVICE["gm"] + DEVICE["gmb"] + DEVICE["gds"]
    yt = 1 / tank + 1 / (series + zo) + 1 / (z_upper + z_lower)
    gain = equations.drain_gain(model.RS, ysrc, gt_value, alpha * DEVICE["gm"] + DEVICE["gds"], yt)
    values = closed_inputs(tank, rbias=bias, Zgate=z_upper * z_lower / (z_upper + z_lower), Rn=series, Zhg=series,
                           Zo=zo, Av=gain * zo / (series + zo))
    assert closed_db(values) == pytest.approx(nodal_db(net, "out"), abs=0.01)

    # the gain itself, as the nodal solution gives it from the source voltage
    driven = model.solve(net, OMEGA, {"in": 1 / model.RS})
    assert abs(values["Av"]) == pytest.approx(abs(driven["out"]), rel=1e-6)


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


def test_each_term_dropped_lowers_the_hand_cut(data):
    values, _ = closed.inputs(data, "ss_hot", "18", 1.8e9)
    full = closed.terms(values)
    drops = {"series": {"Rseries": 0.0}, "rb": {"rb": math.inf}, "channel": {"gamma": 0.0}, "gate": {"rgate": 0.0},
             "bias": {"rbias": math.inf}, "tank": {"Rp": math.inf}, "out": {"Rn": 0.0}}
    assert sorted(drops) == sorted(equations.TERMS)
    for name, change in drops.items():
        dropped = closed.terms(dict(values, **change))
        assert full[name] > 0
        assert dropped[name] == 0
        if name != "rb":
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
