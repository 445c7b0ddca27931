"""Library build."""

import argparse
import pathlib
import sys

from . import cells, template
from .layout import generate, magic
from .layout.form import LayoutError


def build_cell(name, build, sizes=None, conflicts=generate.CONFLICTS):
    """Write the cell's schematic, .mag and LEF under build, from the sizes file given or the committed one."""
    devices = cells.devices(name, cells.read_sizes(name, sizes))
    drawing, record = cells.draw(name, devices, conflicts)
    magic.run(drawing, build)
    spice = build / "views" / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    (spice / f"{name}.spice").write_text(cells.schematic(name, devices))
    if record:
        reports = build / "reports" / "layout"
        reports.mkdir(parents=True, exist_ok=True)
        source = f"cells/sizes/{name}.toml" if sizes is None else str(sizes)
        (reports / f"{name}.txt").write_text(record.report(source))
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.build", description="Draw the library's cells and write their views under build/.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--sizes", help="folder of CELL.toml sizes files (default cells/sizes)")
    parser.add_argument("--conflicts", type=int, default=generate.CONFLICTS,
                        help=f"conflict limit of each placement and routing solve (default {generate.CONFLICTS})")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = args.cells or list(cells.CELLS)
    if unknown := [name for name in names if name not in cells.CELLS]:
        print(f"scant: no such cell: {' '.join(unknown)} (cells: {' '.join(cells.CELLS)})", file=sys.stderr)
        return 2
    (build / "views" / "lef").mkdir(parents=True, exist_ok=True)
    (build / "views" / "lef" / f"{template.SITE}.lef").write_text(template.site_lef())
    failed = 0
    for name in names:
        try:
            drawing = build_cell(name, build, pathlib.Path(args.sizes) / f"{name}.toml" if args.sizes else None, args.conflicts)
            print(f"built {name}: {drawing.sites} sites, {drawing.width / 1000:g} x {template.ROW / 1000:g} um")
        except LayoutError as error:
            print(f"scant: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
