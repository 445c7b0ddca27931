"""Characterise the library."""

import argparse
import pathlib
import sys

from .. import cells, spice
from . import CharError, NOMINAL, characterise, extract, library_cell, liberty, verilog
from .measure import MeasureError

# the corner whose Liberty gives the Verilog delays
TYPICAL = "tt_025C_1v80"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.char",
                                     description="Extract, characterise and write Liberty and Verilog of the library's cells under build/views/.")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("-j", "--cores", type=int, help="ngspice processes at once (default: every core)")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build)
    names = list(cells.CELLS)
    try:
        corners = list(spice.corners().values())
        measured = [name for name in names if cells.CELLS[name].DEVICES]
        print(f"extracting {' '.join(measured)}", flush=True)
        netlists = extract(measured, build=build, cores=args.cores)
        print(f"characterising {' '.join(measured)} at {' '.join(corner.name for corner in corners)}", flush=True)
        results, seconds = characterise([library_cell(name, netlists[name]) for name in measured], corners, netlists, build, args.cores)
        for (name, corner), figures in sorted(results.items()):
            print(f"  {name} at {corner}: {figures['seconds']:.1f} s in one ngspice process")
        print(f"characterised in {seconds:.1f} s", flush=True)

        views = build / "views"
        (views / "lib").mkdir(parents=True, exist_ok=True)
        (views / "verilog").mkdir(parents=True, exist_ok=True)
        for corner in corners:
            text = liberty.write(corner, names, {name: results[(name, corner.name)] for name in measured}, views / "lef")
            path = views / "lib" / f"scant_{corner.name}.lib"
            path.write_text(text)
            print(f"wrote {path}")
            if corner.name == TYPICAL:
                for name in names:
                    model = verilog.write(text, name, NOMINAL, f"lib/{path.name}")
                    (views / "verilog" / f"{name}.v").write_text(model)
                print(f"wrote {views / 'verilog'}/*.v from {path.name}")
    except (CharError, MeasureError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"scant.char: {error}", file=sys.stderr)
        return 1
    if not any(corner.name == TYPICAL for corner in corners):
        print(f"scant.char: no corner {TYPICAL}, so no Verilog was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
