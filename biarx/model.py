# ============================================================================
# model.py  Extended small-signal model of lna_core
# ============================================================================
import functools
import math

import numpy as np
from scipy.optimize import brentq

from . import ROOT, crossings, design, devices, passives, read_text, spiral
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
PEAK_REACH = 0.06               # of f0 either side, where a gain peak is looked for
PEAK_STEP = 1e6                 # Hz, the grid of a peak sweep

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

    def node_capacitance(self, node, farads):
        """What a device's node holds to ground beside its two-terminal capacitors; it may be below 0, because
        a charge model's capacitances need not be reciprocal."""
        self.admittance(node, "0", lambda omega, c=farads: 1j * omega * c)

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
    """count fingers of one table point in parallel, each finger with its own gate resistance.

    The device's charges are not those of two-terminal capacitors, so cgs and cgd, read at the gate, leave the
    source and the drain with less than cgs + csb and cgd + cdb. csb and cdb here are what the source and the
    drain node hold beside cgs and cgd, so that each node carries its own capacitance, css and cdd.
    """
    if view not in VIEWS:
        raise ModelError(f"no view {view!r}; the views are {', '.join(VIEWS)}")
    values = {key: point[key] * count for key in ("id", "gm", "gds", "gmb", "gm3") if key in point}
    schematic = view == "schematic"
    columns = devices.SCHEMATIC if schematic else devices.CAPACITIVE
    for key, column in zip(devices.CAPACITIVE, columns):
        values[key] = point[column] * count
    nodes = dict(zip(devices.NODES, devices.NODES_SCHEMATIC if schematic else devices.NODES))
    values["csb"] = (point[nodes["css"]] * count) - values["cgs"]
    values["cdb"] = (point[nodes["cdd"]] * count) - values["cgd"]
    if "gamma" in point:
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


# drain voltage of each switch off: mt1, mt2 and mlg hold vdd through their pull-ups, mhg sits between two nodes
# at vdd
OFF_AT_VDD = {"mt1": True, "mt2": True, "mlg": True, "mhg": False}


def switch(data, name, corner, on, view="layout"):
    """Small-signal values of a switch: on, a resistance; off, its capacitances at its own off bias."""
    entry = data[name]
    fingers = int(entry["ng"])
    width = finger(entry, name)
    vdd = passives.CORNERS[corner].vdd
    length = entry["l"] * 1e-6
    if on:
        point = at(SWITCHES[name], corner, name, width, length, clamped(vdd, devices.GATES), devices.DRAINS[0], 0.0,
                   fingers)
    else:
        try:
            point = table(SWITCHES[name], corner).off_at(width, length, vdd if OFF_AT_VDD[name] else 0.0, fingers)
        except devices.DeviceError as error:
            raise ModelError(f"{name} at {corner}: {error}") from None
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
    net.node_capacitance(drain, device["cdb"])
    if not bare:
        net.vccs(drain, source, inner, source, device["gm"])
        net.vccs(drain, source, "0", source, device["gmb"])
        net.resistor(drain, source, 1.0 / device["gds"])
        net.capacitor(inner, source, device["cgs"])
        net.capacitor(inner, drain, device["cgd"])
        net.capacitor(inner, "0", device["cgb"])
        net.node_capacitance(source, device["csb"])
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


def sink_ratio(data, corner="tt", band_name="18", parasitics=None):
    """mcg's noise over the source's at f0, with rb over with an ideal sink at the same bias: (model, closed form)."""
    ratios = []
    for rb_sink in (False, True):
        net, device = circuit(data, corner, band_name, parasitics=parasitics, rb_sink=rb_sink)
        shares = point(net, BANDS[band_name][2])["shares"]
        ratios.append(shares["mcg"] / shares["source"])
    return ratios[0] / ratios[1], (1 + RS / device["rb"]) ** 2


def vertex(frequencies, gains):
    """(frequency, gain) of the highest point of a sweep, refined by the parabola through it and its neighbours.

    A highest point at either end is no peak, because the peak then lies outside the sweep.
    """
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise ModelError(f"a sweep of {len(frequencies)} frequencies and {len(gains)} gains holds no peak")
    top = max(range(len(gains)), key=lambda index: gains[index])
    if top in (0, len(gains) - 1):
        raise ModelError(f"the gain is highest at the edge of the sweep, {frequencies[top] / 1e9:.4f} GHz")
    (f1, f2, f3), (g1, g2, g3) = frequencies[top - 1:top + 2], gains[top - 1:top + 2]
    curvature = (g1 - 2 * g2 + g3) / 2
    if not curvature < 0:
        return frequencies[top], gains[top]
    shift = (g1 - g3) / (4 * curvature)
    return f2 + shift * (f3 - f1) / 2, g2 - curvature * shift ** 2


def peak(data, corner, name, parasitics=None, supply=0.0, reach=PEAK_REACH, step=PEAK_STEP, view="layout"):
    """Frequency (Hz) and gain (dB) of the gain peak within f0 +- reach, on a step grid refined by vertex."""
    net, _ = circuit(data, corner, name, paths={} if view == "schematic" else None, parasitics=parasitics,
                     supply=supply, view=view)
    f0 = BANDS[name][2]
    low, high = f0 * (1 - reach), f0 * (1 + reach)
    frequencies = list(np.linspace(low, high, int(round((high - low) / step)) + 1))
    return vertex(frequencies, [point(net, frequency)["gain"] for frequency in frequencies])
