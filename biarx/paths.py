# ============================================================================
# paths.py  Wire resistance of the RF paths of lna_core
# ============================================================================
import math
import re
from pathlib import Path

import numpy

from . import ROOT, design, read_text
from .noise import revision
from .pex import ExtractionError, core_body
from .spice import base

# name, net, from, to, target (ohm) or None
PATHS = (
    ("gate",              "gate", "cf2:top",    "mcg:g",    1.0),
    ("feedback",          "gate", "cf1:bottom", "mcg:g",    None),
    ("source",            "src",  "cin:bottom", "mcg:s",    0.5),
    ("drain",             "tank", "mcg:d",      "pin:tank", None),
    ("tank bank ct0",     "tank", "pin:tank",   "ct0:top",  None),
    ("tank bank ct1",     "tank", "pin:tank",   "ct1:top",  None),
    ("tank bank ct2",     "tank", "pin:tank",   "ct2:top",  None),
    ("tank bank c1",      "tank", "pin:tank",   "c1:top",   None),
    ("tank bank mhg",     "tank", "pin:tank",   "mhg:s",    None),
    ("out",               "out",  "mhg:d",      "pin:out",  None),
    ("cf2 return",        "vss",  "cf2:bottom", "pin:vss",  None),
    ("rb return",         "vss",  "rb:b",       "pin:vss",  None),
    ("switch return mt1", "vss",  "mt1:s",      "pin:vss",  2.0),
    ("switch return mt2", "vss",  "mt2:s",      "pin:vss",  2.0),
    ("switch return mlg", "vss",  "mlg:s",      "pin:vss",  None),
)
SWITCHES = ("switch return mt1", "switch return mt2")
SUPPLY_MARK = ".. supply study"

# a built path may stray from the committed figure by the larger of these
TOLERANCE = 0.25
FLOOR_OHM = 0.3

TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim":     ("top", "bottom"),
    "rppd":         ("a", "b", "bulk"),
    "rhigh":        ("a", "b", "bulk"),
}
# Magic names drain and source of a finger by its own rule, so a MOS finger
# of the extraction may stand with the two swapped against the schematic.
SWAPPED = {"sg13_lv_nmos": ("s", "g", "d", "b"), "sg13_lv_pmos": ("s", "g", "d", "b")}

NUMBER = re.compile(r"^([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
SUFFIX = re.compile(r"_\d+$")


class PathError(Exception):
    pass


def number(word):
    match = NUMBER.match(word.lower())
    if match is None:
        return None
    return float(match.group(1)) * SCALE[match.group(2)]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def body(path, kind):
    """Ports and element lines of lna_core in a netlist file."""
    text = read_text(path, PathError, f"{kind} of lna_core")
    try:
        lines = core_body(text)
    except ExtractionError as error:
        raise PathError(f"{path}: {error}") from None
    ports = tuple(word.lower() for word in lines[0].split()[2:] if "=" not in word)
    elements = [line.split() for line in lines[1:-1] if line.strip() and line.strip()[0] not in "*."]
    return ports, elements


def instance(words, path):
    """(model, terminal nodes, width of one finger, length) of an X line."""
    garbled = PathError(f"{path}: garbled line '{' '.join(words)}'")
    pins = [word.lower() for word in words[1:] if "=" not in word]
    if not pins or pins[-1] not in TERMINALS:
        raise garbled
    model, nodes = pins[-1], pins[:-1]
    names = TERMINALS[model]
    if len(nodes) != len(names) and not (names[-1] == "bulk" and len(nodes) == len(names) - 1):
        raise garbled
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = number(value)
    if any(values.get(key) is None for key in ("w", "l")) or ("ng" in values and not values["ng"]):
        raise garbled
    return model, nodes, values["w"] / values.get("ng", 1.0), values["l"]


def schematic(path):
    """Devices of the schematic, one entry a distinct device and unit: (name, model, nets by terminal, w, l)."""
    _, elements = body(path, "schematic")
    devices = []
    for words in elements:
        if words[0][0].lower() != "x":
            raise PathError(f"{path}: garbled line '{' '.join(words)}'")
        model, nodes, width, length = instance(words, path)
        name = SUFFIX.sub("", words[0][1:].lower())
        entry = (name, model, dict(zip(TERMINALS[model], nodes)), width, length)
        if entry not in devices:
            devices.append(entry)
    if not devices:
        raise PathError(f"{path}: the schematic holds no device")
    return devices


def extraction(path):
    """Ports, wire resistors (a, b, ohm) and X instances of the extraction."""
    ports, elements = body(path, "extraction")
    resistors, instances = [], []
    for words in elements:
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind == "r":
            pins = [word for word in words if "=" not in word]
            ohms = number(pins[3]) if len(pins) == 4 else None
            if ohms is None or ohms < 0:
                raise PathError(f"{path}: garbled line '{' '.join(words)}'")
            resistors.append((pins[1].lower(), pins[2].lower(), ohms))
        elif kind == "x":
            instances.append(instance(words, path))
        else:
            raise PathError(f"{path}: garbled line '{' '.join(words)}'")
    return ports, resistors, instances


def terminals(instances, devices, path):
    """Nodes of the extraction by (device, terminal), each instance matched to one device of the schematic."""
    found = {}
    for model, nodes, width, length in instances:
        orders = [TERMINALS[model]] + ([SWAPPED[model]] if model in SWAPPED else [])
        matches = {}
        for name, kind, nets, unit_width, unit_length in devices:
            if kind != model or not math.isclose(width, unit_width, rel_tol=1e-6):
                continue
            if not math.isclose(length, unit_length, rel_tol=1e-6):
                continue
            for order in orders:
                labelled = {terminal: base(node) for terminal, node in zip(order, nodes)}
                if all(nets[terminal] == labelled[terminal] for terminal in set(nets) & set(labelled)):
                    matches.setdefault(name, dict(zip(order, nodes)))
                    break
        described = f"{model} on {' '.join(nodes)}"
        if not matches:
            raise PathError(f"{path}: the {described} matches no device of the schematic")
        if len(matches) > 1:
            raise PathError(f"{path}: the {described} matches {' and '.join(sorted(matches))} of the schematic")
        [(name, pins)] = matches.items()
        for terminal, node in pins.items():
            found.setdefault((name, terminal), set()).add(node)
    return found


# ----------------------------------------------------------------------------
# Effective resistance
# ----------------------------------------------------------------------------
def effective(resistors, first, second, label):
    """Resistance (ohm) between two node sets, each shorted, over resistors (a, b, ohm); other nodes float."""
    if first & second:
        return 0.0
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # shorts
    for group in (first, second):
        for node in group:
            parent[root(node)] = root(next(iter(group)))
    for a, b, ohms in resistors:
        if ohms == 0:
            parent[root(a)] = root(b)
    start, end = root(next(iter(first))), root(next(iter(second)))
    if start == end:
        return 0.0

    # conductances between the merged nodes
    links = {}
    for a, b, ohms in resistors:
        a, b = root(a), root(b)
        if ohms > 0 and a != b:
            links.setdefault(a, []).append((b, 1 / ohms))
            links.setdefault(b, []).append((a, 1 / ohms))

    # the part that holds the first group
    reached, queue = {start}, [start]
    while queue:
        for neighbour, _ in links.get(queue.pop(), []):
            if neighbour not in reached:
                reached.add(neighbour)
                queue.append(neighbour)
    if end not in reached:
        raise PathError(f"{label}: the two groups are not connected")

    # nodal analysis, the second group grounded
    index = {node: position for position, node in enumerate(sorted(reached - {end}))}
    laplacian = numpy.zeros((len(index), len(index)))
    for node, row in index.items():
        for neighbour, conductance in links[node]:
            laplacian[row, row] += conductance
            if neighbour != end:
                laplacian[row, index[neighbour]] -= conductance
    current = numpy.zeros(len(index))
    current[index[start]] = 1.0
    try:
        ohms = float(numpy.linalg.solve(laplacian, current)[index[start]])
    except numpy.linalg.LinAlgError:
        raise PathError(f"{label}: the nodal equations are singular") from None
    if not math.isfinite(ohms):
        raise PathError(f"{label}: the resistance comes out as {ohms}")
    return ohms


def measure(extracted, schematic_path, paths=PATHS):
    """Effective resistance (ohm) of every path, as (row, ohm)."""
    devices = schematic(schematic_path)
    ports, resistors, instances = extraction(extracted)
    groups = terminals(instances, devices, extracted)
    results = []
    for row in paths:
        name, net, *ends, _ = row
        label = f"path {name} in {extracted}"
        wires = [(a, b, ohms) for a, b, ohms in resistors if base(a) == net and base(b) == net]
        nodes = {node for a, b, _ in wires for node in (a, b)}
        nodes |= {node for group in groups.values() for node in group if base(node) == net}
        if not nodes:
            raise PathError(f"{label}: net {net} has no node")
        sets = []
        for end in ends:
            device, _, terminal = end.partition(":")
            if device == "pin":
                found = {terminal} & nodes if terminal in ports else set()
            else:
                found = groups.get((device, terminal), set())
            if not found:
                raise PathError(f"{label}: {end} has no node")
            stray = sorted({base(node) for node in found} - {net})
            if stray:
                raise PathError(f"{label}: {end} is on net {', '.join(stray)}, not {net}")
            sets.append(found)
        if not wires and not sets[0] & sets[1]:
            raise PathError(f"{label}: net {net} has no wire resistor")
        results.append((row, effective(wires, *sets, label)))
    return results


def worst(results):
    """The switch return of the greater resistance, as (row, ohm)."""
    found = {row[0]: (row, ohms) for row, ohms in results}
    missing = [name for name in SWITCHES if name not in found]
    if missing:
        raise PathError(f"the paths hold no {' and '.join(missing)}")
    return max((found[name] for name in SWITCHES), key=lambda pair: pair[1])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def status(ohms, target):
    if target is None:
        return "none"
    return "met" if ohms <= target else "missed"


def report(results, made_from, extracted, schematic_path):
    (_, _, switch, _, target), ohms = worst(results)
    lines = [
        f".. Generated by biarx paths from {shown(extracted)}; do not edit.",
        ".. " + "=" * 75,
        "..  paths.rst  Wire resistance of the RF paths of lna_core",
        ".. " + "=" * 75,
        "",
        "RF path resistance",
        "==================",
        "",
        f"The resistances below were computed by `biarx paths` for {made_from}, from signoff's extraction of "
        f"lna_core with wire resistance ({shown(extracted)}) and the schematic {shown(schematic_path)}. Each is "
        "the resistance of the wires of one net between two groups of terminals, with the terminals of a group "
        "shorted together and every other node of the net left floating. A pin group is the port node where "
        "the label sits, and a device group holds the terminal of every unit of that device.",
        "",
        "The paths and their targets are listed in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Path",
        "     - Net",
        "     - Between",
        "     - Resistance (ohm)",
        "     - Target (ohm)",
        "     - Status",
    ]
    for (path, net, first, second, goal), value in results:
        lines += [f"   * - {path}", f"     - {net}", f"     - {first} and {second}", f"     - {value:.3f}",
                  f"     - {'none' if goal is None else f'{goal:g}'}", f"     - {status(value, goal)}"]
    against = "no target" if target is None else f"a target of {target:g} ohm ({status(ohms, target)})"
    lines += ["", f"The worst switch return is that of {switch.partition(':')[0]}, {ohms:.3f} ohm against {against}."]
    return "\n".join(lines) + "\n"


def compare(results, committed, source):
    """Paths whose built resistance strays from the committed one, as (name, built, committed)."""
    if not isinstance(committed, dict) or not committed:
        raise PathError(f"{source}: no [paths] of committed resistances")
    built = {row[0]: ohms for row, ohms in results}
    unknown = sorted(set(committed) - set(built))
    missing = sorted(set(built) - set(committed))
    if unknown or missing:
        raise PathError(f"{source}: [paths] lacks {missing} and names unknown {unknown}")
    strays = []
    for name, ohms in built.items():
        value = committed[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise PathError(f"{source}: [paths] {name} must be a finite resistance above 0 ohm, not {value!r}")
        if abs(ohms - value) > max(TOLERANCE * value, FLOOR_OHM):
            strays.append((name, ohms, value))
    return strays


def main(args):
    committed = design.load(args.check).get("paths") if args.check else None
    results = measure(args.extracted, args.schematic)
    for (name, _, _, _, target), ohms in results:
        print(f"{name}: {ohms:.3f} ohm ({status(ohms, target)})")

    # a check leaves the report as the build wrote it, so the report keeps naming a clean tree
    if args.check:
        strays = compare(results, committed, args.check)
        if strays:
            listed = ", ".join(f"{name} {ohms:.3f} against {value:.3f}" for name, ohms, value in strays)
            raise PathError(f"built paths stray from {args.check} by more than {TOLERANCE:.0%} or "
                            f"{FLOOR_OHM:g} ohm: {listed}")
        return None

    text = report(results, args.name or revision(), args.extracted, args.schematic)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # the supply study, written by biarx supply after signoff, is kept below the paths
    if out.is_file():
        kept = read_text(out, PathError, "path report")
        if SUPPLY_MARK in kept:
            text += "\n" + SUPPLY_MARK + kept.split(SUPPLY_MARK, 1)[1]
    out.write_text(text)
    return text
