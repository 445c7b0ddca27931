"""Stated delay of the delay cells."""

import argparse
import datetime
import json
import math
import pathlib
import subprocess
import sys
import tomllib

from . import bench, cells, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
EDGES = ("rise", "fall")
# each edge may be slower than stated by this share, never faster
WINDOW = 0.05
# the stated figure is the measured one rounded down to this, in ps, so that a re-run of the same netlist is never below it
RESOLUTION = 0.1
MARK = "# Stated delay"


class StatedError(ValueError):
    """A stated delay that can't be measured, read or written, with the reason."""


def corners():
    return list(spice.corners())


def bench_of(name):
    """The bench whose rise and fall are the named cell's stated delay."""
    if name not in cells.CELLS:
        raise StatedError(f"no such cell: {name} (cells: {' '.join(cells.CELLS)})")
    found = getattr(cells.CELLS[name], "STATED_DELAY", None)
    if not found:
        raise StatedError(f"{name} has no stated delay; only a delay cell holds one")
    return found


def rounded(value):
    """The measured figure in ps rounded down to the resolution."""
    steps = round(1 / RESOLUTION)
    return math.floor(round(value * steps, 6)) / steps


def window(stated):
    """(least, greatest) delay in ps that the stated figure allows: itself up to the window's share more."""
    return stated, rounded(stated * (1 + WINDOW))


def number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise StatedError(f"{where} = {value!r} is not a positive number of ps")
    return float(value)


def read(name, path=None):
    """(stated, run): {corner: {edge: ps}} and the run that made them, from the cell's sizes file."""
    bench_of(name)
    path = pathlib.Path(path) if path else ROOT / "cells" / "sizes" / f"{name}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StatedError(f"{name}: sizes file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StatedError(f"{name}: sizes file {path} is not valid TOML: {error}") from None
    entry = table.get("stated")
    if not isinstance(entry, dict):
        raise StatedError(f"{name}: {path} has no [stated] table; run python -m scant.stated {name} --write")
    run = entry.get("run")
    if not isinstance(run, str) or not run.strip():
        raise StatedError(f"{name}: [stated] of {path} does not say which run made it")
    stated = {}
    for corner in corners():
        figures = entry.get(corner)
        if not isinstance(figures, dict) or set(figures) != {f"{edge}_ps" for edge in EDGES}:
            raise StatedError(f"{name}: [stated] of {path} needs {corner} = {{rise_ps, fall_ps}}")
        stated[corner] = {edge: number(figures[f"{edge}_ps"], f"{path}: stated.{corner}.{edge}_ps") for edge in EDGES}
    if extra := sorted(set(entry) - set(corners()) - {"run"}):
        raise StatedError(f"{name}: [stated] of {path} names {', '.join(extra)}, which is no corner of the specification")
    return stated, run


def judge(stated, measured):
    """One row a corner and edge: (corner, edge, measured, least, greatest, inside), every figure judged on its own window."""
    rows = []
    for corner in stated:
        if corner not in measured:
            raise StatedError(f"no delay was measured at {corner}")
        for edge in EDGES:
            if edge not in measured[corner]:
                raise StatedError(f"no {edge} delay was measured at {corner}")
            value = number(measured[corner][edge], f"{corner} {edge}")
            least, greatest = window(stated[corner][edge])
            rows.append((corner, edge, value, least, greatest, least <= value <= greatest))
    return rows


def measure(name, build="build/stated", defines=()):
    """{corner: {edge: ps}} of the cell's bench at every corner, through signoff sim on the layouts that defines point at."""
    wanted = tuple(f"{edge}_ps" for edge in EDGES)
    found = {}
    for corner in corners():
        try:
            figures, seconds = bench.run(corner, build, defines, name=bench_of(name), wanted=wanted, judged=True)
        except bench.BenchError as error:
            raise StatedError(f"{name} at {corner}: {error}") from None
        found[corner] = {edge: number(figures[f"{edge}_ps"], f"{corner} {edge}_ps") for edge in EDGES}
        print(f"{name} at {corner}: rise {found[corner]['rise']:.3f} ps, fall {found[corner]['fall']:.3f} ps in {seconds:.1f} s", flush=True)
    return found


def section(name, stated, run):
    """The [stated] table and its header, as it stands at the end of the sizes file."""
    lines = [f"{MARK} in ps, rise and fall of X at each corner, of the extracted netlist into four unit inputs at the nominal",
             f"# input slew. Written by scant.stated from the run named below, each figure rounded down to {RESOLUTION:g} ps;",
             f"# each edge is held between its figure and {WINDOW * 100:g} % more. Do not edit.",
             "[stated]", f"run = {json.dumps(run)}"]
    for corner, figures in stated.items():
        lines.append(f"{corner} = {{ " + ", ".join(f"{edge}_ps = {figures[edge]:.1f}" for edge in EDGES) + " }")
    return "\n".join(lines) + "\n"


def replaced(text, name, stated, run):
    """The sizes file's text with its stated section, and nothing after it, replaced."""
    head = text.split(f"\n{MARK}", 1)[0].rstrip("\n")
    if "[stated]" in head:
        raise StatedError(f"{name}: the sizes file has a [stated] table without the line '{MARK}' above it")
    return head + "\n\n" + section(name, stated, run)


def describe_run(name):
    """The run as the sizes file records it: command, commit and day."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        commit = ""
    where = f"commit {commit}" if commit else "a tree outside git"
    return (f"signoff sim signoff/scant.toml {bench_of(name)} at {' and '.join(corners())} on the extracted layout of {name}, "
            f"{where}, {datetime.date.today().isoformat()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.stated",
                                     description="Measure a delay cell's rise and fall at each corner, and write or check its stated delay.")
    parser.add_argument("cell")
    parser.add_argument("--write", action="store_true", help="write the measured figures as the stated delay into the sizes file")
    parser.add_argument("--sizes", help="the sizes file (default cells/sizes/CELL.toml)")
    parser.add_argument("--build", default="build/stated", help="folder for signoff sim's runs (default build/stated)")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="an entry of [vars] for signoff sim, such as mag=build/other/mag")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.sizes) if args.sizes else ROOT / "cells" / "sizes" / f"{args.cell}.toml"
    try:
        bench_of(args.cell)
        if not path.is_file():
            raise StatedError(f"{args.cell}: sizes file {path} is missing")
        measured = measure(args.cell, args.build, args.defines)
        if args.write:
            stated = {corner: {edge: rounded(value) for edge, value in figures.items()} for corner, figures in measured.items()}
            text = replaced(path.read_text(), args.cell, stated, describe_run(args.cell))
            path.write_text(text)
            print(f"wrote the stated delay of {args.cell} into {path}")
        stated, run = read(args.cell, path)
        rows = judge(stated, measured)
    except StatedError as error:
        print(f"scant.stated: {error}", file=sys.stderr)
        return 1
    print(f"stated delay of {args.cell} from {run}")
    print(f"{'corner':<14} {'edge':<5} {'measured':>10} {'least':>9} {'greatest':>9}")
    for corner, edge, value, least, greatest, inside in rows:
        print(f"{corner:<14} {edge:<5} {value:>8.3f} ps {least:>6.1f} ps {greatest:>6.1f} ps  {'inside' if inside else 'OUTSIDE'}")
    if outside := [row for row in rows if not row[5]]:
        print(f"scant.stated: {len(outside)} of {len(rows)} figures of {args.cell} are outside their windows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
