"""Command-line front end: also-sized lut, size and verify."""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also-sized")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("lut", "build the gm/ID tables"),
                        ("size", "size a block from its specification"),
                        ("verify", "compare predictions with ngspice")):
        commands.add_parser(name, help=about, add_help=True)
    args, _ = parser.parse_known_args(argv)
    print(f"error: also-sized {args.command} is not built yet (see signoff/pending)", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
