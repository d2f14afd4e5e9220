# ============================================================================
# floor.py  NF floor of lna_core over bias variants
# ============================================================================
import copy
import math
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import ROOT, design, model, noise, passives
from .model import BANDS, ModelError

CORNERS = noise.CORNERS
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TUNE_CORNER = "tt"
NOISE_CORNER = "ss_hot"
NOISE_BAND = "18"

# rows that a point must hold, every one and with gain relaxed
ROWS = ("gain", "s11", "idd")
RELAXED = ("s11", "idd")

# grid of every variant, each point at every spiral track width
TRACKS = (5.0, 7.5, 10.0, 12.5, 15.0)                       # um
FINGER = 10.0                                               # um, one finger of mcg
RB_WIDTH = 10.0                                             # um
GATE_FINGERS = (12, 16, 20, 24, 28, 32, 36, 40, 44, 48)
GATE_RB = (3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0)   # um, rb's length
REPLICA_FINGERS = (12, 16, 20, 24, 28, 32, 36, 40)
REPLICA_CURRENTS = (2.0e-3, 2.5e-3, 3.0e-3, 3.5e-3, 4.0e-3, 4.5e-3, 5.0e-3, 5.5e-3)
REPLICA_RB = (2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0)
WIDE_FINGERS = (40, 48, 64, 96, 128)                        # with the tank limit of each track width
WIDE_CURRENTS = (3.0e-3, 3.5e-3, 4.0e-3, 4.5e-3)
WIDE_RB = (4.0, 5.0, 6.0, 7.0, 8.0)
LONG_LENGTHS = (0.2, 0.35)                                  # um
LONG_FINGERS = GATE_FINGERS
LONG_RB = GATE_RB

# the replica is a scaled copy of mcg and rb
REPLICA_SHARE = 0.1

# tank re-tune, a bisection on the side of each capacitor's one square unit
SIDES = (1.14, 70.0)        # um, the kit's smallest cap_cmim and the largest unit of the project
TRIM_STEPS = 12
NUDGE = 1e6                 # Hz either side of a frequency for the slope of the gain
TRIMS = (("24", "ct0"), ("21", "ct1"), ("18", "ct2"))
PEAK_SPAN = 0.15            # of f0 either side, where a reference peak is searched
PEAK_STEPS = 30
LIMIT_FINGERS = 256
LIMIT_STEPS = 9

VARIANTS = {
    "gate": "gate at vdd",
    "replica": "replica bias",
    "wide": "moderate or weak inversion",
    "long": "longer mcg",
}
STATUS = {
    "bias": "no bias point",
    "trim": "re-tune at a bound",
    "rows": "a row missed",
    "held": "every row held",
}


class FloorError(ModelError):
    pass


class TrimError(FloorError):
    pass


# ----------------------------------------------------------------------------
# Limits of the specification
# ----------------------------------------------------------------------------
def limits(path=LIMITS):
    """Gain, S11, NF and stretch NF of each band and IDD (A), from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"{path}: no limits file")
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError, AttributeError) as error:
        raise FloorError(f"{path}: not a limits file ({error})") from None
    wanted = {"idd": "max"}
    for name in BANDS:
        wanted.update({f"gain_b{name}": "min", f"s11_b{name}": "max", f"nf_b{name}": "max",
                       f"nf_goal_b{name}": "max"})
    found = {}
    for row, bound in wanted.items():
        value = rows.get(row, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FloorError(f"{path}: row {row} has no {bound}")
        found[row] = float(value)
    found["idd"] *= 1e-3
    return found


def missed(figures, limit):
    """The gain, S11 and IDD rows that a point's figures miss at any corner, by kind, as text."""
    misses = {kind: [] for kind in ROWS}
    for corner, values in figures.items():
        for name in BANDS:
            gain, s11 = values["gain"][name], values["s11"][name]
            if not gain >= limit[f"gain_b{name}"]:
                misses["gain"].append(f"gain_b{name} {gain:.2f} dB at {corner}")
            if not s11 <= limit[f"s11_b{name}"]:
                misses["s11"].append(f"s11_b{name} {s11:.2f} dB at {corner}")
        if not values["idd"] <= limit["idd"]:
            misses["idd"].append(f"idd {values['idd'] * 1e3:.3f} mA at {corner}")
    return misses


def holds(result, kinds=ROWS):
    """A point that was judged and misses none of the given kinds of row."""
    return result["figures"] is not None and not any(result["misses"][kind] for kind in kinds)


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------
def worst(figures, corners=CORNERS):
    """The highest NF (dB) over every band at the given corners."""
    return max(figures[corner]["nf"][name] for corner in corners for name in BANDS)


def best(results, kinds=ROWS, corners=CORNERS):
    """The point holding the given rows with the lowest worst NF over the corners; None if none holds."""
    return min((result for result in results if holds(result, kinds)),
               key=lambda result: worst(result["figures"], corners), default=None)


def floors(results, kinds=ROWS):
    """The lowest NF (dB) per corner and band of the points holding the given rows, None where none holds."""
    found = {corner: {name: None for name in BANDS} for corner in CORNERS}
    for result in results:
        if not holds(result, kinds):
            continue
        for corner in CORNERS:
            for name in BANDS:
                value = result["figures"][corner]["nf"][name]
                if found[corner][name] is None or value < found[corner][name]:
                    found[corner][name] = value
    return found


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
def point(variant, track, fingers, length, rb, current):
    return {"variant": variant, "track": track, "fingers": fingers, "length": length, "rb": rb,
            "current": current}


def points(tracks=TRACKS, limits_found=None):
    """Every grid point of every variant in a fixed order; the wide variant adds each track's tank limit."""
    found = []
    for track in tracks:
        limit = (limits_found or {}).get(track, 0)
        wide = sorted(set(WIDE_FINGERS) | ({limit} if limit else set()))
        found += [point("gate", track, fingers, 0.13, rb, None) for fingers in GATE_FINGERS for rb in GATE_RB]
        found += [point("replica", track, fingers, 0.13, rb, current) for fingers in REPLICA_FINGERS
                  for current in REPLICA_CURRENTS for rb in REPLICA_RB]
        found += [point("wide", track, fingers, 0.13, rb, current) for fingers in wide
                  for current in WIDE_CURRENTS for rb in WIDE_RB]
        found += [point("long", track, fingers, length, rb, None) for length in LONG_LENGTHS
                  for fingers in LONG_FINGERS for rb in LONG_RB]
    return found


def sized(data, where):
    """A deep copy of the sizing with mcg, rb and the spiral's track width of a grid point."""
    changed = copy.deepcopy(data)
    changed["mcg"].update(w=FINGER * where["fingers"], l=where["length"], ng=where["fingers"])
    changed["rb"].update(w=RB_WIDTH, l=where["rb"])
    changed["l1"]["w"] = where["track"]
    return changed


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def gain(net, frequency):
    """|v(out)/v(in)| in dB at one frequency."""
    voltages = model.solve(net, 2 * math.pi * frequency, {"in": 1.0 / model.RS})
    return 20 * math.log10(abs(voltages["out"] / voltages["in"]))


def pullups(data, corner, name):
    """Current (A) of the switch pull-ups that a band turns on."""
    vdd = passives.CORNERS[corner].vdd
    t1, t2, _ = BANDS[name]
    return sum(vdd / passives.resistor("rhigh", data[resistor]["w"], data[resistor]["l"], corner)
               for resistor, code in (("rt1", t1), ("rt2", t2)) if code)


def idd(data, corner, device, current=None):
    """Supply current (A) in high-gain mode, worst band; a replica draws REPLICA_SHARE of mcg's current again."""
    drawn = device["id"] if current is None else current * (1 + REPLICA_SHARE)
    return max(drawn + pullups(data, corner, name) for name in BANDS)


def biases(data, current):
    """mcg at each corner, the gate at vdd (current None) or held at current by a replica."""
    return {corner: model.bias(data, corner, data.get("paths", {}), current) for corner in CORNERS}


def figures(data, devices, parasitics, current=None):
    """Gain, S11, NF per band and IDD at each corner; each group's noise share at NOISE_CORNER, f0 of NOISE_BAND."""
    found = {}
    shares = None
    for corner in CORNERS:
        values = {"gain": {}, "s11": {}, "nf": {}, "idd": idd(data, corner, devices[corner], current)}
        for name in BANDS:
            band = model.band(data, corner, name, parasitics=parasitics, device=devices[corner])
            for kind in ("gain", "s11", "nf"):
                values[kind][name] = band[kind]
            if corner == NOISE_CORNER and name == NOISE_BAND:
                shares = {group: float(share) for group, share in band["centre"]["shares"].items()}
        found[corner] = values
    return found, shares


# ----------------------------------------------------------------------------
# Tank re-tune
# ----------------------------------------------------------------------------
def slope(data, name, frequency, device, parasitics):
    """Gain just above a frequency less gain just below at TUNE_CORNER, positive when the peak lies above."""
    net, _ = model.circuit(data, TUNE_CORNER, name, parasitics=parasitics, device=device)
    return gain(net, frequency + NUDGE) - gain(net, frequency - NUDGE)


def peak(data, name, device, parasitics):
    """Frequency (Hz) of one band's gain peak at TUNE_CORNER, by bisection on the slope."""
    f0 = BANDS[name][2]
    low, high = f0 * (1 - PEAK_SPAN), f0 * (1 + PEAK_SPAN)
    if not slope(data, name, low, device, parasitics) > 0 or not slope(data, name, high, device, parasitics) < 0:
        raise FloorError(f"no gain peak of the {ghz(name)} band within {PEAK_SPAN:.0%} of f0")
    for _ in range(PEAK_STEPS):
        middle = (low + high) / 2
        if slope(data, name, middle, device, parasitics) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def references(data, parasitics):
    """The gain peak of each band of a sizing taken as trimmed, at TUNE_CORNER."""
    device = model.bias(data, TUNE_CORNER, data.get("paths", {}))
    return {name: peak(data, name, device, parasitics) for name in BANDS}


def retune(data, targets, device, parasitics):
    """A copy of the sizing with ct0, ct1 and ct2 set so that each band's gain peaks at its target.

    The 2.4 GHz band sets ct0, the 2.1 GHz band ct1 and the 1.8 GHz band ct2,
    in that order. Each side is rounded to 0.01 um, the layout's grid.
    """
    tuned = copy.deepcopy(data)
    for name, capacitor in TRIMS:
        def above(side):
            tuned[capacitor].update(w=side, l=side)
            return slope(tuned, name, targets[name], device, parasitics) > 0

        low, high = SIDES
        if not above(low):
            raise TrimError(f"{capacitor} reaches its lower bound ({low:g} um) in the {ghz(name)} band")
        if above(high):
            raise TrimError(f"{capacitor} reaches its upper bound ({high:g} um) in the {ghz(name)} band")
        for _ in range(TRIM_STEPS):
            middle = (low + high) / 2
            if above(middle):
                low = middle
            else:
                high = middle
        side = round((low + high) / 2, 2)
        tuned[capacitor].update(w=side, l=side)
    return tuned


def tank_limit(data, track, parasitics, targets):
    """Most fingers of mcg, gate at vdd and rb as given, that leave ct0 above its lower bound at 2.4 GHz."""
    def fits(fingers):
        changed = copy.deepcopy(data)
        changed["mcg"].update(w=FINGER * fingers, ng=fingers)
        changed["l1"]["w"] = track
        changed["ct0"].update(w=SIDES[0], l=SIDES[0])
        try:
            device = model.bias(changed, TUNE_CORNER, changed.get("paths", {}))
        except ModelError:
            return False
        return slope(changed, "24", targets["24"], device, parasitics) > 0

    # the count of fingers that fit, bisected between 0 and LIMIT_FINGERS + 1
    low, high = 0, LIMIT_FINGERS + 1
    for _ in range(LIMIT_STEPS):
        if high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if fits(middle) else (low, middle)
    return low


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def judge(where, data, parasitics, targets, limit):
    """One grid point: its bias, re-tune, figures at every corner and the rows it misses."""
    result = {"where": where, "status": None, "reason": "", "figures": None, "shares": None, "sides": None,
              "misses": None, "rb_ohm": None}
    changed = sized(data, where)
    try:
        devices = biases(changed, where["current"])
    except ModelError as error:
        result.update(status="bias", reason=str(error))
        return result
    result["rb_ohm"] = devices[TUNE_CORNER]["rb"]
    try:
        tuned = retune(changed, targets, devices[TUNE_CORNER], parasitics)
    except TrimError as error:
        result.update(status="trim", reason=str(error))
        return result
    result["sides"] = {name: tuned[name]["w"] for _, name in TRIMS}
    result["figures"], result["shares"] = figures(tuned, devices, parasitics, where["current"])
    result["misses"] = missed(result["figures"], limit)
    text = [miss for kind in ROWS for miss in result["misses"][kind]]
    result.update(status="rows" if text else "held", reason="; ".join(text))
    return result


def committed(data, parasitics):
    """The sizing as it stands, and whether it re-tunes to f0 itself."""
    devices = biases(data, None)
    found, shares = figures(data, devices, parasitics)
    try:
        retune(data, {name: BANDS[name][2] for name in BANDS}, devices[TUNE_CORNER], parasitics)
        literal = None
    except TrimError as error:
        literal = str(error)
    return {"figures": found, "shares": shares, "literal": literal, "current": devices[TUNE_CORNER]["id"],
            "fingers": int(data["mcg"]["ng"])}


# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------
_shared = {}


def _start(data, parasitics, limit):
    """Worker set-up: the shared inputs. The model keeps its own caches of the spiral and the tables."""
    _shared.update(data=data, parasitics=parasitics, limit=limit)


def _references(_):
    return references(_shared["data"], _shared["parasitics"])


def _committed(_):
    return committed(_shared["data"], _shared["parasitics"])


def _limit(job):
    track, targets = job
    return tank_limit(_shared["data"], track, _shared["parasitics"], targets)


def _judge(job):
    where, targets = job
    return judge(where, _shared["data"], _shared["parasitics"], targets, _shared["limit"])


def run(data, parasitics, limit, jobs, grid=None, tracks=TRACKS):
    """The study: the reference peaks, the committed point, the tank limits and every grid point."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise FloorError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    with ProcessPoolExecutor(max_workers=jobs, initializer=_start, initargs=(data, parasitics, limit)) as pool:
        start = pool.submit(_committed, None)
        targets = pool.submit(_references, None).result()
        found = dict(zip(tracks, pool.map(_limit, [(track, targets) for track in tracks])))
        grid = points(tracks, found) if grid is None else grid
        results = list(pool.map(_judge, [(where, targets) for where in grid], chunksize=8))
        start = start.result()
    return {"targets": targets, "committed": start, "limits": found, "results": results}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def rst_table(caption, header, rows):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for column, cell in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + str(cell))
    return lines + [""]


def heading(text):
    return [text, "-" * len(text), ""]


def ghz(name):
    return f"{int(name) / 10:.1f} GHz"


def decibels(value):
    return "none" if value is None else f"{value:.2f}"


def numbers(values, scale=1.0):
    return ", ".join(f"{value * scale:g}" for value in values)


def sizes(where):
    """A grid point as words."""
    text = (f"{VARIANTS[where['variant']]}, track width {where['track']:g} um, {where['fingers']} fingers, "
            f"L = {where['length']:g} um, rb {where['rb']:g} um long")
    return text + ("" if where["current"] is None else f", {where['current'] * 1e3:g} mA")


def floor_tables(by_variant, tracks, kinds, title):
    lines = []
    for variant, name in VARIANTS.items():
        rows = []
        for track in tracks:
            found = floors([result for result in by_variant[variant] if result["where"]["track"] == track], kinds)
            rows.append([f"{track:g}"] + [decibels(found[corner][band]) for corner in CORNERS for band in BANDS])
        lines += rst_table(f"The floor of the {name} variant {title} is listed below in dB.",
                           ["Track width (um)"] + [f"{corner} {ghz(band)}" for corner in CORNERS for band in BANDS],
                           rows)
    return lines


def shown(path):
    """A path relative to the checkout where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(study, limit, made_from, sizing=design.DEFAULT, extracted="build/extracted/lna_core.spice"):
    results, start, targets = study["results"], study["committed"], study["targets"]
    by_variant = {variant: [result for result in results if result["where"]["variant"] == variant]
                  for variant in VARIANTS}
    tracks = sorted({result["where"]["track"] for result in results})
    any_held = any(holds(result) for result in results)
    lines = [
        ".. Generated by biarx floor; do not edit.",
        ".. " + "=" * 75,
        "..  noise_floor.rst  NF floor of lna_core over bias variants",
        ".. " + "=" * 75,
        "",
        "NF floor",
        "========",
        "",
        f"The floor below was computed with the extended model of lna_core, without ngspice, by {made_from}. "
        f"Each grid point is a copy of {shown(sizing)} with mcg, rb and the spiral's track width changed and "
        "its tank re-tuned. Every point is judged in every band at tt, ss_hot and ff_cold, and it holds when "
        "gain, S11 and IDD meet their rows at every corner. A band figure is the worst of "
        f"{model.POINTS} points over f0 +- 25 MHz. The wiring capacitance of the current extraction "
        f"({shown(extracted)}) stands in for every point's wiring, and the path resistances of {shown(sizing)} "
        "stand in for every point's paths, whatever its device widths.",
        "",
    ]

    # committed design
    lines += heading("1. Committed design")
    lines += rst_table(
        f"The committed design reads as below in the model, with {start['current'] * 1e3:.2f} mA in mcg at tt.",
        ["Corner", "Band", "Gain (dB)", "S11 (dB)", "NF (dB)", "IDD (mA)"],
        [[corner, ghz(name), decibels(values["gain"][name]), decibels(values["s11"][name]),
          decibels(values["nf"][name]), f"{values['idd'] * 1e3:.2f}"]
         for corner, values in start["figures"].items() for name in BANDS])

    # re-tune
    lines += heading("2. Tank re-tune")
    lines += [
        "A new track width moves the spiral's inductance and capacitance, and a new mcg moves the drain and "
        "feedback capacitance, so every point is re-tuned before it is judged. ct0, ct1 and ct2 keep their "
        f"counts of square cap_cmim units, and the side of each unit is bisected {TRIM_STEPS} times between "
        f"{SIDES[0]:g} and {SIDES[1]:g} um until the slope of the gain at tt changes sign at the band's "
        "target, ct0 in the 2.4 GHz band, then ct1 in the 2.1 GHz band and ct2 in the 1.8 GHz band. A trim "
        "with no change of sign between the bounds has reached a bound, and its point fails.",
        "",
        "The target of each band is the model's gain peak of the committed design, whose bank was trimmed on "
        "the extraction in ngspice, because the model's peaks lie below ngspice's. Re-tuned to f0 itself, the "
        "committed design "
        + (f"fails in the model, as {start['literal']}." if start["literal"] else "re-tunes in the model."),
        "",
    ]
    lines += rst_table(
        "The targets are listed below.",
        ["Band", "f0 (GHz)", "Target (GHz)", "Offset (%)"],
        [[ghz(name), f"{BANDS[name][2] / 1e9:.3f}", f"{targets[name] / 1e9:.4f}",
          f"{100 * (targets[name] / BANDS[name][2] - 1):+.2f}"] for name in BANDS])
    lines += rst_table(
        "The tank's capacitance limit is the most fingers of mcg whose drain and feedback capacitance leave ct0 "
        "above its lower bound after the 2.4 GHz re-tune, with the gate at vdd and rb as committed. It is "
        f"searched up to {LIMIT_FINGERS} fingers and listed below.",
        ["Track width (um)", "Most fingers of mcg"],
        [[f"{track:g}", str(study["limits"].get(track, 0) or "none")] for track in tracks])
    lines += [
        "doc/model.rst puts the model's low peaks down to the junction areas of the device tables, which grow "
        f"with the fingers. The targets take out the offset of the committed {start['fingers']} fingers, so the "
        "re-tune of a wider mcg is pessimistic and that of a narrower one optimistic, by the excess junction "
        "capacitance of the difference."
        + (f" Every limit lies at or below the widest replica bias point ({max(REPLICA_FINGERS)} fingers), so the "
           "moderate or weak inversion variant reaches no wider mcg than the replica bias variant."
           if all(study["limits"].get(track, 0) <= max(REPLICA_FINGERS) for track in tracks) else ""),
        "",
    ]

    # grid
    lines += heading("3. Grid")
    lines += [
        f"mcg is drawn in fingers of {FINGER:g} um and rb is {RB_WIDTH:g} um wide. A replica bias holds mcg's "
        f"current at every corner and draws {REPLICA_SHARE:.0%} of it again, which IDD counts, and the gate "
        "then sits at vs + vgs. A point whose gate would sit above vdd, or whose bias leaves the device tables, "
        "has no bias point. IDD is judged at the three corners only, because the device tables hold each "
        "process at its own corner's temperature, so the rows idd_range and idd_hot are left to ngspice, as "
        "are the mismatch rows.",
        "",
    ]
    lines += rst_table(
        "The grid of each variant is listed below. Every point is evaluated at each track width.",
        ["Variant", "Fingers", "L (um)", "rb length (um)", "ID (mA)"],
        [["gate at vdd", numbers(GATE_FINGERS), "0.13", numbers(GATE_RB), "set by rb"],
         ["replica bias", numbers(REPLICA_FINGERS), "0.13", numbers(REPLICA_RB), numbers(REPLICA_CURRENTS, 1e3)],
         ["moderate or weak inversion, replica bias", numbers(WIDE_FINGERS) + " and the tank limit", "0.13",
          numbers(WIDE_RB), numbers(WIDE_CURRENTS, 1e3)],
         ["longer mcg, gate at vdd", numbers(LONG_FINGERS), numbers(LONG_LENGTHS), numbers(LONG_RB),
          "set by rb"]])
    rows = []
    for variant, name in VARIANTS.items():
        for track in tracks:
            chosen = [result for result in by_variant[variant] if result["where"]["track"] == track]
            judged = [result for result in chosen if result["figures"] is not None]
            rows.append([name, f"{track:g}", str(len(chosen))]
                        + [str(sum(result["status"] == status for result in chosen)) for status in STATUS]
                        + [str(sum(bool(result["misses"][kind]) for result in judged)) for kind in ROWS])
    lines += rst_table(
        "The outcome of every point is counted below, with the points that miss each kind of row.",
        ["Variant", "Track width (um)", "Points"] + [text.capitalize() for text in STATUS.values()]
        + ["Gain missed", "S11 missed", "IDD missed"], rows)

    # floor
    lines += heading("4. Floor")
    if any_held:
        lines += floor_tables(by_variant, tracks, ROWS, "with every row held")
    else:
        lines += ["No point of any variant holds gain, S11 and IDD at every corner, so the floor with every row "
                  "held is empty. The floor with the gain rows relaxed, where S11 and IDD still hold at every "
                  "corner, is given in its place.", ""]
    lines += floor_tables(by_variant, tracks, RELAXED, "with the gain rows relaxed")

    # best points
    kinds = ROWS if any_held else RELAXED
    lines += heading("5. Best points")
    lines += [
        "The best point of a variant is its point with the lowest NF over every band and corner among those "
        + ("that hold every row." if any_held else "that hold S11 and IDD, the gain rows relaxed."),
        "",
    ]
    chosen = {variant: best(by_variant[variant], kinds) for variant in VARIANTS}
    present = [variant for variant in VARIANTS if chosen[variant] is not None]
    rows = []
    for variant in VARIANTS:
        result = chosen[variant]
        if result is None:
            rows.append([VARIANTS[variant]] + ["none"] * 9)
            continue
        where, sides = result["where"], result["sides"]
        rows.append([VARIANTS[variant], f"{where['track']:g}", f"{where['fingers']}", f"{where['length']:g}",
                     f"{where['rb']:g}", f"{result['rb_ohm']:.1f}",
                     "set by rb" if where["current"] is None else f"{where['current'] * 1e3:g}"]
                    + [f"{sides[name]:.2f}" for name in ("ct0", "ct1", "ct2")])
    lines += rst_table(
        f"Their sizes are listed below, with mcg in fingers of {FINGER:g} um, rb in ohm at tt and each tank "
        "capacitor as the side of its square unit.",
        ["Variant", "Track width (um)", "mcg fingers", "L (um)", "rb length (um)", "rb (ohm)", "ID (mA)",
         "ct0 (um)", "ct1 (um)", "ct2 (um)"], rows)
    rows = []
    for variant in present:
        for corner, values in chosen[variant]["figures"].items():
            rows += [[VARIANTS[variant], corner, ghz(name), decibels(values["gain"][name]),
                      decibels(values["s11"][name]), decibels(values["nf"][name]), f"{values['idd'] * 1e3:.2f}"]
                     for name in BANDS]
    if rows:
        lines += rst_table("Their figures at every corner are listed below.",
                           ["Variant", "Corner", "Band", "Gain (dB)", "S11 (dB)", "NF (dB)", "IDD (mA)"], rows)

    # noise sources
    lines += heading("6. Noise sources")
    if present:
        groups = sorted({group for variant in present for group in chosen[variant]["shares"]},
                        key=lambda group: -max(chosen[variant]["shares"].get(group, 0.0) for variant in present))
        rows = [[group] + [f"{100 * chosen[variant]['shares'].get(group, 0.0):.1f} / "
                           f"{chosen[variant]['shares'].get(group, 0.0) / chosen[variant]['shares']['source']:.3f}"
                           for variant in present] for group in groups]
        lines += rst_table(
            f"Each source's share of the output noise power at the best points, at {NOISE_CORNER} and f0 of the "
            f"{ghz(NOISE_BAND)} band, is listed below in % with what it adds to the noise factor F.",
            ["Source"] + [VARIANTS[variant] for variant in present], rows)
    else:
        lines += ["No point holds S11 and IDD, so no noise split is given.", ""]

    # answer
    lines += heading("7. Answer")
    lines += answer(results, limit)
    return "\n".join(lines).rstrip() + "\n"


def lowest(results, corner, kinds):
    """The point holding the given rows with the lowest NF in its worst band at one corner, and that NF."""
    result = best(results, kinds, (corner,))
    return result, (None if result is None else worst(result["figures"], (corner,)))


def answer(results, limit):
    """Whether NF meets its row at tt and at ss_hot with every other row held, and what keeps it."""
    lines = []
    nf_row = max(limit[f"nf_b{name}"] for name in BANDS)
    for corner in ("tt", "ss_hot"):
        result, value = lowest(results, corner, ROWS)
        relaxed, relaxed_value = lowest(results, corner, RELAXED)
        if result is not None:
            met = all(result["figures"][corner]["nf"][name] <= limit[f"nf_b{name}"] for name in BANDS)
            goal = all(result["figures"][corner]["nf"][name] <= limit[f"nf_goal_b{name}"] for name in BANDS)
            text = (f"At {corner} the lowest NF of the worst band with every other row held is {value:.2f} dB "
                    f"({sizes(result['where'])}), so NF of at most {nf_row:g} dB {'can' if met else 'cannot'} be "
                    f"met at {corner}, and the stretch row is {'met' if goal else 'not met'}.")
        else:
            text = (f"At {corner} NF of at most {nf_row:g} dB cannot be met with every other row held, because "
                    "no point holds gain, S11 and IDD at every corner.")
            if relaxed is not None:
                text += (f" With the gain rows relaxed the lowest NF of the worst band is {relaxed_value:.2f} dB "
                         f"({sizes(relaxed['where'])}).")
        lines += [text, ""]

    closest = max((result for result in results if holds(result, RELAXED)), default=None,
                  key=lambda result: min(result["figures"][corner]["gain"][name] - limit[f"gain_b{name}"]
                                         for corner in CORNERS for name in BANDS))
    if closest is not None:
        shortfall = min((closest["figures"][corner]["gain"][name] - limit[f"gain_b{name}"], corner, name)
                        for corner in CORNERS for name in BANDS)
        lines += [f"Of the points that hold S11 and IDD, the one closest to the gain rows is "
                  f"{sizes(closest['where'])}, whose lowest gain is {shortfall[0]:+.2f} dB from its row "
                  f"(gain_b{shortfall[2]} at {shortfall[1]}).", ""]

    chosen = best(results, ROWS) or best(results, RELAXED)
    if chosen is not None:
        shares = chosen["shares"]
        factor = 1 / shares["source"]
        target = 10 ** (limit[f"nf_b{NOISE_BAND}"] / 10)
        added = sorted(((group, share / shares["source"]) for group, share in shares.items() if group != "source"),
                       key=lambda item: -item[1])
        named, removed = [], 0.0
        for group, value in added:
            if factor - removed <= target:
                break
            named.append(f"{group} ({value:.2f})")
            removed += value
        text = (f"At the best point ({sizes(chosen['where'])}) F at {NOISE_CORNER} and f0 of the "
                f"{ghz(NOISE_BAND)} band is {factor:.2f} ({10 * math.log10(factor):.2f} dB) against {target:.2f} "
                f"for {limit[f'nf_b{NOISE_BAND}']:g} dB.")
        if named:
            text += (f" The largest sources add {joined(named)} to F, and F would reach the row only with "
                     + {1: "that source", 2: "both"}.get(len(named), f"all {len(named)} of them")
                     + " made noiseless.")
        lines += [text, ""]
    return lines


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def main(args):
    data = design.load(args.design)
    parasitics = model.wiring(args.extracted)
    limit = limits()
    name = args.name or f"`biarx floor` at {noise.revision()}"
    started = time.monotonic()
    study = run(data, parasitics, limit, args.jobs)
    text = report(study, limit, name, args.design, args.extracted)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    counts = ", ".join(f"{sum(result['status'] == status for result in study['results'])} {words}"
                       for status, words in STATUS.items())
    print(f"wrote {out}: {len(study['results'])} points ({counts}) in {time.monotonic() - started:.1f} s "
          f"with {args.jobs} worker(s)")
    for corner in ("tt", "ss_hot"):
        result, value = lowest(study["results"], corner, ROWS)
        print(f"lowest NF at {corner} with every row held: "
              + ("none" if result is None else f"{value:.2f} dB ({sizes(result['where'])})"))
    return text
