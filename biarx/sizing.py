# ============================================================================
# sizing.py  Equation stage of the optimiser
# ============================================================================
import copy
import math
import re
import time
import tomllib
from pathlib import Path

import optuna

from . import ROOT, area, crossings, design, devices, floor, model, passives, read_text, spiral
from .layout import core
from .layout.devices import TIE_ROW
from .model import BANDS

CONFIG = ROOT / "design" / "sizing.toml"
SIGNOFF = ROOT / "signoff" / "lna.toml"
CORNERS = floor.CORNERS
KINDS = ("gain", "s11", "nf", "idd")
INFEASIBLE = 3                  # exit status: no trial met every row, the least-violating one was written
STUDY = "sizing"
CHECK = "sizing-check"
OPEN = 1e12                     # ohm, a feedback path whose wire is left out
ROUNDING = 1e-6                 # relative, two equation-stage points that agree
BANK_ROUNDING = 0.01            # um, the re-tune's grid

# variables: (section the value goes to, whole number)
VARIABLES = {
    "mcg_fingers": ("mcg", True), "mcg_l": ("mcg", False), "rb_l": ("rb", False),
    "cf1": ("cf1", False), "cf2": ("cf2", False), "cin": ("cin", False), "c1": ("c1", False), "c2": ("c2", False),
    "l1_w": ("l1", False), "l1_s": ("l1", False), "l1_d": ("l1", False), "l1_nr": ("l1", True),
    "cdec_fingers": ("cdec", True),
    "mt1": ("mt1", False), "mt2": ("mt2", False), "mlg": ("mlg", False), "mhg": ("mhg", False),
}
SIDES = ("cf1", "cf2", "cin", "c1", "c2")
SWITCHES = ("mt1", "mt2", "mlg", "mhg")
BANK = tuple(name for _, name in floor.TRIMS)
LAYOUT_FAULTS = {"feedback open"}

# order of the written sections, as in the hand first cut
ORDER = ("mcg", "cin", "rb", "rg", "cf1", "cf2", "ct0", "ct1", "mt1", "rt1", "ct2", "mt2", "rt2", "c1", "mhg",
         "rout", "c2", "mlg", "rlg", "l1", "cdec")


class SizingError(floor.FloorError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def _number(table, key, where, low=None, whole=False, above=None):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} must be a number, not {value!r}")
    if whole and int(value) != value:
        raise SizingError(f"{where}: {key} must be a whole number, not {value!r}")
    if low is not None and value < low:
        raise SizingError(f"{where}: {key} must be at least {low:g}, not {value!r}")
    if above is not None and not value > above:
        raise SizingError(f"{where}: {key} must be above {above:g}, not {value!r}")
    return int(value) if whole else float(value)


def _variable(name, table, where):
    whole = VARIABLES[name][1]
    if not isinstance(table, dict):
        raise SizingError(f"{where}: [variables.{name}] is missing")
    if "choices" in table:
        choices = table["choices"]
        if not isinstance(choices, list) or not choices:
            raise SizingError(f"{where}: [variables.{name}] choices must be a list of numbers")
        return {"choices": [_number({"choice": value}, "choice", f"{where} [variables.{name}]", whole=whole,
                                    above=0) for value in choices]}
    found = {key: _number(table, key, f"{where} [variables.{name}]", whole=whole, above=0)
             for key in ("low", "high", "step")}
    if found["low"] > found["high"]:
        raise SizingError(f"{where}: [variables.{name}] low lies above high")
    if name == "mcg_fingers":
        found["finger"] = _number(table, "finger", f"{where} [variables.{name}]", above=0)
    return found


def configure(path=CONFIG):
    """The sizing configuration, checked."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizing configuration")
    try:
        raw = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not TOML: {error}") from None
    where = str(path)

    def table(name):
        found = raw.get(name)
        if not isinstance(found, dict):
            raise SizingError(f"{where}: section [{name}] is missing")
        return found

    study, margin, penalty, tank, cdec = (table(name) for name in ("study", "margin", "penalty", "tank", "cdec"))
    limits = table("limits").get("file")
    if not isinstance(limits, str) or not limits:
        raise SizingError(f"{where}: [limits] file must name the limits file")
    setup = {
        "path": path,
        "seed": _number(study, "seed", where, low=0, whole=True),
        "trials": _number(study, "trials", where, low=1, whole=True),
        "startup": _number(study, "startup", where, low=1, whole=True),
        "limits": ROOT / limits,
        "margin": {kind: _number(margin, kind, f"{where} [margin]", low=0) for kind in KINDS},
        "scale": {kind: _number(penalty, kind, f"{where} [penalty]", above=0)
                  for kind in KINDS + ("area", "share", "cdec")},
        "weight": _number(penalty, "weight", f"{where} [penalty]", above=0),
        "failed": _number(penalty, "failed", f"{where} [penalty]", above=0),
        "share": _number(tank, "share", f"{where} [tank]", low=0),
        "cdec": _number(cdec, "least", f"{where} [cdec]", low=0) * 1e-12,
        "layout_faults": raw.get("faults", {}),
    }
    if not setup["share"] < 1:
        raise SizingError(f"{where}: [tank] share must lie below 1")
    if not isinstance(setup["layout_faults"], dict) or any(
            effect not in LAYOUT_FAULTS for effect in setup["layout_faults"].values()):
        raise SizingError(f"{where}: [faults] names an effect other than {', '.join(sorted(LAYOUT_FAULTS))}")
    variables = raw.get("variables")
    if not isinstance(variables, dict):
        raise SizingError(f"{where}: section [variables] is missing")
    setup["variables"] = {name: _variable(name, variables.get(name), where) for name in VARIABLES}
    unknown = sorted(set(variables) - set(VARIABLES))
    if unknown:
        raise SizingError(f"{where}: unknown variable(s) {', '.join(unknown)}")

    # the grids of the tables and the PCells
    lengths = {round(length * 1e6, 3) for length in devices.LENGTHS}
    found = setup["variables"]["mcg_l"]
    if any(round(length, 3) not in lengths for length in found.get("choices", [found.get("low"), found.get("high")])):
        raise SizingError(f"{where}: [variables.mcg_l] must take the tables' lengths ({sorted(lengths)} um)")
    for name in SIDES:
        found = setup["variables"][name]
        low, high = (min(found["choices"]), max(found["choices"])) if "choices" in found else (found["low"], found["high"])
        if low < floor.SIDES[0]:
            raise SizingError(f"{where}: [variables.{name}] reaches below the smallest cap_cmim ({floor.SIDES[0]:g} um)")
        if high > design.CMIM_MAX_UM:
            raise SizingError(f"{where}: [variables.{name}] reaches above {design.CMIM_MAX_UM:g} um")
    return setup


def area_limit(path):
    """The area row's maximum (um2) from a limits file."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError, AttributeError) as error:
        raise SizingError(f"{path}: not a limits file ({error})") from None
    value = rows.get("area", {}).get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{path}: row area has no max")
    return float(value)


def limits(setup, signoff=SIGNOFF):
    """The rows from the limits file the configuration names, each with its design margin applied.

    limit["crossings"] holds the IDD bound (A) of every crossing of the limits file's and the sign-off
    file's IDD rows with `at`."""
    limit = floor.limits(setup["limits"])
    limit["area"] = area_limit(setup["limits"])
    found = crossings.read(setup["limits"], signoff)
    strays = sorted({crossing.corner for crossing in found} - set(CORNERS))
    if strays:
        raise SizingError(f"{setup['limits']}: IDD crossings at {', '.join(strays)}, which the model does not hold")
    limit["crossings"] = {crossing: crossing.limit for crossing in found}
    margin = setup["margin"]
    adjusted = dict(limit)
    for name in BANDS:
        adjusted[f"gain_b{name}"] += margin["gain"]
        adjusted[f"s11_b{name}"] -= margin["s11"]
        adjusted[f"nf_b{name}"] -= margin["nf"]
    adjusted["idd"] -= margin["idd"] * 1e-3
    adjusted["crossings"] = {crossing: bound - margin["idd"] * 1e-3 for crossing, bound in limit["crossings"].items()}
    return limit, adjusted


# ----------------------------------------------------------------------------
# A trial's sizing
# ----------------------------------------------------------------------------
def suggest(trial, setup):
    values = {}
    for name, found in setup["variables"].items():
        if "choices" in found:
            values[name] = trial.suggest_categorical(name, found["choices"])
        elif VARIABLES[name][1]:
            values[name] = trial.suggest_int(name, int(found["low"]), int(found["high"]), step=int(found["step"]))
        else:
            values[name] = round(trial.suggest_float(name, found["low"], found["high"], step=found["step"]), 6)
    return values


def cdec_finger(data):
    """The widest finger (um, on a 0.1 um grid) whose framed cdec, in its rows, fits under the height of cf2's bank."""
    _, height = area.mim(data, "cf2")
    rows = core.CDEC_ROWS
    return math.floor((height - area.FRAMED_HEIGHT - (rows - 1) * TIE_ROW) / rows * 10 + 1e-6) / 10


def apply(data, values, setup):
    """A deep copy of the sizing with a trial's values."""
    sized = copy.deepcopy(data)
    fingers = int(values["mcg_fingers"])
    sized["mcg"].update(ng=fingers, w=round(setup["variables"]["mcg_fingers"]["finger"] * fingers, 6),
                        l=values["mcg_l"])
    sized["rb"]["l"] = values["rb_l"]
    for name in SIDES:
        sized[name].update(w=values[name], l=values[name])
    for key in ("w", "s", "d"):
        sized["l1"][key] = values[f"l1_{key}"]
    sized["l1"]["nr"] = int(values["l1_nr"])
    for name in SWITCHES:
        sized[name]["w"] = values[name]
    finger = cdec_finger(sized)
    if not finger > 0:
        raise area.AreaError("cf2 is too low to hold cdec")
    # cdec_fingers counts the fingers of one row
    fingers = int(values["cdec_fingers"]) * core.CDEC_ROWS
    sized["cdec"].update(ng=fingers, w=round(finger * fingers, 6))
    return sized


# ----------------------------------------------------------------------------
# Rows and penalty
# ----------------------------------------------------------------------------
def crossing_figure(figures, crossing):
    """IDD (A) of a point at one crossing; a crossing without a figure fails."""
    value = figures.get(crossing.corner, {}).get("crossings", {}).get(crossing.name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"no IDD at the crossing {crossing.name}")
    return value


def crossing_figures(data, found):
    """IDD (A) of a sizing at each crossing, by corner and crossing name."""
    figures = {corner: {} for corner in CORNERS}
    for crossing in found:
        figures[crossing.corner][crossing.name] = model.crossing_idd(data, crossing)
    return figures


def violations(figures, limit, setup, share=None, cdec=None, size=None):
    """Every row a point misses with its margin: (row, corner, figure, bound, normalised excess)."""
    margin, scale = setup["margin"], setup["scale"]
    found = []

    def judge(row, corner, kind, figure, bound, lower):
        excess = (bound - figure) if lower else (figure - bound)
        if not math.isfinite(figure):
            found.append((row, corner, figure, bound, setup["failed"]))
        elif excess > 0:
            found.append((row, corner, figure, bound, excess / scale[kind]))

    for corner in CORNERS:
        values = figures[corner]
        for name in BANDS:
            judge(f"gain_b{name}", corner, "gain", values["gain"][name], limit[f"gain_b{name}"] + margin["gain"], True)
            judge(f"s11_b{name}", corner, "s11", values["s11"][name], limit[f"s11_b{name}"] - margin["s11"], False)
            judge(f"nf_b{name}", corner, "nf", values["nf"][name], limit[f"nf_b{name}"] - margin["nf"], False)
        judge("idd", corner, "idd", values["idd"] * 1e3, limit["idd"] * 1e3 - margin["idd"], False)
    if "crossings" not in limit:
        raise SizingError("the limits hold no IDD crossings")
    for crossing, bound in limit["crossings"].items():
        judge("/".join(crossing.rows), crossing.name, "idd", crossing_figure(figures, crossing) * 1e3,
              bound * 1e3 - margin["idd"], False)
    if size is not None:
        judge("area", "-", "area", size, limit["area"], False)
    if share is not None:
        judge("tank share", "tt", "share", share, setup["share"], True)
    if cdec is not None:
        judge("cdec", "tt", "cdec", cdec * 1e12, setup["cdec"] * 1e12, True)
    return found


def penalty(found):
    """The sum of the normalised excesses."""
    return sum(item[4] for item in found)


def missed(figures, adjusted):
    """The rows a point misses with its margins: floor's filter for gain, S11 and IDD, with NF and IDD at
    every crossing beside it."""
    misses = floor.missed(figures, adjusted)
    misses["nf"] = [f"nf_b{name} {values['nf'][name]:.2f} dB at {corner}" for corner, values in figures.items()
                    for name in BANDS if not values["nf"][name] <= adjusted[f"nf_b{name}"]]
    if "crossings" not in adjusted:
        raise SizingError("the limits hold no IDD crossings")
    for crossing, bound in adjusted["crossings"].items():
        value = crossing_figure(figures, crossing)
        if not value <= bound:
            misses["idd"].append(f"idd {value * 1e3:.3f} mA at {crossing.name}")
    return misses


def worst(figures, kind, name=None):
    """(corner, figure) of the worst corner of one kind of figure, in one band except for IDD."""
    def value(corner):
        return figures[corner][kind] if kind == "idd" else figures[corner][kind][name]

    pick = min if kind == "gain" else max
    corner = pick(figures, key=value)
    return corner, value(corner)


def worst_crossing(figures, found):
    """(crossing, IDD in A) of the crossing with the highest IDD."""
    crossing = max(found, key=lambda crossing: crossing_figure(figures, crossing))
    return crossing, crossing_figure(figures, crossing)


def choose(records):
    """The feasible trial of least area, or else the judged trial of least penalty; None if none was judged."""
    feasible = [record for record in records if record["feasible"]]
    if feasible:
        return min(feasible, key=lambda record: (record["area"], record["number"]))
    judged = [record for record in records if record["status"] == "judged"]
    return min(judged, key=lambda record: (record["penalty"], record["area"], record["number"]), default=None)


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------
def tank_share(tuned, targets):
    """ct0's share at tt of the tank capacitance that tunes the spiral to the 2.4 GHz target."""
    inductance = spiral.inductance(*(tuned["l1"][key] for key in ("w", "s", "d", "nr")))
    total = 1 / ((2 * math.pi * targets["24"]) ** 2 * inductance)
    return passives.mim(tuned["ct0"], "tt")[0] / total


# ----------------------------------------------------------------------------
# Judging one point
# ----------------------------------------------------------------------------
def judge(sized, setup, parasitics, targets, limit, adjusted):
    """One point: area, re-tune, tank share, figures at every corner, violations, penalty and objective."""
    result = {"status": None, "reason": "", "area": None, "tuned": None, "figures": None, "shares": None,
              "share": None, "cdec": None, "violations": [], "penalty": None, "feasible": False}
    failed = setup["weight"] * setup["failed"]
    try:
        result["area"] = area.estimate(sized)
    except area.AreaError as error:
        result.update(status="layout", reason=str(error), objective=failed * 2)
        return result
    result["objective"] = result["area"] + failed
    try:
        device = model.bias(sized, floor.TUNE_CORNER, sized.get("paths", {}))
        tuned = floor.retune(sized, targets, device, parasitics)
    except floor.TrimError as error:
        result.update(status="trim", reason=str(error))
        return result
    except model.ModelError as error:
        result.update(status="bias", reason=str(error))
        return result
    try:
        biases = floor.biases(tuned, None)
        figures, shares = floor.figures(tuned, biases, parasitics)
        for corner, found in crossing_figures(tuned, limit["crossings"]).items():
            figures[corner]["crossings"] = found
    except model.ModelError as error:
        result.update(status="bias", reason=str(error), tuned=tuned)
        return result
    share = tank_share(tuned, targets)
    vdd = passives.CORNERS["tt"].vdd
    cdec, _ = passives.mos_cap(tuned["cdec"], "tt", vdd, channel=False)
    found = violations(figures, limit, setup, share, cdec, result["area"])
    misses = missed(figures, adjusted)
    held = (not any(misses.values()) and share >= setup["share"] and cdec >= setup["cdec"]
            and result["area"] <= limit["area"])
    if held != (not found):
        raise SizingError("the row filter and the penalty disagree")
    result.update(status="judged", tuned=tuned, figures=figures, shares=shares, share=share, cdec=cdec,
                  violations=found, penalty=penalty(found), feasible=held)
    result["objective"] = result["area"] + setup["weight"] * result["penalty"]
    return result


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------
def storage_url(text):
    """An RDB storage URL; an SQLite file gets its folder."""
    if not isinstance(text, str) or "://" not in text:
        raise SizingError(f"{text!r} is not an RDB storage URL such as sqlite:///build/sizing/study.db")
    if text.startswith("sqlite:///"):
        Path(text[len("sqlite:///"):]).parent.mkdir(parents=True, exist_ok=True)
    return text


def search(data, setup, parasitics, storage, name=STUDY):
    """The study from a fresh start; returns (chosen result, its values, the targets, records)."""
    limit, adjusted = limits(setup)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = storage_url(storage)
    targets = floor.references(data, parasitics)
    try:
        optuna.delete_study(study_name=name, storage=storage)
    except KeyError:
        pass
    sampler = optuna.samplers.TPESampler(seed=setup["seed"], n_startup_trials=setup["startup"])
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="minimize")

    def objective(trial):
        values = suggest(trial, setup)
        try:
            sized = apply(data, values, setup)
        except area.AreaError as error:
            result = {"status": "layout", "reason": str(error), "area": None, "penalty": None,
                      "feasible": False, "objective": 2 * setup["weight"] * setup["failed"]}
        else:
            result = judge(sized, setup, parasitics, targets, limit, adjusted)
        trial.set_user_attr("status", result["status"])
        trial.set_user_attr("reason", result["reason"])
        trial.set_user_attr("area", result["area"])
        trial.set_user_attr("penalty", result["penalty"])
        trial.set_user_attr("feasible", result["feasible"])
        return result["objective"]

    study.optimize(objective, n_trials=setup["trials"], n_jobs=1)
    records = [{"number": trial.number, "values": dict(trial.params), **{key: trial.user_attrs.get(key) for key in
                ("status", "reason", "area", "penalty", "feasible")}} for trial in study.trials]
    chosen = choose(records)
    if chosen is None:
        counts = {}
        for record in records:
            counts[record["status"]] = counts.get(record["status"], 0) + 1
        raise SizingError(f"no trial of {len(records)} could be judged ("
                          + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())) + ")")
    result = judge(apply(data, chosen["values"], setup), setup, parasitics, targets, limit, adjusted)
    faults = predict(result, setup, parasitics, limit)
    return {"result": result, "values": chosen["values"], "number": chosen["number"], "targets": targets,
            "records": records, "limit": limit, "faults": faults}


# ----------------------------------------------------------------------------
# Fault predictions
# ----------------------------------------------------------------------------
def patch_changes(path):
    """{(section, key): new over old} of a patch of design/lna.toml; None for a patch of another file."""
    path = ROOT / path
    text = read_text(path, SizingError, "fault patch")
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if not targets:
        raise SizingError(f"{path}: not a patch")
    if targets != ["design/lna.toml"]:
        return None
    section, old, new = None, {}, {}
    for line in text.splitlines():
        if line.startswith(("+++", "---", "@@")) or not line:
            continue
        body = line[1:].split("#")[0].strip()
        heading = re.match(r"^\[(\w+)\]$", body)
        if heading:
            section = heading.group(1)
            continue
        pair = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)$", body)
        if pair and line[0] in "+-":
            (new if line[0] == "+" else old)[(section, pair.group(1))] = float(pair.group(2))
    if not new or set(new) != set(old) or any(section is None for section, _ in new):
        raise SizingError(f"{path}: no change of a sizing value found")
    return {key: new[key] / old[key] for key in new}


def faulted(tuned, patch, setup):
    """The point with one fault's change, in proportion to the committed change for a sizing patch."""
    changes = patch_changes(patch)
    changed = copy.deepcopy(tuned)
    if changes is None:
        effect = setup["layout_faults"].get(Path(patch).name)
        if effect is None:
            raise SizingError(f"{patch}: a layout fault whose effect on the model is not named in [faults]")
        changed.setdefault("paths", {})["feedback"] = OPEN
        return changed
    for (section, key), ratio in changes.items():
        changed[section][key] = changed[section][key] * ratio
    return changed


def met(figure, row, limit):
    if row.startswith("gain"):
        return figure >= limit[row]
    return figure <= (limit[row] * 1e3 if row == "idd" else limit[row])


def row_figure(figures, row, corner):
    if row == "idd":
        return figures[corner]["idd"] * 1e3
    kind, name = row.rsplit("_b", 1)
    return figures[corner][kind][name]


def predict(result, setup, parasitics, limit, signoff=SIGNOFF):
    """Each spec fault of the sign-off configuration at the chosen point: figures, clean and faulted, and verdict."""
    if result["figures"] is None:
        return []
    try:
        entries = tomllib.loads(Path(signoff).read_text()).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{signoff}: no faults to predict ({error})") from None
    found = []
    by_patch = {}
    for entry in entries:
        fails = entry.get("fails", "")
        if not fails.startswith("spec:"):
            continue
        row = fails[len("spec:"):]
        if row not in limit:
            raise SizingError(f"{signoff}: fault {entry.get('name')} names row {row}, which the sizing does not judge")
        patch = entry["patch"]
        if patch not in by_patch:
            changed = faulted(result["tuned"], patch, setup)
            by_patch[patch] = floor.figures(changed, floor.biases(changed, None), parasitics)[0]
        figures = by_patch[patch]
        clean = {corner: row_figure(result["figures"], row, corner) for corner in CORNERS}
        broken = {corner: row_figure(figures, row, corner) for corner in CORNERS}
        if not all(met(value, row, limit) for value in clean.values()):
            verdict = "miss, the row fails without the fault"
        elif all(met(value, row, limit) for value in broken.values()):
            verdict = "miss, the row still holds"
        else:
            verdict = "caught at " + ", ".join(corner for corner in CORNERS if not met(broken[corner], row, limit))
        found.append({"name": entry["name"], "row": row, "clean": clean, "faulted": broken, "verdict": verdict})
    return found


# ----------------------------------------------------------------------------
# Written sizing
# ----------------------------------------------------------------------------
def value_text(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"cannot write {value!r}")
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def body(data):
    lines = []
    for section in ORDER + tuple(name for name in data if name not in ORDER and name not in ("paths", "equation")):
        lines.append(f"[{section}]")
        entry = data[section]
        width = max(len(key) for key in entry)
        for key, value in entry.items():
            lines.append(f"{key:<{width}} = {value_text(value)}")
        lines.append("")
    for section in ("paths", "equation"):
        if section in data:
            lines.append(f"[{section}]")
            keys = {key: (f'"{key}"' if section == "paths" else key) for key in data[section]}
            width = max(len(key) for key in keys.values())
            for key, value in data[section].items():
                lines.append(f"{keys[key]:<{width}} = {value_text(value)}")
            lines.append("")
    return lines


def header(run, setup, started_area, seconds):
    result, limit = run["result"], run["limit"]
    figures = result["figures"]
    peaks = ", ".join(f"{run['targets'][name] / 1e9:.4f}" for name in BANDS)
    lines = [
        f"# Generated by biarx size from {shown(setup['path'])}; a trim may overwrite ct0, ct1 and ct2, never [equation].",
        "# " + "=" * 76,
        "# lna.toml  Sizing of the LNA from the equation stage",
        "# " + "=" * 76,
        f"# optuna {optuna.__version__} TPESampler, seed {setup['seed']}, {setup['trials']} trials "
        f"({setup['startup']} at random), one worker. Trial {run['number']} was chosen.",
        f"# Estimated area of lna_core {result['area']:.0f} um2, against {started_area:.0f} um2 for the starting sizing.",
        f"# The bank was re-tuned in the model to peaks of {peaks} GHz (1.8, 2.1, 2.4 GHz bands),",
        "# the model's peaks of the starting sizing, whose bank was trimmed in ngspice.",
        f"# ct0 keeps {100 * result['share']:.1f} % of the 2.4 GHz tank capacitance; cdec is {result['cdec'] * 1e12:.1f} pF.",
        "# IIP3 is left to ngspice.",
        "#",
    ]
    if result["feasible"]:
        lines.append("# Every binding row holds with its design margin.")
    else:
        lines.append("# NO TRIAL WAS FEASIBLE. This is the least-violating trial. Rows missed with their margin:")
        for row, corner, figure, bound, _ in result["violations"]:
            lines.append(f"#   {row:<11} at {corner:<7}  predicted {figure:8.3f}  against {bound:8.3f}")
    lines += ["#", "# Predicted figures (worst over each band, IDD over the bands):",
              f"#   {'corner':<8}{'band':>6}{'gain dB':>10}{'S11 dB':>10}{'NF dB':>10}{'IDD mA':>10}"]
    for corner in CORNERS:
        for name in BANDS:
            values = figures[corner]
            lines.append(f"#   {corner:<8}{int(name) / 10:>6.1f}{values['gain'][name]:>10.2f}{values['s11'][name]:>10.2f}"
                         f"{values['nf'][name]:>10.2f}{values['idd'] * 1e3:>10.2f}")
    found = list(run["limit"]["crossings"])
    lines += ["#", "# Predicted IDD at the crossings of the IDD rows with at (high-gain mode, worst band):",
              f"#   {'corner':<8}{'temp C':>8}{'vdd V':>8}{'IDD mA':>10}  rows"]
    for crossing in found:
        lines.append(f"#   {crossing.corner:<8}{crossing.temperature:>8g}{crossing.vdd:>8.2f}"
                     f"{crossing_figure(figures, crossing) * 1e3:>10.2f}  {', '.join(crossing.rows)}")
    highest, value = worst_crossing(figures, found)
    lines += [f"# The highest is {value * 1e3:.2f} mA at {highest.name}."]
    lines += ["#", "# Fault predictions at this point (limits without margin):",
              f"#   {'fault':<21}{'row':<9}" + "".join(f"{corner + ' clean/fault':>24}" for corner in CORNERS)
              + "  verdict"]
    for fault in run["faults"]:
        lines.append(f"#   {fault['name']:<21}{fault['row']:<9}"
                     + "".join(f"{fault['clean'][corner]:>12.2f}{fault['faulted'][corner]:>12.2f}" for corner in CORNERS)
                     + f"  {fault['verdict']}")
    lines += ["#", f"# The equation stage took {seconds:.0f} s.", ""]
    return lines


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def point(run):
    """The equation-stage point: every variable and the re-tuned bank sides."""
    found = {name: run["values"][name] for name in VARIABLES}
    for name in BANK:
        found[name] = run["result"]["tuned"][name]["w"]
    return found


def written(run, setup, started_area, seconds):
    data = copy.deepcopy(run["result"]["tuned"])
    data["equation"] = point(run)
    return "\n".join(header(run, setup, started_area, seconds) + body(data))


def same(found, committed):
    """The names whose values differ beyond rounding between two equation-stage points."""
    if not isinstance(committed, dict):
        return sorted(found)
    differ = []
    for name, value in found.items():
        other = committed.get(name)
        if isinstance(other, bool) or not isinstance(other, (int, float)):
            differ.append(name)
            continue
        tolerance = BANK_ROUNDING / 2 if name in BANK else ROUNDING * max(abs(value), 1.0)
        if abs(value - other) > tolerance:
            differ.append(name)
    return differ


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(args):
    setup = configure(args.config)
    data = design.load(args.design)
    parasitics = model.wiring(args.extracted)
    if args.check:
        path = Path(args.check)
        read_text(path, SizingError, "sizing to check")
        committed = design.load(path).get("equation")
        if not isinstance(committed, dict):
            raise SizingError(f"{path}: no [equation] section to check")
    started = time.monotonic()
    run = search(data, setup, parasitics, args.storage, CHECK if args.check else STUDY)
    seconds = time.monotonic() - started
    result = run["result"]
    feasible = "feasible" if result["feasible"] else "no trial feasible"

    # the check's status says only whether the point was reproduced
    if args.check:
        differ = same(point(run), committed)
        if differ:
            raise SizingError(f"{args.check}: the equation stage lands elsewhere ({', '.join(differ)} differ)")
        print(f"{args.check}: the equation stage lands on the same point, {feasible} ({seconds:.1f} s)")
        return 0

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written(run, setup, area.estimate(data), seconds))
    print(f"wrote {out}: trial {run['number']} of {setup['trials']}, {result['area']:.0f} um2, {feasible}, "
          f"{seconds:.1f} s")
    for row, corner, figure, bound, _ in result["violations"]:
        print(f"violated: {row} at {corner}: {figure:.3f} against {bound:.3f}")
    for fault in run["faults"]:
        print(f"fault {fault['name']} ({fault['row']}): {fault['verdict']}")
    return 0 if result["feasible"] else INFEASIBLE
