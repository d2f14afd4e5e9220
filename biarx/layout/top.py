# ============================================================================
# top.py  Layout generator of lna, the core beside its spiral
# ============================================================================
from .draw import Canvas


def draw(layout, data, inner):
    canvas = Canvas(layout, "lna")
    return canvas
