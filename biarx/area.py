# ============================================================================
# area.py  Area estimate of lna_core from the sizing
# ============================================================================
import math

from .design import DesignError
from .layout import core
from .layout.devices import BAND_GAP, FRAME_GAP, MIM_PITCH_GAP, TIE_ROW, WIDE, WIDE_SPACE
from .layout.draw import snap

# footprints of the SG13_dev PCells as the macros of biarx/layout/devices.py draw them, um
GATE_PITCH = 0.38               # finger pitch less L
FRAMED_SIDE = 8.16              # framed nmos, width beyond the finger pitches
FRAMED_HEIGHT = 9.72            # framed nmos, height beyond the finger
TIED_SIDE = 4.56                # nmos switch with its source tied to the ring
TIED_HEIGHT = 4.86
APART_SIDE = 5.1                # pmos switch with its bands drawn apart
APART_HEIGHT = 1.86
APART_BAND = 2.0
RESISTOR_SIDE = 0.4             # rhigh and rppd beyond w and l
RESISTOR_HEADS = 1.22
IMPLANT = 0.1                   # pSD beyond the substrate ring

# the placed box against lna_core as drawn, from the committed design
ROUTING = 1.000

# the shapes of the gain-step column and the switches, as core.row draws them
C1_CLEARANCE = 3.6              # c1 beside its column
MHG_ABOVE_C1 = 3.0
SWITCH_ABOVE = 2.0
PAD_REACH = 0.5


class AreaError(DesignError):
    pass


# ----------------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------------
def _value(data, section, key, whole=False):
    entry = data.get(section) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise AreaError(f"the sizing has no section [{section}]")
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AreaError(f"[{section}] {key} must be a positive number, not {value!r}")
    if whole and int(value) != value:
        raise AreaError(f"[{section}] {key} must be a whole number, not {value!r}")
    return float(value)


def mim(data, name):
    """Width and height of a bank of square units in one row."""
    count = _value(data, name, "count", whole=True)
    return (count * (_value(data, name, "w") + MIM_PITCH_GAP), _value(data, name, "l") + MIM_PITCH_GAP)


def resistor(data, name):
    return _value(data, name, "w") + RESISTOR_SIDE, _value(data, name, "l") + RESISTOR_HEADS


def _mos(data, name):
    fingers = _value(data, name, "ng", whole=True)
    return fingers, _value(data, name, "w") / fingers, _value(data, name, "l")


def framed(data, name, rows=1):
    """An nmos with its gates contacted at both ends (mcg, cdec), its fingers in rows with a ptap strip between two."""
    fingers, finger, length = _mos(data, name)
    if fingers % rows:
        raise AreaError(f"[{name}] ng = {fingers:g} does not split into {rows} rows")
    split = snap(finger / 2 - BAND_GAP / 2)
    band = split - (WIDE_SPACE - 0.26 if split > WIDE else 0.0)
    gap = WIDE_SPACE if band > WIDE else FRAME_GAP
    side = FRAMED_SIDE + 2 * (gap - FRAME_GAP)
    return (side + fingers / rows * (length + GATE_PITCH),
            finger + (rows - 1) * snap(finger + TIE_ROW) + FRAMED_HEIGHT)


def tied(data, name):
    """An nmos switch whose source runs out over its ring (mt1, mt2, mlg)."""
    fingers, finger, length = _mos(data, name)
    return TIED_SIDE + fingers * (length + GATE_PITCH), finger + TIED_HEIGHT


def apart(data, name):
    """The pmos mhg, its lower band below the fingers."""
    fingers, finger, length = _mos(data, name)
    return (APART_SIDE + fingers * (length + GATE_PITCH),
            finger + snap(min(APART_BAND, finger / 2)) + APART_HEIGHT)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def cdec_overflow(data):
    """How far (um) cdec reaches past the cf2 bank it sits under, the larger of width and height; 0 if it fits."""
    width, height = mim(data, "cf2")
    cdec = framed(data, "cdec", core.CDEC_ROWS)
    return max(0.0, cdec[0] - width, cdec[1] - height)


def placed(data):
    """Width and height (um) of lna_core's bounding box with each device placed as core.py places it."""
    if cdec_overflow(data) > 0:
        raise AreaError("cdec does not fit under cf2")

    # banks and mcg
    cf2, cin = mim(data, "cf2"), mim(data, "cin")
    cin_top = cf2[1] + core.PLATE_GAP + cin[1]
    mcg = framed(data, "mcg")
    mcg_right = max(cf2[0], cin[0]) + core.CHANNEL + mcg[0]
    rb_bottom = cin_top - mcg[1] - core.RB_GAP - resistor(data, "rb")[1]

    # row of small capacitors, switches and resistors
    sizes = {name: mim(data, name) for name in ("c2", "c1", "ct2", "ct1", "ct0", "cf1")}
    sizes.update({name: resistor(data, name) for name in ("rlg", "rout", "rt2", "rt1")})
    sizes.update({name: tied(data, name) for name in ("mlg", "mt2", "mt1")})
    sizes["mhg"] = apart(data, "mhg")
    tallest = max(sizes[name][1] for name in ("c2", "c1", "ct2", "ct1", "ct0", "cf1", "rlg", "rout", "rt2", "rt1"))
    tallest = max(tallest, sizes["c1"][1] + MHG_ABOVE_C1 + sizes["mhg"][1], sizes["mt2"][1] + SWITCH_ABOVE)
    row_top = cin_top + core.ROW_GAP + tallest

    x = 0.0
    for name, gap in (("mlg", core.RES_GAP), ("rlg", core.RES_GAP), ("c2", core.CELL_GAP)):
        x += sizes[name][0] + gap
    x += max(sizes["c1"][0] + C1_CLEARANCE, sizes["mhg"][0]) + core.RES_GAP
    for name, gap in (("rout", core.RES_GAP), ("ct2", core.CELL_GAP), ("mt2", core.RES_GAP),
                      ("rt2", core.RES_GAP), ("ct1", core.CELL_GAP), ("mt1", core.RES_GAP)):
        x += sizes[name][0] + gap
    room = x + sizes["rt1"][0] + PAD_REACH + 2 * core.PAD + core.PAD_GAP
    x += sizes["rt1"][0] + core.RES_GAP + sizes["ct0"][0] + core.CELL_GAP
    x = max(x, room - sizes["cf1"][0]) + sizes["cf1"][0]
    row_right = max(x, mcg_right)

    # ring, vss bus on the right, vdd column on the left, control lines over the top
    ring = core.RING_GAP + core.RING_WIDTH
    left = -(ring + core.COLUMN_GAP + core.COLUMN)
    right = row_right + ring + core.VSS_BUS
    bottom = min(-(ring + IMPLANT), rb_bottom)
    lines = 3 * core.CONTROL + 2 * core.CONTROL_SPACE
    top = max(row_top + ring + core.VSS_BUS, row_top - IMPLANT + core.CONTROL_BASE + lines)
    return right - left, top - bottom


def estimate(data):
    """Estimated area (um2) of lna_core."""
    width, height = placed(data)
    return ROUTING * width * height
