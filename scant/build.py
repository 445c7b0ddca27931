"""Library build."""

import argparse
import concurrent.futures
import os
import pathlib
import sys

from . import cells, template
from .layout import form, generate, magic, solve
from .layout.form import LayoutError


def build_cell(name, build, sizes=None, conflicts=generate.CONFLICTS):
    """Write the cell's schematic, .mag, LEF, layout report and drawn form under build, from the sizes file given or the committed one."""
    devices = cells.devices(name, cells.read_sizes(name, sizes))
    drawing, record = cells.draw(name, devices, conflicts)
    saved = build / "layout" / f"{name}.json"
    saved.unlink(missing_ok=True)
    magic.run(drawing, build)
    spice = build / "views" / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    (spice / f"{name}.spice").write_text(cells.schematic(name, devices))
    if record:
        reports = build / "reports" / "layout"
        reports.mkdir(parents=True, exist_ok=True)
        source = f"cells/sizes/{name}.toml" if sizes is None else str(sizes)
        (reports / f"{name}.txt").write_text(record.report(source))

    # the drawn form goes last, so that make takes the cell as built only once every view is written
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(form.dumps(drawing))
    return drawing


def say_solve(cell, run):
    print(run.progress(cell), flush=True)


def build_one(name, build, sizes, conflicts, record_stopped=False):
    """(name, message, failed) of one cell, for a worker process or the caller's own."""
    # the watchers are put back, because a test may build in its own process
    before = list(solve.WATCHERS)
    solve.WATCHERS[:] = [say_solve]
    try:
        drawing = build_cell(name, build, pathlib.Path(sizes) / f"{name}.toml" if sizes else None, conflicts)
    except LayoutError as error:
        if record_stopped and hasattr(error, "log"):
            # the record of where the search stopped, beside no views
            reports = build / "reports" / "layout"
            reports.mkdir(parents=True, exist_ok=True)
            source = f"cells/sizes/{name}.toml" if sizes is None else str(pathlib.Path(sizes) / f"{name}.toml")
            devices = cells.devices(name, cells.read_sizes(name, pathlib.Path(sizes) / f"{name}.toml" if sizes else None))
            (reports / f"{name}.txt").write_text(generate.stopped(error, source, devices))
        return name, f"scant: {error}", True
    finally:
        solve.WATCHERS[:] = before
    return name, f"built {name}: {drawing.sites} sites, {drawing.width / 1000:g} x {template.ROW / 1000:g} um", False


def cores():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.build", description="Draw the library's cells and write their views under build/.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: the library's)")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--sizes", help="folder of CELL.toml sizes files (default cells/sizes)")
    parser.add_argument("--conflicts", type=int, default=generate.CONFLICTS,
                        help=f"conflict limit of each placement and routing solve (default {generate.CONFLICTS})")
    parser.add_argument("--record-stopped", action="store_true",
                        help="where a cell's layout stops, write the record of where to build/reports/layout/CELL.txt")
    parser.add_argument("-j", "--jobs", type=int, default=cores(), help="cells laid out at once, one process each (default: every core)")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = args.cells or list(cells.CELLS)
    if unknown := [name for name in names if name not in cells.DRAWN]:
        print(f"scant: no such cell: {' '.join(unknown)} (cells: {' '.join(cells.DRAWN)})", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print(f"scant: --jobs {args.jobs} is not a whole number of at least 1", file=sys.stderr)
        return 2
    (build / "views" / "lef").mkdir(parents=True, exist_ok=True)
    (build / "views" / "lef" / f"{template.SITE}.lef").write_text(template.site_lef())

    # one process a cell, so that the solves of a large cell do not hold up the rest
    failed = 0
    jobs = min(args.jobs, len(names))
    if jobs == 1:
        outcomes = (build_one(name, build, args.sizes, args.conflicts, args.record_stopped) for name in names)
    else:
        pool = concurrent.futures.ProcessPoolExecutor(jobs)
        futures = [pool.submit(build_one, name, build, args.sizes, args.conflicts, args.record_stopped) for name in names]
        outcomes = (future.result() for future in concurrent.futures.as_completed(futures))
    for name, message, bad in outcomes:
        print(message, file=sys.stderr if bad else sys.stdout, flush=True)
        failed += bad
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
