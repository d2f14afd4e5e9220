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


def out_side(data, corner, omega, paths):
    """The branch from the drains to out in high gain, and out's load.

    Returns (Zhg, Rn, Zo, mhg's source capacitance): mhg's channel with its
    paths beside c1, the noise resistance of that branch as a series source,
    and out's load of 100 fF, mhg's drain, rout and c2 with mlg off.
    """
    mhg = switch(data, "mhg", corner, True)
    channel = paths.get("tank bank mhg", 0.0) + 1 / mhg["gds"] + paths.get("out", 0.0)
    c1, plate = passives.mim(_entry(data, "c1"), corner)
    capacitor = paths.get("tank bank c1", 0.0) + plate + 1 / (1j * omega * c1)
    zhg = 1 / (1 / channel + 1 / capacitor)

    # the channel's own drain noise and the paths' thermal noise, each seen across the branch
    channel_rn = mhg["gamma"] * mhg["gm"] / mhg["gds"] ** 2 + paths.get("tank bank mhg", 0.0) + paths.get("out", 0.0)
    capacitor_rn = plate + paths.get("tank bank c1", 0.0)
    rn = channel_rn * abs(capacitor / (capacitor + channel)) ** 2 + capacitor_rn * abs(channel / (capacitor + channel)) ** 2

    mlg = switch(data, "mlg", corner, False)
    shunt = _mim(data, "c2", corner, omega) + 1 / (1j * omega * (mlg["cdb"] + mlg["cgd"]) + 1 / _rhigh(data, "rlg", corner))
    load = 1j * omega * (LOAD + mhg["cdb"] + mhg["cgd"]) + 1 / _rhigh(data, "rout", corner) + 1 / shunt
    return zhg, rn, 1 / load, mhg["csb"] + mhg["cgs"]


def drain_branches(data, corner, band, omega, paths):
    """Admittance (S) of each branch from the drains to AC ground, mcg left out, and the branch to out's parts.

    Returns (admittances, losses, out side). losses holds each branch's
    conductance whose noise the tank term counts. The branch to out counts
    there with its load's loss only, because its own series resistance is
    the series source at out.
    """
    t1, t2, f0 = BANDS[band]
    celsius = passives.CORNERS[corner].temperature
    model = spiral.model(data)
    series = spiral.series(model["metal"], model["spiral"]["w"], model["inductance"], f0, celsius)

    admittances = {
        "spiral": 1 / (series + 1j * omega * model["inductance"]),
        "spiral capacitance": 1j * omega * (model["to_substrate"] / 2 + model["between"]),
        "ct0": 1 / (paths.get("tank bank ct0", 0.0) + _mim(data, "ct0", corner, omega)),
        "ct1": bank_branch(data, "ct1", "mt1", "rt1", bool(t1), corner, omega, paths),
        "ct2": bank_branch(data, "ct2", "mt2", "rt2", bool(t2), corner, omega, paths),
    }
    zhg, rn, zo, source = out_side(data, corner, omega, paths)
    admittances["c1 and mhg"] = 1 / (zhg + zo) + 1j * omega * source

    losses = {name: value.real for name, value in admittances.items()}
    losses["c1 and mhg"] = zo.real / abs(zhg + zo) ** 2
    return admittances, losses, {"Zhg": zhg, "Rn": rn, "Zo": zo}


# ----------------------------------------------------------------------------
# Inputs and terms at one frequency
# ----------------------------------------------------------------------------
def inputs(data, corner, band, frequency, device=None, paths=None):
    """Every input of equations.closed_terms at one frequency, with the figures that lead to them."""
    paths = dict(data.get("paths", {}) if paths is None else paths)
    if device is None:
        device = bias(data, corner, paths)
    missing = [name for name in DEVICE if name not in device]
    if missing:
        raise ModelError(f"mcg's values hold no {', '.join(missing)}")
    omega = 2 * math.pi * frequency
    kelvin = passives.CORNERS[corner].temperature + KELVIN

    try:
        # source side: cin and the source path in series with Rs, rb with its return path
        cin, cin_plate = passives.mim(_entry(data, "cin"), corner)
        rseries = cin_plate + paths.get("source", 0.0)
        zs = RS + rseries + 1 / (1j * omega * cin)
        rb = device["rb"] + paths.get("rb return", 0.0)
        cs = device["csb"] + device["cgs"]
        ysrc = equations.source_admittance(zs, rb, omega, cs)
        gt = device["gm"] + device["gmb"] + device["gds"]

        # feedback divider: cf1 with Cgd over cf2, Cgs and Cgb with rg
        cf1, _ = passives.mim(_entry(data, "cf1"), corner)
        cf2, _ = passives.mim(_entry(data, "cf2"), corner)
        rbias = _rhigh(data, "rg", corner)
        upper = 1 / (1j * omega * (cf1 + device["cgd"]))
        lower = 1 / (1j * omega * (cf2 + device["cgs"] + device["cgb"]) + 1 / rbias)
        alpha = lower / (upper + lower)
        zgate = 1 / (1 / upper + 1 / lower)

        # drains
        admittances, losses, out = drain_branches(data, corner, band, omega, paths)
        rp = equations.drain_resistance(losses)
        yt = sum(admittances.values()) + 1j * omega * device["cdb"] + 1 / (upper + lower)
        gain = equations.drain_gain(zs, ysrc, gt, alpha * device["gm"] + device["gds"], yt)
        av = gain * out["Zo"] / (out["Zhg"] + out["Zo"])
    except (ValueError, ZeroDivisionError) as error:
        raise ModelError(f"{corner}, band {band}: {error}") from None

    values = {"Rs": RS, "Zs": zs, "Ysrc": ysrc, "gm": device["gm"], "gt": gt, "gamma": device["gamma"], "rb": rb,
              "rgate": device["rgate"] + paths.get("gate", 0.0), "rbias": rbias, "Zgate": zgate, "Rp": rp,
              "Rn": out["Rn"], "Zhg": out["Zhg"], "Zo": out["Zo"], "Av": av, "Rseries": rseries, "T": kelvin, "T0": T0}
    context = {"frequency": frequency, "Cs": cs, "alpha": alpha, "losses": losses, "gain_drains": gain}
    return values, context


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
    zhg, zo, av = complex(values["Zhg"]), complex(values["Zo"]), complex(values["Av"])
    channel = zs * ysrc / gt
    drain = zs * (1 + ysrc / gt)
    out = zo / ((zhg + zo) * av) - drain / (zhg + zo)
    found = {
        "series": ratio * values["Rseries"] / rs,
        "rb": ratio * abs(zs) ** 2 / (values["rb"] * rs),
        "channel": ratio * values["gamma"] * gm * abs(channel) ** 2 / rs,
        "gate": ratio * values["rgate"] * gm ** 2 * abs(channel) ** 2 / rs,
        "bias": ratio * abs(gm * complex(values["Zgate"]) * channel) ** 2 / (values["rbias"] * rs),
        "tank": ratio * abs(drain) ** 2 / (values["Rp"] * rs),
        "out": ratio * values["Rn"] * abs(out) ** 2 / rs,
    }
    lines = [
        f"T/T0 = {values['T']:.2f} K / {values['T0']:.0f} K = {ratio:.4f}.",
        f"Zs Ysrc / gt = ({_complex(zs)} ohm)({_complex(ysrc, ' mS', 1e3)}) / {gt * 1e3:.4g} mS = "
        f"{_complex(channel, ' ohm')}, so |Zs Ysrc / gt|^2 = {abs(channel) ** 2:.4g} ohm^2.",
        f"Zs (1 + Ysrc / gt) = {_complex(drain)} ohm, so |Zs (1 + Ysrc / gt)|^2 = {abs(drain) ** 2:.5g} ohm^2.",
        f"Zo / ((Zhg + Zo) Av) - Zs (1 + Ysrc / gt) / (Zhg + Zo) = {_complex(zo / ((zhg + zo) * av))} - "
        f"({_complex(drain / (zhg + zo))}) = {_complex(out)}, so its magnitude squared is {abs(out) ** 2:.4g}.",
        f"series = {ratio:.4f} x {values['Rseries']:.4g} / {rs:.0f} = {found['series']:.4f}.",
        f"rb = {ratio:.4f} x {abs(zs) ** 2:.5g} / ({values['rb']:.4g} x {rs:.0f}) = {found['rb']:.4f}.",
        f"channel = {ratio:.4f} x {values['gamma']:.4g} x {gm * 1e3:.4g} mS x {abs(channel) ** 2:.4g} / {rs:.0f} = "
        f"{found['channel']:.4f}.",
        f"gate = {ratio:.4f} x {values['rgate']:.4g} ohm x ({gm * 1e3:.4g} mS)^2 x {abs(channel) ** 2:.4g} / "
        f"{rs:.0f} = {found['gate']:.4f}.",
        f"|gm Zgate|^2 = |{gm * 1e3:.4g} mS x ({_complex(values['Zgate'], ' ohm')})|^2 = "
        f"{abs(gm * complex(values['Zgate'])) ** 2:.4g}.",
        f"bias = {ratio:.4f} x {abs(gm * complex(values['Zgate'])) ** 2:.4g} x {abs(channel) ** 2:.4g} / "
        f"({values['rbias']:.5g} x {rs:.0f}) = {found['bias']:.2g}.",
        f"tank = {ratio:.4f} x {abs(drain) ** 2:.5g} / ({values['Rp']:.4g} x {rs:.0f}) = {found['tank']:.4f}.",
        f"out = {ratio:.4f} x {values['Rn']:.4g} x {abs(out) ** 2:.4g} / {rs:.0f} = {found['out']:.4f}.",
        f"F = 1 + {' + '.join(f'{found[name]:.4f}' for name in equations.TERMS)} = {1 + sum(found.values()):.4f}, "
        f"which is {10 * math.log10(1 + sum(found.values())):.3f} dB.",
    ]
    return lines, found
