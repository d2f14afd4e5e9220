# ============================================================================
# design.py  Reads and checks the sizing file
# ============================================================================
import math
import tomllib
from pathlib import Path

from . import ROOT, read_text

DEFAULT = ROOT / "design" / "lna.toml"

# section: keys that must be finite numbers above 0
MOS = ("w", "l", "ng")
MIM = ("w", "l", "count")
RES = ("w", "l")
SECTIONS = {
    "mcg": MOS, "mt1": MOS, "mt2": MOS, "mlg": MOS, "mhg": MOS, "cdec": MOS,
    "cin": MIM, "cf1": MIM, "cf2": MIM, "ct0": MIM, "ct1": MIM, "ct2": MIM, "c1": MIM, "c2": MIM,
    "rb": RES, "rg": RES, "rout": RES, "rt1": RES, "rt2": RES, "rlg": RES,
    "l1": ("w", "s", "d", "nr"),
}
COUNTS = {"ng", "count", "nr"}

# the RF paths of lna_core that biarx paths measures, in its order
PATH_NAMES = ("gate", "feedback", "source", "drain", "tank bank ct0", "tank bank ct1", "tank bank ct2",
              "tank bank c1", "tank bank mhg", "out", "cf2 return", "rb return", "switch return mt1",
              "switch return mt2", "switch return mlg")
OPTIONAL = ("paths", "equation")
CMIM_FF_PER_UM2 = 1.5
CMIM_MAX_UM = 70.0


class DesignError(Exception):
    pass


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def checked(path, section, key, value, rule):
    """Error naming section, key and value unless value keeps rule (count, positive or resistance)."""
    if rule == "count":
        held, wanted = finite(value) and value >= 1 and int(value) == value, "a whole number of at least 1"
    elif rule == "resistance":
        held, wanted = finite(value) and value >= 0, "a finite resistance of 0 ohm or more"
    else:
        held, wanted = finite(value) and value > 0, "a finite number above 0"
    if not held:
        raise DesignError(f"{path}: [{section}] {key} must be {wanted}, not {value!r}")


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, DesignError, "sizing file"))
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML: {error}") from None

    # devices and passives
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: section [{section}] is missing")
        strays = sorted(set(entry) - set(keys))
        if strays:
            raise DesignError(f"{path}: [{section}] has unknown key(s) {', '.join(strays)}")
        for key in keys:
            if key not in entry:
                raise DesignError(f"{path}: [{section}] {key} is missing")
            checked(path, section, key, entry[key], "count" if key in COUNTS else "positive")
        if keys is MIM and max(entry["w"], entry["l"]) > CMIM_MAX_UM:
            raise DesignError(f"{path}: [{section}] a MIM unit is at most {CMIM_MAX_UM:g} um on a side")

    unknown = sorted(set(data) - set(SECTIONS) - set(OPTIONAL))
    if unknown:
        raise DesignError(f"{path}: unknown section(s) {', '.join(unknown)}")

    # paths and the equation point
    # A path of 0 ohm, like one left out, is a path that the model gives no resistance.
    names = set(PATH_NAMES)
    for section in OPTIONAL:
        entry = data.get(section, {})
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: [{section}] must be a table, not {entry!r}")
        for key, value in entry.items():
            if section == "paths" and key not in names:
                raise DesignError(f"{path}: [paths] names unknown path {key!r}")
            checked(path, section, key, value, "resistance" if section == "paths" else "positive")
    return data


def mim_farads(entry):
    """Area capacitance of one repeated cap_cmim entry, all units together."""
    return entry["count"] * entry["w"] * entry["l"] * CMIM_FF_PER_UM2 * 1e-15
