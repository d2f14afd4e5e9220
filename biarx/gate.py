# ============================================================================
# gate.py  Gate resistance of mcg from a netlist
# ============================================================================
import cmath
import re
from pathlib import Path

from . import kit, read_text, spice
from .spice import base, joined_lines

FREQUENCY = 2e9
BIAS = {"tank": 1.2, "gate": 1.2, "src": 0.55, "vss": 0.0}
FIGURE = re.compile(r"^\s*(zre|zim)\s*=\s*([-+0-9.eE]+)\s*$")


class GateError(Exception):
    pass


def fingers(text):
    """The sg13_lv_nmos instances between tank, gate and src, nodes reduced to their nets."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x":
            continue
        if words[5].lower() != "sg13_lv_nmos":
            continue
        nodes = [base(node) for node in words[1:5]]
        if nodes[1] != "gate" or {nodes[0], nodes[2]} != {"tank", "src"}:
            continue
        found.append([words[0], *nodes, *words[5:]])
    if not found:
        raise GateError("the netlist holds no sg13_lv_nmos between tank, gate and src")
    return found


def deck(instances, corner="mos_tt"):
    root = kit.root()
    lines = [
        "* gate resistance of mcg",
        "* " + "=" * 76,
        "* gate.sp  Gate impedance of mcg, drain and source grounded",
        "* " + "=" * 76,
        f".lib {root / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {corner}",
        *(f"v{net} {net} 0 dc {volts}" for net, volts in BIAS.items() if net not in ("gate", "vss")),
        f"vgate gate 0 dc {BIAS['gate']} ac 1",
        "vvss vss 0 dc 0",
        *(" ".join(words) for words in instances),
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let zin = -1 / i(vgate)",
        "let zre = real(zin)",
        "let zim = imag(zin)",
        "print zre",
        "print zim",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(instances, folder):
    """Re and Im of the gate impedance (ohm) at FREQUENCY, from one ngspice run in folder."""
    output = spice.run(folder, "gate.sp", deck(instances), GateError)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = spice.figure(match.group(2), GateError, line)
    if set(figures) != {"zre", "zim"}:
        raise GateError(f"no gate impedance in the output of {folder}")
    return complex(figures["zre"], figures["zim"])


def resistance(path, folder):
    """Gate resistance (ohm) of the mcg fingers in a netlist file."""
    path = Path(path)
    impedance = measure(fingers(read_text(path, GateError, "netlist")), folder)
    if impedance.imag >= 0 or cmath.isnan(impedance):
        raise GateError(f"{path}: the gate does not look capacitive ({impedance:.4g} ohm)")
    return impedance.real
