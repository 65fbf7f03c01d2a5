"""also-sized size BLOCK: one module a block, on the specification reading of size.spec."""

import argparse
import importlib

BLOCKS = ("csa", "th")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also-sized size", add_help=False)
    parser.add_argument("block", choices=BLOCKS)
    known, _ = parser.parse_known_args(argv[:1] if argv else argv)
    return importlib.import_module(f".{known.block}", __name__).main(argv)
