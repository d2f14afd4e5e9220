# ============================================================================
# cli.py  Command line of biarx
# ============================================================================
import argparse
import sys
from pathlib import Path

from . import design, kit
from .devices import DeviceError
from .floor import FloorError
from .gate import GateError
from .noise import CORNERS, NoiseError
from .model import ModelError
from .passives import PassiveError
from .paths import PathError
from .pins import PinError
from .proof import ProofError
from .pex import ExtractionError
from .spiral import SpiralError
from .supply import SupplyError
from .ties import TieError


# commands whose module has another name
MODULES = {"size": "sizing", "model": "comparison"}


def parser():
    top = argparse.ArgumentParser(prog="biarx")
    commands = top.add_subparsers(dest="command", required=True)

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

    gate = commands.add_parser("gate", help="print the gate resistance of mcg in the schematic and the extraction")
    gate.add_argument("--schematic", default="build/netlist/lna_core.spice")
    gate.add_argument("--extracted", default="build/extracted/lna_core.spice")
    gate.add_argument("--run", default="build/gate")
    noise = commands.add_parser("noise", help="split the rf bench's output noise by device, from signoff's runs")
    noise.add_argument("--signoff", default="build/signoff/lna/spec/rf")
    noise.add_argument("--corners", nargs="+", default=list(CORNERS))
    noise.add_argument("--run", default="build/noise")
    noise.add_argument("--out", default="doc/noise_split.rst")
    noise.add_argument("--name", help="the run named in the report, by default signoff's run at this commit")

    paths = commands.add_parser("paths", help="report the wire resistance of lna_core's RF paths from the extraction")
    paths.add_argument("--extracted", default="build/extracted/lna_core.spice")
    paths.add_argument("--schematic", default="build/netlist/lna_core.spice")
    paths.add_argument("--out", default="doc/paths.rst")
    paths.add_argument("--check", help="a sizing file whose [paths] the built resistances must hold")
    paths.add_argument("--name", help="the run named in the report, by default the commit of the tree")

    tables = commands.add_parser("tables", help="write the gm/ID tables of sg13_lv_nmos (with and without the RF "
                                 "model) and sg13_lv_pmos, and the kit's passive values")
    tables.add_argument("--out", default="tables")
    tables.add_argument("--run", default="build/tables")
    tables.add_argument("--jobs", type=int, default=2)
    tables.add_argument("--check", action="store_true", help="fail unless a fresh generation equals the tables")

    model = commands.add_parser("model", help="the extended model's figures against signoff's, into doc/model.rst")
    model.add_argument("--design", default=design.DEFAULT)
    model.add_argument("--extracted", default="build/extracted/lna_core.spice")
    model.add_argument("--signoff", default="build/signoff/lna/spec")
    model.add_argument("--schematic", default="build/signoff/lna.sim.rf/spec",
                       help="signoff's rf bench on the schematic at the same corners (signoff sim ... rf --schematic)")
    model.add_argument("--schematic-name", help="the schematic run named in the report")
    model.add_argument("--corners", nargs="+", default=list(CORNERS))
    model.add_argument("--run", default="build/model")
    model.add_argument("--out", help="the report, by default doc/model.rst, or build/model/model.rst with --check, "
                       "which writes only under build/")
    model.add_argument("--name", help="the run named in the report, by default signoff's run at this commit")
    model.add_argument("--check", action="store_true", help="fail where a figure is outside its tolerance")

    size = commands.add_parser("size", help="the equation stage: optuna over the extended model, into a sizing file")
    size.add_argument("--config", default="design/sizing.toml")
    size.add_argument("--design", default=design.DEFAULT)
    size.add_argument("--extracted", default="build/extracted/lna_core.spice")
    size.add_argument("--out", default="build/sizing/lna.toml")
    size.add_argument("--storage", default="sqlite:///build/sizing/study.db")
    size.add_argument("--check", help="a written sizing whose [equation] point the re-run must land on")

    floor = commands.add_parser("floor", help="the NF floor of each bias variant, into doc/noise_floor.rst")
    floor.add_argument("--design", default=design.DEFAULT)
    floor.add_argument("--extracted", default="build/extracted/lna_core.spice")
    floor.add_argument("--out", default="doc/noise_floor.rst")
    floor.add_argument("--name", help="the run named in the report, by default `biarx floor` at this commit")
    floor.add_argument("--jobs", type=int, default=2)

    proof = commands.add_parser("proof", help="signoff's proof bench: the model's NF against .noise at one corner")
    proof.add_argument("--design", default=design.DEFAULT)

    pins = commands.add_parser("pins", help="check that every pin is at its cell's edge on wide metal")
    pins.add_argument("gds", nargs="*", default=["build/gds/lna_core.gds", "build/gds/lna.gds"],
                      help="layouts to check (default: build/gds/lna_core.gds build/gds/lna.gds)")

    ties = commands.add_parser("ties", help="check that every part of N+Activ lies within 20 um of a substrate tie")
    ties.add_argument("gds", nargs="*", default=["build/gds/lna_core.gds", "build/gds/lna.gds"],
                      help="layouts to check (default: build/gds/lna_core.gds build/gds/lna.gds)")

    supply = commands.add_parser("supply", help="rf figures with vdd and vss through 1 nH, into the path report")
    supply.add_argument("--design", default=design.DEFAULT)
    supply.add_argument("--signoff", default="build/signoff/lna/spec/rf/tt")
    supply.add_argument("--run", default="build/supply")
    supply.add_argument("--out", default="doc/paths.rst")
    supply.add_argument("--name", help="the run named in the report, by default signoff's run at this commit")
    return top


def run(args):
    if args.command == "gate":
        from . import gate
        for name in ("schematic", "extracted"):
            ohms = gate.resistance(getattr(args, name), Path(args.run) / name)
            print(f"rg_{name} = {ohms:.4g}")
        return
    module = __import__(f"biarx.{MODULES.get(args.command, args.command)}", fromlist=["main"])
    result = module.main(args)
    # sizing returns its own status, 3 when it wrote the least-violating point
    return result if args.command == "size" else None


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.root()
        status = run(args)
    except (kit.KitError, design.DesignError, DeviceError, ExtractionError, FloorError, GateError, ModelError,
            NoiseError, PassiveError, PathError, PinError, ProofError, SpiralError, SupplyError, TieError,
            OSError) as error:
        print(f"biarx: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
