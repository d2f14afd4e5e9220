# ============================================================================
# top.py  Layout generator of lna, the core beside its spiral
# ============================================================================
import klayout.db as db

from ..spiral import pcell_params
from .devices import ptap_ring
from .draw import Box, Canvas, Placed

GUARD_SPACE = 10.0              # spiral metal to the inner edge of its ring
GUARD_CLEAR = 1.0               # the PCell's PWell block to the ring
GUARD_WIDTH = 2.0
GUARD_GAP = 4.0                 # the one cut through the ring
CORE_SPACE = 2.0                # lna_core to the spiral ring
FEED = 6.0                      # TopMetal1 tail under each spiral terminal
PIN = 4.0                       # side of a pin shape at the cell's edge


class Top:
    """lna: lna_core, the inductor2 spiral above it and the spiral's guard ring."""

    def __init__(self, layout, data, inner):
        self.layout = layout
        self.data = data
        self.inner = inner
        self.canvas = Canvas(layout, "lna")

    def build(self):
        canvas, inner = self.canvas, self.inner
        canvas.cell.insert(db.CellInstArray(inner.canvas.cell.cell_index(), db.Trans()))
        core_box = Box.from_db(inner.canvas.cell.bbox())
        vdd_pad, tank_pad = inner.vdd_pad, inner.tank_pad

        # spiral centred over the two pads, its ring clear of lna_core
        l1 = self.data["l1"]
        params = pcell_params(l1["w"], l1["s"], l1["d"], l1["nr"])
        variant = self.layout.create_cell("inductor2", "SG13_dev", params)
        x = (vdd_pad.center[0] + tank_pad.center[0]) / 2
        y = core_box.top + CORE_SPACE - self.clearance(Placed(canvas, variant, db.Trans())).bottom
        self.spiral = canvas.device("inductor2", params, x, y)

        # feeds: left terminal (LA) to vdd, right terminal (LB) to tank
        terminals = self.spiral.boxes("TopMetal1", 2)
        if len(terminals) != 2:
            raise RuntimeError(f"the inductor2 PCell drew {len(terminals)} terminals")
        for terminal, pad in zip(terminals, (vdd_pad, tank_pad)):
            self.feed(terminal, pad, y)

        # guard ring, open under the spiral's axis, tied to the core ring beside the gap
        outer = self.clearance(self.spiral)
        gap = Box(x - GUARD_GAP / 2, outer.bottom, x + GUARD_GAP / 2, outer.bottom + GUARD_WIDTH)
        self.ring = ptap_ring(canvas, outer, GUARD_WIDTH, gap)
        core_ring = inner.sides[1]
        canvas.rect("Metal1", Box(gap.left - 4.0, core_ring.bottom, gap.left - 1.0, outer.bottom + GUARD_WIDTH))
        self.gap = gap

        self.pins()
        return canvas

    @staticmethod
    def clearance(spiral):
        """Outer edge of the guard ring: GUARD_SPACE from the metal, clear of the PWell block."""
        metal = spiral.extent("TopMetal2").joined(spiral.extent("TopMetal1"))
        inner = metal.grown(GUARD_SPACE).joined(spiral.extent().grown(GUARD_CLEAR))
        return inner.grown(GUARD_WIDTH)

    def feed(self, terminal, pad, edge):
        """TopMetal1 tail below a terminal, TopVia2, then TopMetal2 down onto the pad."""
        canvas = self.canvas
        tail = Box(terminal.left, terminal.bottom - FEED, terminal.right, terminal.bottom + 0.5)
        canvas.rect("TopMetal1", tail)
        canvas.cuts("TopVia2", 0.9, 1.06, Box(tail.left, tail.bottom, tail.right, terminal.bottom).grown(-0.5))
        canvas.rect("TopMetal2", Box(terminal.left, pad.bottom, terminal.right, edge))
        canvas.rect("TopMetal2", Box(min(terminal.left, pad.left), pad.bottom, max(terminal.right, pad.right), pad.top))

    def pins(self):
        """Every pin at lna's left or bottom edge, which lna_core shares."""
        canvas, inner = self.canvas, self.inner
        core = Box.from_db(inner.canvas.cell.bbox())
        # in and the controls are at lna_core's left edge already
        for name in ("in", "tune1", "tune2", "lg"):
            metal, box = inner.pins[name]
            canvas.pin(metal, name, box)

        # out: TopMetal1 from lna_core's top edge over to the left edge, clear of the spiral's ring
        metal, box = inner.pins["out"]
        canvas.rect(metal, Box(box.left, box.bottom, box.right, core.top + PIN))
        canvas.rect(metal, Box(core.left, core.top, box.right, core.top + PIN))
        canvas.pin(metal, "out", Box(core.left, core.top, core.left + PIN, core.top + PIN))

        # vdd on the top of lna_core's TopMetal2 column at the left edge
        column = inner.column
        canvas.pin("TopMetal2", "vdd", Box(column.left, column.top - PIN, column.right, column.top))

        # vss on the foot of the bus down lna_core's right side, at the bottom edge
        bus = inner.vss_right
        canvas.pin("Metal4", "vss", Box(bus.right - PIN, core.bottom, bus.right, core.bottom + PIN))


def draw(layout, data, inner):
    top = Top(layout, data, inner)
    top.build()
    return top
