# ============================================================================
# ties.py  Reach of the substrate ties over every N+ active area
# ============================================================================
"""The kit's rule LU.b as its text reads: no part of N+Activ outside NWell lies more than 20 um from a tie.

The kit's KLayout deck flags an N+Activ shape only when no part of it comes within 20 um of a tie, so
a large device whose middle is out of reach passes it, and signoff's drc with it. This check takes
every part: each tie is grown by a disc of 20 um, and the N+Activ left outside must be empty. The
layers are derived as the kit's deck derives them (ihp-sg13g2.drc, its general derivations):
N+Activ is Activ outside pSD and nSD:block, a tie is Activ in pSD, and both count only in the
p-well, that is outside NWell and PWell:block.

The disc is a polygon of DISC_VERTICES corners inside the circle, whose corners are cut towards its
centre to the database grid, so the reach falls short of 20 um by up to 3 nm between two corners and
a part that lies less than 3 nm inside 20 um of a tie can fail. The check never passes a part out
of reach.
"""
import math

import klayout.db as db

from .layout.draw import LAYERS, read_gds

REACH = 20.0                    # um, LU.b
DISC_VERTICES = 256
RESOLUTION = 0.005              # um, the farthest distance is found to within this
# the drawn layers of biarx/layout/draw.py, and two blocking layers that the project does not draw
BLOCKS = {"nSD:block": (LAYERS["nSD"][0], 21), "PWell:block": (46, 21)}


class TieError(Exception):
    pass


def read(path):
    layout = read_gds(path, TieError)
    if not layout.top_cells():
        raise TieError(f"{path} holds no cell")
    return layout


def regions(layout, cell):
    """N+Activ and the substrate ties of the cell, flattened, as the kit's deck derives them."""
    def layer(name):
        index = layout.find_layer(*(BLOCKS[name] if name in BLOCKS else LAYERS[name]))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ = layer("Activ")
    well = db.Region(cell.bbox()) - layer("NWell") - layer("PWell:block")
    nplus = (activ - layer("pSD") - layer("nSD:block")) & well
    ties = (activ & layer("pSD")) & well
    return nplus.merged(), ties.merged()


def disc(radius):
    """A polygon inside the circle of radius (dbu) about the origin, its corners cut towards the centre."""
    points = []
    for index in range(DISC_VERTICES):
        angle = 2 * math.pi * index / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """Every point within radius (dbu) of the ties, and none further.

    Each edge sweeps a band of radius on both sides, whose offset is cut towards the edge to the grid,
    and each corner takes the disc; with the ties themselves they hold every point within radius
    but for the disc's shortfall.
    """
    swept = ties.dup()
    circle = disc(radius)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            if length == 0:
                continue
            normal = db.Vector(int(-dy * radius / length), int(dx * radius / length))
            swept.insert(db.Polygon([edge.p1 - normal, edge.p2 - normal, edge.p2 + normal, edge.p1 + normal]))
            swept.insert(circle.moved(edge.p1.x, edge.p1.y))
    return swept.merged()


def beyond(nplus, ties, reach, dbu):
    """The parts of nplus further than reach (um) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    return (nplus - grown(ties, round(reach / dbu))).merged()


def farthest(nplus, ties, dbu):
    """The distance (um) of the part of nplus furthest from any tie, to within RESOLUTION; None without ties."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return None
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def judge(layout, cell, reach=REACH):
    """(farthest distance in um or None, the parts out of reach as boxes in um) of one cell."""
    nplus, ties = regions(layout, cell)
    far = farthest(nplus, ties, layout.dbu)
    parts = [polygon.bbox().to_dtype(layout.dbu) for polygon in beyond(nplus, ties, reach, layout.dbu).each()]
    return far, sorted(parts, key=lambda box: (box.left, box.bottom))


def check(path):
    """Lines that report each top cell of the GDS, and the faults among them."""
    layout = read(path)
    lines, problems = [], []
    for cell in layout.top_cells():
        far, parts = judge(layout, cell)
        if far is None:
            problems.append(f"{path}: {cell.name}: N+Activ and no substrate tie")
            continue
        for box in parts:
            problems.append(f"{path}: {cell.name}: N+Activ at ({box.center().x:.3f}, {box.center().y:.3f}) "
                            f"in {box} lies beyond {REACH:g} um of every substrate tie (LU.b)")
        lines.append(f"{path}: {cell.name}: the farthest N+Activ lies {far:.2f} um from a substrate tie, "
                     f"at most {REACH:g} um (LU.b)")
    return lines, problems


def main(args):
    problems = []
    for path in args.gds:
        lines, found = check(path)
        for line in lines:
            print(line)
        problems += found
    for problem in problems:
        print(problem)
    if problems:
        raise TieError(f"{len(problems)} part(s) of N+Activ out of reach of a substrate tie")
