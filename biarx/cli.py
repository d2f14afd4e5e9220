# ============================================================================
# cli.py  Command line of biarx
# ============================================================================
import argparse
import sys

from . import design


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
    except design.DesignError as error:
        print(f"biarx: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
