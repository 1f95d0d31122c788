# ---------------------------------------------------------------------------
# cli.py  the macro-conveyor command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from macro_conveyor import fingers, gmid, gmid_report, kit, netlist, rc_check, report, spec, xschem
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_search, moccii_size, moccii_wiring
from macro_conveyor.layout import assemble, check, devices, top


def _sizing(arguments):
    return moccii.load_sizing(moccii.sizing_path(arguments.root, arguments.variant))


def _gds_path(root, variant, cell):
    return Path(root) / "build" / variant / "gds" / f"{cell}.gds"


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def run_tables(arguments):
    root = Path(arguments.root)
    tables_root = Path(arguments.out) if arguments.out else root / gmid.DEFAULT_ROOT
    if arguments.cut:
        for path in gmid.cut(tables_root, Path(arguments.cut)):
            print(f"wrote {path}")
        return 0
    if not arguments.report_only:
        pairs = [kit.parse_pair(name) for name in arguments.pair] if arguments.pair else None
        jobs = gmid.plan(arguments.device, pairs, arguments.length)
        _, summary = gmid.build(jobs, tables_root, root / "build" / "runs", arguments.jobs)
        if arguments.device or arguments.pair or arguments.length:
            return 0
        gmid.write_summary(tables_root, summary)
        if arguments.no_report:
            return 0
    for path in gmid_report.write(gmid.Tables(tables_root), root / "reports"):
        print(f"wrote {path}")
    return 0


SPEC_PATH = Path("signoff") / "moccii.limits.toml"


def _design_inputs(arguments):
    root = Path(arguments.root)
    specification = spec.load(root / SPEC_PATH)
    tables = gmid.Tables(Path(arguments.tables) if arguments.tables else root / gmid.DEFAULT_ROOT,
                         specification.kit_name)
    path = moccii.sizing_path(root, arguments.variant)
    conditions, choices = moccii_size.load_choices(path, arguments.variant)
    return root, specification, tables, path, conditions, choices


def run_size(arguments):
    root, specification, tables, path, conditions, choices = _design_inputs(arguments)
    search = moccii_search.load_search(path, arguments.variant)
    search_lines = moccii_search.search_text(search) if search else ()
    if arguments.candidate and arguments.search is None:
        raise moccii.SizingError("--candidate names the choices of a search, so it needs --search N")
    if arguments.search is not None:
        return _search(arguments, root, specification, tables, path, conditions, choices, search)
    design = moccii_size.size(arguments.variant, conditions, choices, tables, specification.typical().vdd)
    moccii_size.compensate(design, path, specification, conditions, choices, tables)
    generator = f"macro-conveyor size moccii --variant {arguments.variant}"
    moccii_size.write_sizing(path, arguments.variant, conditions, choices, design, generator, search_lines)
    print(f"wrote {path}: {len(design.devices)} devices from {tables.lookups} table lookups, "
          "no simulation")
    return _predict(root, specification, tables, path, conditions, choices, arguments.variant)


def _ranking_text(result):
    without, rest = result.key
    return f"{-without} open rows without a figure, smallest margin of the others {rest:.4g}"


def _search(arguments, root, specification, tables, path, conditions, choices, search):
    variant, count = arguments.variant, arguments.search
    base = None
    if arguments.candidate:
        candidate = Path(arguments.candidate)
        _, base = moccii_size.load_choices(candidate, variant)
        search = moccii_search.load_search(candidate, variant)
        path = candidate
    if search is None:
        raise moccii.SizingError(f"{path}: [search] is missing, so the search has no bounds")
    name = f"search-{Path(arguments.candidate).stem}.csv" if arguments.candidate else "search.csv"
    out = root / "build" / variant / name
    kept, held, open_rows, results = moccii_search.run(path, variant, conditions, choices, search, count,
                                                       specification, tables.root, tables.kit_name, out,
                                                       base=base)
    print(f"rows held by the committed choices, each a hard constraint: {', '.join(held)}")
    print(f"open rows, ranked by the count without a figure, then by the smallest normalised margin of the "
          f"others: {', '.join(open_rows)}")
    valid = [result for result in results[1:] if result.status in ("valid", "kept")]
    print(f"{len(valid)} of {len(results) - 1} sets keep every held row; the committed choices rank "
          f"{_ranking_text(results[0])}")
    if kept is None:
        best = max(valid, key=lambda result: result.key)
        print(f"no set ranks above the committed choices (best: set {best.index}, {_ranking_text(best)}), "
              f"so {path} is left as it is")
        return 0
    if arguments.candidate:
        print(f"set {kept.index} of the candidate ranks above the committed choices, {_ranking_text(kept)}: " +
              ", ".join(f"{key} {value}" for key, value in kept.drawn.items()) +
              f"; a candidate is only predicted, so {path} is left as it is")
        return 0
    print(f"kept set {kept.index}, {_ranking_text(kept)}: " +
          ", ".join(f"{key} {value}" for key, value in kept.drawn.items()))
    generator = f"macro-conveyor size moccii --variant {variant} --search {count}"
    moccii_size.write_sizing(path, variant, conditions, kept.choices, kept.design, generator,
                             moccii_search.search_text(search))
    print(f"wrote {path} with the kept set")
    return _predict(root, specification, tables, path, conditions, kept.choices, variant)


def run_predict(arguments):
    root, specification, tables, path, conditions, choices = _design_inputs(arguments)
    return _predict(root, specification, tables, path, conditions, choices, arguments.variant)


def _predict(root, specification, tables, path, conditions, choices, variant):
    sizing = moccii.load_sizing(path)
    before = tables.lookups
    figures, branches, clamped = moccii_loop.predicted_figures(sizing, specification, conditions, choices, tables)
    out = moccii_predict.write_csv(figures, root / "build" / variant / "predicted.csv")
    typical = specification.typical()
    print(moccii_predict.summary(figures, variant, typical.name))
    if variant == "wide" and sizing.compensation:
        print("")
        print("Budget figures of architecture 2.6 at every corner and Y, chosen placement")
        print(moccii_loop.budget_table(figures))
    print("")
    print(f"Operating point at {typical.name}, Y = VDD/2, from the tables")
    model = moccii_predict.CornerModel(tables, sizing, typical, moccii_predict.load_resistance(specification))
    currents = moccii_predict.branch_currents(sizing, conditions, variant)
    op = moccii_predict.operating_point(model, variant, conditions, currents, typical.vdd, typical.vdd / 2)
    print(moccii_predict.operating_table(op))
    print("")
    print("Supply current by branch, uA: " +
          ", ".join(f"{name} {current * 1e6:.2f}" for name, current in branches))
    print(f"wrote {out}: {len(figures)} figures from {tables.lookups - before} table lookups, "
          f"{clamped} of them at a bound of the grid, no simulation")
    return 0


def run_report(arguments):
    print(f"wrote {report.write(arguments.variant, arguments.root, Path(arguments.root) / 'reports')}")
    return 0


def run_schematic(arguments):
    sizing = _sizing(arguments)
    for path in netlist.write_cells(sizing, arguments.root):
        print(f"wrote {path}")
    for path in xschem.write_schematics(sizing, arguments.root):
        print(f"wrote {path}")
    print(f"wrote {xschem.netlist(arguments.root, arguments.variant)}")
    return 0


def run_layout(arguments):
    sizing = _sizing(arguments)
    units_folder = Path(arguments.root) / "build" / sizing.variant / "units"
    for cell in moccii.CELLS:
        units = devices.draw_units(assemble.unit_sizes(sizing, cell), units_folder / cell)
        path = assemble.draw_cell(sizing, cell, units, _gds_path(arguments.root, sizing.variant, cell))
        print(f"wrote {path}")

    # Top cell, from every unit size and CCOMP
    units = devices.draw_units(set(sizing.devices.values()), units_folder / moccii.TOP)
    side = sizing.compensation["sides"][sizing.compensation["placement"]]
    capacitor = devices.draw_capacitor(top.CAPACITOR, side, units_folder / top.CAPACITOR)
    path = _gds_path(arguments.root, sizing.variant, moccii.TOP)
    floorplan = top.draw_top(sizing, units, capacitor, path)
    ring = floorplan.ring
    print(f"wrote {path} (guard ring {ring.width() / 1000:.1f} um by {ring.height() / 1000:.1f} um)")
    return 0


def run_merge_fingers(arguments):
    root = Path(arguments.root)
    source = root / "build" / "extracted" / f"{moccii.TOP}.spice"
    target = root / "build" / arguments.variant / "extracted" / f"{moccii.TOP}.spice"
    generator = f"macro-conveyor merge-fingers moccii --variant {arguments.variant}"
    path, before, after = fingers.write_merged(source, target, generator)
    print(f"wrote {path} ({before} transistors merged into {after})")
    return 0


def run_wiring(arguments):
    root = Path(arguments.root)
    source = moccii_wiring.EXTRACTED.format(variant=arguments.variant)
    features = moccii.features_of(_sizing(arguments).devices)
    pairs = moccii_wiring.extracted_pairs(root / source, arguments.variant, features)
    path = moccii_wiring.wiring_path(root, arguments.variant)
    if arguments.check:
        committed = {(first, second): value * 1e15 for first, second, value
                     in moccii_wiring.load_wiring(path, arguments.variant, features)}
        found = moccii_wiring.differences(committed, pairs)
        for (first, second), old, new in found[:WIRING_SHOWN]:
            print(f"FAIL {first} to {second}: {old:.4f} fF in {path.name}, {new:.4f} fF extracted")
        if found:
            print(f"FAIL wiring ({arguments.variant}): {len(found)} capacitors differ from the extraction of the "
                  f"layout; run 'make wiring size cells' until CCOMP's side holds")
            return 1
        print(f"PASS wiring ({arguments.variant}): {path.name} matches the extraction, {len(pairs)} capacitors")
        return 0
    generator = f"macro-conveyor wiring moccii --variant {arguments.variant}"
    path = moccii_wiring.write_wiring(path, arguments.variant, pairs, source, generator)
    print(f"wrote {path}: {len(pairs)} capacitors, {sum(pairs.values()):.1f} fF in all")
    return 0


# Differing capacitors that the wiring check names before its count
WIRING_SHOWN = 5


def run_rc_check(arguments):
    root = Path(arguments.root)
    folder = root / "build" / arguments.variant / "extracted"
    listed = rc_check.read_listed(root / "signoff" / "rc-check.misses", arguments.variant)
    comparisons = rc_check.check(folder / "moccii-c.spice", folder / "moccii-rc.spice", arguments.variant,
                                 root, root / "build" / arguments.variant / "rc_check")
    failures, misses = rc_check.verdicts(comparisons, listed)
    print(f"{'figure':<16} {'C only':>12} {'R and C':>12} {'change':>10} {'allowed':>10}")
    for item in comparisons:
        unit = "" if item.kind == "absolute" else " %"
        scale = 1 if item.kind == "absolute" else 100
        mark = "  listed miss" if item.name in misses else "  FAIL" if item.name in failures else ""
        print(f"{item.name:<16} {item.capacitance:>12.5g} {item.resistance:>12.5g} "
              f"{item.change * scale:>8.3g}{unit:<2} {item.tolerance * scale:>8.3g}{unit:<2}{mark}")
    for name in misses:
        print(f"listed miss {name}: {listed[name]}")
    held = [name for name in failures if name in listed]
    if held:
        print(f"FAIL rc-check ({arguments.variant}): {', '.join(held)} now hold, so their rows leave "
              "signoff/rc-check.misses")
    moved = [name for name in failures if name not in listed]
    if moved:
        print(f"FAIL rc-check ({arguments.variant}): wire resistance moves {', '.join(moved)} past their tolerance")
    if not failures:
        print(f"PASS rc-check ({arguments.variant}) at tt_1v80_27C, {len(misses)} listed misses")
    return 1 if failures else 0


def run_check_layout(arguments):
    sizing = _sizing(arguments)
    cells = [arguments.cell] if arguments.cell else list(moccii.CELLS) + [moccii.TOP]
    failed = False
    for cell in cells:
        path = Path(arguments.gds) if arguments.gds else _gds_path(arguments.root, sizing.variant, cell)
        try:
            if cell == moccii.TOP:
                faults = check.check_top(path, sizing)
            else:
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

    tables = stages.add_parser("tables", help="builds the gm/ID tables and their report")
    tables.add_argument("--device", action="append", choices=sorted(kit.DEVICES), help="one device only")
    tables.add_argument("--pair", action="append", metavar="PAIR",
                        help="one process and temperature pair only, as tt_27C or ss_m40C")
    tables.add_argument("--length", action="append", type=float, metavar="UM", help="one length only")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once; one a core by default")
    tables.add_argument("--out", help="folder of the tables; build/gmid by default")
    tables.add_argument("--cut", metavar="FOLDER", help="writes the tests' slices of built tables")
    tables.add_argument("--report-only", action="store_true", help="writes the report from built tables")
    tables.add_argument("--no-report", action="store_true", help="builds every table and writes no report")
    tables.add_argument("--root", default=".", help="project folder")
    tables.set_defaults(handler=run_tables)

    for name, handler, text in (("size", run_size, "sizes every device and predicts the DC figures"),
                                ("predict", run_predict, "predicts the DC figures of the sizing")):
        stage = stages.add_parser(name, help=text)
        stage.add_argument("block", choices=["moccii"])
        stage.add_argument("--variant", required=True, choices=moccii.VARIANTS)
        stage.add_argument("--root", default=".", help="project folder")
        stage.add_argument("--tables", help="folder of the gm/ID tables; build/gmid by default")
        if name == "size":
            stage.add_argument("--search", type=int, metavar="N",
                               help="evaluates N sets drawn inside the [search] bounds and keeps the best")
            stage.add_argument("--candidate", metavar="PATH",
                               help="draws the sets on a candidate's choices and bounds, held rows from the "
                                    "committed sizing, and writes no sizing file")
        stage.set_defaults(handler=handler)

    for name, handler, text in (("schematic", run_schematic, "writes the schematics and SPICE netlists"),
                                ("layout", run_layout, "draws the cells' layouts"),
                                ("check-layout", run_check_layout, "checks dummies, order and rings"),
                                ("merge-fingers", run_merge_fingers,
                                 "merges the parallel fingers of the top cell's extraction"),
                                ("rc-check", run_rc_check, "compares the top cell's R and C extraction with its C one"),
                                ("wiring", run_wiring, "writes the extracted wiring that the loop model takes"),
                                ("report", run_report, "writes predicted beside simulated figures")):
        stage = stages.add_parser(name, help=text)
        stage.add_argument("block", choices=["moccii"])
        stage.add_argument("--variant", required=True, choices=moccii.VARIANTS)
        stage.add_argument("--root", default=".", help="project folder")
        stage.set_defaults(handler=handler)
        if name == "wiring":
            stage.add_argument("--check", action="store_true",
                               help="fails where the committed wiring differs from the extraction, writing nothing")
        if name == "check-layout":
            stage.add_argument("--cell", choices=moccii.CELLS + (moccii.TOP,), help="one cell only")
            stage.add_argument("--gds", help="GDS to check in place of the built one; needs --cell")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "gds", None) and not arguments.cell:
        print("error: --gds needs --cell", file=sys.stderr)
        return 2
    try:
        return arguments.handler(arguments)
    except (moccii.SizingError, kit.KitError, devices.DeviceError, assemble.LayoutError,
            gmid.TableError, spec.SpecError, moccii_predict.PredictError, xschem.SchematicError,
            report.ReportError, rc_check.CheckError, fingers.MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
