# ============================================================================
# passives.py  Kit passive values at each corner, without ngspice
# ============================================================================
import ast
import cmath
import math
import re
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from scipy.optimize import brentq

from . import kit


class PassiveError(Exception):
    pass


class Corner(NamedTuple):
    process: str
    res: str
    cap: str
    temperature: float
    vdd: float


CORNERS = {
    "tt":      Corner("mos_tt", "res_typ", "cap_typ",  27.0, 1.20),
    "ss_hot":  Corner("mos_ss", "res_wcs", "cap_wcs",  85.0, 1.14),
    "ff_cold": Corner("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.26),
}
FREQUENCY = 2e9
RESISTORS = ("rhigh", "rppd")
MOS = "sg13_lv_nmos"
MOS_CARD = "sg13g2_lv_nmos_psp"
VGS_RANGE = (0.6, 1.6)

# physical constants as PSP 103.6 and R3_CMC declare them
KELVIN = 273.15
BOLTZMANN = 1.3806505e-23
CHARGE = 1.6021918e-19
EPSILON = 8.8541878176e-12
EPSILON_SILICON = 11.8
QM_NMOS = 5.951993

# terms the kit's cards leave to the model's declared default
R3_DECLARED = ("tnom", "tc2rc")
PSP_DECLARED = ("rgo", "rshg", "xgw")

# model terms the written formulas leave out, so each must be zero in the kit
R3_LEFT_OUT = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl",
               "nsig_rsh", "nsig_w", "nsig_l", "shrink")
PSP_LEFT_OUT = ("swnud", "swdelvtac", "swedge", "swjunasym", "ctgo", "kuo", "kvtho", "kuoweo", "kvthoweo",
                "pscel")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*(?![\w.])", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
DEFAULT = re.compile(r"`[MI]P\w+\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*,")


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------
def _tech(folder):
    return Path(folder) if folder is not None else kit.root() / "libs.tech"


@lru_cache(maxsize=None)
def _read(path):
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"the kit file {path} is missing")
    return path.read_text(errors="replace")


@lru_cache(maxsize=None)
def _statements(path):
    """Logical lines of a SPICE file, comments dropped and continuations joined, in lower case."""
    statements = []
    for line in _read(path).splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:]
            continue
        statements.append(line)
    return tuple(statements)


def _model_file(folder, name):
    return str(_tech(folder) / "ngspice" / "models" / name)


def _section(folder, name, section, include):
    """Parameters of one .lib section of a corner file, which must include the named model file."""
    path = _model_file(folder, name)
    inside, body = False, []
    for statement in _statements(path):
        words = statement.split()
        if words[0] == ".lib" and words[1:] == [section]:
            inside = True
        elif words[0] == ".endl" and inside:
            break
        elif inside:
            body.append(statement)
    if not body:
        raise PassiveError(f"{path} holds no section {section}")
    if f".include {include}" not in body:
        raise PassiveError(f"{path} section {section} does not include {include}")
    scope = {}
    for statement in body:
        if statement.startswith(".param"):
            for key, value in ASSIGNMENT.findall(statement[6:]):
                scope[key] = _evaluate(value, scope, f"{path} {section}")
    return scope


def _subckt(folder, name, subckt):
    """Header parameters and body statements of one subcircuit."""
    path = _model_file(folder, name)
    header, body, inside = None, [], False
    for statement in _statements(path):
        words = statement.split()
        if words[0] == ".subckt" and words[1] == subckt:
            header, inside = statement, True
        elif words[0] == ".ends" and inside:
            break
        elif inside:
            body.append(statement)
    if header is None:
        raise PassiveError(f"{path} holds no subcircuit {subckt}")
    return dict(ASSIGNMENT.findall(header)), body


def _card(statements, model, where):
    """Raw parameter expressions of a .model card."""
    for statement in statements:
        words = statement.split()
        if words[0] == ".model" and len(words) > 2 and words[1] == model:
            text = statement.split(None, 3)[3] if len(words) > 3 else ""
            if text.startswith("(") and text.endswith(")"):
                text = text[1:-1]
            return dict(ASSIGNMENT.findall(text))
    raise PassiveError(f"{where} holds no model {model}")


@lru_cache(maxsize=None)
def _defaults(path):
    """Default of every numeric parameter a Verilog-A model declares."""
    found = {}
    for name in re.findall(r'`include\s+"([^"]+)"', _read(path)):
        included = Path(path).parent / name
        if included.is_file():
            found.update(_defaults(str(included)))
    found.update((key.lower(), float(value)) for key, value in DEFAULT.findall(_read(path)))
    return found


class _Terms:
    """Values of a model card; only the named terms may take the model's own declared default."""

    def __init__(self, card, scope, defaults, declared, left_out, where):
        self.card, self.scope, self.defaults, self.where = card, scope, defaults, where
        self.declared = set(declared) | set(left_out)
        for name in left_out:
            if self.get(name, 0.0) != 0:
                raise PassiveError(f"{where} sets {name}, which passives does not model")

    def get(self, name, absent):
        if name in self.card or name in self.defaults:
            return self[name]
        return absent

    def __getitem__(self, name):
        if name in self.card:
            return _evaluate(self.card[name], self.scope, f"{self.where} {name}")
        if name in self.declared and name in self.defaults:
            return self.defaults[name]
        raise PassiveError(f"{self.where} does not hold {name}")


# ----------------------------------------------------------------------------
# SPICE expressions
# ----------------------------------------------------------------------------
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
COMPARISONS = {ast.Gt: lambda a, b: a > b, ast.Lt: lambda a, b: a < b, ast.GtE: lambda a, b: a >= b,
               ast.LtE: lambda a, b: a <= b, ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b}
FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "floor": math.floor}


def _number(match):
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return repr(value)


def _evaluate(text, scope, where):
    expression = NUMBER.sub(_number, text.strip().strip("'{}").lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise PassiveError(f"{where}: cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise PassiveError(f"{where}: {node.id} is not defined")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
            return float(COMPARISONS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*[value(argument) for argument in node.args]))
        raise PassiveError(f"{where}: cannot read the expression {text!r}")

    try:
        return value(tree.body)
    except (ZeroDivisionError, ValueError, OverflowError):
        raise PassiveError(f"{where}: the expression {text!r} has no value") from None


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def _corner(corner):
    if not isinstance(corner, str) or corner not in CORNERS:
        raise PassiveError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


def _size(value, name, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PassiveError(f"{name} must be a positive number, not {value!r}")
    if whole and int(value) != value:
        raise PassiveError(f"{name} must be a whole number, not {value!r}")
    return float(value)


def _entry(entry, keys):
    if not isinstance(entry, dict):
        raise PassiveError(f"a sizing entry must be a table of {', '.join(keys)}, not {entry!r}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise PassiveError(f"the sizing entry has no {', '.join(missing)}")
    return [_size(entry[key], key, whole=key in ("count", "ng")) for key in keys]


def _series(impedance, frequency):
    """Series capacitance and resistance of an impedance at a frequency."""
    return -1 / (2 * math.pi * frequency * impedance.imag), impedance.real


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
def mim(entry, corner, folder=None):
    """Capacitance (F) and series resistance (ohm) of a cap_cmim entry, its units in parallel."""
    width, length, count = _entry(entry, ("w", "l", "count"))
    setting = _corner(corner)
    scope = _section(folder, "cornerCAP.lib", setting.cap, "capacitors_mod.lib")
    where = _model_file(folder, "capacitors_mod.lib")
    statements = _statements(where)
    header, body = _subckt(folder, "capacitors_mod.lib", "cap_cmim")

    # subcircuit parameters for this unit
    local = dict(scope)
    for key, value in header.items():
        local[key] = _evaluate(value, local, f"{where} cap_cmim {key}")
    for statement in body:
        if statement.startswith(".param"):
            for key, value in ASSIGNMENT.findall(statement[6:]):
                local[key] = _evaluate(value, local, f"{where} cap_cmim {key}")
    local["w"], local["l"] = width * 1e-6, length * 1e-6

    # plate resistor and core capacitor
    resistors = [statement for statement in body if statement.startswith("r") and " plus " in f" {statement} "]
    cores = [statement for statement in body if statement.startswith("c") and " cmim_core " in f" {statement} "]
    if len(resistors) != 1 or not cores:
        raise PassiveError(f"{where}: cap_cmim does not hold one plate resistor and the cmim_core capacitor")
    terms = dict(ASSIGNMENT.findall(resistors[0]))
    if "r" not in terms:
        raise PassiveError(f"{where}: the plate resistor of cap_cmim has no value")
    plate = _evaluate(terms["r"], local, f"{where} cap_cmim r")
    terms = dict(ASSIGNMENT.findall(cores[0]))
    for key in ("w", "l", "scale"):
        if key not in terms:
            raise PassiveError(f"{where}: the cmim_core capacitor of cap_cmim has no {key}")
    drawn_w, drawn_l, scale = (_evaluate(terms[key], local, f"{where} cap_cmim {key}") for key in ("w", "l", "scale"))

    # ngspice's semiconductor capacitor, with no narrowing
    card = _card(statements, "cmim_core", where)
    model = _Terms(card, scope, {}, (), (), f"{where} cmim_core")
    for name in ("narrow", "short"):
        if name in card:
            raise PassiveError(f"{where}: cmim_core sets {name}, which passives does not model")
    difference = setting.temperature - model["tnom"]
    unit = model["cj"] * drawn_w * drawn_l + 2 * model["cjsw"] * (drawn_w + drawn_l)
    unit *= scale * (1 + model["tc1"] * difference + model["tc2"] * difference ** 2)
    return count * unit, plate / count


# ----------------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------------
def resistor(kind, w, l, corner, folder=None):
    """Zero-bias resistance (ohm) of an rhigh or rppd of w x l um, heads included."""
    if kind not in RESISTORS:
        raise PassiveError(f"unknown resistor kind {kind!r}; the kinds are {', '.join(RESISTORS)}")
    width, length = _size(w, "w"), _size(l, "l")
    setting = _corner(corner)
    scope = _section(folder, "cornerRES.lib", setting.res, "resistors_mod.lib")
    where = _model_file(folder, "resistors_mod.lib")
    _, body = _subckt(folder, "resistors_mod.lib", kind)

    # subcircuit parameters, drawn size in metres and no bends
    local = dict(scope)
    given = {"w": width * 1e-6, "l": length * 1e-6, "b": 0.0}
    for statement in body:
        if statement.startswith(".param"):
            for key, value in ASSIGNMENT.findall(statement[6:]):
                local[key] = given[key] if key in given else _evaluate(value, local, f"{where} {kind} {key}")
    for key in given:
        if key not in local:
            raise PassiveError(f"{where}: {kind} has no parameter {key}")

    # the r3_cmc instance and its card
    instances = [statement for statement in body if statement.startswith("n")]
    if len(instances) != 1:
        raise PassiveError(f"{where}: {kind} does not hold one r3_cmc instance")
    words = instances[0].split()
    if len(words) < 6:
        raise PassiveError(f"{where}: the instance of {kind} names no model")
    terms = dict(ASSIGNMENT.findall(instances[0]))
    for key in ("l", "w", "c1", "c2"):
        if key not in terms:
            raise PassiveError(f"{where}: the instance of {kind} has no {key}")
    drawn_l, drawn_w, contacts_1, contacts_2 = (
        _evaluate(terms[key], local, f"{where} {kind} {key}") for key in ("l", "w", "c1", "c2"))
    verilog = str(_tech(folder) / "verilog-a" / "r3_cmc" / "r3_cmc.va")
    model = _Terms(_card(body, words[5], where), local, _defaults(verilog), R3_DECLARED, R3_LEFT_OUT,
                   f"{where} {words[5]}")

    # body and heads, each with its own temperature terms
    # The subcircuit's weff already holds the width offset and the card's xw adds it again, as in ngspice, so
    # rhigh loses 0.08 um. The card's depletion (dfinf, dp) and velocity saturation (ecrit) terms are left out
    # because they move the value by a few ppm at 0.7 V.
    difference = setting.temperature - model["tnom"]
    width_um = drawn_w * 1e6 + model["xw"]
    length_um = drawn_l * 1e6
    if width_um <= 0:
        raise PassiveError(f"{kind} of width {width} um has no effective width")
    sheet = model["rsh"] * length_um / width_um
    sheet *= 1 + difference * (model["tc1"] + difference * model["tc2"])
    contact = model["rc"]
    heads = sum(contact / number for number in (contacts_1, contacts_2) if number > 0 and contact > 0)
    heads *= 1 + difference * (model["tc1rc"] + difference * model["tc2rc"])
    return sheet + heads


# ----------------------------------------------------------------------------
# MOS capacitor
# ----------------------------------------------------------------------------
class _Midpoint(NamedTuple):
    x: float
    pm: float
    dm: float
    oxide: float
    inversion: float
    bulk: float
    alpha: float


class _Device(NamedTuple):
    gate_resistance: float
    extrinsic: float
    charges: object
    channel: object


def _psp(width, length, fingers, setting, folder):
    """PSP 103.6 of one sg13_lv_nmos finger at vds = vsb = 0, as the kit's card sets it."""
    scope = _section(folder, "cornerMOSlv.lib", setting.process, "sg13g2_moslv_mod.lib")
    header, body = _subckt(folder, "sg13g2_moslv_mod.lib", MOS)
    where = _model_file(folder, "sg13g2_moslv_parm.lib")
    local = dict(scope)
    for key, value in header.items():
        local[key] = _evaluate(value, local, f"{where} {MOS} {key}")
    local.update(w=width * 1e-6, l=length * 1e-6, ng=fingers, m=1.0)
    instances = [statement for statement in body if statement.split()[0].startswith("n")
                 and MOS_CARD in statement.split()]
    if not instances:
        raise PassiveError(f"{_model_file(folder, 'sg13g2_moslv_mod.lib')}: {MOS} has no {MOS_CARD} instance")
    instance = dict(ASSIGNMENT.findall(instances[0]))
    verilog = str(_tech(folder) / "verilog-a" / "psp103" / "psp103.va")
    card = _Terms(_card(_statements(where), MOS_CARD, where), local, _defaults(verilog), PSP_DECLARED,
                  PSP_LEFT_OUT, f"{where} {MOS_CARD}")
    if card["swgeo"] != 1:
        raise PassiveError(f"{where}: {MOS_CARD} does not use the global geometry rules (swgeo = 1)")
    given = {}
    for key in ("factuo", "delvto", "dta", "ngcon"):
        if key not in instance:
            raise PassiveError(f"{where}: the {MOS_CARD} instance has no {key}")
        given[key] = _evaluate(instance[key], local, f"{where} {MOS} {key}")

    # geometry of one finger
    unit = 1e-6
    width_finger, length_drawn = width * 1e-6 / fingers, length * 1e-6
    inverse_l, inverse_w = unit / length_drawn, unit / width_finger
    delta_l = card["lvaro"] * (1 + card["lvarl"] * inverse_l) * (1 + card["lvarw"] * inverse_w)
    delta_w = card["wvaro"] * (1 + card["wvarl"] * inverse_l) * (1 + card["wvarw"] * inverse_w)
    le = max(length_drawn + delta_l - 2 * card["lap"], 1e-9)
    we = max(width_finger + delta_w - 2 * card["wot"], 1e-9)
    le_cv = max(le + card["dlq"], 1e-9)
    we_cv = max(we + card["dwq"], 1e-9)
    l_cv = max(length_drawn + delta_l + card["dlq"], 1e-9)
    w_cv = max(width_finger + delta_w + card["dwq"], 1e-9)
    ile, iwe = unit / le, unit / we
    l_f, w_f = max(length_drawn + delta_l, 1e-9), max(width_finger + delta_w, 1e-9)

    # process parameters
    vfb = card["vfbo"] + card["vfbl"] * ile + card["vfbw"] * iwe + card["vfblw"] * ile * iwe
    stvfb = card["stvfbo"] + card["stvfbl"] * ile + card["stvfbw"] * iwe + card["stvfblw"] * ile * iwe
    nsub0 = card["nsubo"] * max(1 + card["nsubw"] * iwe * math.log(1 + we / card["wseg"]), 1e-3)
    npck = card["npck"] * max(1 + card["npckw"] * iwe * math.log(1 + we / card["wsegp"]), 1e-3)
    lpck = card["lpck"] * max(1 + card["lpckw"] * iwe * math.log(1 + we / card["wsegp"]), 1e-3)
    if le > 2 * lpck:
        step = 7.5e10
        rise = math.sqrt(nsub0 + 0.5 * npck) - math.sqrt(nsub0)
        nsub = (math.sqrt(nsub0) + step * math.log(1 + 2 * lpck / le * (math.exp(rise / step) - 1))) ** 2
    elif le >= lpck:
        nsub = nsub0 + npck * lpck / le
    else:
        nsub = nsub0 + npck * (2 - le / lpck)
    neff = min(max(nsub * (1 - card["fol1"] * ile - card["fol2"] * ile ** 2), 1e20), 1e26)
    dnsub = min(max(card["dnsubo"], 0.0), 1.0)
    nslp = max(card["nslpo"], 1e-3)
    dphib = (card["dphibo"] + card["dphibl"] * ile ** card["dphiblexp"] + card["dphibw"] * iwe
             + card["dphiblw"] * ile * iwe)
    np_gate = max(card["npo"] * max(1e-6, 1 + card["npl"] * ile), 0.0)
    ct = (card["cto"] + card["ctl"] * ile ** card["ctlexp"]) * (1 + card["ctw"] * iwe) * (1 + card["ctlw"] * ile * iwe)
    ct = max(ct, 0.0)
    tox, epsrox = max(card["toxo"], 1e-10), max(card["epsroxo"], 1.0)
    qmc = max(card["qmc"], 0.0)

    # mobility and series resistance
    fbet1 = card["fbet1"] * (1 + card["fbet1w"] * iwe)
    lp1 = max(card["lp1"], 1e-10) * max(1 + card["lp1w"] * iwe, 1e-3)
    lp2 = max(card["lp2"], 1e-10)
    gpe = max(1 + fbet1 * lp1 / le * (1 - math.exp(-le / lp1)) + card["fbet2"] * lp2 / le * (1 - math.exp(-le / lp2)),
              1e-15)
    gwe = 1 + card["betw1"] * iwe + card["betw2"] * iwe * math.log(1 + we / max(card["wbet"], 1e-10))
    betn = max(card["uo"] * we / (gpe * le) * gwe, 0.0)
    stbet = card["stbeto"] + card["stbetl"] * ile + card["stbetw"] * iwe + card["stbetlw"] * ile * iwe
    mue = max(card["mueo"] * (1 + card["muew"] * iwe), 0.0)
    cs = (card["cso"] + card["csl"] * ile ** card["cslexp"]) * (1 + card["csw"] * iwe) * (1 + card["cslw"] * ile * iwe)
    cs = max(cs, 0.0)
    rs = max(card["rsw1"] * iwe * (1 + card["rsw2"] * iwe), 0.0)

    # charge model terms of one finger
    cox = EPSILON * epsrox * we_cv * le_cv / tox
    cgov = EPSILON * epsrox * we_cv * max(card["lov"], 0.0) / max(card["toxovo"], 1e-10)
    cgbov = max(card["cgbovl"] * l_cv / unit, 0.0)
    cfr = max(card["cfrw"] * w_cv / unit, 0.0)
    contacts = 1.0 if given["ngcon"] < 1.5 else 2.0
    reach = max(card["xgw"] - 0.5 * delta_w, 1e-9)
    gate = (card["rshg"] * (w_f / 3 / contacts + reach) / (contacts * max(l_f + card["dlsil"], 1e-9))
            + (card["rint"] + card["rvpoly"]) / (w_f * l_f) + fingers * card["rgo"])

    # temperature
    reference = KELVIN + card["tr"]
    device = KELVIN + setting.temperature + card["dta"] + given["dta"]
    difference, ratio = device - reference, reference / device
    phit = device * BOLTZMANN / CHARGE
    gap = 1.179 - 9.025e-5 * device - 3.05e-7 * device ** 2
    factor = max((1.045 + 4.5e-4 * device) * (0.523 + 1.4e-3 * device - 1.48e-6 * device ** 2) * device ** 2 / 9e4,
                 1e-3)
    silicon = EPSILON * EPSILON_SILICON
    cox_prime = EPSILON * epsrox / tox
    qq = 0.4 * QM_NMOS * qmc * cox_prime ** (2 / 3) if qmc > 0 else 0.0
    phib = max(gap + dphib + 2 * phit * math.log(neff * factor ** -0.75 * 4e-26), 0.05)
    g0 = math.sqrt(2 * CHARGE * neff * silicon / phit) / cox_prime
    kp = 0.0
    if np_gate > 0:
        kp = 2 * cox_prime ** 2 * phit / (CHARGE * max(5e24, np_gate, 8e7 / tox ** 2) * silicon)
    qlim2 = 100 * phit ** 2
    if qmc > 0:
        qb0 = math.sqrt(phit * g0 ** 2 * phib)
        shift = 0.75 * qq * qb0 ** (2 / 3)
        phib += shift
        g0 *= 1 + 2 * (2 / 3) * shift / qb0
    vfb_t = vfb + stvfb * difference * (1 + card["st2vfbo"] * difference) + given["delvto"]
    phit1 = phit * (1 + ct * math.exp(card["stcto"] * math.log(ratio)))
    bet = given["factuo"] * betn * math.exp(stbet * math.log(ratio)) * cox_prime
    themu = card["themuo"] * math.exp(card["stthemuo"] * math.log(ratio))
    mue_t = mue * math.exp(card["stmueo"] * math.log(ratio))
    thecs = card["thecso"] * math.exp(card["stthecso"] * math.log(ratio))
    cs_t = cs * math.exp(card["stcso"] * math.log(ratio))
    ther = 2 * bet * rs * math.exp(card["strso"] * math.log(ratio))
    field = 1e-8 * cox_prime / silicon
    eta_mu = 0.5 * max(card["fetao"], 0.0)
    rsg = card["rsgo"]
    delta = math.exp(-phib / phit1)

    def midpoint(vgs, potential=0.0):
        """Surface potential terms of a uniform channel at a channel potential over the bulk.

        The surface potential is found by a root search where PSP uses its explicit approximation.
        """
        above = vgs - card["vnsubo"]
        body_factor = g0 * math.sqrt(1 + dnsub * 0.5 * (above + math.sqrt(above ** 2 + nslp)))
        xg = (vgs - vfb_t) / phit1
        if xg <= 0:
            raise PassiveError(f"vgs = {vgs} V leaves the channel below flat band")
        electrons = delta * math.exp(-potential / phit1)

        def parts(x):
            pm = x + math.expm1(-x)
            dm = max(electrons * (math.expm1(x) - x - x * x / (2 + x * x)), 0.0)
            return pm, dm, body_factor * math.sqrt(pm + dm)

        def balance(x):
            xgm = parts(x)[2]
            return xg - x - xgm - 0.25 * kp * xgm * xgm

        x = brentq(balance, 1e-6, xg, xtol=1e-14, rtol=1e-14, maxiter=200)
        pm, dm, xgm = parts(x)
        sqm = math.sqrt(pm)
        qim = phit1 * body_factor ** 2 * dm / (xgm + body_factor * sqm)
        alpha = 1 / math.sqrt(1 + kp * xgm) + 0.5 * body_factor * (1 - math.exp(-x)) / sqm
        return _Midpoint(x, pm, dm, xgm * phit1, qim, sqm * body_factor * phit1, alpha)

    def charges(vgs, potential=0.0):
        """Gate and inversion charge of one finger (C)."""
        point = midpoint(vgs, potential)
        qeff1 = point.bulk + 0.5 * point.inversion
        cox_qm = cox / (1 + qq * (qeff1 ** 2 + qlim2) ** (-1 / 6)) if qq > 0 else cox
        return point.oxide * cox_qm, point.inversion * cox_qm

    def channel(vgs):
        """Source-to-drain resistance of one finger's channel at vds = 0 (ohm), drift and diffusion."""
        point = midpoint(vgs)
        mobility = (field * (point.bulk + eta_mu * point.inversion) * mue_t) ** themu
        mobility += cs_t * math.exp(0.5 * thecs * math.log(point.pm / (point.pm + point.dm + 1e-14)))
        series = ther * point.inversion * ((1 - rsg * point.inversion) if rsg < 0 else 1 / (1 + rsg * point.inversion))
        step = 1e-4
        slope = (midpoint(vgs, step).x - midpoint(vgs, -step).x) * phit1 / (2 * step)
        return (1 + mobility + series) / (bet * (point.inversion + point.alpha * phit1) * slope)

    return _Device(max(gate, 0.0) / fingers, 2 * cgov + 2 * cfr + cgbov, charges, channel)


def mos_cap(entry, corner, vgs, channel=True, frequency=FREQUENCY, folder=None):
    """Capacitance (F) and series resistance (ohm) of an sg13_lv_nmos with its gate on vgs and the rest on ground.

    channel=False gives the quasi-static value, which is what the netlist's device (rfmode = 0) shows in ngspice.
    Gate leakage is left out.
    """
    width, length, fingers = _entry(entry, ("w", "l", "ng"))
    setting = _corner(corner)
    if isinstance(vgs, bool) or not isinstance(vgs, (int, float)) or not VGS_RANGE[0] <= vgs <= VGS_RANGE[1]:
        raise PassiveError(f"vgs must lie from {VGS_RANGE[0]} V to {VGS_RANGE[1]} V, not {vgs!r}")
    frequency = _size(frequency, "frequency")
    device = _psp(width, length, fingers, setting, folder)

    # small-signal charges by central difference, over the gate and over the channel potential
    step = 1e-4
    gate_high, inversion_high = device.charges(vgs + step)
    gate_low, inversion_low = device.charges(vgs - step)
    gate_up, inversion_up = device.charges(vgs, step)
    gate_down, inversion_down = device.charges(vgs, -step)
    gate = (gate_high - gate_low) / (2 * step) * fingers
    drive = (inversion_high - inversion_low) / (2 * step) * fingers
    diffusion = -(inversion_up - inversion_down) / (2 * step) * fingers
    coupling = -(gate_up - gate_down) / (2 * step) * fingers
    capacitance = gate + device.extrinsic * fingers
    omega = 2 * math.pi * frequency
    if not channel:
        return _series(device.gate_resistance + 1 / (1j * omega * capacitance), frequency)

    # inversion layer as an RC line fed from source and drain
    # The line charges through the channel potential (diffusion), which also moves the depletion charge, so it
    # is larger than the gate's own share (drive) and the loss flattens out at high frequency.
    resistance = device.channel(vgs) / fingers
    argument = cmath.sqrt(1j * omega * diffusion * resistance) / 2
    lag = 1 - cmath.tanh(argument) / argument
    admittance = 1j * omega * (capacitance - coupling * drive / diffusion * lag)
    return _series(device.gate_resistance + 1 / admittance, frequency)
