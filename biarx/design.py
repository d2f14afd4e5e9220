# ============================================================================
# design.py  Reads and checks the sizing file
# ============================================================================
import tomllib
from pathlib import Path

from . import ROOT

DEFAULT = ROOT / "design" / "lna.toml"

# section: keys that must be positive numbers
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
CMIM_FF_PER_UM2 = 1.5
CMIM_MAX_UM = 70.0


class DesignError(Exception):
    pass


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no sizing file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not TOML: {error}") from None
    for section, keys in SECTIONS.items():
        entry = data.get(section)
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: section [{section}] is missing")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise DesignError(f"{path}: [{section}] {key} must be a positive number, not {value!r}")
            if key in COUNTS and int(value) != value:
                raise DesignError(f"{path}: [{section}] {key} must be a whole number")
    for section, keys in SECTIONS.items():
        if keys is MIM and max(data[section]["w"], data[section]["l"]) > CMIM_MAX_UM:
            raise DesignError(f"{path}: [{section}] a MIM unit is at most {CMIM_MAX_UM:g} um on a side")
    return data


def mim_farads(entry):
    """Area capacitance of one repeated cap_cmim entry, all units together."""
    return entry["count"] * entry["w"] * entry["l"] * CMIM_FF_PER_UM2 * 1e-15
