import argparse
import sys
from pathlib import Path

from truma import grid
from truma.views import gds, lef, spice


def build(primitive, out):
    layout = primitive.layout()
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds.write(layout, out / "gds" / f"{layout.name}.gds")
    spice.write(primitive, layout, out / "spice" / f"{layout.name}.spice")
    lef.write(layout, out / "lef" / f"{layout.name}.lef")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m truma.build")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="*", help="grid or regression cells to build, all by default")
    args = parser.parse_args(argv)
    cells = grid.cells() | grid.regression()
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        print(f"not a grid or regression cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in args.cells or cells:
        build(cells[name], args.out)
    print(f"built {len(args.cells or cells)} cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
