# ============================================================================
# netlist.py  Writes the schematics from the sizing file
# ============================================================================
from pathlib import Path

import jinja2

from . import ROOT, design

TEMPLATES = ROOT / "templates"
CELLS = ("lna_core", "lna")


def render(name, data):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{name}.spice.j2").render(d=data)


def write(data, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(render(name, data))
        paths.append(path)
    return paths


def main(args):
    return write(design.load(args.design), args.out)
