import argparse
import pathlib
import sys

from .cells import CELLS
from .draw import new_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.build")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", default="build", type=pathlib.Path)
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cell: {', '.join(unknown)}", file=sys.stderr)
        return 2

    for name in names:
        box = write(name, CELLS[name], args.out)
        print(f"{name}: {box.width():.3f} x {box.height():.3f} um")
    return 0


def write(name, maker, out):
    """Draws first, so a bad parameter leaves no file behind. Returns the cell's box."""
    layout = new_layout()
    cell, subckt = maker(layout, name)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{name}.gds"))
    (out / "netlist" / f"{name}.spice").write_text(f"* {name}, written by brelay.build\n{subckt.text()}")
    return cell.dbbox()


if __name__ == "__main__":
    sys.exit(main())
