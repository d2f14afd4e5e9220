# ============================================================================
# model.py  Extended small-signal model of lna_core
# ============================================================================
import functools
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ROOT, crossings, design, devices, equations, noise, passives, read_text, spice, spiral
from .noise import BANDS
from .paths import number
from .spice import base

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15
RS = 50.0
LOAD = 100e-15                  # F on out, as in every testbench
SPAN = 25e6                     # Hz either side of f0 for a band figure
POINTS = 11                     # frequencies over a band, as the rf bench
SIGNAL = ("in", "src", "gate", "tank", "out", "sw1", "sw2", "swg")
SHORT = 1e-6                   # ohm, a link between two nodes that have no path resistance

# table of each switch; mcg takes nmos_rf, the RF model that the netlist gives it
SWITCHES = {"mt1": "nmos", "mt2": "nmos", "mlg": "nmos", "mhg": "pmos"}
# layout: the devices as the extraction gives them (pre_layout=0), the paths of design/lna.toml and the wiring of
# the extraction where they are given; schematic: the devices as a schematic gives them (pre_layout=1)
VIEWS = ("layout", "schematic")


class ModelError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def table(kind, corner):
    try:
        return devices.load(kind, corner, ROOT / "tables")
    except devices.DeviceError as error:
        raise ModelError(str(error)) from None


def clamped(value, axis):
    return min(max(value, axis[0]), axis[-1])


# ----------------------------------------------------------------------------
# Nodal analysis
# ----------------------------------------------------------------------------
class Circuit:
    """Linear small-signal network; node 0 is AC ground (vdd and vss)."""

    def __init__(self):
        self.nodes = {"0": None}
        self.branches = []          # (a, b, admittance(omega))
        self.sources = []           # (group, a, b, current density A^2/Hz)
        self.controlled = []        # (out+, out-, in+, in-, g)

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return name

    def admittance(self, a, b, function):
        self.branches.append((self.node(a), self.node(b), function))

    def resistor(self, a, b, ohms, group=None, kelvin=None):
        if not ohms > 0:
            raise ModelError(f"resistor {a}-{b} of {ohms} ohm")
        self.admittance(a, b, lambda omega, g=1.0 / ohms: g)
        if group is not None:
            self.sources.append((group, a, b, 4 * BOLTZMANN * kelvin / ohms))

    def capacitor(self, a, b, farads):
        if farads < 0:
            raise ModelError(f"capacitor {a}-{b} of {farads} F")
        if farads > 0:
            self.admittance(a, b, lambda omega, c=farads: 1j * omega * c)

    def inductor(self, a, b, henry):
        self.admittance(a, b, lambda omega, l=henry: 1 / (1j * omega * l))

    def vccs(self, plus, minus, control_plus, control_minus, g):
        """Current g (v(control_plus) - v(control_minus)) from plus through the element to minus."""
        self.controlled.append((self.node(plus), self.node(minus), self.node(control_plus),
                                self.node(control_minus), g))

    def noise(self, group, a, b, density):
        self.sources.append((group, self.node(a), self.node(b), density))

    def matrix(self, omega):
        size = len(self.nodes) - 1
        index = {name: number for name, number in self.nodes.items()}
        y = np.zeros((size, size), dtype=complex)

        def add(row, column, value):
            if index[row] is not None and index[column] is not None:
                y[index[row], index[column]] += value

        for a, b, function in self.branches:
            value = function(omega)
            add(a, a, value)
            add(b, b, value)
            add(a, b, -value)
            add(b, a, -value)
        for plus, minus, control_plus, control_minus, g in self.controlled:
            add(plus, control_plus, g)
            add(plus, control_minus, -g)
            add(minus, control_plus, -g)
            add(minus, control_minus, g)
        return y, index


def solve(circuit, omega, inject):
    """Node voltages for currents injected into nodes (name: amps)."""
    y, index = circuit.matrix(omega)
    current = np.zeros(len(y), dtype=complex)
    for name, amps in inject.items():
        current[index[name]] += amps
    try:
        voltages = np.linalg.solve(y, current)
    except np.linalg.LinAlgError:
        raise ModelError("the network is singular") from None
    return {name: (0.0 if number is None else voltages[number]) for name, number in index.items()}


def transfer(circuit, omega, output):
    """Voltage at output per unit current injected into each node (reciprocity through the transpose)."""
    y, index = circuit.matrix(omega)
    unit = np.zeros(len(y), dtype=complex)
    unit[index[output]] = 1.0
    try:
        z = np.linalg.solve(y.T, unit)
    except np.linalg.LinAlgError:
        raise ModelError("the network is singular") from None
    return {name: (0.0 if number is None else z[number]) for name, number in index.items()}


# ----------------------------------------------------------------------------
# Wiring capacitance of the extraction
# ----------------------------------------------------------------------------
def wiring(path):
    """Capacitance (F) between each pair of lna_core's nets in an extraction, ground nets merged."""
    text = read_text(path, ModelError, "extracted netlist")
    pairs = {}
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"{path}: garbled line '{line}'")
        farads = number(words[3])
        if farads is None or not farads >= 0:
            raise ModelError(f"{path}: garbled line '{line}'")
        ends = []
        for node in words[1:3]:
            net = base(node)
            ends.append(net if net in SIGNAL else "0")
        a, b = sorted(ends)
        if a != b:
            pairs[(a, b)] = pairs.get((a, b), 0.0) + farads
        found = True
    if not found:
        raise ModelError(f"{path}: no wiring capacitance")
    return pairs


# ----------------------------------------------------------------------------
# Devices at their bias
# ----------------------------------------------------------------------------
def finger(entry, name):
    """Width (m) of one finger of a device entry."""
    fingers = int(entry["ng"])
    if not fingers > 0 or not entry["w"] > 0:
        raise ModelError(f"{name}: w = {entry['w']} um over ng = {entry['ng']} fingers")
    return entry["w"] / fingers * 1e-6


def at(kind, corner, name, w, l, vgs, vds, vsb, ng=None):
    """One finger's table values; a width or bias outside the table is a ModelError naming the device."""
    try:
        return table(kind, corner).at(w, l, vgs, vds, vsb, ng)
    except devices.DeviceError as error:
        raise ModelError(f"{name} at {corner}: {error}") from None


def scaled(point, count, view="layout"):
    """count fingers of one table point in parallel, each finger with its own gate resistance."""
    if view not in VIEWS:
        raise ModelError(f"no view {view!r}; the views are {', '.join(VIEWS)}")
    values = {key: point[key] * count for key in ("id", "gm", "gds", "gmb", "gm3")}
    columns = devices.SCHEMATIC if view == "schematic" else devices.CAPACITIVE
    for key, column in zip(devices.CAPACITIVE, columns):
        values[key] = point[column] * count
    values["gamma"] = point["gamma"]
    for key in ("rg", "rgate"):
        values[key] = point[key] / count
    return values


def bias(data, corner, paths, current=None, view="layout"):
    """DC point of mcg: the source voltage and the small-signal values of all fingers.

    With the gate at vdd, rb sets the current. A current given in A stands for a
    replica bias that holds mcg's current, and the gate then sits at vs + vgs.
    """
    vdd = passives.CORNERS[corner].vdd
    entry = data["mcg"]
    nmos = table("nmos_rf", corner)
    fingers = int(entry["ng"])
    width = finger(entry, "mcg")
    # the finger inside the table, checked once so that an error names mcg
    at("nmos_rf", corner, "mcg", width, entry["l"] * 1e-6, devices.GATES[0], devices.DRAINS[0], 0.0)
    rb = passives.resistor("rppd", data["rb"]["w"], data["rb"]["l"], corner) + paths.get("rb return", 0.0)
    length = entry["l"] * 1e-6

    if current is None:
        def excess(vs):
            return nmos.at(width, length, vdd - vs, vdd - vs, vs)["id"] * fingers - vs / rb

        # the source between the grid's edges in vgs, vds (both vdd - vs) and vsb
        low = max(vdd - devices.GATES[-1], vdd - devices.DRAINS[-1], devices.BULKS[0])
        high = min(vdd - devices.GATES[0], devices.BULKS[-1])
        if excess(low) * excess(high) > 0:
            raise ModelError(f"{corner}: no bias point of mcg between {low} and {high} V at the source")
        vs = brentq(excess, low, high, xtol=1e-7)
        vgs = vdd - vs
    else:
        vs = current * rb
        if not devices.BULKS[0] <= vs <= devices.BULKS[-1] or vdd - vs < devices.DRAINS[0]:
            raise ModelError(f"{corner}: {current * 1e3:.3g} mA through rb puts the source at {vs:.3g} V")
        vds = clamped(vdd - vs, devices.DRAINS)
        try:
            vgs = nmos.vgs_for(width, length, current / fingers, vds, vs)
        except devices.DeviceError as error:
            raise ModelError(f"{corner}: {error}") from None
        if vs + vgs > vdd:
            raise ModelError(f"{corner}: the gate would sit at {vs + vgs:.3g} V, above vdd")
    point = nmos.at(width, length, vgs, clamped(vdd - vs, devices.DRAINS), vs)
    values = scaled(point, fingers, view)
    values.update(vs=vs, vgs=vgs, rb=rb - paths.get("rb return", 0.0))
    return values


def switch(data, name, corner, on, view="layout"):
    """Small-signal values of a switch: on, a resistance; off, its capacitances at the table's edge."""
    entry = data[name]
    fingers = int(entry["ng"])
    width = finger(entry, name)
    vdd = passives.CORNERS[corner].vdd
    length = entry["l"] * 1e-6
    if on:
        point = at(SWITCHES[name], corner, name, width, length, clamped(vdd, devices.GATES), devices.DRAINS[0], 0.0,
                   fingers)
    else:
        # off, the gate at 0 and the drain at vdd lie past the grid, so its nearest edge stands in
        point = at(SWITCHES[name], corner, name, width, length, devices.GATES[0], devices.DRAINS[-1], 0.0, fingers)
    return scaled(point, fingers, view)


# ----------------------------------------------------------------------------
# The circuit of one band and mode
# ----------------------------------------------------------------------------
def circuit(data, corner, band, low=False, paths=None, parasitics=None, rb_sink=False, bare=False, device=None,
            current=None, supply=0.0, view="layout"):
    """lna_core with the spiral, the 50 ohm source and the 100 fF load; returns (circuit, bias).

    bare leaves out mcg but for its drain junction, so the tank node shows the device's load.
    device replaces mcg's values from the tables (every finger together, with rb); current holds
    mcg's current as a replica bias does. supply (H) feeds vdd through an inductance, with cdec
    from vdd to vss; without it vdd is an AC ground, as in the rf bench. view picks the devices'
    capacitances (VIEWS); a schematic has no paths and no wiring, so those are given empty.
    """
    paths = dict(data.get("paths", {}) if paths is None else paths)
    kelvin = passives.CORNERS[corner].temperature + KELVIN
    t1, t2, f0 = BANDS[band]
    net = Circuit()

    def path(name, a, b):
        """A committed path resistance from a to a new node b; without one, a itself."""
        ohms = paths.get(name, 0.0)
        if ohms > 0:
            net.resistor(a, b, ohms, "wiring", kelvin)
            return b
        return a

    def link(name, a, b):
        """A committed path resistance between two nodes that must stay apart; without one, a short."""
        ohms = paths.get(name, 0.0)
        if ohms > 0:
            net.resistor(a, b, ohms, "wiring", kelvin)
        else:
            net.resistor(a, b, SHORT)

    def mim(name, a, b):
        capacitance, series = passives.mim(data[name], corner)
        inner = f"{name}_plate"
        net.resistor(a, inner, series, "mim", kelvin)
        net.capacitor(inner, b, capacitance)

    def rhigh(name, a, b):
        net.resistor(a, b, passives.resistor("rhigh", data[name]["w"], data[name]["l"], corner), name, kelvin)

    # supply: vdd through the feed's inductance, held by cdec
    vdd = "0"
    if supply > 0:
        vdd = "vdd"
        net.inductor("vdd", "0", supply)
        capacitance, series = passives.mos_cap(data["cdec"], corner, passives.CORNERS[corner].vdd, channel=False)
        net.resistor("vdd", "cdec_gate", series, "cdec", kelvin)
        net.capacitor("cdec_gate", "0", capacitance)

    # source and input
    net.resistor("in", "0", RS, "source", T0)
    mim("cin", "in", "src")
    device = bias(data, corner, paths, current, view) if device is None else device
    source = "mcg_s"
    link("source", "src", source)
    if not rb_sink:
        net.resistor(path("rb return", source, "rb_foot"), "0", device["rb"], "rb", kelvin)

    # mcg
    drain, gate, inner = "mcg_d", "mcg_g", "mcg_gi"
    link("drain", "tank", drain)
    link("gate", "gate", gate)
    # rg is the gate's real part at 2 GHz, which holds the channel's share; rgate alone is thermal
    net.resistor(gate, inner, device["rg"])
    net.noise("mcg", gate, inner, 4 * BOLTZMANN * kelvin * device["rgate"] / device["rg"] ** 2)
    net.capacitor(drain, "0", device["cdb"])
    if not bare:
        net.vccs(drain, source, inner, source, device["gm"])
        net.vccs(drain, source, "0", source, device["gmb"])
        net.resistor(drain, source, 1.0 / device["gds"])
        net.capacitor(inner, source, device["cgs"])
        net.capacitor(inner, drain, device["cgd"])
        net.capacitor(inner, "0", device["cgb"])
        net.capacitor(source, "0", device["csb"])
        net.noise("mcg", drain, source, 4 * BOLTZMANN * kelvin * device["gamma"] * device["gm"])

    # gate bias and feedback divider
    rhigh("rg", "gate", vdd)
    mim("cf1", path("feedback", "gate", "cf1_foot"), "tank")
    mim("cf2", path("cf2 return", "gate", "cf2_foot"), "0")

    # spiral from vdd to tank
    model = spiral.model(data)
    series = spiral.series(model["metal"], model["spiral"]["w"], model["inductance"], f0, kelvin - KELVIN)
    net.inductor(vdd, "spiral_mid", model["inductance"])
    net.resistor("spiral_mid", "tank", series, "spiral", kelvin)
    net.capacitor("tank", "0", model["to_substrate"] / 2 + model["between"])

    # tank bank
    mim("ct0", path("tank bank ct0", "tank", "ct0_top"), "0")
    for name, cap, bias_resistor, code in (("mt1", "ct1", "rt1", t1), ("mt2", "ct2", "rt2", t2)):
        node = "sw1" if name == "mt1" else "sw2"
        mim(cap, path(f"tank bank {cap}", "tank", f"{cap}_top"), node)
        add_switch(net, data, name, corner, node, bool(code), paths.get(f"switch return {name}", 0.0), kelvin,
                   view)
        rhigh(bias_resistor, node, vdd)

    # gain step: c1 with mhg across it, c2 to mlg
    top = path("tank bank c1", "tank", "c1_top")
    mim("c1", top, "out")
    hg = path("tank bank mhg", "tank", "mhg_s")
    add_pmos(net, data, corner, hg, "mhg_d", not low, kelvin, view)
    link("out", "mhg_d", "out")
    rhigh("rout", "out", vdd)
    mim("c2", "out", "swg")
    add_switch(net, data, "mlg", corner, "swg", low, paths.get("switch return mlg", 0.0), kelvin, view)
    rhigh("rlg", "swg", vdd)
    net.capacitor("out", "0", LOAD)

    # wiring capacitance of the extraction
    for (a, b), farads in (parasitics or {}).items():
        net.capacitor(a, b, farads)
    return net, device


def add_switch(net, data, name, corner, drain, on, ret, kelvin, view="layout"):
    """An nmos switch from drain to vss: on, its channel with the drain noise of the tables; off, capacitance."""
    values = switch(data, name, corner, on, view)
    if on:
        node = f"{name}_s"
        channel(net, drain, node, values, name, kelvin)
        if ret > 0:
            net.resistor(node, "0", ret, "wiring", kelvin)
        else:
            net.resistor(node, "0", SHORT)
        net.capacitor(node, "0", values["csb"] + values["cgs"])
    net.capacitor(drain, "0", values["cdb"] + values["cgd"])


def add_pmos(net, data, corner, source, drain, on, kelvin, view="layout"):
    values = switch(data, "mhg", corner, on, view)
    if on:
        channel(net, source, drain, values, "mhg", kelvin)
    net.capacitor(source, "0", values["csb"] + values["cgs"])
    net.capacitor(drain, "0", values["cdb"] + values["cgd"])


def channel(net, a, b, values, name, kelvin):
    """A switch's channel at vds near 0: 1/gds, and Sid = 4 k T gamma gm as the tables give it.

    The kit's model puts more drain noise into a channel at rest than 4 k T gds,
    about 1.9 times at tt for sg13_lv_pmos, so the table's Sid is used as it stands.
    """
    net.resistor(a, b, 1.0 / values["gds"])
    net.noise(name, a, b, 4 * BOLTZMANN * kelvin * values["gamma"] * values["gm"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def point(net, frequency):
    """Gain, S11 (dB), noise factor and each group's share of the output noise at one frequency."""
    omega = 2 * math.pi * frequency
    driven = solve(net, omega, {"in": 1.0 / RS})
    gain = abs(driven["out"] / driven["in"])

    # the port alone: the source resistor's admittance taken back out
    probe = Circuit()
    probe.nodes, probe.branches, probe.controlled = net.nodes, list(net.branches), net.controlled
    probe.admittance("in", "0", lambda omega: -1.0 / RS)
    zin = solve(probe, omega, {"in": 1.0})["in"]
    s11 = abs((zin - RS) / (zin + RS))

    z = transfer(net, omega, "out")
    powers = {}
    for group, a, b, density in net.sources:
        powers[group] = powers.get(group, 0.0) + abs(z[a] - z[b]) ** 2 * density
    total = sum(powers.values())
    if not powers.get("source", 0.0) > 0:
        raise ModelError("the source gives no output noise")
    return {"gain": 20 * math.log10(gain), "s11": 20 * math.log10(s11), "f": total / powers["source"],
            "shares": {group: power / total for group, power in powers.items()}, "zin": zin}


def band(data, corner, name, low=False, paths=None, parasitics=None, rb_sink=False, device=None, current=None,
         supply=0.0, view="layout"):
    """Band figures: the worst over f0 +- 25 MHz, and the point at f0."""
    net, device = circuit(data, corner, name, low, paths, parasitics, rb_sink, device=device, current=current,
                          supply=supply, view=view)
    f0 = BANDS[name][2]
    points = [point(net, frequency) for frequency in np.linspace(f0 - SPAN, f0 + SPAN, POINTS)]
    centre = points[POINTS // 2]
    return {"gain": min(item["gain"] for item in points), "s11": max(item["s11"] for item in points),
            "nf": 10 * math.log10(max(item["f"] for item in points)), "centre": centre, "bias": device}


def idd(data, corner, name, paths=None):
    """Supply current (A) of one band in high-gain mode: mcg and the pull-ups of the switches turned on."""
    paths = dict(data.get("paths", {}) if paths is None else paths)
    vdd = passives.CORNERS[corner].vdd
    current = bias(data, corner, paths)["id"]
    t1, t2, _ = BANDS[name]
    for resistor, code in (("rt1", t1), ("rt2", t2)):
        if code:
            current += vdd / passives.resistor("rhigh", data[resistor]["w"], data[resistor]["l"], corner)
    return current


def crossing_idd(data, crossing, name=None, paths=None, current=None, folder=None):
    """Supply current (A) at one crossing of signoff's IDD rows in high-gain mode, in one band or the worst.

    mcg's finger comes from the crossing table and rb and the pull-ups from the passives at the crossing's
    resistor corner and temperature. A current given in A stands for a replica bias and is taken as it is.
    A missing or garbled table raises its own error, never a ModelError, so that no trial hides it.
    """
    paths = dict(data.get("paths", {}) if paths is None else paths)
    corner, celsius, vdd = crossing.corner, crossing.temperature, crossing.vdd

    # mcg with its gate and drain at vdd
    if current is None:
        curves = crossings.load(crossing, folder)
        entry = data["mcg"]
        fingers = int(entry["ng"])
        width, length = finger(entry, "mcg"), entry["l"] * 1e-6
        rb = (passives.resistor("rppd", data["rb"]["w"], data["rb"]["l"], corner, folder, celsius)
              + paths.get("rb return", 0.0))

        def excess(vs):
            return curves.current(width, length, vs) * fingers - vs / rb

        low, high = crossings.SOURCES[0], crossings.SOURCES[-1]
        try:
            if excess(low) * excess(high) > 0:
                raise ModelError(f"mcg at {crossing.name}: no bias point between {low:g} and {high:g} V at "
                                 "the source")
            current = brentq(excess, low, high, xtol=1e-9) / rb
        except crossings.PointError as error:
            raise ModelError(f"mcg at {error}") from None

    # pull-ups of the switches that each band turns on
    if name is not None and name not in BANDS:
        raise ModelError(f"no band {name!r}; the bands are {', '.join(BANDS)}")
    bands = list(BANDS) if name is None else [name]
    pullups = []
    for band_name in bands:
        t1, t2, _ = BANDS[band_name]
        pullups.append(sum(vdd / passives.resistor("rhigh", data[resistor]["w"], data[resistor]["l"], corner,
                                                   folder, celsius)
                           for resistor, code in (("rt1", t1), ("rt2", t2)) if code))
    return current + max(pullups)


def evaluate(data, corners, parasitics=None, view="layout"):
    """Every rf figure per corner: gain_b*, nf_b*, s11_b*, s11_low_b*, step_b* and idd_ma.

    The schematic view leaves out the paths of design/lna.toml, as a schematic has none."""
    figures = {}
    paths = {} if view == "schematic" else None
    for corner in corners:
        values = {}
        worst = -math.inf
        for name in BANDS:
            high = band(data, corner, name, paths=paths, parasitics=parasitics, view=view)
            low = band(data, corner, name, low=True, paths=paths, parasitics=parasitics, view=view)
            values[f"gain_b{name}"] = high["gain"]
            values[f"nf_b{name}"] = high["nf"]
            values[f"s11_b{name}"] = high["s11"]
            values[f"s11_low_b{name}"] = low["s11"]
            values[f"step_b{name}"] = high["centre"]["gain"] - low["centre"]["gain"]
            worst = max(worst, idd(data, corner, name, paths))
        values["idd_ma"] = worst * 1e3
        figures[corner] = values
    return figures


def load(path=design.DEFAULT):
    return design.load(path)


# ----------------------------------------------------------------------------
# Closed forms of section 3
# ----------------------------------------------------------------------------
def feedback_factor(cf1, cgd, cf2, cgs, cgb):
    """alpha = (cf1 + Cgd) / (cf1 + Cgd + cf2 + Cgs + Cgb)."""
    return (cf1 + cgd) / (cf1 + cgd + cf2 + cgs + cgb)


def device_impedance(gm, gmb, gds, alpha, zload):
    """Zdev = (1 + (alpha gm + gds) Zload) / (gm + gmb + gds), the device branch seen from the source."""
    return (1 + (alpha * gm + gds) * zload) / (gm + gmb + gds)


def load_impedance(data, corner, name, paths=None, parasitics=None):
    """Impedance at the tank node at f0 with mcg left out but for its drain junction, as (ohm, frequency)."""
    net, _ = circuit(data, corner, name, paths=paths, parasitics=parasitics, bare=True)
    f0 = BANDS[name][2]
    return solve(net, 2 * math.pi * f0, {"tank": 1.0})["tank"], f0


def closed_form(data, corner, name, paths=None, parasitics=None):
    """alpha, Zload, Zdev and the input impedance rb || Zdev at f0."""
    paths = dict(data.get("paths", {}) if paths is None else paths)
    device = bias(data, corner, paths)
    cf1, _ = passives.mim(data["cf1"], corner)
    cf2, _ = passives.mim(data["cf2"], corner)
    alpha = feedback_factor(cf1, device["cgd"], cf2, device["cgs"], device["cgb"])
    zload, _ = load_impedance(data, corner, name, paths, parasitics)
    zdev = device_impedance(device["gm"], device["gmb"], device["gds"], alpha, zload)
    zin = 1 / (1 / device["rb"] + 1 / zdev)
    return {"alpha": alpha, "zload": zload, "zdev": zdev, "zin": zin, "bias": device}


# ----------------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------------
TOLERANCE = {"gain": 0.5, "s11": 2.0}       # dB, model against ngspice at tt
SHARE_TOLERANCE = 0.05                      # of the output noise power, at tt in the 1.8 GHz band
SINK_TOLERANCE = 0.05                       # relative, the rb loading of mcg's noise
NOISE_BAND = "18"


def measured(path, netlist="layout"):
    """signoff's figures as {row: {where: value}} from spec/values.csv, every one of them from netlist."""
    rows = {}
    lines = read_text(path, ModelError, "figures of signoff").splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise ModelError(f"{path}: not signoff's values.csv")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ModelError(f"{path}: garbled line '{line}'")
        if fields[4] != netlist:
            raise ModelError(f"{path}: a figure of the {fields[4]} netlist, not the {netlist}: '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise ModelError(f"{path}: garbled line '{line}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: garbled line '{line}'")
        rows.setdefault(fields[0], {})[fields[1]] = value
    return rows


def agreement(model, ngspice, corner="tt"):
    """(row, model, ngspice, difference, tolerance, held) of every gain and S11 row at the corner."""
    results = []
    for kind, tolerance in TOLERANCE.items():
        for name in BANDS:
            row = f"{kind}_b{name}"
            if row not in model or corner not in ngspice.get(row, {}):
                raise ModelError(f"no {row} at {corner} to compare")
            difference = model[row] - ngspice[row][corner]
            results.append((row, model[row], ngspice[row][corner], difference, tolerance,
                            abs(difference) <= tolerance))
    return results


def share_agreement(model, ngspice):
    """(group, model share, ngspice share, difference, held) over every group either side names."""
    results = []
    for group in sorted(set(model) | set(ngspice), key=lambda name: -max(model.get(name, 0), ngspice.get(name, 0))):
        ours, theirs = model.get(group, 0.0), ngspice.get(group, 0.0)
        results.append((group, ours, theirs, ours - theirs, abs(ours - theirs) <= SHARE_TOLERANCE))
    return results


def sink_held(model_ratio, ngspice_ratio):
    """The model's rb loading of mcg's noise within SINK_TOLERANCE of ngspice's."""
    if not (model_ratio > 0 and ngspice_ratio > 0):
        raise ModelError(f"rb loading ratios of {model_ratio} and {ngspice_ratio}")
    return abs(model_ratio / ngspice_ratio - 1) <= SINK_TOLERANCE


def _rb_line(lines):
    """Index of the rppd between src and vss in lna_core's extracted netlist."""
    found = []
    for index, line in enumerate(lines):
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 5 and words[0][0].lower() == "x" and words[-1].lower() == "rppd":
            if {base(words[1]), base(words[2])} == {"src", "vss"}:
                found.append(index)
    if len(found) != 1:
        raise ModelError(f"the extraction holds {len(found)} rppd between src and vss, not one")
    return found[0]


def _band_control(name, body):
    t1, t2, frequency = BANDS[name]
    return [".control", "set noaskquit", "op", "let tsource = 16.85 - @rs[temp]", 'set dtemp_source = "$&tsource"',
            f"alterparam t1={t1}", f"alterparam t2={t2}", f"alterparam fband={frequency:g}", "alterparam low=0",
            "reset", "alter rs dtemp = $dtemp_source", *body, ".endc", ".end", ""]


def _run(run, folder, name, cells, body, band):
    source, _ = noise.inputs(run)
    lines = read_text(source, ModelError, "rf deck").splitlines()
    if ".control" not in lines:
        raise ModelError(f"{source}: no control block")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    text = "\n".join(lines[:lines.index(".control")] + _band_control(band, body))
    return spice.run(folder, name, text, ModelError)


def ngspice_noise(run, folder, band=NOISE_BAND, sink=False):
    """Each group's output noise power at f0 of the band, from signoff's rf run; sink puts an ideal
    current source carrying rb's current in its place. Returns (powers, total, rb's current)."""
    _, cells_path = noise.inputs(run)
    lines = read_text(cells_path, ModelError, "cells of the rf bench").splitlines()
    index = _rb_line(lines)
    words = lines[index].split()
    plus, minus = words[1], words[2]
    sensed = list(lines)
    sensed[index] = " ".join([words[0], plus + "_rbsense", *words[2:]])
    sensed.insert(index, f"vrbsense {plus} {plus}_rbsense 0")
    output = _run(run, Path(folder) / "sense", "sense.sp", "\n".join(sensed) + "\n",
                  ["let irb = i(v.xdut.vrbsense)", "print irb"], band)
    match = re.search(r"^irb\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise ModelError(f"{folder}: no current of rb in the output")
    current = spice.figure(match.group(1), ModelError, match.group(0))
    if not current > 0:
        raise ModelError(f"{folder}: rb carries {current} A")
    if sink:
        lines = list(lines)
        lines[index] = f"irbsink {plus} {minus} dc {current:.9e}"
    cells = "\n".join(lines) + "\n"
    output = _run(run, Path(folder) / ("sink" if sink else "rb"), "noise.sp", cells,
                  ["noise v(out) vs lin 1 {0:g} {0:g} 1".format(BANDS[band][2]),
                   f"let band_mark = {BANDS[band][2]:g}", "print band_mark", "print all"], band)
    bands = noise.parse(output)
    if band not in bands:
        raise ModelError(f"{folder}: no noise in band {band}")
    powers, total = noise.split(bands[band], noise.roles(cells))
    return powers, total, current


def sink_ratio(data, corner="tt", band_name=NOISE_BAND, parasitics=None):
    """mcg's noise over the source's at f0, with rb over with an ideal sink at the same bias: (model, closed form)."""
    ratios = []
    for rb_sink in (False, True):
        net, device = circuit(data, corner, band_name, parasitics=parasitics, rb_sink=rb_sink)
        shares = point(net, BANDS[band_name][2])["shares"]
        ratios.append(shares["mcg"] / shares["source"])
    return ratios[0] / ratios[1], (1 + RS / device["rb"]) ** 2


def peak(data, corner, name, parasitics=None, supply=0.0, reach=0.06, step=1e6, view="layout"):
    """Frequency (Hz) and gain (dB) of the gain peak within f0 +- reach, on a step grid."""
    net, _ = circuit(data, corner, name, paths={} if view == "schematic" else None, parasitics=parasitics,
                     supply=supply, view=view)
    f0 = BANDS[name][2]
    best = None
    for frequency in np.arange(f0 * (1 - reach), f0 * (1 + reach), step):
        gain = point(net, frequency)["gain"]
        if best is None or gain > best[1]:
            best = (frequency, gain)
    return best


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
ROWS = ("gain", "s11", "nf", "s11_low", "step")


def rst_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, cell in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + str(cell))
    return lines + [""]


def report(figures, ngspice, rows, shares, sink, closed, made_from, peaks=None, budget=None, schematic=None):
    lines = [
        ".. " + "=" * 75,
        "..  model.rst  Network model and closed form against ngspice",
        ".. " + "=" * 75,
        ".. Generated by biarx model; do not edit.",
        "",
        "Network model and closed form",
        "=============================",
        "",
        "The network model solves lna_core's small-signal network at each frequency of a band: the 50 ohm "
        "source, cin, rb, mcg from the device tables with its gate resistance, the feedback divider, the spiral "
        "with its series resistance, the tank bank with its switches, c1 with mhg, c2 with mlg, the 100 fF load, "
        "the path resistances of design/lna.toml and the wiring capacitance of the extraction. Every internal "
        "noise source sits at the corner's temperature and the source at 290 K. A band figure is the worst of "
        f"{POINTS} points over f0 +- 25 MHz, as in the rf bench. The ngspice figures are those of {made_from}.",
        "",
        "1. Figures against ngspice",
        "--------------------------",
        "",
    ]
    header = ["Corner", "Band"] + [f"{name} model / ngspice (dB)" for name in ROWS] + ["IDD model / ngspice (mA)"]
    table = []
    for corner, values in figures.items():
        for name in BANDS:
            cells = [corner, f"{int(name) / 10:.1f} GHz"]
            for kind in ROWS:
                row = f"{kind}_b{name}"
                theirs = ngspice.get(row, {}).get(corner)
                cells.append(f"{values[row]:.2f} / " + ("none" if theirs is None else f"{theirs:.2f}"))
            theirs = ngspice.get("idd", {}).get(corner)
            cells.append(f"{values['idd_ma']:.2f} / " + ("none" if theirs is None else f"{theirs:.2f}"))
            table.append(cells)
    lines += rst_table("The model's figures beside signoff's are listed in the table below. signoff measures the "
                       "gain step over its mismatch samples only, so no nominal figure stands beside the model's.",
                       header, table)
    lines += rst_table(
        f"The gain must hold within {TOLERANCE['gain']:g} dB and S11 within {TOLERANCE['s11']:g} dB at tt.",
        ["Row", "Model (dB)", "ngspice (dB)", "Difference (dB)", "Held"],
        [[row, f"{ours:.2f}", f"{theirs:.2f}", f"{difference:+.2f}", "yes" if held else "no"]
         for row, ours, theirs, difference, _, held in rows])
    if schematic:
        lines += schematic_section(*schematic)
    lines += [
        "3. Noise split",
        "--------------",
        "",
    ]
    lines += rst_table(
        f"Each group's share of the output noise power at tt and f0 of the {int(NOISE_BAND) / 10:.1f} GHz band "
        f"must hold within {100 * SHARE_TOLERANCE:g} points of ngspice's, as listed below.",
        ["Group", "Model (%)", "ngspice (%)", "Difference (points)", "Held"],
        [[group, f"{100 * ours:.1f}", f"{100 * theirs:.1f}", f"{100 * difference:+.1f}", "yes" if held else "no"]
         for group, ours, theirs, difference, held in shares])
    model_ratio, closed_ratio, ngspice_ratio, held = sink
    lines += [
        "4. Loading of mcg's noise by rb",
        "-------------------------------",
        "",
        "rb in parallel with the source raises mcg's noise referred to the input by about (1 + Rs/rb)^2. "
        "The ratio of mcg's noise to the source's with rb, over the same with an ideal current sink carrying "
        f"rb's current, is {model_ratio:.3f} in the model and {ngspice_ratio:.3f} in ngspice "
        f"({100 * (model_ratio / ngspice_ratio - 1):+.1f} %, tolerance {100 * SINK_TOLERANCE:g} %, "
        f"{'held' if held else 'not held'}), against {closed_ratio:.3f} from (1 + Rs/rb)^2.",
        "",
    ]
    if budget:
        lines += budget_section(*budget, made_from)
    lines += [
        "6. Impedances at f0",
        "-------------------",
        "",
    ]
    lines += rst_table(
        "alpha, Zload, Zdev and rb || Zdev at tt are listed below. Zload is the network at the drains with mcg "
        "left out but for its drain junction.",
        ["Band", "alpha", "Zload (ohm)", "Zdev (ohm)", "rb || Zdev (ohm)"],
        [[f"{int(name) / 10:.1f} GHz", f"{value['alpha']:.4f}", _complex(value["zload"]), _complex(value["zdev"]),
          _complex(value["zin"])] for name, value in closed.items()])
    if peaks:
        lines += [
            "7. Tank peaks",
            "-------------",
            "",
            "The tank bank was trimmed in ngspice on the extraction, so ngspice's gain peaks sit at f0. The "
            "model's peaks at tt are listed below, with the ideal supply and with vdd fed through 1 nH and held by "
            "cdec, as in the supply study of doc/paths.rst. mcg's table holds the junctions of a lone finger, as the "
            "schematic draws it, larger than the shared ones that the extraction gives each finger, so on the "
            "extraction the model puts more capacitance on the tank and its peaks lower.",
            "",
        ]
        lines += rst_table(
            "Each band's peak in the model is listed in the table below.",
            ["Band", "Peak, ideal supply (GHz)", "Below f0 (%)", "Peak, vdd through 1 nH (GHz)", "Shift (%)"],
            [[f"{int(name) / 10:.1f} GHz", f"{ideal[0] / 1e9:.3f}", f"{100 * (1 - ideal[0] / BANDS[name][2]):.1f}",
              f"{fed[0] / 1e9:.3f}", f"{100 * (fed[0] / ideal[0] - 1):+.2f}"]
             for name, (ideal, fed) in peaks.items()])
    return "\n".join(lines)


def schematic_section(rows, peaks, made_from):
    """The model with the schematic's devices, no paths and no wiring, against ngspice on the schematic at tt."""
    lines = [
        "2. Schematic level",
        "------------------",
        "",
        "The sizing judges candidates that have no extraction of their own, so the model must hold on the "
        "schematic as well. Here it takes the devices as a schematic gives them, with the kit's pre_layout=1, "
        "whose overlap and fringe capacitances the extraction's wiring stands for with pre_layout=0, and it "
        f"leaves out the paths and the wiring. The ngspice figures are those of {made_from}.",
        "",
    ]
    lines += rst_table(
        f"The gain must hold within {TOLERANCE['gain']:g} dB and S11 within {TOLERANCE['s11']:g} dB at tt on the "
        "schematic too.",
        ["Row", "Model (dB)", "ngspice (dB)", "Difference (dB)", "Held"],
        [[row, f"{ours:.2f}", f"{theirs:.2f}", f"{difference:+.2f}", "yes" if held else "no"]
         for row, ours, theirs, difference, _, held in rows])
    lines += rst_table(
        "The model's gain peak at tt on the schematic is listed below for each band. ngspice's peaks are not "
        "printed by the rf bench, which sweeps f0 +- 25 MHz only.",
        ["Band", "Peak (GHz)", "Off f0 (%)", "Gain at the peak (dB)"],
        [[f"{int(name) / 10:.1f} GHz", f"{frequency / 1e9:.3f}", f"{100 * (frequency / BANDS[name][2] - 1):+.1f}",
          f"{gain:.2f}"] for name, (frequency, gain) in peaks.items()])
    return lines


# ngspice's groups beside each term of the closed form; the paths and MIM plates stand apart
SPLIT = {
    "source":  ("source",),
    "series":  (),
    "rb":      ("rb",),
    "mcg":     ("mcg",),
    "bias":    ("rg",),
    "tank":    ("spiral", "mt1", "mt2", "rt1", "rt2", "rout", "rlg", "mlg"),
    "out":     ("mhg",),
    "paths":   ("wiring", "mim"),
}
TERM_NAMES = {
    "series":  "cin's plate and the source path",
    "rb":      "rb",
    "channel": "mcg, channel",
    "gate":    "mcg, gate resistance",
    "bias":    "rg through the feedback divider",
    "tank":    "loss at the drains (Rp)",
    "out":     "series source at out (mhg, its paths, c1's plate)",
}
BRANCH_NAMES = {
    "spiral": "spiral",
    "ct0": "ct0 with its path",
    "ct1": "ct1 with mt1, rt1 and its path",
    "ct2": "ct2 with mt2, rt2 and its path",
    "c1_and_mhg": "out's load through c1 and mhg",
}


def _entries(found, prefix):
    return {key[len(prefix):]: value for key, value in found.items() if key.startswith(prefix)}


def budget_section(proofs, splits, worked, made_from):
    """The closed form's figures and its noise budget beside ngspice's split, from the proof's printed output."""
    corners = list(proofs)
    lines = [
        "5. Closed-form noise factor",
        "---------------------------",
        "",
        "The proof rows judge the closed form of equations (1) to (3), extended by every source that the block "
        "adds. Each internal source adds to F its noise density over 4 k T, times the square of its referral to a "
        "voltage at the input, over Rs, at the corner's temperature over 290 K. A current at the drains refers to "
        "the input as Zs (1 + Ysrc/gt) whatever the feedback and the load, so the loss at the drains enters as one "
        "resistance Rp = 1/Re(Ytank). mcg's output conductance belongs to gt and not to Rp. mhg lies in series "
        "between the drains and out, so its channel is a series source there, referred through the gain from the "
        "source to out, and the current that it drives through out's load returns through the drains. mcg's values "
        "come from one finger simulated at the extracted circuit's bias, and the network model with the same finger "
        f"is printed beside the closed form for comparison only. The figures are those of {made_from}.",
        "",
    ]
    rows = []
    for corner in corners:
        for band in noise.BANDS:
            found = proofs[corner]
            equation, network, measured = (found[f"nf_{kind}_b{band}"] for kind in ("equation", "network", "spice"))
            rows.append([corner, f"{int(band) / 10:.1f} GHz", f"{equation:.3f}", f"{network:.3f}", f"{measured:.3f}",
                         f"{equation - measured:+.3f}"])
    lines += rst_table("The closed form, the network model and ngspice .noise give the band NF below, each the "
                       "worst over the band. The proof rows nf_model_bXX judge the magnitude of the last column.",
                       ["Corner", "Band", "Closed form (dB)", "Network model (dB)", "ngspice (dB)",
                        "Closed form - ngspice (dB)"], rows)

    # budget at f0 of the 1.8 GHz band
    band = NOISE_BAND
    header = ["Source of noise"]
    for corner in corners:
        header += [f"{corner} closed form", f"{corner} ngspice"]
    terms = {corner: _entries(proofs[corner], f"term_b{band}_") for corner in corners}
    losses = {corner: _entries(proofs[corner], f"loss_b{band}_") for corner in corners}
    shares = {}
    for corner in corners:
        powers, _ = splits[corner]
        shares[corner] = {group: power / powers["source"] for group, power in powers.items()}

    def ngspice(corner, groups):
        return f"{sum(shares[corner].get(group, 0.0) for group in groups):.4f}" if groups else "in the paths row"

    table = [["Rs, the source"] + [cell for corner in corners for cell in ("1.0000", "1.0000")]]
    for name in equations.TERMS:
        cells = [TERM_NAMES[name]]
        for corner in corners:
            # ngspice gives mcg as one group, beside the sum of its two terms
            beside = "" if name in ("channel", "gate") else ngspice(corner, SPLIT[name])
            cells += [f"{terms[corner][name]:.4f}", beside]
        table.append(cells)
        if name == "gate":
            cells = ["mcg, both"]
            for corner in corners:
                cells += [f"{terms[corner]['channel'] + terms[corner]['gate']:.4f}", ngspice(corner, SPLIT["mcg"])]
            table.append(cells)
        if name == "tank":
            for branch, label in BRANCH_NAMES.items():
                cells = [f"of which {label}"]
                for corner in corners:
                    total = sum(losses[corner].values())
                    cells += [f"{terms[corner]['tank'] * losses[corner].get(branch, 0.0) / total:.4f}", ""]
                table.append(cells)
    cells = ["paths and MIM plates, as ngspice groups them"]
    for corner in corners:
        cells += ["in the rows above", ngspice(corner, SPLIT["paths"])]
    table.append(cells)
    named = {group for groups in SPLIT.values() for group in groups}
    cells = ["the bench and other devices"]
    for corner in corners:
        cells += ["", f"{sum(value for group, value in shares[corner].items() if group not in named):.4f}"]
    table.append(cells)
    cells, decibels = ["F"], ["NF at f0 (dB)"]
    for corner in corners:
        ours = 1 + sum(terms[corner].values())
        powers, total = splits[corner]
        theirs = total / powers["source"]
        cells += [f"{ours:.4f}", f"{theirs:.4f}"]
        decibels += [f"{10 * math.log10(ours):.3f}", f"{10 * math.log10(theirs):.3f}"]
    table += [cells, decibels]
    gaps = ", ".join(f"{1 + sum(terms[corner].values()) - splits[corner][1] / splits[corner][0]['source']:+.3f} at "
                     f"{corner}" for corner in corners)
    paths = ", ".join(f"{sum(shares[corner].get(group, 0.0) for group in SPLIT['paths']):.3f}" for corner in corners)
    lines += rst_table(
        f"Each source's part of F at f0 of the {int(band) / 10:.1f} GHz band is listed below beside ngspice's noise "
        "split of the same rf run, each group's output noise over the source's. ngspice counts the paths and MIM "
        "plates as groups of their own, while the closed form holds them in the branch where they sit, and the "
        "tank row of ngspice sums the spiral, the bank switches with their pull-ups and out's load devices.",
        header, table)
    lines += [
        f"The closed form's F differs from ngspice's by {gaps}. ngspice's paths and MIM plates make {paths} of F "
        "there, while the closed form holds only the path resistances committed in design/lna.toml, each in the "
        "term of the branch where it sits.",
        "",
    ]

    # one point by hand
    corner, steps, values = worked
    lines += [
        f"The point at {corner} and f0 of the {int(band) / 10:.1f} GHz band is repeated below from the inputs that "
        "the proof printed, rounded to four figures, so that a reader can follow each number.",
        "",
    ]
    inputs = [["Rs", "source resistance", f"{values['Rs']:.4g} ohm"],
              ["Zs", "Rs with cin and the source path in series", _precise(values["Zs"]) + " ohm"],
              ["Rseries", "cin's plate and the source path", f"{values['Rseries']:.4g} ohm"],
              ["Ysrc", "admittance at the source node (1/Zs, rb, mcg's Csb and Cgs)",
               _precise(values["Ysrc"] * 1e3) + " mS"],
              ["gm", "mcg's transconductance", f"{values['gm'] * 1e3:.4g} mS"],
              ["gt", "gm + gmb + gds", f"{values['gt'] * 1e3:.4g} mS"],
              ["gamma", "mcg's channel noise coefficient", f"{values['gamma']:.4g}"],
              ["rb", "rb with its return path", f"{values['rb']:.4g} ohm"],
              ["rgate", "mcg's gate resistance with the gate path", f"{values['rgate']:.4g} ohm"],
              ["rbias", "rg", f"{values['rbias']:.5g} ohm"],
              ["Zgate", "gate node impedance of the divider and rg", _precise(values["Zgate"]) + " ohm"],
              ["Rp", "1/Re(Ytank) at the drains", f"{values['Rp']:.4g} ohm"],
              ["Rn", "noise resistance of the series source at out", f"{values['Rn']:.4g} ohm"],
              ["Zhg", "mhg with its paths beside c1", _precise(values["Zhg"]) + " ohm"],
              ["Zo", "out's load", _precise(values["Zo"]) + " ohm"],
              ["Av", "gain from the source voltage to out", _precise(values["Av"])],
              ["T", "corner temperature", f"{values['T']:.2f} K"]]
    lines += rst_table("The inputs are listed in the table below.", ["Input", "Meaning", "Value"], inputs)
    lines += [f"{number}. {step}" for number, step in enumerate(steps, 1)] + [""]
    return lines


def _precise(value):
    value = complex(value)
    return f"{value.real:.4g} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.4g}"


def _complex(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f}"


def closed_budget(args, split_tt):
    """The proof's printed figures per corner, ngspice's split at f0 of the 1.8 GHz band, and the point by hand."""
    # imported here, because both modules import this one
    from . import closed, proof

    if "tt" not in args.corners:
        raise ModelError("the budget's point by hand needs the proof at tt")
    proofs, splits = {}, {}
    for corner in args.corners:
        path = Path(args.signoff) / "proof" / corner / "command.log"
        text = read_text(path, ModelError, "proof bench's output")
        try:
            proofs[corner] = proof.figures(text)
        except proof.ProofError as error:
            raise ModelError(f"{path}: {error}") from None
        if corner == "tt":
            splits[corner] = split_tt
        else:
            powers, total, _ = ngspice_noise(Path(args.signoff) / "rf" / corner, Path(args.run) / f"noise_{corner}")
            splits[corner] = (powers, total)
    try:
        values = proof.printed_inputs(proofs["tt"], NOISE_BAND)
    except proof.ProofError as error:
        raise ModelError(f"proof at tt: {error}") from None
    steps, _ = closed.worked(values)
    return proofs, splits, ("tt", steps, values)


def main(args):
    data = design.load(args.design)
    parasitics = wiring(args.extracted)
    figures = evaluate(data, args.corners, parasitics)
    ngspice = measured(Path(args.signoff) / "values.csv")
    rows = agreement(figures["tt"], ngspice)
    schematic_rows = agreement(evaluate(data, ["tt"], view="schematic")["tt"],
                               measured(Path(args.schematic) / "values.csv", "schematic"))
    schematic_peaks = {name: peak(data, "tt", name, view="schematic") for name in BANDS}
    schematic_run = args.schematic_name or f"`signoff sim signoff/lna.toml rf --corner tt --schematic` at " \
                                           f"{noise.revision()}"
    run = Path(args.signoff) / "rf" / "tt"
    loaded, total, _ = ngspice_noise(run, Path(args.run) / "noise")
    model_shares = band(data, "tt", NOISE_BAND, parasitics=parasitics)["centre"]["shares"]
    shares = share_agreement(model_shares, {group: power / total for group, power in loaded.items()})
    sunk, _, _ = ngspice_noise(run, Path(args.run) / "sink", sink=True)
    ngspice_ratio = (loaded["mcg"] / loaded["source"]) / (sunk["mcg"] / sunk["source"])
    model_ratio, closed_ratio = sink_ratio(data, parasitics=parasitics)
    sink = (model_ratio, closed_ratio, ngspice_ratio, sink_held(model_ratio, ngspice_ratio))
    closed = {name: closed_form(data, "tt", name, parasitics=parasitics) for name in BANDS}
    peaks = {name: (peak(data, "tt", name, parasitics), peak(data, "tt", name, parasitics, supply=1e-9))
             for name in BANDS}
    budget = closed_budget(args, (loaded, total))
    made_from = args.name or f"`signoff run signoff/lna.toml` at {noise.revision()}"
    text = report(figures, ngspice, rows, shares, sink, closed, made_from, peaks, budget,
                  (schematic_rows, schematic_peaks, schematic_run))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    misses = [f"{row} at tt: model {ours:.2f} dB against ngspice {theirs:.2f} dB, {difference:+.2f} dB"
              for row, ours, theirs, difference, _, held in rows if not held]
    misses += [f"{row} at tt on the schematic: model {ours:.2f} dB against ngspice {theirs:.2f} dB, "
               f"{difference:+.2f} dB" for row, ours, theirs, difference, _, held in schematic_rows if not held]
    misses += [f"noise share of {group}: model {100 * ours:.1f} % against ngspice {100 * theirs:.1f} %"
               for group, ours, theirs, _, held in shares if not held]
    if not sink[3]:
        misses.append(f"rb loading of mcg's noise: model {model_ratio:.3f} against ngspice {ngspice_ratio:.3f}")
    for row, ours, theirs, difference, _, held in rows:
        print(f"{row} tt: model {ours:.2f} dB, ngspice {theirs:.2f} dB ({difference:+.2f})")
    for row, ours, theirs, difference, _, held in schematic_rows:
        print(f"{row} tt, schematic: model {ours:.2f} dB, ngspice {theirs:.2f} dB ({difference:+.2f})")
    for group, ours, theirs, difference, held in shares:
        print(f"share {group}: model {100 * ours:.1f} %, ngspice {100 * theirs:.1f} %")
    print(f"rb loading: model {model_ratio:.3f}, ngspice {ngspice_ratio:.3f}, (1 + Rs/rb)^2 {closed_ratio:.3f}")
    for miss in misses:
        print(f"miss: {miss}")
    if args.check and misses:
        raise ModelError(f"{len(misses)} figure(s) of the model outside their tolerance")
    return text
