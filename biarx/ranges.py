# ============================================================================
# ranges.py  Supply and temperature crossings of the IDD rows
# ============================================================================
import math
import tomllib
from typing import NamedTuple

from . import ROOT, read_text

LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNOFF = ROOT / "signoff" / "lna.toml"
FIGURE = "rf.idd_ma"
AT_KEYS = ("temp", "vdd")


class RangeError(Exception):
    """A limits or sign-off file whose IDD crossings cannot be read."""


class Crossing(NamedTuple):
    corner: str
    temperature: float
    vdd: float
    process: str
    res: str
    cap: str
    rows: tuple
    limit: float

    @property
    def name(self):
        return f"{self.corner} {self.temperature:g} C {self.vdd:g} V"


# ----------------------------------------------------------------------------
# Crossings of the IDD rows
# ----------------------------------------------------------------------------
def _toml(path):
    text = read_text(path, RangeError, "signoff file")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RangeError(f"{path}: not TOML: {error}") from None


def _numbers(value, where):
    values = value if isinstance(value, list) else [value]
    if not values or any(isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item)
                         for item in values):
        raise RangeError(f"{where}: not a number or a list of numbers ({value!r})")
    return [float(item) for item in values]


def _corners(raw, path):
    entries = raw.get("corner")
    if not isinstance(entries, list) or not entries:
        raise RangeError(f"{path}: no [[corner]] tables")
    corners = {}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or \
                not isinstance(entry.get("process"), str):
            raise RangeError(f"{path}: a [[corner]] without a name or a process")
        where = f"{path}: corner {entry['name']}"
        [temperature], [vdd] = (_numbers(entry.get(key), f"{where} {key}") for key in ("temp", "vdd"))
        corners[entry["name"]] = {"temperature": temperature, "vdd": vdd, "process": f"mos_{entry['process']}",
                                  "res": f"res_{entry.get('res', 'typ')}", "cap": f"cap_{entry.get('cap', 'typ')}"}
    return corners


def _rows(raw, path):
    """Every row of path's own [[spec]] that judges the supply current over an `at`."""
    found = []
    for row in raw.get("spec", []):
        if not isinstance(row, dict) or row.get("figure") != FIGURE or "at" not in row:
            continue
        where = f"{path}: row {row.get('name')}"
        at, top = row["at"], row.get("max")
        if not isinstance(at, dict) or not at or set(at) - set(AT_KEYS):
            raise RangeError(f"{where}: at must set only {' and '.join(AT_KEYS)}, not {at!r}")
        if isinstance(top, bool) or not isinstance(top, (int, float)) or not top > 0:
            raise RangeError(f"{where}: no max")
        found.append((row.get("name"), at, row.get("corners"), float(top), where))
    return found


def read(limits=LIMITS, signoff=SIGNOFF):
    """Every crossing that an IDD row with `at` judges, from the limits file and the sign-off file's own rows,
    in corner order, then by temperature and vdd; a crossing of two rows takes the lower max."""
    limits_raw, signoff_raw = _toml(limits), _toml(signoff)
    corners = _corners(limits_raw, limits)
    rows = _rows(limits_raw, limits) + _rows(signoff_raw, signoff)
    if not rows:
        raise RangeError(f"{limits}, {signoff}: no {FIGURE} row with at")

    found = {}
    for name, at, names, top, where in rows:
        names = list(corners) if names is None else names
        if not isinstance(names, list) or any(corner not in corners for corner in names):
            raise RangeError(f"{where}: corners {names!r} are not those of {limits}")
        for corner in names:
            setting = corners[corner]
            temperatures = _numbers(at["temp"], f"{where} temp") if "temp" in at else [setting["temperature"]]
            supplies = _numbers(at["vdd"], f"{where} vdd") if "vdd" in at else [setting["vdd"]]
            for temperature in temperatures:
                for vdd in supplies:
                    key = (corner, temperature, vdd)
                    rows_so_far, limit = found.get(key, ((), math.inf))
                    found[key] = (rows_so_far + (name,), min(limit, top * 1e-3))
    order = list(corners)
    return tuple(Crossing(corner, temperature, vdd, corners[corner]["process"], corners[corner]["res"],
                          corners[corner]["cap"], rows, limit)
                 for (corner, temperature, vdd), (rows, limit) in
                 sorted(found.items(), key=lambda item: (order.index(item[0][0]), *item[0][1:])))
