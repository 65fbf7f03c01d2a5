"""Command-line front end: also-sized lut, size and verify."""

import argparse
import os
import sys

from . import kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also-sized")
    commands = parser.add_subparsers(dest="command", required=True)

    lut = commands.add_parser("lut", help="build the gm/ID tables")
    lut.add_argument("--devices", nargs="+", default=list(kit.DEVICES))
    lut.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    lut.add_argument("--temps", nargs="+", default=["-40", "27"])
    lut.add_argument("--grid", help="table grid (TOML); the default is the project's specs/lut.toml")
    lut.add_argument("--out", default="build/lut", help="folder of the tables")
    lut.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                     help="ngspice runs at a time, one thread each")

    commands.add_parser("size", help="size a block from its specification", add_help=False)
    commands.add_parser("verify", help="predictions beside ngspice at every corner, and the datasheet", add_help=False)
    args, rest = parser.parse_known_args(argv)
    if args.command == "size":
        from . import size
        return size.main(rest)
    if args.command == "verify":
        from . import verify
        return verify.main(rest)
    if rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")
    from . import lut as lut_module
    args.grid = args.grid or lut_module.FULL_GRID
    return lut_module.main(args)


if __name__ == "__main__":
    sys.exit(main())
