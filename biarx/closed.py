# ============================================================================
# closed.py  Closed-form noise factor of lna_core, term by term
# ============================================================================
import math

import numpy as np

from . import equations, passives, spiral
from .model import KELVIN, LOAD, POINTS, RS, SPAN, T0, ModelError, bias, switch
from .noise import BANDS

# mcg's values that the closed form reads
DEVICE = ("gm", "gmb", "gds", "gamma", "rgate", "cgs", "cgd", "cgb", "csb", "cdb", "rb")


# ----------------------------------------------------------------------------
# Branches at the drains
# ----------------------------------------------------------------------------
def _entry(data, name):
    if name not in data:
        raise ModelError(f"the sizing has no {name}")
    return data[name]


def _rhigh(data, name, corner):
    entry = _entry(data, name)
    return passives.resistor("rhigh", entry["w"], entry["l"], corner)


def _mim(data, name, corner, omega):
    """Impedance of a MIM entry: its plate resistance in series with its capacitance."""
    capacitance, plate = passives.mim(_entry(data, name), corner)
    return plate + 1 / (1j * omega * capacitance)


def bank_branch(data, capacitor, transistor, pull_up, on, corner, omega, paths):
    """A switched tank capacitor with its switch to vss (on) or off, the switch drain held by its pull-up."""
    values = switch(data, transistor, corner, on)
    drain = 1j * omega * (values["cdb"] + values["cgd"]) + 1 / _rhigh(data, pull_up, corner)
    if on:
        source = 1j * omega * (values["csb"] + values["cgs"])
        ret = paths.get(f"switch return {transistor}", 0.0)
        returned = 1 / (source + 1 / ret) if ret > 0 else 0.0
        drain += 1 / (1 / values["gds"] + returned)
    return 1 / (paths.get(f"tank bank {capacitor}", 0.0) + _mim(data, capacitor, corner, omega) + 1 / drain)


def out_parts(data, corner, omega, paths):
    """mhg's channel and c1 between the drains and out, and out's load, as out_side takes them.

    Returns (channel, its noise resistance, c1's branch, its series resistance,
    out's admittance, mhg's source capacitance): mhg's channel with its paths,
    c1 with its plate and path, and out's load of 100 fF, mhg's drain, rout
    and c2 with mlg off.
    """
    mhg = switch(data, "mhg", corner, True)
    channel = paths.get("tank bank mhg", 0.0) + 1 / mhg["gds"] + paths.get("out", 0.0)
    channel_noise = mhg["gamma"] * mhg["gm"] / mhg["gds"] ** 2 + paths.get("tank bank mhg", 0.0) + paths.get("out", 0.0)
    c1, plate = passives.mim(_entry(data, "c1"), corner)
    capacitor_noise = plate + paths.get("tank bank c1", 0.0)
    capacitor = capacitor_noise + 1 / (1j * omega * c1)

    mlg = switch(data, "mlg", corner, False)
    shunt = _mim(data, "c2", corner, omega) + 1 / (1j * omega * (mlg["cdb"] + mlg["cgd"]) + 1 / _rhigh(data, "rlg", corner))
    load = 1j * omega * (LOAD + mhg["cdb"] + mhg["cgd"]) + 1 / _rhigh(data, "rout", corner) + 1 / shunt
    return channel, channel_noise, capacitor, capacitor_noise, load, mhg["csb"] + mhg["cgs"]


def out_side(channel, channel_noise, capacitor, capacitor_noise, load):
    """(Zhg, Rn, Zo): the branch from the drains to out, its noise resistance as a series source, and out's load.

    channel and capacitor are the two impedances side by side, each with the
    noise resistance in series that it carries, and load is out's admittance.
    """
    zhg = 1 / (1 / channel + 1 / capacitor)

    # each side's noise, seen across the branch
    total = capacitor + channel
    rn = channel_noise * abs(capacitor / total) ** 2 + capacitor_noise * abs(channel / total) ** 2
    return zhg, rn, 1 / load


def drain_branches(data, corner, band, omega, paths):
    """Admittance (S) of each branch from the drains to AC ground but mcg's and the branch to out."""
    t1, t2, f0 = BANDS[band]
    celsius = passives.CORNERS[corner].temperature
    model = spiral.model(data)
    series = spiral.series(model["metal"], model["spiral"]["w"], model["inductance"], f0, celsius)
    return {
        "spiral": 1 / (series + 1j * omega * model["inductance"]),
        "spiral capacitance": 1j * omega * (model["to_substrate"] / 2 + model["between"]),
        "ct0": 1 / (paths.get("tank bank ct0", 0.0) + _mim(data, "ct0", corner, omega)),
        "ct1": bank_branch(data, "ct1", "mt1", "rt1", bool(t1), corner, omega, paths),
        "ct2": bank_branch(data, "ct2", "mt2", "rt2", bool(t2), corner, omega, paths),
    }


# ----------------------------------------------------------------------------
# Inputs and terms at one frequency
# ----------------------------------------------------------------------------
def parts(data, corner, band, frequency, device, paths):
    """The elements of the closed form at one frequency, read from the sizing."""
    omega = 2 * math.pi * frequency
    cin, cin_plate = passives.mim(_entry(data, "cin"), corner)
    rseries = cin_plate + paths.get("source", 0.0)
    cf1, cf1_plate = passives.mim(_entry(data, "cf1"), corner)
    cf2, cf2_plate = passives.mim(_entry(data, "cf2"), corner)
    channel, channel_noise, capacitor, capacitor_noise, load, source = out_parts(data, corner, omega, paths)
    zhg, rn, zo = out_side(channel, channel_noise, capacitor, capacitor_noise, load)
    return {
        "Zs": RS + rseries + 1 / (1j * omega * cin),
        "Rseries": rseries,
        "rb": device["rb"] + paths.get("rb return", 0.0),
        "rgate": device["rgate"] + paths.get("gate", 0.0),
        "rbias": _rhigh(data, "rg", corner),
        "Ycf1": 1 / (cf1_plate + paths.get("feedback", 0.0) + 1 / (1j * omega * cf1)),
        "Ycf2": 1 / (cf2_plate + paths.get("cf2 return", 0.0) + 1 / (1j * omega * cf2)),
        "branches": drain_branches(data, corner, band, omega, paths),
        "Zhg": zhg,
        "Rn": rn,
        "Zo": zo,
        "Chg": source,
        "T": passives.CORNERS[corner].temperature + KELVIN,
    }


def assemble(elements, device, frequency):
    """Every input of equations.closed_terms from the elements and mcg's values, with the figures that lead to them.

    elements holds Zs, Rseries, rb, rgate, rbias, Ycf1, Ycf2, Zhg, Rn, Zo, T,
    the branches at the drains but mcg's and the branch to out, and Chg, mhg's
    source capacitance on the drains. losses holds each branch's conductance
    that the tank term counts; the branch to out counts there with out's load
    only, because its own series resistance is the series source at out.
    """
    omega = 2 * math.pi * frequency
    cs = device["csb"] + device["cgs"]
    ysrc = equations.source_admittance(elements["Zs"], elements["rb"], omega, cs)
    gt = device["gm"] + device["gmb"] + device["gds"]
    capacitances = {"Ycgs": 1j * omega * device["cgs"], "Ycgd": 1j * omega * device["cgd"],
                    "Ycgb": 1j * omega * device["cgb"]}
    zgate = 1 / (elements["Ycf1"] + elements["Ycf2"] + sum(capacitances.values()) + 1 / elements["rbias"])

    # drains
    zhg, zo = elements["Zhg"], elements["Zo"]
    admittances = dict(elements["branches"])
    admittances["c1 and mhg"] = 1 / (zhg + zo) + 1j * omega * elements["Chg"]
    yt = sum(admittances.values()) + 1j * omega * device["cdb"]
    referral = dict(Zs=elements["Zs"], Ysrc=ysrc, gt=gt, gm=device["gm"], Ycgs=capacitances["Ycgs"],
                    Ycf1=elements["Ycf1"], Ycgd=capacitances["Ycgd"], Zgate=zgate)
    gain = equations.drain_gain(gds=device["gds"], Yt=yt, **referral)
    av = gain * zo / (zhg + zo)
    losses = {name: value.real for name, value in elements["branches"].items()}
    losses["c1 and mhg"] = equations.load_conductance(Zhg=zhg, Zo=zo, Av=av, **referral)
    rp = equations.drain_resistance(losses)

    values = {"Rs": RS, "Zs": elements["Zs"], "Ysrc": ysrc, "gm": device["gm"], "gt": gt, "gamma": device["gamma"],
              "rb": elements["rb"], "rgate": elements["rgate"], "rbias": elements["rbias"], "Zgate": zgate, "Rp": rp,
              "Rn": elements["Rn"], "Zhg": zhg, "Zo": zo, "Av": av, "Rseries": elements["Rseries"], **capacitances,
              "Ycf1": elements["Ycf1"], "Ycf2": elements["Ycf2"], "T": elements["T"], "T0": T0}
    context = {"frequency": frequency, "Cs": cs, "alpha": (elements["Ycf1"] + capacitances["Ycgd"]) * zgate,
               "losses": losses, "gain_drains": gain}
    return values, context


def inputs(data, corner, band, frequency, device=None, paths=None):
    """Every input of equations.closed_terms at one frequency, with the figures that lead to them."""
    paths = dict(data.get("paths", {}) if paths is None else paths)
    if device is None:
        device = bias(data, corner, paths)
    missing = [name for name in DEVICE if name not in device]
    if missing:
        raise ModelError(f"mcg's values hold no {', '.join(missing)}")
    try:
        return assemble(parts(data, corner, band, frequency, device, paths), device, frequency)
    except (ValueError, ZeroDivisionError) as error:
        raise ModelError(f"{corner}, band {band}: {error}") from None


def terms(values):
    """Each term of the closed form; a bad input fails with one line."""
    try:
        return {name: float(value) for name, value in equations.closed_terms(**values).items()}
    except ValueError as error:
        raise ModelError(str(error)) from None


def band(data, corner, name, device=None, paths=None):
    """NF (dB) of the closed form as the worst over f0 +- 25 MHz, with the inputs and terms at f0."""
    f0 = BANDS[name][2]
    points = [inputs(data, corner, name, frequency, device, paths)
              for frequency in np.linspace(f0 - SPAN, f0 + SPAN, POINTS)]
    worst = max(1 + sum(terms(values).values()) for values, _ in points)
    values, context = points[POINTS // 2]
    found = terms(values)
    return {"nf": 10 * math.log10(worst), "f0": 10 * math.log10(1 + sum(found.values())), "terms": found,
            "inputs": values, "context": context}


# ----------------------------------------------------------------------------
# One point by hand
# ----------------------------------------------------------------------------
def _complex(value, unit="", scale=1.0):
    value = complex(value) * scale
    sign = "+" if value.imag >= 0 else "-"
    return f"{value.real:.4g} {sign} j{abs(value.imag):.4g}{unit}"


def worked(values):
    """The closed form at one point in plain complex arithmetic, as (lines of text, terms).

    It repeats equations.closed_terms step by step from the printed inputs,
    so that a reader can follow each number.
    """
    ratio = values["T"] / values["T0"]
    rs, zs, ysrc, gm, gt = values["Rs"], complex(values["Zs"]), complex(values["Ysrc"]), values["gm"], values["gt"]
    zhg, zo, av, zgate = complex(values["Zhg"]), complex(values["Zo"]), complex(values["Av"]), complex(values["Zgate"])
    ycgs, ycgd, ycgb = complex(values["Ycgs"]), complex(values["Ycgd"]), complex(values["Ycgb"])
    ycf1, ycf2 = complex(values["Ycf1"]), complex(values["Ycf2"])

    # the gate solved out
    loaded = ysrc - ycgs ** 2 * zgate
    effective = gt - gm * ycgs * zgate
    coupling = ycgs * (ycf1 + ycgd) * zgate

    # referrals to the input
    channel = zs * (loaded - coupling) / (effective + coupling)
    drain = zs * (loaded + effective) / (effective + coupling)
    gate = zgate * ((gm + ycgs) * zs + (ycf1 + ycgd - gm) * drain)
    series = (gm + ycgs) * zs + (ycgd - gm) * drain - (ycgs + ycgd + ycgb) * gate
    out = zo / ((zhg + zo) * av) - drain / (zhg + zo)
    divider = (1 / values["rbias"] + ycf2.real) * abs(gate) ** 2 + ycf1.real * abs(drain - gate) ** 2

    found = {
        "series": ratio * values["Rseries"] / rs,
        "rb": ratio * abs(zs) ** 2 / (values["rb"] * rs),
        "channel": ratio * values["gamma"] * gm * abs(channel) ** 2 / rs,
        "gate": ratio * values["rgate"] * abs(series) ** 2 / rs,
        "bias": ratio * divider / rs,
        "tank": ratio * abs(drain) ** 2 / (values["Rp"] * rs),
        "out": ratio * values["Rn"] * abs(out) ** 2 / rs,
    }
    lines = [
        f"T/T0 = {values['T']:.2f} K / {values['T0']:.0f} K = {ratio:.4f}.",
        f"Zgate = 1 / (Ycf1 + Ycgd + Ycgs + Ycgb + Ycf2 + 1/rbias) = {_complex(zgate, ' ohm')}, the gate node with "
        f"every branch.",
        f"Ysrc' = Ysrc - Ycgs^2 Zgate = {_complex(ysrc, ' mS', 1e3)} - ({_complex(ycgs ** 2 * zgate, ' mS', 1e3)}) = "
        f"{_complex(loaded, ' mS', 1e3)}.",
        f"gt' = gt - gm Ycgs Zgate = {gt * 1e3:.4g} mS - ({_complex(gm * ycgs * zgate, ' mS', 1e3)}) = "
        f"{_complex(effective, ' mS', 1e3)}.",
        f"c = Ycgs (Ycf1 + Ycgd) Zgate = ({_complex(ycgs, ' mS', 1e3)})({_complex(ycf1 + ycgd, ' mS', 1e3)})"
        f"({_complex(zgate, ' ohm')}) = {_complex(coupling, ' mS', 1e3)}.",
        f"Zs (Ysrc' - c) / (gt' + c) = ({_complex(zs)} ohm)({_complex(loaded - coupling, ' mS', 1e3)}) / "
        f"({_complex(effective + coupling, ' mS', 1e3)}) = {_complex(channel, ' ohm')}, so its magnitude squared is "
        f"{abs(channel) ** 2:.4g} ohm^2.",
        f"Rd = Zs (Ysrc' + gt') / (gt' + c) = {_complex(drain)} ohm, so |Rd|^2 = {abs(drain) ** 2:.5g} ohm^2.",
        f"Zgate ((gm + Ycgs) Zs + (Ycf1 + Ycgd - gm) Rd) = {_complex(gate)} ohm at the gate node.",
        f"(gm + Ycgs) Zs + (Ycgd - gm) Rd - (Ycgs + Ycgd + Ycgb) x that = {_complex(series)} in series with the gate, "
        f"so its magnitude squared is {abs(series) ** 2:.4g}.",
        f"Zo / ((Zhg + Zo) Av) - Rd / (Zhg + Zo) = {_complex(zo / ((zhg + zo) * av))} - "
        f"({_complex(drain / (zhg + zo))}) = {_complex(out)}, so its magnitude squared is {abs(out) ** 2:.4g}.",
        f"series = {ratio:.4f} x {values['Rseries']:.4g} / {rs:.0f} = {found['series']:.4f}.",
        f"rb = {ratio:.4f} x {abs(zs) ** 2:.5g} / ({values['rb']:.4g} x {rs:.0f}) = {found['rb']:.4f}.",
        f"channel = {ratio:.4f} x {values['gamma']:.4g} x {gm * 1e3:.4g} mS x {abs(channel) ** 2:.4g} / {rs:.0f} = "
        f"{found['channel']:.4f}.",
        f"gate = {ratio:.4f} x {values['rgate']:.4g} ohm x {abs(series) ** 2:.4g} / {rs:.0f} = {found['gate']:.4f}.",
        f"bias = {ratio:.4f} x ((1/{values['rbias']:.5g} + {ycf2.real * 1e3:.4g} mS) x {abs(gate) ** 2:.4g} + "
        f"{ycf1.real * 1e3:.4g} mS x {abs(drain - gate) ** 2:.4g}) / {rs:.0f} = {found['bias']:.4f}.",
        f"tank = {ratio:.4f} x {abs(drain) ** 2:.5g} / ({values['Rp']:.4g} x {rs:.0f}) = {found['tank']:.4f}.",
        f"out = {ratio:.4f} x {values['Rn']:.4g} x {abs(out) ** 2:.4g} / {rs:.0f} = {found['out']:.4f}.",
        f"F = 1 + {' + '.join(f'{found[name]:.4f}' for name in equations.TERMS)} = {1 + sum(found.values()):.4f}, "
        f"which is {10 * math.log10(1 + sum(found.values())):.3f} dB.",
    ]
    return lines, found
