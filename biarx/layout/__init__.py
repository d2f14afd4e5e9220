# ============================================================================
# layout  GDS of lna_core and lna from the sizing file
# ============================================================================
from pathlib import Path

from .. import design, kit
from . import core, draw, top


def write(data, folder):
    """Draw both cells and write one GDS for each; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    layout = draw.new_layout()
    inner = core.draw(layout, data)
    core_path = folder / "lna_core.gds"
    layout.write(str(core_path))

    top.draw(layout, data, inner)
    lna_path = folder / "lna.gds"
    layout.write(str(lna_path))
    return core_path, lna_path


def main(args):
    data = design.load(args.design)
    try:
        return write(data, args.out)
    except kit.KitError:
        raise
    except (ValueError, RuntimeError) as error:
        # a sizing that the generators cannot draw is reported like a bad sizing file
        raise design.DesignError(f"{args.design}: cannot draw it: {error}") from None
