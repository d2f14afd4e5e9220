# ============================================================================
# spiral.py  Inductance and capacitance of the tank spiral
# ============================================================================
import math
from pathlib import Path

import jinja2

from . import ROOT, design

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

    from .layout.draw import new_layout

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
    return found


def capacitance(metal):
    """(to substrate, between the turns) in farads, from the drawn metal."""
    to_substrate = sum(metal[name][0] * rule["area"] + metal[name][1] * rule["fringe"]
                       for name, rule in (("tm2", TOPMETAL2), ("tm1", TOPMETAL1)))
    return to_substrate * 1e-18, metal["overlap"] * TM1_TO_TM2 * 1e-18


def tracks(metal, w):
    """Track length (m) per layer, the drawn area over the width."""
    return {name: metal[name][0] / w * 1e-6 for name in SHEETS}


def resistance(metal, w, frequency, temperature):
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


def series(metal, w, inductance_h, frequency, temperature):
    """The model's series resistance, the larger of the drawn track's and Q = 8."""
    return max(2 * math.pi * frequency * inductance_h / 8, resistance(metal, w, frequency, temperature))


def model(data):
    spiral = data["l1"]
    args = (spiral["w"], spiral["s"], spiral["d"], spiral["nr"])
    metal = drawn(*args)
    to_substrate, between = capacitance(metal)
    return {"spiral": spiral, "inductance": inductance(*args), "to_substrate": to_substrate, "between": between,
            "outer": outer_diameter(*args), "metal": metal, "tracks": tracks(metal, spiral["w"]),
            "sheets": SHEETS, "tc1": ALUMINIUM_TC1, "mu0": MU0}


def write(data, path):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "models"), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(environment.get_template("spiral.lib.j2").render(m=model(data)))
    return path


def main(args):
    return write(design.load(args.design), args.out)
