import argparse
import sys
from pathlib import Path

from . import design as design_file
from . import netlist


def _netlist(arguments):
    design = design_file.load(arguments.design)
    text = netlist.render(design, arguments.template or f"templates/{design.name}.spice.j2")
    output = Path(arguments.output or f"build/cells/{design.name}.spice")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"netlist: {output}")


def _draw(arguments):
    from . import layout

    design = design_file.load(arguments.design)
    schematic = Path(arguments.netlist or f"build/cells/{design.name}.spice")
    if not schematic.is_file():
        raise design_file.DesignError(f"netlist {schematic} does not exist; run `laidgauss netlist` first")
    cells = netlist.parse(schematic.read_text())
    if design.name not in cells:
        raise design_file.DesignError(f"{schematic} holds no subcircuit {design.name}")
    library = layout.draw(design, cells[design.name])
    layout.check(library, design)
    output = Path(arguments.output or f"build/gds/{design.name}.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"layout: {output}")


def _strip(arguments):
    source = Path(arguments.netlist)
    if not source.is_file():
        raise design_file.DesignError(f"netlist {source} does not exist")
    text, dropped = netlist.strip_inert(source.read_text())
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"strip: {output}, without {dropped} transistors whose terminals share one net")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="laidgauss")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="render a cell's SPICE netlist from its design file")
    command.add_argument("design")
    command.add_argument("--template")
    command.add_argument("-o", "--output")
    command.set_defaults(run=_netlist)
    command = commands.add_parser("draw", help="draw a cell's layout from its design file and netlist")
    command.add_argument("design")
    command.add_argument("--netlist")
    command.add_argument("-o", "--output")
    command.set_defaults(run=_draw)
    command = commands.add_parser("strip", help="copy a netlist without the transistors whose terminals share one net")
    command.add_argument("netlist")
    command.add_argument("-o", "--output", required=True)
    command.set_defaults(run=_strip)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except design_file.DesignError as error:
        print(f"laidgauss: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
