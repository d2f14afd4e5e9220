# ============================================================================
# devices.py  Wired device macros built on the SG13_dev PCells
# ============================================================================
import klayout.db as db

from .draw import PIN, Box, Canvas, dbu, snap

TAP_WIDTH = 1.0                 # ptap and ntap strips, and rings
MIM_BORDER = 0.6                # Metal5 beyond MIM in the cmim PCell
MIM_PITCH_GAP = 2 * MIM_BORDER  # units of one bank abut on Metal5
BAND_GAP = 0.6                  # between the two Metal2 bands of a MOS
APART_BAND = 2.0                # height of each band of a MOS drawn apart
APART_GAP = 0.4                 # active area to the band below it
FRAME_GAP = 0.3                 # bands to the gate frame, Metal2 and Metal3
WIDE = 5.0                      # a band wider than this is a wide line for spacing
WIDE_SPACE = 0.6                # space to a wide line
FRAME_SIDE = 1.5                # width of the frame's sides
FRAME_TOP = 2.0                 # height of the frame's bar over the top strap
FRAME_BOTTOM = 3.0              # height of the bar under the bottom strap
TIE_GAP = 0.6                   # active area of a row to the ptap strip between two rows
TIE_ROW = 2 * TIE_GAP + TAP_WIDTH   # active area of one row to that of the next


def microns(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------
class Macro:
    """A sub-cell with named terminals, each a metal and a box in its own frame."""

    def __init__(self, layout, name):
        self.canvas = Canvas(layout, name)
        self.terminals = {}

    def terminal(self, name, metal, box):
        self.terminals[name] = (metal, box)

    def extent(self):
        return Box.from_db(self.canvas.cell.bbox())

    def place(self, parent, x, y, rotation=0, mirror=False):
        """Place with the lower left corner of its extent at (x, y)."""
        turn = db.Trans(rotation, mirror, 0, 0)
        box = self.canvas.cell.bbox().transformed(turn)
        trans = db.Trans(rotation, mirror, dbu(x) - box.left, dbu(y) - box.bottom)
        parent.cell.insert(db.CellInstArray(self.canvas.cell.cell_index(), trans))
        return Instance(self, trans)


class Instance:
    def __init__(self, macro, trans):
        self.macro = macro
        self.trans = trans

    def __getitem__(self, name):
        metal, box = self.macro.terminals[name]
        return metal, Box.from_db(box.to_db().transformed(self.trans))

    def box(self, name):
        return self[name][1]

    def extent(self):
        return Box.from_db(self.macro.canvas.cell.bbox().transformed(self.trans))


# ----------------------------------------------------------------------------
# Rings and strips of taps
# ----------------------------------------------------------------------------
def tap_strip(canvas, box, implant="pSD"):
    """Activ, implant, contacts and Metal1 over box; an ntap (implant None) takes no implant layer."""
    canvas.rect("Activ", box)
    if implant:
        canvas.rect(implant, box.grown(0.1))
    canvas.contacts(box.grown(-0.07))
    canvas.rect("Metal1", box)


def ptap_ring(canvas, outer, width=TAP_WIDTH, gap=None):
    """ptap ring whose outer edge is outer, cut open at gap (a box across the bottom side) when one is given.

    Returns the pieces of Metal1: the bottom side (or its parts left and right of the gap), top, left, right.
    """
    bottom = Box(outer.left, outer.bottom, outer.right, outer.bottom + width)
    bottoms = [bottom] if gap is None else [Box(bottom.left, bottom.bottom, gap.left, bottom.top),
                                            Box(gap.right, bottom.bottom, bottom.right, bottom.top)]
    pieces = bottoms + [
        Box(outer.left, outer.top - width, outer.right, outer.top),
        Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        Box(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]
    inner = outer.grown(-width)
    ring = db.Region(outer.to_db()) - db.Region(inner.to_db())
    implant = db.Region(outer.grown(0.1).to_db()) - db.Region(inner.grown(-0.1).to_db())
    if gap is not None:
        ring -= db.Region(gap.to_db())
        implant -= db.Region(gap.grown(-0.1, 1.0).to_db())
    canvas.cell.shapes(canvas.layer("Activ")).insert(ring)
    canvas.cell.shapes(canvas.layer("Metal1")).insert(ring)
    canvas.cell.shapes(canvas.layer("pSD")).insert(implant)
    # the horizontal pieces own the corners, so the arrays of two sides keep their space
    horizontal = len(bottoms) + 1
    for index, piece in enumerate(pieces):
        room = piece.grown(-0.07) if index < horizontal else piece.grown(-0.07, -0.27)
        canvas.contacts(room)
    return pieces


# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------
def mos(layout, name, kind, w, l, ng, lower="s", tie=None, apart=False, frame=False, rows=1):
    """Multi-finger MOS, gate strap on top, two Metal2 bands over the fingers.

    The band away from the gate strap collects the strips named by lower
    ("s": even strips, "d": odd strips); the band next to the strap the others.
    An nmos gets a ptap guard ring, a pmos an ntap on each side in one NWell.
    tie ("left" or "right") runs the source band of an nmos out over that side
    of its ring and joins the two.
    apart moves the lower band off the fingers, below the active area, and
    narrows the upper one to the top of the fingers. Each strip then keeps its
    contacts and Metal1 only on the half of the finger next to its own band.
    frame contacts every finger at both ends, with a second strap under the
    active area, and joins the two straps by a frame of Metal2 and Metal3
    around the bands (terminals g, g_bottom, g_left and g_right).
    rows (a framed nmos only) stacks the ng fingers in that many rows of
    ng / rows, one device each, with a ptap strip across the ring between two
    rows. The frame's straps contact the bottom row's fingers at their lower
    ends and the top row's at their upper ends. The lowest row's bands are the
    terminals lower and the other; row k's are the same names followed by k.
    """
    if apart and frame:
        raise ValueError(f"{name}: a MOS drawn apart has no room for a bottom gate strap")
    if rows != 1 and not (frame and kind == "nmos"):
        raise ValueError(f"{name}: only a framed nmos is drawn in rows")
    if rows < 1 or ng % rows:
        raise ValueError(f"{name}: {ng} fingers do not split into {rows} rows")
    macro = Macro(layout, name)
    canvas = macro.canvas
    params = {"model": f"sg13_lv_{kind}", "w": microns(w / rows), "l": microns(l), "ng": str(ng // rows)}
    device = canvas.device(kind, params)
    active = device.extent("Activ")
    finger = active.height
    step = snap(finger + TIE_ROW)
    devices = [device] + [canvas.device(kind, params, 0, index * step) for index in range(1, rows)]
    top = (rows - 1) * step + finger
    fingers = device.boxes("GatPoly")
    row_strips = [[box for box in placed.boxes("Metal1") if box.bottom < index * step + finger]
                  for index, placed in enumerate(devices)]
    strips = row_strips[0]
    if len(strips) != ng // rows + 1 or len(fingers) != ng // rows:
        raise RuntimeError(f"{name}: the {kind} PCell drew {len(fingers)} fingers for ng = {ng // rows}")

    if apart:
        halve_strips(canvas, strips, finger, lower)

    # gate strap
    left, right = fingers[0].left, fingers[-1].right
    poly = canvas.rect("GatPoly", Box(left, top + 0.18, right, top + 0.66))
    canvas.contacts(Box(left, top + 0.34, right, top + 0.50).grown(-0.07, 0))
    gate = Box(left - 0.05, top + 0.26, right + 0.05, top + 0.58)
    canvas.via("Metal1", "Metal2", gate)
    macro.terminal("g", "Metal2", gate)
    if frame:
        canvas.rect("GatPoly", Box(left, -0.66, right, -0.18))
        canvas.contacts(Box(left, -0.50, right, -0.34).grown(-0.07, 0))
        gate_bottom = Box(left - 0.05, -0.58, right + 0.05, -0.26)
        canvas.via("Metal1", "Metal2", gate_bottom)

    # source and drain bands
    if finger < 2 * 0.29 + BAND_GAP:
        raise ValueError(f"{name}: fingers of {finger:g} um are too short for two bands")
    # the bands overhang the outer strips, so the vias there keep their endcap
    outer_left = (strips[0].left + strips[0].right) / 2 - 0.18
    outer_right = (strips[-1].left + strips[-1].right) / 2 + 0.18
    other = "d" if lower == "s" else "s"
    for index, row in enumerate(row_strips):
        base = index * step
        if apart:
            height = snap(min(APART_BAND, finger / 2))
            bands = {"lower": Box(outer_left, -APART_GAP - height, outer_right, -APART_GAP),
                     "upper": Box(outer_left, finger - height, outer_right, finger)}
        else:
            split = snap(finger / 2 - BAND_GAP / 2)
            # bands over 5 um wide keep 0.6 um from the gate frame (M2.f, M3.f)
            inset = WIDE_SPACE - 0.26 if frame and split > WIDE else 0.0
            bands = {"lower": Box(outer_left, base + inset, outer_right, base + split),
                     "upper": Box(outer_left, base + split + BAND_GAP, outer_right, base + finger - inset)}
        for number, strip in enumerate(row):
            centre = (strip.left + strip.right) / 2
            band = bands["lower"] if (number % 2 == 0) == (lower == "s") else bands["upper"]
            if apart:
                # widened only over its own band, the PCell's narrow strip elsewhere
                wide = Box(centre - 0.13, band.bottom, centre + 0.13, max(band.top, 0.0))
            else:
                wide = Box(centre - 0.13, base, centre + 0.13, base + finger)
            canvas.rect("Metal1", wide)
            canvas.cuts("Via1", 0.19, 0.22, Box(wide.left, band.bottom + 0.05, wide.right, band.top - 0.05))
        for band in bands.values():
            canvas.rect("Metal2", band)
        macro.terminal(row_terminal(lower, index), "Metal2", bands["lower"])
        macro.terminal(row_terminal(other, index), "Metal2", bands["upper"])
        if index == 0:
            lowest = bands["lower"]

    # bulk
    core = active.joined(poly).joined(gate).joined(lowest)
    if frame:
        gap = WIDE_SPACE if lowest.height > WIDE else FRAME_GAP
        core = core.joined(gate_frame(macro, gate, gate_bottom, outer_left, outer_right, gap))
    if kind == "nmos":
        outer = core.grown(1.0 + TAP_WIDTH)
        sides = ptap_ring(canvas, outer)
        macro.terminal("ring", "Metal1", outer)
        macro.terminal("ring_bottom", "Metal1", sides[0])
        macro.terminal("ring_top", "Metal1", sides[1])
        macro.terminal("ring_left", "Metal1", sides[2])
        macro.terminal("ring_right", "Metal1", sides[3])
        for index in range(1, rows):
            tie_across(canvas, outer, index * step - TIE_ROW + TIE_GAP)
        if tie:
            side = sides[2] if tie == "left" else sides[3]
            band = macro.terminals["s"][1]
            reach = band.joined(side)
            canvas.rect("Metal2", Box(reach.left, band.bottom, reach.right, band.top))
            canvas.cuts("Via1", 0.19, 0.22, Box(side.left, band.bottom, side.right, band.top).grown(-0.05))
    else:
        # drawn taps rather than ntap1, which the kit's deck extracts as a device of its own
        space = 1.0
        taps = []
        for x in (active.left - space - TAP_WIDTH, active.right + space):
            tap = Box(x, 0, x + TAP_WIDTH, finger)
            tap_strip(canvas, tap, None)
            taps.append(tap)
        well = taps[0].joined(taps[1]).joined(core).grown(0.4)
        canvas.rect("NWell", well)
        macro.terminal("tap_left", "Metal1", taps[0])
        macro.terminal("tap_right", "Metal1", taps[1])
    return macro


def row_terminal(name, row):
    """The name of a band terminal of a MOS drawn in rows: the lowest row's bare, row k's followed by k."""
    return f"{name}{row}" if row else name


def tie_across(canvas, outer, bottom):
    """ptap strip from side to side of the ring whose outer edge is outer, its lower edge at bottom.

    Its Activ, pSD and Metal1 join the ring's sides; its contacts keep clear of the sides' own.
    """
    strip = Box(outer.left + TAP_WIDTH, bottom, outer.right - TAP_WIDTH, bottom + TAP_WIDTH)
    canvas.rect("Activ", strip)
    canvas.rect("pSD", strip.grown(0, 0.1))
    canvas.rect("Metal1", strip)
    canvas.contacts(strip.grown(-0.3, -0.07))


def gate_frame(macro, top, bottom, left, right, gap=FRAME_GAP):
    """Metal2 and Metal3 around the bands, over both gate straps; returns its outer box."""
    canvas = macro.canvas
    inner_left, inner_right = left - gap, right + gap
    outer_left, outer_right = inner_left - FRAME_SIDE, inner_right + FRAME_SIDE
    bars = {"g": Box(outer_left, top.bottom, outer_right, top.bottom + FRAME_TOP),
            "g_bottom": Box(outer_left, bottom.top - FRAME_BOTTOM, outer_right, bottom.top)}
    low, high = bars["g_bottom"], bars["g"]
    sides = {"g_left": Box(outer_left, low.top, inner_left, high.bottom),
             "g_right": Box(inner_right, low.top, outer_right, high.bottom)}
    for name, bar in bars.items():
        canvas.via("Metal2", "Metal3", bar)
        macro.terminal(name, "Metal3", bar)

    # the side arrays stop short of the bars' arrays to keep the Via2 space
    for name, side in sides.items():
        canvas.rect("Metal2", side)
        canvas.rect("Metal3", side)
        canvas.cuts("Via2", 0.19, 0.29, side.grown(-0.05, -0.35))
        macro.terminal(name, "Metal3", side)
    return low.joined(high)


def halve_strips(canvas, strips, finger, lower):
    """Cut each source and drain strip of a flattened PCell back to one half of its finger.

    Adjacent strips of the two nets then no longer run side by side along the
    whole finger, which removes most of their Metal1 coupling at the cost of a
    few ohms of diffusion.
    """
    canvas.cell.flatten(True)
    cuts = canvas.cell.shapes(canvas.layer("Cont"))
    metal = canvas.cell.shapes(canvas.layer("Metal1"))
    contacts = db.Region(cuts)
    kept_cuts, kept_metal = db.Region(), db.Region()
    middle = finger / 2
    for index, strip in enumerate(strips):
        low = (index % 2 == 0) == (lower == "s")
        column = db.Region(strip.grown(0, 0.01).to_db())
        window = Box(strip.left, 0, strip.right, middle - 0.1) if low else Box(strip.left, middle + 0.1,
                                                                                 strip.right, finger)
        inside = contacts.inside(db.Region(window.to_db())) & column
        if inside.is_empty():
            raise ValueError(f"fingers of {finger:g} um leave a strip without contacts")
        span = Box.from_db(inside.bbox())
        kept_cuts += inside
        kept_metal.insert((Box(strip.left, 0, strip.right, span.top + 0.07) if low
                           else Box(strip.left, span.bottom - 0.07, strip.right, finger)).to_db())
    strip_region = db.Region()
    for strip in strips:
        strip_region.insert(strip.to_db())
    others = db.Region(metal) - strip_region
    cuts.clear()
    cuts.insert(kept_cuts + (contacts - db.Region([box.to_db() for box in strips])))
    metal.clear()
    metal.insert(others + kept_metal)
    pins = canvas.cell.shapes(canvas.layer("Metal1", PIN))
    clipped = db.Region(pins) & (others + kept_metal)
    pins.clear()
    pins.insert(clipped)


# ----------------------------------------------------------------------------
# MIM bank
# ----------------------------------------------------------------------------
def mim_bank(layout, name, w, l, count, columns):
    """count cap_cmim units of w x l on one Metal5 plate, their TopMetal1 joined."""
    macro = Macro(layout, name)
    canvas = macro.canvas
    plates = []
    for index in range(count):
        column, row = index % columns, index // columns
        unit = canvas.device("cmim", {"w": microns(w), "l": microns(l)},
                             column * (w + MIM_PITCH_GAP), row * (l + MIM_PITCH_GAP))
        plates.append(unit.extent("TopMetal1"))
    top = plates[0]
    for plate in plates[1:]:
        top = top.joined(plate)
    canvas.rect("TopMetal1", top)
    rows = (count + columns - 1) // columns
    columns = min(columns, count)
    bottom = Box(-MIM_BORDER, -MIM_BORDER, columns * (w + MIM_PITCH_GAP) - MIM_BORDER,
                 rows * (l + MIM_PITCH_GAP) - MIM_BORDER)
    canvas.rect("Metal5", bottom)
    macro.terminal("top", "TopMetal1", top)
    macro.terminal("bottom", "Metal5", bottom)
    macro.terminal("mim", "MIM", bottom.grown(-MIM_BORDER))
    return macro


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
def resistor(layout, name, kind, w, l):
    """Straight rppd or rhigh; heads a (bottom) and b (top) on Metal1."""
    macro = Macro(layout, name)
    canvas = macro.canvas
    device = canvas.device(kind, {"w": microns(w), "l": microns(l), "b": "0"})
    heads = sorted(device.boxes("Metal1"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"{name}: the {kind} PCell drew {len(heads)} heads")
    macro.terminal("a", "Metal1", heads[0])
    macro.terminal("b", "Metal1", heads[1])
    return macro
