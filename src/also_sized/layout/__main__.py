import argparse
import sys
from pathlib import Path

from ..netlist import SizingError, load
from .floorplan import best
from .geometry import LayoutError
from .tcl import render


def main(argv=None):
    parser = argparse.ArgumentParser(prog="also_sized.layout", description="Write the Magic Tcl that draws a cell.")
    parser.add_argument("record", help="sizing record, cells/CELL.json")
    parser.add_argument("-o", "--output", help="Tcl to write (default: standard output)")
    parser.add_argument("--gds", help="GDS that the Tcl writes (default: build/gds/CELL.gds)")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
        layout = best(record)
        text = render(layout, args.record, args.gds or f"build/gds/{record['cell']}.gds")
    except (SizingError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    box = layout.box
    print(f"{layout.cell}: {box.width / 1000:.2f} x {box.height / 1000:.2f} um, "
          f"{box.width * box.height / 1e6:.0f} um2", file=sys.stderr)
    for x, y in layout.unguarded:
        print(f"note: no room for a guard drop beside the input at ({x / 1000:.3f}, {y / 1000:.3f})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
