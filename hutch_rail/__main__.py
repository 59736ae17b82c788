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
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
