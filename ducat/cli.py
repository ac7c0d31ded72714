# ============================================================================
# ducat/cli.py : command line (python -m ducat)
# ============================================================================
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ducat.blocks import BiasMaster, Ota
from ducat.cells import test_cells
from ducat.checks import check_guard_ring, check_ihp_rules
from ducat.checks.layout_file import UnreadableLayout
from ducat.emit import lef_text, subckt_text, write_gds
from ducat.kits import get_kit
from ducat.pex import PexError, fix_file, summarize_file
from ducat.sizing.tables import make_tables
from ducat.views import plot_gds

__all__ = ["main", "write_views"]

DESIGNS = Path(__file__).resolve().parents[1] / "designs"


def write_views(kit: str, out: Path) -> list[str]:
    """Write GDS, SPICE and LEF of every test cell and the blocks' SPICE; return the cell names."""
    cells = test_cells(kit)
    drawings = [cell.draw() for cell in cells]
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    header = f"written by python -m ducat views --kit {kit}; do not edit"
    for cell, drawing in zip(cells, drawings):
        write_gds(drawing, out / "gds" / f"{drawing.name}.gds")
        (out / "spice" / f"{drawing.name}.spice").write_text(
            subckt_text(drawing, f"{type(cell).__name__}, {header}"))
        (out / "lef" / f"{drawing.name}.lef").write_text(lef_text(drawing))
    return [drawing.name for drawing in drawings] + write_blocks(kit, out)


def write_blocks(kit: str, out: Path) -> list[str]:
    """Write the SPICE of ota and bias_master from the kit's design file, and
    their GDS and LEF on a kit whose block wiring is drawn; return the cell names."""
    design = f"designs/ota_{kit}.toml"
    header = f"from {design}, written by python -m ducat views --kit {kit}; do not edit"
    blocks = [block.from_design(DESIGNS / f"ota_{kit}.toml") for block in (Ota, BiasMaster)]
    for block in blocks:
        (out / "spice" / f"{block.name}.spice").write_text(block.spice_text(header))
        if get_kit(kit).routing is not None:
            drawing = block.draw()
            write_gds(drawing, out / "gds" / f"{block.name}.gds")
            (out / "lef" / f"{block.name}.lef").write_text(lef_text(drawing, block.pin_uses()))
    return [block.name for block in blocks]


def sizing_command(arguments: argparse.Namespace) -> str:
    from ducat.sizing import first_cut, miller, report
    from ducat.sizing.design import design_text, load_design

    if arguments.command == "analyse":
        design = load_design(arguments.design)
        if design.kit is None:
            if arguments.corner:
                raise ValueError("a square-law file has no corners")
            analyses = [miller.analyse(design)]
            found, window = None, None
        else:
            corners = miller.locked_corners(design.kit)
            if arguments.corner:
                corners = [corner for corner in corners if corner.name == arguments.corner]
                if not corners:
                    raise ValueError(f"no locked corner {arguments.corner!r} on {design.kit}")
            analyses = miller.analyse_corners(design, corners=corners)
            found = miller.margins(analyses, miller.binding_limits(design.kit))
            window = None if arguments.corner else miller.rz_window(design)
        if arguments.json:
            return report.analysis_json(analyses, found, window)
        text = report.analysis_text(analyses, found, window)
        if arguments.faults:
            text += "\n" + report.fault_text(miller.fault_analysis(design))
        return text

    corners = {corner.name: corner for corner in miller.locked_corners(arguments.kit)}
    if arguments.corner not in corners:
        raise ValueError(f"no locked corner {arguments.corner!r} on {arguments.kit}")
    devices = miller.TableDevices(arguments.kit, corners[arguments.corner])
    cut = first_cut.size(first_cut.kit_targets(arguments.kit), devices)
    if arguments.write:
        header = (f"first cut of the OTA on {arguments.kit} at {arguments.corner}\n"
                  f"written by python -m ducat size --kit {arguments.kit} --corner {arguments.corner}")
        arguments.write.write_text(design_text(cut.design, header))
    if arguments.json:
        return json.dumps({"steps": cut.steps, "notes": list(cut.notes)}, indent=2) + "\n"
    text = report.first_cut_text(cut)
    analyses = miller.analyse_corners(cut.design, corners=[corners[arguments.corner]])
    return text + "\n" + report.analysis_text(analyses)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ducat")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="write GDS, SPICE and LEF of the test cells and SPICE of the OTA blocks")
    views.add_argument("--kit", required=True)
    views.add_argument("--out", type=Path, required=True)
    check = commands.add_parser("check", help="layout checks of a written GDS")
    checks = check.add_subparsers(dest="check", required=True)
    ring = checks.add_parser("guard-ring", help="closed, contacted tap ring around every instance of a cell")
    ring.add_argument("gds", type=Path)
    ring.add_argument("--cell", required=True, help="top cell")
    ring.add_argument("--enclose", required=True, help="cell whose instances the ring must enclose")
    ring.add_argument("--net", required=True, help="net label on the ring's met1")
    ring.add_argument("--kit", default="sky130")
    ihp = checks.add_parser("ihp-rules", help="SG13G2 LU.b and wide-metal spacing on a flattened cell")
    ihp.add_argument("gds", type=Path)
    ihp.add_argument("--cell", required=True, help="top cell")
    plot = commands.add_parser("plot", help="PNG plot of a GDS cell, hierarchy expanded")
    plot.add_argument("gds", type=Path)
    plot.add_argument("--cell", required=True)
    plot.add_argument("--out", type=Path, required=True, help="PNG file")
    plot.add_argument("--kit", default="sky130")
    plot.add_argument("--width", type=int, default=900, help="image width in pixels")
    pex = commands.add_parser("pex-fix", help="klayout-pex netlist made to simulate as Magic's")
    pex.add_argument("source", type=Path, help="netlist written by kpex")
    pex.add_argument("target", type=Path, help="edited netlist")
    caps = commands.add_parser("pex-caps", help="wiring capacitance by net pair and MOS areas by net")
    caps.add_argument("netlists", type=Path, nargs="+", help="extracted netlists, kpex's or Magic's")
    tables = commands.add_parser("tables", help="gm/ID tables of the kit's MOS devices from ngspice")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--out", type=Path, required=True, help="folder of the table files")
    tables.add_argument("--jobs", type=int, required=True, help="ngspice runs at a time")
    tables.add_argument("--build", type=Path, help="run folders (default build/tables/KIT)")
    analyse = commands.add_parser("analyse", help="Miller OTA equations of a design file")
    analyse.add_argument("design", type=Path)
    analyse.add_argument("--corner", help="one locked corner (a kit's file runs every corner by default)")
    analyse.add_argument("--json", action="store_true")
    analyse.add_argument("--faults", action="store_true", help="also the planted design faults")
    size = commands.add_parser("size", help="first cut of the OTA from the locked targets")
    size.add_argument("--kit", required=True)
    size.add_argument("--corner", default="tt")
    size.add_argument("--json", action="store_true")
    size.add_argument("--write", type=Path, help="write the first cut as a design file")
    arguments = parser.parse_args(argv)

    if arguments.command == "tables":
        build = arguments.build or Path("build") / "tables" / arguments.kit
        try:
            written = make_tables(arguments.kit, arguments.out, arguments.jobs, build)
        except ValueError as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        print(f"{len(written)} gm/ID tables in {arguments.out}")
        return 0

    if arguments.command in ("analyse", "size"):
        try:
            text = sizing_command(arguments)
        except ValueError as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        sys.stdout.write(text)
        return 0

    if arguments.command == "pex-caps":
        try:
            summaries = [summarize_file(path) for path in arguments.netlists]
        except PexError as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        print("\n".join(line for summary in summaries for line in summary.lines()))
        return 0

    if arguments.command == "pex-fix":
        try:
            fixed = fix_file(arguments.source, arguments.target)
        except PexError as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        print(fixed.line())
        return 0

    if arguments.command == "plot":
        try:
            plot_gds(arguments.gds, arguments.cell, arguments.out, arguments.kit, arguments.width)
        except (UnreadableLayout, ValueError, OSError) as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        print(f"plot of {arguments.cell} in {arguments.out}")
        return 0

    if arguments.command == "check" and arguments.check == "ihp-rules":
        rules = check_ihp_rules(arguments.gds, arguments.cell)
        print("\n".join(rules.lines()))
        return 0 if rules.passed else 1

    if arguments.command == "check":
        try:
            result = check_guard_ring(arguments.gds, arguments.cell, arguments.enclose,
                                      arguments.net, arguments.kit)
        except ValueError as error:
            print(f"ducat: {error}", file=sys.stderr)
            return 2
        print(result.line())
        return 0 if result.passed else 1

    try:
        names = write_views(arguments.kit, arguments.out)
    except ValueError as error:
        print(f"ducat: {error}", file=sys.stderr)
        return 2
    print(f"views of {', '.join(names)} in {arguments.out}")
    return 0
