# ============================================================================
# cli.py  Command line of biarx
# ============================================================================
import argparse
import sys

from . import design
from .pex import ExtractionError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="biarx")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the schematics from the sizing file")
    netlist.add_argument("--design", default=design.DEFAULT)
    netlist.add_argument("--out", default="build/netlist")

    spiral = commands.add_parser("spiral", help="write the spiral model")
    spiral.add_argument("--design", default=design.DEFAULT)
    spiral.add_argument("--out", default="build/models/spiral.lib")

    layout = commands.add_parser("layout", help="draw lna_core and lna into GDS")
    layout.add_argument("--design", default=design.DEFAULT)
    layout.add_argument("--out", default="build/gds")

    pex = commands.add_parser("pex", help="compose lna's extracted netlist from lna_core's")
    pex.add_argument("--design", default=design.DEFAULT)
    pex.add_argument("--extracted", default="build/extracted/lna_core.spice")
    pex.add_argument("--out", default="build/pex/lna.spice")

    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            from . import netlist as module
            module.main(args)
        elif args.command == "spiral":
            from . import spiral as module
            module.main(args)
        elif args.command == "layout":
            from . import layout as module
            module.main(args)
        elif args.command == "pex":
            from . import pex as module
            module.main(args)
    except (design.DesignError, ExtractionError) as error:
        print(f"biarx: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
