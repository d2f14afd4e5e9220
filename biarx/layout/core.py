# ============================================================================
# core.py  Layout generator of lna_core
# ============================================================================
from ..design import DesignError
from .devices import mim_bank, mos, ptap_ring, resistor, row_terminal
from .draw import CUTS, Box, Canvas

# gaps, um
PLATE_GAP = 2.0                 # Metal5 plates of two nets
CHANNEL = 4.2                   # between the MIM banks and mcg
ROW_GAP = 3.0                   # cin bank to the row of small capacitors
CELL_GAP = 2.0                  # between devices of the row
RES_GAP = 1.0                   # either side of a bias resistor in the row
RING_GAP = 1.0                  # contents to the substrate ring
RING_WIDTH = 1.0
STACK = 2.0                     # side of a via stack up to TopMetal1
HOP_HEIGHT = 5.0                # out's stack from c1 to c2, up to TopMetal1
PAD = 5.0                       # TopMetal2 landing pads of tank and vdd
PAD_GAP = 8.0                   # between the two pads
BUS = 1.8                       # height of the TopMetal1 tank bus
RISER = 4.0                     # TopMetal1 from the mcg drain to the bus
RB_GAP = 1.5                    # mcg's ring to rb
RG_GAP = 1.5                    # rg to mcg's ring
GATE_SPACE = 2.0                # TopMetal1 of the gate to cin's top plate
SOURCE_REACH = 8.0              # source strap above the band, in the channel
PLANE_ARM = 28.0                # widest TopMetal1 of the gate plane
VSS_BUS = 3.0                   # vss bus beyond the top and right sides of the ring
VDD_RISER = 3.0                 # Metal3 from cdec's gate frame to the vdd bus
COLUMN = 5.0                    # TopMetal2 column from the vdd strap down to cdec
COLUMN_GAP = 1.0                # column to the substrate ring
STRAP = 8.0                     # height of the TopMetal2 vdd strap over the row
PIN = 4.0                       # side of a pin shape at the cell's edge
CONTROL = 2.0                   # Metal5 width of a control line at the cell's edge
CONTROL_SPACE = 0.6             # between two control lines
CONTROL_BASE = 0.25             # switch ring's top side to the lowest control line, as the lg wire
# cdec's fingers fill the height of cf2, so they are drawn in two rows with a ptap strip between
# them: every part of their active area then lies within 20 um of a substrate tie (LU.b)
CDEC_ROWS = 2


def mim_units(layout, name, entry, columns=None):
    count = int(entry["count"])
    return mim_bank(layout, name, entry["w"], entry["l"], count, columns or count)


def transistor(layout, name, kind, entry, lower, tie=None, apart=False, frame=False, rows=1):
    ng = int(entry["ng"])
    if ng % rows:
        raise DesignError(f"{name}: {ng} fingers do not split into {rows} rows")
    return mos(layout, name, kind, entry["w"], entry["l"], ng, lower, tie, apart, frame, rows)


class Core:
    """lna_core drawn into one layout; every position follows the sizing."""

    def __init__(self, layout, data):
        self.layout = layout
        self.data = data
        self.canvas = Canvas(layout, "lna_core")

    # ------------------------------------------------------------------------
    # Small drawing steps
    # ------------------------------------------------------------------------
    def rect(self, metal, box):
        return self.canvas.rect(metal, box)

    def stack(self, bottom, top, box):
        self.canvas.stack(bottom, top, box)
        return box

    def head(self, box):
        """Via1 on a resistor head; returns the Metal2 over it."""
        self.canvas.cuts("Via1", 0.19, 0.22, box)
        return self.rect("Metal2", box)

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------
    def build(self):
        data, layout = self.data, self.layout

        # large banks at the lower left
        cf2 = mim_units(layout, "lna_core_cf2", data["cf2"])
        cin = mim_units(layout, "lna_core_cin", data["cin"])
        self.cf2 = cf2.place(self.canvas, 0, 0)
        self.cin = cin.place(self.canvas, 0, self.cf2.extent().top + PLATE_GAP)

        # cdec under the cf2 bank, centred on it
        cdec = transistor(layout, "lna_core_cdec", "nmos", data["cdec"], "s", frame=True, rows=CDEC_ROWS)
        plate, size = self.cf2.extent(), cdec.extent()
        if size.width > plate.width or size.height > plate.height:
            raise DesignError(f"cdec ({size.width:g} x {size.height:g} um) does not fit under cf2")
        self.cdec = cdec.place(self.canvas, plate.left + (plate.width - size.width) / 2,
                               plate.bottom + (plate.height - size.height) / 2)
        bank_right = max(self.cf2.extent().right, self.cin.extent().right)
        self.bank_right = bank_right
        cin_top = self.cin.extent().top
        self.cin_top = cin_top

        # mcg beside the cin bank, its top level with the bank
        mcg = transistor(layout, "lna_core_mcg", "nmos", data["mcg"], "s", frame=True)
        height = mcg.extent().height
        self.mcg = mcg.place(self.canvas, bank_right + CHANNEL, cin_top - height)

        # rb under the right end of mcg, so the gate leaves the frame's bottom bar on the left
        rb = resistor(layout, "lna_core_rb", "rppd", data["rb"]["w"], data["rb"]["l"])
        mcg_box = self.mcg.extent()
        frame = self.mcg.box("g_bottom")
        self.rb = rb.place(self.canvas, frame.right - rb.extent().width,
                           mcg_box.bottom - RB_GAP - rb.extent().height)

        # rg in the channel, its middle level with the frame's left side
        rg = resistor(layout, "lna_core_rg", "rhigh", data["rg"]["w"], data["rg"]["l"])
        side = self.mcg.box("g_left")
        self.rg = rg.place(self.canvas, mcg_box.left - RG_GAP - rg.extent().width,
                           side.center[1] - rg.extent().height / 2)

        self.row()
        return self.canvas

    def row(self):
        """Small capacitors with their switches and resistors, above the banks."""
        data, layout = self.data, self.layout
        y = self.cin_top + ROW_GAP
        self.row_bottom = y

        def cap(name):
            return mim_units(layout, f"lna_core_{name}", data[name])

        def switch(name, kind="nmos", lower="d", tie=None):
            return transistor(layout, f"lna_core_{name}", kind, data[name], lower, tie)

        def rhigh(name):
            return resistor(layout, f"lna_core_{name}", "rhigh", data[name]["w"], data[name]["l"])

        macros = {
            "c2": cap("c2"), "c1": cap("c1"), "ct2": cap("ct2"), "ct1": cap("ct1"), "ct0": cap("ct0"),
            "cf1": cap("cf1"),
            "mlg": switch("mlg", tie="left"), "mt2": switch("mt2", tie="left"), "mt1": switch("mt1", tie="left"),
            "mhg": transistor(layout, "lna_core_mhg", "pmos", data["mhg"], "d", apart=True),
            "rlg": rhigh("rlg"), "rout": rhigh("rout"), "rt2": rhigh("rt2"), "rt1": rhigh("rt1"),
        }
        tallest = max(macros[name].extent().height for name in ("c2", "c1", "ct2", "ct1", "ct0", "cf1",
                                                                 "rlg", "rout", "rt2", "rt1"))
        tallest = max(tallest, macros["c1"].extent().height + 3.0 + macros["mhg"].extent().height,
                      macros["mt2"].extent().height + 2.0)
        top = y + tallest
        self.row_top = top
        placed = {}
        x = 0.0

        def put(name, at_top=False, gap=CELL_GAP):
            nonlocal x
            extent = macros[name].extent()
            placed[name] = macros[name].place(self.canvas, x, top - extent.height if at_top else y)
            x += extent.width + gap
            return placed[name]

        # gain step: mlg, rlg, c2, then c1 under mhg, then rout
        put("mlg", at_top=True, gap=RES_GAP)
        put("rlg", gap=RES_GAP)
        put("c2")
        column = max(macros["c1"].extent().width + 3.6, macros["mhg"].extent().width)
        start = x
        x = start + column - macros["c1"].extent().width
        put("c1", gap=0)
        mhg = macros["mhg"]
        placed["mhg"] = mhg.place(self.canvas, start + column - mhg.extent().width, top - mhg.extent().height)
        x = start + column + RES_GAP
        put("rout", gap=RES_GAP)

        # tank bank: ct2 mt2 rt2, ct1 mt1 rt1, ct0, cf1
        put("ct2")
        put("mt2", at_top=True, gap=RES_GAP)
        put("rt2", gap=RES_GAP)
        put("ct1")
        put("mt1", at_top=True, gap=RES_GAP)
        put("rt1", gap=RES_GAP)

        # ct0 and cf1 under the two pads; cf1 moves right when they are too small to hold them
        room = placed["rt1"].extent().right + 0.5 + 2 * PAD + PAD_GAP
        put("ct0")
        x = max(x, room - macros["cf1"].extent().width)
        put("cf1", gap=0)
        self.row_right = max(x, self.mcg.extent().right)
        self.placed = placed

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------
    def wire(self):
        self.ring()
        self.input_stage()
        self.gate_net()
        self.tank()
        self.gain_step()
        self.switches()
        self.supply()
        self.decoupling()
        self.controls()
        _cf1_to_gate(self, self.placed["cf1"], self.mcg)
        self.pins()

    def ring(self):
        """Substrate ring around the whole cell, on vss."""
        inner = Box(0, 0, self.row_right, self.row_top).grown(RING_GAP)
        self.outer = inner.grown(RING_WIDTH)
        self.sides = ptap_ring(self.canvas, self.outer, RING_WIDTH)

        # vss bus in Metal1 to Metal4 over the top and right sides and beyond them
        top = self.sides[1]
        self.vss_top = Box(top.left, top.bottom, top.right + VSS_BUS, top.top + VSS_BUS)
        self.vss_right = Box(self.sides[3].left, self.sides[3].bottom, self.vss_top.right, self.vss_top.bottom)
        self.canvas.stack("Metal1", "Metal4", self.vss_top)
        for lower, upper in (("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4")):
            cut, size, space, _, _ = CUTS[(lower, upper)]
            self.rect(lower, self.vss_right)
            self.canvas.cuts(cut, size, space, self.vss_right.grown(-0.05, -0.35))
        self.rect("Metal4", self.vss_right)

    def input_stage(self):
        mcg, cf2 = self.mcg, self.cf2

        # src: the band up to Metal5, and Metal4 and Metal5 across the channel onto the cin plate
        band = mcg.box("s")
        source = self.stack("Metal2", "Metal5", band)
        plate = self.cin.box("bottom")
        top = min(source.top + SOURCE_REACH, plate.top)
        channel = Box(plate.right + 0.3, source.bottom, mcg.box("g_left").left - 0.3, top)
        self.canvas.via("Metal4", "Metal5", channel)
        self.rect("Metal5", Box(plate.right - 1.0, source.bottom, source.right, source.top))
        self.rect("Metal5", Box(plate.right - 1.0, source.bottom, channel.right, top))
        self.rect("Metal4", Box(channel.right, source.bottom, source.left, source.top))

        # vss plate in Metal5 under rb, joined to the cf2 bottom plate; kept under 30 um wide (Slt.c)
        plate = cf2.box("bottom")
        right = min(self.sides[3].left - 1.0, self.bank_right + 28.0)
        floor = self.rb.extent().bottom - 0.5
        self.rect("Metal5", Box(plate.right - 1.0, plate.bottom, right, plate.top))
        self.rect("Metal5", Box(self.bank_right + 1.6, plate.bottom, right, floor))
        join = Box(right - 2.0, plate.bottom, right, floor - 2.5)
        self.canvas.via("Metal4", "Metal5", join)
        self.rect("Metal4", Box(join.left, join.bottom, self.vss_right.right, join.top))

        # rb: top head up to the source band in Metal4, past the frame's bottom bar
        top, bottom = self.rb.box("b"), self.rb.box("a")
        head = self.head(top.grown(-0.04, 0))
        lift = self.stack("Metal2", "Metal4", Box(head.left, head.bottom, head.right, head.top + 0.9))
        self.link = self.rect("Metal4", Box(lift.left, lift.bottom, lift.right, band.bottom + 1.0))
        tie = Box(bottom.left, floor - 2.0, bottom.right, bottom.top)
        self.rect("Metal1", tie)
        self.stack("Metal1", "Metal5", Box(tie.left, tie.bottom, tie.right, floor - 0.2))
        self.rect("Metal1", Box(bottom.right - 0.5, bottom.bottom, self.sides[3].right, bottom.top))

        # mcg ring to the substrate ring
        ring = mcg.box("ring_right")
        self.rect("Metal1", Box(ring.left, ring.center[1] - 1.0, self.sides[3].right, ring.center[1] + 1.0))

        # cf2 bottom plate to the substrate ring
        plate = cf2.box("bottom")
        for left in (plate.left + 5.0, plate.right - 15.0):
            tab = Box(left, self.sides[0].bottom, left + 10.0, plate.bottom + 0.5)
            self.rect("Metal5", tab)
            self.stack("Metal1", "Metal5", Box(tab.left, self.sides[0].bottom, tab.right, self.sides[0].top))

    def decoupling(self):
        """cdec's bands and ring up to the cf2 bottom plate (vss), its gate frame up to the vdd bus."""
        cdec = self.cdec
        # one 1 um row of cuts along each band is enough for a decoupling return, and keeps
        # the cut count, and with it the extraction time, down
        for band in (row_terminal(name, row) for row in range(CDEC_ROWS) for name in ("s", "d")):
            box = cdec.box(band)
            self.stack("Metal2", "Metal5", Box(box.left, box.center[1] - 0.5, box.right, box.center[1] + 0.5))
        self.stack("Metal1", "Metal5", cdec.box("ring_bottom"))
        bar = cdec.box("g")
        left = self.cin.extent().right + 1.0
        self.rect("Metal3", Box(left, bar.bottom, left + VDD_RISER, self.vdd.top))

        # vdd pad to cdec in TopMetal2, along the top of the row and down a column left of the ring,
        # so the tank's return through cdec sees no resistance of the Metal3 bus
        pad, side = self.vdd_pad, cdec.box("g_left")
        column = Box(self.outer.left - COLUMN_GAP - COLUMN, side.bottom, self.outer.left - COLUMN_GAP, pad.top)
        self.rect("TopMetal2", Box(column.left, pad.top - STRAP, pad.right, pad.top))
        self.rect("TopMetal2", column)
        drop = self.stack("Metal3", "TopMetal2", Box(column.left, side.bottom, column.right, side.top))
        self.column = column
        self.rect("Metal3", Box(drop.right, side.bottom, side.right, side.top))

    def gate_net(self):
        """Frame's bottom bar up to TopMetal1, down the channel onto the cf2 top plate; rg."""
        mcg = self.mcg
        bar = mcg.box("g_bottom")
        exit_ = self.stack("Metal3", "TopMetal1", Box(bar.left, bar.bottom, self.link.left - 0.5, bar.top))

        # TopMetal1 down the channel and along under mcg, clear of cin's top plate; each arm
        # is kept under 30 um wide (Slt.c)
        plate = self.cf2.box("top")
        left = self.cin.box("top").right + GATE_SPACE
        self.rect("TopMetal1", Box(left, plate.top - 3.0, min(left + PLANE_ARM, exit_.right), exit_.top))
        self.rect("TopMetal1", Box(left, max(exit_.top - PLANE_ARM / 2, plate.top), exit_.right, exit_.top))

        # rg: gate at the top head to the frame's left side, vdd riser in Metal3 at the bottom head
        top, bottom = self.rg.box("b"), self.rg.box("a")
        side = mcg.box("g_left")
        self.head(top)
        self.rect("Metal2", Box(top.left, top.bottom, side.right, top.top))
        self.head(bottom)
        riser = Box(bottom.left - 1.0, bottom.bottom, bottom.left - 0.5, self.cin_top + 2.2)
        self.rect("Metal2", Box(riser.left, bottom.bottom, bottom.right, bottom.top))
        self.canvas.via("Metal2", "Metal3", Box(riser.left, bottom.bottom - 0.12, riser.right, bottom.top + 0.12))
        self.rect("Metal3", riser)

    def tank(self):
        """TopMetal1 bus along the row, fed by the mcg drain and carried up to the pad."""
        placed = self.placed
        left = placed["c1"].box("mim").left
        # kept above the vdd bus and the feedback wire under the row
        self.bus = Box(left, self.row_bottom + 2.0 - BUS, self.row_right, self.row_bottom + 2.0)
        self.rect("TopMetal1", self.bus)

        # mcg drain straight up into the bus, narrow where it crosses other nets
        drain = self.stack("Metal2", "TopMetal1", self.mcg.box("d"))
        middle = drain.center[0]
        self.rect("TopMetal1", Box(middle - RISER / 2, drain.bottom, middle + RISER / 2, self.bus.top))

        # cf1 top plate up to the tank pad, clear of the vdd pad beside it
        plate = placed["cf1"].box("top")
        pad = Box(self.row_right - PAD, self.row_top - PAD, self.row_right, self.row_top)
        left = max(plate.left, pad.left - PAD_GAP + 2.0)
        self.rect("TopMetal1", Box(left, plate.bottom, self.row_right, self.row_top))
        self.canvas.via("TopMetal1", "TopMetal2", pad)
        self.tank_pad = pad

    def gain_step(self):
        """c1, c2, mhg, mlg, rout and rlg."""
        placed = self.placed
        c1, c2, mhg = placed["c1"], placed["c2"], placed["mhg"]

        # c2 top (out) down to c1 bottom (out) through a stack between them
        gap_left = c2.box("bottom").right + 0.6
        # as wide as c1's top plate (tank) allows, for an array of TopVia1
        right = max(gap_left + STACK, c1.box("top").left - 1.7)
        hop = Box(gap_left, self.bus.top + 1.7, right, self.bus.top + 1.7 + HOP_HEIGHT)
        self.stack("Metal5", "TopMetal1", hop)
        top, bottom = c2.box("top"), c1.box("bottom")
        self.rect("TopMetal1", Box(top.right - 1.0, min(hop.bottom, top.top - 1.7), hop.right, hop.top))
        self.rect("Metal5", Box(hop.left, min(hop.bottom, bottom.top - 1.0), bottom.left + 0.5, hop.top))

        # mhg: drain (out) down to the c1 bottom plate, source (tank) to its top plate
        drain = self.stack("Metal2", "Metal5", mhg.box("d"))
        self.rect("Metal5", Box(drain.left, c1.box("bottom").top - 0.5, drain.right, drain.top))
        source = self.stack("Metal2", "TopMetal1", mhg.box("s"))
        plate = c1.box("top")
        self.rect("TopMetal1", Box(max(source.left, plate.left), plate.top - 1.0, min(source.right, plate.right),
                                   source.top))

        # rout from the mhg drain band
        self.resistor_to_band(placed["rout"], mhg.box("d"))

        # mlg drain (swg) to the c2 bottom plate, rlg from the same band
        mlg = placed["mlg"]
        drain = self.stack("Metal2", "Metal5", mlg.box("d"))
        plate = c2.box("bottom")
        self.rect("Metal5", Box(drain.left, min(drain.bottom, plate.top - 1.0), plate.left + 1.0, drain.top))
        self.resistor_to_band(placed["rlg"], mlg.box("d"))

    def switches(self):
        """mt1 and mt2 with their capacitors and resistors; ct0 to vss."""
        placed = self.placed
        for switch, cap, bias in (("mt2", "ct2", "rt2"), ("mt1", "ct1", "rt1")):
            drain = self.stack("Metal2", "Metal5", placed[switch].box("d"))
            plate = placed[cap].box("bottom")
            self.rect("Metal5", Box(plate.right - 2.0, min(drain.bottom, plate.top - 1.0), drain.right, drain.top))
            self.resistor_to_band(placed[bias], placed[switch].box("d"))

        # ct0 bottom plate onto the ring of mt1, under the band that feeds rt1
        side = placed["mt1"].box("ring_bottom")
        plate = placed["ct0"].box("bottom")
        landing = Box(side.right - 1.0, side.bottom, side.right, side.top)
        self.stack("Metal1", "Metal5", landing)
        self.rect("Metal5", Box(landing.left, landing.bottom, plate.left + 1.0, landing.top))
        self.rect("Metal5", Box(plate.left, plate.top - 1.0, plate.left + 1.0, landing.top))

        # rings of the switches to the substrate ring, sources up to the vss bus in Metal4
        for name in ("mlg", "mt2", "mt1"):
            top = placed[name].box("ring_top")
            self.rect("Metal1", Box(top.left, top.bottom, top.right, self.sides[1].top))
            source = self.stack("Metal2", "Metal4", placed[name].box("s"))
            self.rect("Metal4", Box(source.left, source.bottom, source.right, self.vss_top.top))
        left = placed["mlg"].box("ring_left")
        self.rect("Metal1", Box(self.sides[2].left, left.bottom, left.right, left.top))

        # lg: Metal3 along the top edge to the straps of mlg and mhg
        level = Box(0, self.row_top + 0.25, 0, self.row_top + 0.75)
        ends = []
        for name in ("mlg", "mhg"):
            strap = placed[name].box("g")
            landing = Box(strap.left + 0.3, strap.bottom, strap.left + 0.8, strap.top)
            self.canvas.cuts("Via2", 0.19, 0.22, landing)
            self.rect("Metal3", Box(landing.left, landing.bottom, landing.right, level.top))
            ends.append(landing)
        self.rect("Metal3", Box(ends[0].left, level.bottom, ends[1].right, level.top))

    def controls(self):
        """lg, tune2 and tune1 on Metal5 lines over the vss bus to the cell's left edge.

        Each switch's gate strap rises in Metal3 to a landing above its ring, left of its
        source riser, and a Metal5 stub runs up from the landing to the switch's own line.
        The line of the switch further right lies higher, so no stub crosses another line.
        """
        placed = self.placed
        base = max(placed[name].box("ring").top for name in ("mlg", "mt2", "mt1"))
        left = self.outer.left - COLUMN_GAP - COLUMN
        self.lines = {}
        bottom = base + CONTROL_BASE
        for pin, name in (("lg", "mlg"), ("tune2", "mt2"), ("tune1", "mt1")):
            strap, ring = placed[name].box("g"), placed[name].box("ring")
            landing = Box(ring.left + 0.2, base + CONTROL_BASE, ring.left + 1.2, base + 0.75)
            rise = Box(strap.left + 0.3, strap.bottom, strap.left + 0.8, strap.top)
            if name != "mlg":
                # mlg's strap already rises to this level for the lg wire to mhg
                self.canvas.cuts("Via2", 0.19, 0.22, rise)
                self.rect("Metal3", Box(rise.left, rise.bottom, rise.right, landing.top))
            self.rect("Metal3", Box(landing.left, landing.bottom, rise.right, landing.top))
            self.stack("Metal3", "Metal5", landing)
            line = Box(left, bottom, landing.right, bottom + CONTROL)
            self.rect("Metal5", Box(landing.left, landing.bottom, landing.right, line.top))
            self.rect("Metal5", line)
            self.lines[pin] = line
            bottom = line.top + CONTROL_SPACE
        self.top_edge = max(self.vss_top.top, max(line.top for line in self.lines.values()))

    def supply(self):
        """vdd bus in Metal3 under the row, the resistors, mhg's tap and the pad."""
        placed = self.placed
        self.vdd = Box(0.5, self.cin_top + 0.8, self.row_right - 0.5, self.cin_top + 2.2)
        self.rect("Metal3", self.vdd)
        for name in ("rlg", "rout", "rt2", "rt1"):
            head = placed[name].box("a")
            self.head(head)
            link = Box(head.left, self.vdd.bottom, head.right, head.top)
            self.rect("Metal2", link)
            self.canvas.cuts("Via2", 0.19, 0.22, Box(link.left, self.vdd.bottom, link.right, self.vdd.top).grown(0, -0.05))

        # mhg ntap on the right, upper half, down to the bus
        tap = placed["mhg"].box("tap_right")
        landing = Box(tap.left, tap.top - 2.0, tap.right, tap.top)
        self.stack("Metal1", "Metal3", landing)
        self.rect("Metal3", Box(tap.left, self.vdd.bottom, tap.right, landing.top))

        # pad, over ct0, reached by a Metal3 riser
        pad = Box(self.tank_pad.left - PAD_GAP - PAD, self.tank_pad.bottom, self.tank_pad.left - PAD_GAP, self.tank_pad.top)
        self.stack("Metal3", "TopMetal2", pad)
        self.rect("Metal3", Box(pad.left, self.vdd.bottom, pad.left + 1.0, pad.top))
        self.vdd_pad = pad

    def resistor_to_band(self, bias, band):
        """Top head of a bias resistor to a switch band, running the band out sideways."""
        head = bias.box("b")
        self.head(head)
        reach = Box(min(band.left, head.left), band.bottom, max(band.right, head.right), band.top)
        self.rect("Metal2", reach)
        self.rect("Metal2", Box(head.left, band.bottom, head.right, head.top))

    def pins(self):
        placed, pins = self.placed, {}

        def pin(name, metal, box):
            pins[name] = (metal, self.canvas.pin(metal, name, box))

        # in, out, tank, vdd and vss run out to the cell's edge
        left, top = self.column.left, self.top_edge
        plate = self.cin.box("top")
        self.rect("TopMetal1", Box(left, plate.top - PIN, plate.left + 1.0, plate.top))
        pin("in", "TopMetal1", Box(left, plate.top - PIN, left + PIN, plate.top))
        plate = placed["c2"].box("top")
        self.rect("TopMetal1", Box(plate.left, plate.top - 1.0, plate.left + PIN, top))
        pin("out", "TopMetal1", Box(plate.left, top - PIN, plate.left + PIN, top))
        for name, pad in (("tank", self.tank_pad), ("vdd", self.vdd_pad)):
            self.rect("TopMetal2", Box(pad.left, pad.bottom, pad.right, top))
            pin(name, "TopMetal2", Box(pad.left, top - PIN, pad.right, top))
        bus = self.vss_top
        pin("vss", "Metal4", Box(bus.right - 2 * PIN, bus.bottom, bus.right - PIN, top))

        # the controls at the left edge, on their Metal5 lines
        for name, line in self.lines.items():
            pin(name, "Metal5", Box(line.left, line.bottom, line.left + PIN, line.top))
        self.pins = pins


# ----------------------------------------------------------------------------
# Feedback wire
# ----------------------------------------------------------------------------
def _cf1_to_gate(core, cf1, mcg):
    """Metal5 from the cf1 bottom plate to the left end of mcg's top gate bar; the only path between them."""
    plate = cf1.box("bottom")
    bar = mcg.box("g")
    landing = core.stack("Metal3", "Metal5", Box(bar.left, bar.bottom, bar.left + 2.0, bar.top))
    level = Box(min(landing.left, plate.left), core.cin_top + 0.6, max(landing.right, plate.left + 1.0),
                core.cin_top + 1.6)
    core.rect("Metal5", level)
    core.rect("Metal5", Box(plate.left, level.bottom, plate.left + 1.0, plate.bottom + 0.5))
    core.rect("Metal5", Box(landing.left, landing.bottom, landing.right, level.top))


def draw(layout, data):
    core = Core(layout, data)
    core.build()
    core.wire()
    return core
