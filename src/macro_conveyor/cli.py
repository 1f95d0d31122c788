# ---------------------------------------------------------------------------
# cli.py  the macro-conveyor command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from macro_conveyor import kit, netlist
from macro_conveyor.blocks import moccii
from macro_conveyor.layout import assemble, check, devices


def _sizing(arguments):
    return moccii.load_sizing(moccii.sizing_path(arguments.root, arguments.variant))


def _gds_path(root, variant, cell):
    return Path(root) / "build" / variant / "gds" / f"{cell}.gds"


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def run_schematic(arguments):
    for path in netlist.write_cells(_sizing(arguments), arguments.root):
        print(f"wrote {path}")
    return 0


def run_layout(arguments):
    sizing = _sizing(arguments)
    for cell in moccii.CELLS:
        unit_folder = Path(arguments.root) / "build" / sizing.variant / "units" / cell
        units = devices.draw_units(assemble.unit_sizes(sizing, cell), unit_folder)
        path = assemble.draw_cell(sizing, cell, units, _gds_path(arguments.root, sizing.variant, cell))
        print(f"wrote {path}")
    return 0


def run_check_layout(arguments):
    sizing = _sizing(arguments)
    cells = [arguments.cell] if arguments.cell else list(moccii.CELLS)
    failed = False
    for cell in cells:
        path = Path(arguments.gds) if arguments.gds else _gds_path(arguments.root, sizing.variant, cell)
        try:
            faults = check.check_cell(path, sizing, cell)
        except check.CheckError as error:
            faults = [f"{cell}: cannot be checked: {error}"]
        for fault in faults:
            print(f"FAIL {fault}")
        if not faults:
            print(f"PASS {cell} ({sizing.variant}): dummies, order and guard ring as planned")
        failed = failed or bool(faults)
    return 1 if failed else 0


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="macro-conveyor",
                                  description="Sizes SKY130 analog blocks and proves each sizing.")
    stages = top.add_subparsers(dest="stage", required=True)
    for name, handler, text in (("schematic", run_schematic, "writes the cells' SPICE netlists"),
                                ("layout", run_layout, "draws the cells' layouts"),
                                ("check-layout", run_check_layout, "checks dummies, order and rings")):
        stage = stages.add_parser(name, help=text)
        stage.add_argument("block", choices=["moccii"])
        stage.add_argument("--variant", required=True, choices=moccii.VARIANTS)
        stage.add_argument("--root", default=".", help="project folder")
        stage.set_defaults(handler=handler)
        if name == "check-layout":
            stage.add_argument("--cell", choices=moccii.CELLS, help="one cell only")
            stage.add_argument("--gds", help="GDS to check in place of the built one; needs --cell")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "gds", None) and not arguments.cell:
        print("error: --gds needs --cell", file=sys.stderr)
        return 2
    try:
        return arguments.handler(arguments)
    except (moccii.SizingError, kit.KitError, devices.DeviceError, assemble.LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
