# ----------------------------------------------------------------------------
# __main__.py : command line of hutch_rail
# ----------------------------------------------------------------------------

import argparse
import sys

from . import render, target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("render", help="write the cell and bench netlists of a target")
    command.add_argument("target")
    command.add_argument("--root", default=str(render.ROOT), help="folder that receives cells/ and benches/")
    command = commands.add_parser("layout", help="write the Magic Tcl that draws a target's layout")
    command.add_argument("target")
    command.add_argument("--out", required=True)
    command.add_argument("--gds", required=True)
    command = commands.add_parser("lef", help="write a target's LEF abstract from its layout")
    command.add_argument("target")
    command.add_argument("--out", required=True)
    command = commands.add_parser("size", help="compute a target's device sizes from its requirements and margins")
    command.add_argument("target")
    command.add_argument("--sizes", help="sizes file to write (default: the target's name with .sizes.toml)")
    command.add_argument("--report", action="store_true", help="print the models, the MP1 trade and the corners too")
    arguments = parser.parse_args(argv)

    if arguments.command == "size":
        return size_command(arguments)
    if arguments.command == "lef":
        return lef_command(arguments)

    try:
        if arguments.command == "render":
            for path in render.render(arguments.target, root=arguments.root):
                print(f"wrote {path}")
        elif arguments.command == "layout":
            from . import layout
            layout.write(arguments.target, arguments.out, arguments.gds)
            print(f"wrote {arguments.out}")
    except target.TargetError as error:
        print(f"hutch_rail: {error}", file=sys.stderr)
        return 2
    return 0


def lef_command(arguments):
    from . import lef

    try:
        lef.write(arguments.target, arguments.out)
    except (target.TargetError, lef.LefError) as error:
        print(f"hutch_rail: {error}", file=sys.stderr)
        return 2
    print(f"wrote {arguments.out}")
    return 0


def size_command(arguments):
    from . import devices, sim, size

    try:
        result = size.size(arguments.target)
    except (target.TargetError, size.SizingError, devices.DeviceError, sim.SimulationError) as error:
        print(f"hutch_rail: {error}", file=sys.stderr)
        return 2
    print(size.report(result, full=arguments.report))

    missed = result.missed()
    if missed:
        names = ", ".join(f"{condition.name} at {condition.corner}" for condition in missed)
        print(f"hutch_rail: {arguments.target}: missed {names}; no sizes written", file=sys.stderr)
        return 1
    out = arguments.sizes or size.default_out(arguments.target)
    size.write(result, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
