# ============================================================================
# pins.py  Pins of lna_core and lna at their cell's edge
# ============================================================================
import klayout.db as db

from .layout.draw import LAYERS, METALS, PIN, TEXT, read_gds

WIDTH = 2.0                     # um, least metal width of a pin
EDGE = 0.001                    # um, a pin shape this close to the cell's edge is on it
PINS = {
    "lna_core": ("in", "out", "tank", "vdd", "vss", "tune1", "tune2", "lg"),
    "lna":      ("in", "out", "vdd", "vss", "tune1", "tune2", "lg"),
}


class PinError(Exception):
    pass


def read(path):
    return read_gds(path, PinError)


def labels(layout, cell):
    """Labels on the metals' text layers of the cell itself, as (text, metal, point in um)."""
    found = []
    for metal in METALS:
        index = layout.find_layer(LAYERS[metal][0], TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.dtext.trans.disp))
    return found


def faults(layout, name, wanted):
    """What keeps each wanted pin of the cell from standing at its edge on wide metal."""
    cell = layout.cell(name)
    if cell is None:
        return [f"{name}: the GDS holds no cell {name}"]
    edge = cell.dbbox()
    problems = []
    found = labels(layout, cell)
    for pin in wanted:
        mine = [(metal, point) for text, metal, point in found if text == pin]
        if not mine:
            problems.append(f"{name}: pin {pin} has no label")
            continue
        for metal, point in mine:
            number = LAYERS[metal][0]
            index = layout.find_layer(number, PIN)
            shapes = [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each()
                                                if shape.dbbox().contains(point)]
            if not shapes:
                problems.append(f"{name}: pin {pin} has no {metal} pin shape under its label")
                continue
            box = shapes[0]
            index = layout.find_layer(*LAYERS[metal])
            drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            if not (db.Region(box.to_itype(layout.dbu)) - drawn).is_empty():
                problems.append(f"{name}: pin {pin}'s shape is not covered by {metal}")
            narrow = min(box.width(), box.height())
            if narrow < WIDTH - 1e-6:
                problems.append(f"{name}: pin {pin} is {narrow:g} um wide, under {WIDTH:g} um")
            gaps = (box.left - edge.left, edge.right - box.right, box.bottom - edge.bottom, edge.top - box.top)
            if min(gaps) > EDGE:
                problems.append(f"{name}: pin {pin} lies {min(gaps):g} um inside the cell's edge")
    return problems


def check(path):
    """Faults of every cell of PINS in the GDS; its top cell must be one of them."""
    layout = read(path)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0] not in PINS:
        raise PinError(f"{path}: the top cell is {' '.join(tops) or 'missing'}, not one of {', '.join(PINS)}")
    problems = []
    for name, wanted in PINS.items():
        if layout.cell(name) is not None:
            problems += faults(layout, name, wanted)
    return problems


def main(args):
    problems = []
    for path in args.gds:
        problems += [f"{path}: {problem}" for problem in check(path)]
    for problem in problems:
        print(problem)
    if problems:
        raise PinError(f"{len(problems)} pin fault(s)")
    print(f"every pin at its cell's edge on metal {WIDTH:g} um wide or more: {' '.join(map(str, args.gds))}")
