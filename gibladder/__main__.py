import argparse
import sys

from . import library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibladder")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cells", help="names of the cells that make builds")
    spice = commands.add_parser("spice", help="subcircuit of one cell")
    spice.add_argument("cell")
    arguments = parser.parse_args(argv)

    if arguments.command == "cells":
        print(" ".join(sorted(library.REGISTRY)))
    else:
        try:
            print(library.lookup(arguments.cell).spice(), end="")
        except KeyError as error:
            print(error.args[0], file=sys.stderr)
            return 1
    return 0


sys.exit(main())
