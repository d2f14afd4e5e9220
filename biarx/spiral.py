# ============================================================================
# spiral.py  Inductance, resistance and noise of the tank spiral
# ============================================================================
import functools
import math
import re
from pathlib import Path

import jinja2

from . import ROOT, design, spice

MU0 = 4e-7 * math.pi
GRID_UM = 0.01

# current-sheet coefficients of an octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.00, 0.19

# Magic's extraction rules for ihp-sg13g2, aF/um2 and aF/um
TOPMETAL2 = {"layer": (134, 0), "area": 3.233, "fringe": 31.175}
TOPMETAL1 = {"layer": (126, 0), "area": 5.649, "fringe": 37.383}
TM1_TO_TM2 = 12.965

# sheet resistance (ohm/sq) and thickness (m) at 27 C, from the kit's typical ITF
SHEETS = {"tm2": (0.011, 3.0e-6), "tm1": (0.018, 2.0e-6)}

# bulk aluminium, per kelvin; the kit gives no coefficient for its top metals
ALUMINIUM_TC1 = 3.9e-3

# TopVia2, ohm per cut, from the kit's typical ITF
TOPVIA2_OHM = 1.1

# growth (um) that joins the cuts of one array and no two arrays
ARRAY_REACH = 0.8

# ngspice's tc1 and tc2 are fitted through these temperatures (C)
TNOM = 27.0
FIT = (-40.0, TNOM, 85.0)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# noise check: load capacitance (F) on out
NOISE_LOAD = 10e-12


class SpiralError(RuntimeError):
    pass


def outer_diameter(w, s, d, nr):
    """um, across flats; the PCell widens each turn by 2 (w + s) plus one grid step."""
    return d + 2 * nr * w + 2 * (nr - 1) * (s + GRID_UM)


def inductance(w, s, d, nr):
    """Henry, from the current-sheet expression, for dimensions in um."""
    if min(w, s, d, nr) <= 0:
        raise ValueError("spiral dimensions must be positive")
    outer = outer_diameter(w, s, d, nr)
    mean, fill = (outer + d) / 2, (outer - d) / (outer + d)
    return MU0 * nr ** 2 * mean * 1e-6 * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)


def pcell_params(w, s, d, nr):
    """Parameters of the inductor2 PCell, as the layout of lna places it."""
    return {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": int(nr)}


def drawn(w, s, d, nr):
    """Area (um2) and perimeter (um) of the spiral's metal as the PCell draws it, per layer, and their overlap."""
    import klayout.db as db

    from .layout.draw import LAYERS, new_layout

    layout = new_layout()
    cell = layout.create_cell("inductor2", "SG13_dev", pcell_params(w, s, d, nr))
    if cell is None:
        raise RuntimeError("the inductor2 PCell did not draw")
    found = {}
    regions = {}
    for name, rule in (("tm2", TOPMETAL2), ("tm1", TOPMETAL1)):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*rule["layer"]))).merged()
        regions[name] = region
        found[name] = (region.area() * 1e-6, region.perimeter() * 1e-3)
    found["overlap"] = (regions["tm1"] & regions["tm2"]).area() * 1e-6
    if found["tm2"][0] <= 0:
        raise RuntimeError("the inductor2 PCell drew no TopMetal2")

    found["vias"] = arrays(db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["TopVia2"]))))
    found["feeds"] = feed_cuts(layout, cell)
    return found


def arrays(cuts):
    """Cuts in each array of a cut region, the arrays found by growing the cuts until they join."""
    import klayout.db as db

    from .layout.draw import dbu

    cuts = cuts.merged()
    groups = cuts.sized(dbu(ARRAY_REACH)).merged()
    return tuple(sorted(cuts.interacting(db.Region(group)).count() for group in groups.each()))


def feed_cuts(layout, cell):
    """Cuts in the TopVia2 array of each feed that lna draws below a spiral terminal.

    The feeds belong to lna, outside the PCell. This fills the via box of
    Top.feed with Canvas.cuts on a scratch cell, so the count follows the
    layout without drawing lna_core. Top.feed gives the cut size, space and
    enclosure as literals that equal the TopVia2 entry of CUTS.
    """
    import klayout.db as db

    from .layout.draw import CUTS, Box, Canvas, Placed
    from .layout.top import FEED

    cut, size, space, below, above = CUTS[("TopMetal1", "TopMetal2")]
    scratch = Canvas(layout, "feed_cuts")
    terminals = Placed(scratch, cell, db.Trans()).boxes("TopMetal1", 2)
    if len(terminals) != 2:
        raise RuntimeError(f"the inductor2 PCell drew {len(terminals)} terminals")
    counts = []
    for terminal in terminals:
        box = Box(terminal.left, terminal.bottom - FEED, terminal.right, terminal.bottom).grown(-max(below, above))
        counts.append(scratch.cuts(cut, size, space, box))
    return tuple(counts)


def capacitance(metal):
    """(to substrate, between the turns) in farads, from the drawn metal."""
    to_substrate = sum(metal[name][0] * rule["area"] + metal[name][1] * rule["fringe"]
                       for name, rule in (("tm2", TOPMETAL2), ("tm1", TOPMETAL1)))
    return to_substrate * 1e-18, metal["overlap"] * TM1_TO_TM2 * 1e-18


def tracks(metal, w):
    """Track length (m) per layer, the drawn area over the width."""
    return {name: metal[name][0] / w * 1e-6 for name in SHEETS}


def track_resistance(metal, w, frequency, temperature):
    """Series resistance (ohm) of the drawn track with skin effect, at frequency and temperature.

    Current crowds into one skin depth on one face of the track, as in the
    spiral model of Yue and Wong ("Physical modeling of spiral inductors on
    silicon", Section II), so the effective thickness is delta (1 - exp(-t/delta)).
    """
    if frequency <= 0 or w <= 0:
        raise ValueError("frequency and width must be positive")
    total = 0.0
    for name, length in tracks(metal, w).items():
        sheet, thickness = SHEETS[name]
        rho = sheet * thickness * (1 + ALUMINIUM_TC1 * (temperature - 27))
        depth = math.sqrt(rho / (math.pi * frequency * MU0))
        total += rho * length / (w * 1e-6 * depth * (1 - math.exp(-thickness / depth)))
    return total


def cut_resistance(counts):
    """Ohm at 27 C of TopVia2 arrays in series, given the cuts in each."""
    return sum(TOPVIA2_OHM / count for count in counts)


def via_resistance(metal, temperature=TNOM):
    """TopVia2 cuts of the PCell and of lna's feeds, the arrays in series.

    The kit gives no temperature coefficient for TopVia2, so the cuts take
    the metal's. They get no skin effect.
    """
    ohm = cut_resistance(metal["vias"]) + cut_resistance(metal["feeds"])
    return ohm * (1 + ALUMINIUM_TC1 * (temperature - 27))


def resistance(metal, w, frequency, temperature):
    """Drawn series resistance (ohm), the track with skin effect and the TopVia2 cuts."""
    return track_resistance(metal, w, frequency, temperature) + via_resistance(metal, temperature)


def series(metal, w, inductance_h, frequency, temperature):
    """The model's series resistance, the larger of the drawn resistance and Q = 8."""
    return max(2 * math.pi * frequency * inductance_h / 8, resistance(metal, w, frequency, temperature))


def coefficients(metal, w, inductance_h, frequency):
    """(R at TNOM, tc1, tc2) of a resistor that equals series() at the FIT temperatures."""
    cold, nominal, hot = (series(metal, w, inductance_h, frequency, t) for t in FIT)
    below, above = FIT[0] - TNOM, FIT[2] - TNOM
    rise_cold, rise_hot = cold / nominal - 1, hot / nominal - 1
    determinant = below * above * (above - below)
    tc1 = (rise_cold * above ** 2 - rise_hot * below ** 2) / determinant
    tc2 = (below * rise_hot - above * rise_cold) / determinant
    return nominal, tc1, tc2


def model(data):
    """The spiral's figures; the PCell is drawn once for each set of w, s, d and nr, and kept."""
    spiral = data["l1"]
    found = dict(_model(spiral["w"], spiral["s"], spiral["d"], spiral["nr"]))
    found["spiral"] = spiral
    return found


@functools.lru_cache(maxsize=None)
def _model(*args):
    metal = drawn(*args)
    to_substrate, between = capacitance(metal)
    return {"inductance": inductance(*args), "to_substrate": to_substrate, "between": between,
            "outer": outer_diameter(*args), "metal": metal, "tracks": tracks(metal, args[0]),
            "sheets": SHEETS, "tc1": ALUMINIUM_TC1, "mu0": MU0, "via_resistance": via_resistance(metal),
            "cut_ohm": TOPVIA2_OHM, "pcell_vias": cut_resistance(metal["vias"]),
            "feed_vias": cut_resistance(metal["feeds"]), "tnom": TNOM, "fit": FIT}


def write(data, path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "models"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(environment.get_template("spiral.lib.j2").render(m=model(data)))
    return path


# ----------------------------------------------------------------------------
# Thermal noise in ngspice
# ----------------------------------------------------------------------------
NOISE_DECK = """\
* spiral noise
* ============================================================================
* spiral_noise.sp  Thermal noise of lna_spiral into a capacitor
* ============================================================================
.param fband={frequency:.9e}
.temp {temperature:.6f}
.include "{lib}"

xspiral 0 out lna_spiral
cload out 0 {load:.9e}
iprobe 0 out dc 0 ac 1

.control
noise v(out) iprobe lin 1 {frequency:.9e} {frequency:.9e}
setplot noise1
let spiral_frequency = frequency
let spiral_noise = onoise_spectrum
print spiral_frequency spiral_noise
.endc
.end
"""
FIGURE = re.compile(r"^(spiral_frequency|spiral_noise)\s*=\s*(\S+)\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")


def hand_noise(data, frequency, temperature, load=NOISE_LOAD):
    """Output noise density (V2/Hz) of the spiral's R into load, from the model's L, R and capacitances.

    With plus on ground, the turn capacitance and one half of the substrate
    capacitance lie across out beside the load, and the other half is shorted.
    """
    spiral = model(data)
    capacitance = spiral["between"] + spiral["to_substrate"] / 2 + load
    r = series(spiral["metal"], spiral["spiral"]["w"], spiral["inductance"], frequency, temperature)
    omega = 2 * math.pi * frequency
    transfer = 1 / complex(1 - omega ** 2 * spiral["inductance"] * capacitance, omega * r * capacitance)
    return 4 * BOLTZMANN * (temperature + KELVIN) * r * abs(transfer) ** 2


def run_noise(lib, folder, frequency, temperature, load=NOISE_LOAD):
    """Output noise density (V/sqrt(Hz)) of lna_spiral from lib into load, as ngspice measures it."""
    lib = Path(lib).resolve()
    if not lib.is_file():
        raise SpiralError(f"{lib}: no spiral model")
    text = NOISE_DECK.format(frequency=frequency, temperature=temperature, lib=lib, load=load)
    output = spice.run(folder, "spiral_noise.sp", text, SpiralError)
    lines = output.splitlines()

    # figures, each exactly once, at the asked frequency and temperature
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    temperatures = [float(match.group(1)) for match in map(ANALYSIS.match, lines) if match]
    try:
        found = {name: float(values[0]) for name, values in figures.items() if len(values) == 1}
    except ValueError:
        found = {}
    if set(found) != {"spiral_frequency", "spiral_noise"} or not all(map(math.isfinite, found.values())):
        raise SpiralError(f"no noise figure could be read from ngspice's output on {lib.name}")
    if not math.isclose(found["spiral_frequency"], frequency, rel_tol=1e-6):
        raise SpiralError(f"ngspice ran the noise at {found['spiral_frequency']:g} Hz, not {frequency:g} Hz")
    if not temperatures or not all(math.isclose(t, temperature, abs_tol=1e-3) for t in temperatures):
        raise SpiralError(f"ngspice ran at {temperatures} C, not {temperature:g} C")
    return found["spiral_noise"]


def noise_ratio(lib, data, folder, frequency, temperature, load=NOISE_LOAD):
    """Measured output noise density of the spiral over the hand figure 4 k T R |H|^2; 1 for a noisy rspiral."""
    measured = run_noise(lib, folder, frequency, temperature, load)
    return measured ** 2 / hand_noise(data, frequency, temperature, load)


def main(args):
    return write(design.load(args.design), args.out)
