"""Kit comparison."""

import argparse
import dataclasses
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from . import cells, char, spice
from .layout.form import LayoutError

ROOT = spice.ROOT
CONFIG = "signoff/scant.toml"
BUILD = "build/compare"
REPORT = "reports/kit_comparison.md"
SLEW = char.SLEWS[char.NOMINAL[0]]
FANOUT = 4
FIXED_LOAD = 0.01  # pF, the same on every cell
NOT_GIVEN = "n/a"


@dataclasses.dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    functions: dict
    note: str = ""


# each library cell beside its nearest kit cell
PAIRS = (
    Pair("CLKINV_1", "sky130_fd_sc_hd__clkinv_1", {"Y": "!A"}),
    Pair("CLKBUF_4", "sky130_fd_sc_hd__clkbuf_4", {"X": "A"}),
    Pair("TIEHL", "sky130_fd_sc_hd__conb_1", {"HI": "1", "LO": "0"},
         "TIEHL has no input, so only its area and leakage are compared. The kit's conb_1 ties HI and LO to the rails "
         "through poly resistors and holds no transistor, so the benches find no leakage path in it."),
)


class CompareError(Exception):
    """A figure that can't be read or compared, with the reason."""


def where(figures):
    return f"{figures.get('cell', 'a cell')} at {figures.get('corner', 'a corner')}"


def number(figures, *keys):
    """The finite number at figures[key][key]..., refusing a missing or garbled entry by its path."""
    item = figures
    for key in keys:
        try:
            item = item[key]
        except (KeyError, IndexError, TypeError):
            path = " ".join(str(key) for key in keys)
            raise CompareError(f"{where(figures)}: the figures have no {path}") from None
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise CompareError(f"{where(figures)}: {' '.join(str(key) for key in keys)} is {item!r}, not a number")
    return float(item)


def fo4_load(figures):
    """Four times the cell's own input capacitance in pF, the larger of rise and fall on its largest pin."""
    pins = figures.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise CompareError(f"{where(figures)}: the figures give no input pin, so there is no FO4 load")
    largest = 0.0
    for pin in pins:
        for key in ("rise_capacitance", "fall_capacitance"):
            value = number(figures, "pins", pin, key)
            if value <= 0:
                raise CompareError(f"{where(figures)}: pin {pin} has a {key} of {value:g} pF")
            largest = max(largest, value)
    return round(FANOUT * largest, 6)


def ratio(ours, kit):
    """ours / kit, None where the kit's figure is zero."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (ours, kit)):
        raise CompareError(f"no ratio of {ours!r} to {kit!r}")
    return None if kit == 0 else ours / kit


def our_area(name):
    try:
        return cells.area(name)
    except LayoutError:
        raise CompareError(f"no such library cell: {name}") from None


def lef_size(text, name, source="the LEF"):
    """(width, height) in um from the SIZE line of the named macro."""
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise CompareError(f"{source} has no MACRO {name}")
    lines = [line.strip() for line in macro.group(1).splitlines() if re.match(r"\s*SIZE\b", line)]
    if len(lines) != 1:
        raise CompareError(f"{source}: MACRO {name} has {len(lines)} SIZE lines, not one")
    match = re.fullmatch(r"SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*;", lines[0])
    if not match:
        raise CompareError(f"{source}: MACRO {name} has an unreadable SIZE line '{lines[0]}'")
    return float(match.group(1)), float(match.group(2))


def kit_lef(name):
    """The kit's LEF that holds the cell, its own file or else the library's merged one."""
    library = name.split("__")[0]
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref" / library / "lef"
    for path in (folder / f"{name}.lef", folder / f"{library}.lef"):
        if path.is_file():
            return path
    raise CompareError(f"{name}: the kit has neither {folder / f'{name}.lef'} nor {folder / f'{library}.lef'}")


def kit_area(name):
    path = kit_lef(name)
    width, height = lef_size(path.read_text(errors="replace"), name, str(path))
    return width * height


def worst_edge(delays):
    """The slower of the rise and fall delays."""
    return max(delays["rise"], delays["fall"])


def compared(cpin, loaded=None):
    """{label: value} of one cell at one corner in report units, from its one-point run and its loaded run."""
    found = {}

    # pin capacitance
    pins = cpin.get("pins")
    if not isinstance(pins, dict):
        raise CompareError(f"{where(cpin)}: the figures have no pins")
    for pin in pins:
        for edge in ("rise", "fall"):
            found[f"{pin} capacitance, {edge} (fF)"] = 1e3 * number(cpin, "pins", pin, f"{edge}_capacitance")

    # delay and energy at each load
    if loaded is not None:
        loads = [number(loaded, "loads", index) for index in range(2)]
        if len(loaded["loads"]) != 2 or loads[1] != FIXED_LOAD:
            raise CompareError(f"{where(loaded)}: the loaded run has loads {loaded['loads']}, not FO4 and {FIXED_LOAD:g} pF")
        found["FO4 load (fF)"] = 1e3 * loads[0]
        arcs = loaded.get("arcs")
        if not isinstance(arcs, list) or not arcs:
            raise CompareError(f"{where(loaded)}: the loaded run has no arcs")
        for arc in arcs:
            if arc.get("related_pin") not in pins:
                raise CompareError(f"{where(cpin)}: the figures have no pin {arc.get('related_pin')}, "
                                   f"which the arc {arc.get('related_pin')} to {arc.get('pin')} starts from")
        for column, label in ((0, "FO4"), (1, f"{FIXED_LOAD * 1e3:g} fF")):
            for index, arc in enumerate(arcs):
                name = f"{arc.get('related_pin')} to {arc.get('pin')}"
                delays = {edge: 1e3 * number(loaded, "arcs", index, f"cell_{edge}", 0, column) for edge in ("rise", "fall")}
                for edge, value in delays.items():
                    found[f"{name} delay, {edge}, {label} (ps)"] = value
                found[f"{name} delay, worst edge, {label} (ps)"] = worst_edge(delays)
                found[f"{name} rise-fall difference, {label} (ps)"] = abs(delays["rise"] - delays["fall"])
                for edge in ("rise", "fall"):
                    found[f"{name} energy, {edge}, {label} (fJ)"] = 1e3 * number(loaded, "arcs", index, f"{edge}_energy", 0, column)

    # leakage in each input state
    states = cpin.get("leakage")
    if not isinstance(states, list) or not states:
        raise CompareError(f"{where(cpin)}: the figures have no leakage")
    for index, state in enumerate(states):
        when = state.get("when") if isinstance(state, dict) else None
        if not isinstance(when, str):
            raise CompareError(f"{where(cpin)}: leakage state {index} has no 'when'")
        found[f"Leakage, {when or 'no input'} (pW)"] = 1e3 * number(cpin, "leakage", index, "nw")
    return found


def rows(pair, areas, figures):
    """(label, corner, ours, kit) rows of one pair from {corner: (ours, kit)} of compared() figures."""
    table = [("Area (um2)", "all", *areas)]
    labels = []
    for corner, (ours, kit) in figures.items():
        if missing := [label for label in ours if label not in kit]:
            raise CompareError(f"{pair.kit} at {corner} has no {', '.join(missing)}, which {pair.ours} has")
        if missing := [label for label in kit if label not in ours]:
            raise CompareError(f"{pair.ours} at {corner} has no {', '.join(missing)}, which {pair.kit} has")
        labels += [label for label in ours if label not in labels]
    for label in labels:
        for corner, (ours, kit) in figures.items():
            table.append((label, corner, ours[label], kit[label]))
    return table


def figure_text(value):
    return f"{value + 0.0:.4g}"


def table_text(pair, table):
    """The pair's table in Markdown, with the ratio ours/kit of every row."""
    lines = [f"| Figure | Corner | {pair.ours} | {pair.kit} | Ratio |", "|---|---|---|---|---|"]
    for label, corner, ours, kit in table:
        share = ratio(ours, kit)
        lines.append(f"| {label} | {corner} | {figure_text(ours)} | {figure_text(kit)} | "
                     f"{NOT_GIVEN if share is None else f'{share:.2f}'} |")
    return "\n".join(lines)


def report_text(tables, run):
    """The report from (pair, rows) tables and the facts of the run."""
    blank = any(ratio(ours, kit) is None for _, table in tables for _, _, ours, kit in table)
    lines = ["<!-- Generated by scant.compare; do not edit. -->", "# Kit comparison", "",
             "Each library cell is measured beside its nearest cell of the kit, with the library's own characterisation "
             "benches on netlists extracted the same way for both. The kit's figures are a comparison and never a limit. "
             "A ratio is the library cell's figure over the kit's, so a ratio below 1 means a smaller figure." +
             (f" The ratio is {NOT_GIVEN} where the kit's figure is zero." if blank else ""), "",
             "| Run | Setting |", "|---|---|",
             f"| Corners | {', '.join(run['corners'])} |",
             f"| Input | straight ramp of {SLEW:g} ns from 20 % to 80 % of VDD, the library's nominal slew |",
             f"| Pin capacitance | charge over swing of each input edge at the nominal slew and load ({run['cpin_load'] * 1e3:g} fF times the drive) |",
             f"| Loads | FO4 (4 times the cell's larger rise or fall pin capacitance at the corner) and {FIXED_LOAD * 1e3:g} fF on every cell |",
             f"| Netlists | `{run['extract']}` ({run['signoff']}, Magic, capacitance only), the library's cells from their drawn layouts and the kit's from its own layouts |",
             f"| Simulator | {run['ngspice']}, {run['runs']} runs of one process and one thread each |",
             f"| Run | `python -m scant.compare` on {run['commit']}, {run['date']}, {run['seconds']:.1f} s on {run['cores']} cores |",
             "",
             "Energy per edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V². "
             "On a falling output the input's edge couples charge back into VPWR, so that figure can be negative. "
             "Rise and fall name the output's edge, except in the pin capacitance, where they name the input's. "
             "The worst edge is the slower of the two delays, and the rise-fall difference is their difference without its sign."]
    for pair, table in tables:
        lines += ["", f"## {pair.ours} and {pair.kit}", ""]
        if pair.note:
            lines += [pair.note, ""]
        lines.append(table_text(pair, table))
    return "\n".join(lines) + "\n"


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("ngspice is not on PATH") from None
    match = re.search(r"\bngspice-(\S+)", done.stdout + done.stderr)
    if not match:
        raise CompareError(f"ngspice -v printed no version: {spice.tail(done.stdout + done.stderr)}")
    return f"ngspice-{match.group(1)}"


def signoff_version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise CompareError("signoff is not on PATH") from None
    text = done.stdout.strip() or done.stderr.strip()
    if done.returncode or not text:
        raise CompareError(f"signoff --version failed: {spice.tail(done.stdout + done.stderr)}")
    return text.splitlines()[0]


def commit():
    """The checked-out commit, marked where the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "no git checkout"
    if head.returncode:
        return "no git checkout"
    return f"commit {head.stdout.strip()}" + (" with local changes" if changed.stdout.strip() else "")


def bench(cell, loads):
    """The cell as a one-slew table at the nominal slew over the given loads."""
    return dataclasses.replace(cell, slews=(SLEW,), loads=tuple(loads), nominal=(0, 0))


def nominal_load(cell):
    return round(char.LOADS[char.NOMINAL[1]] * cell.drive, 9)


def say(text):
    print(text, flush=True)


def measure(pairs, corners, build, cores=None, defines=(), log=say):
    """Extract and run every cell of the pairs, giving the one-point and the loaded figures by (cell, corner) and the count of runs."""
    build = pathlib.Path(build)
    names = [name for pair in pairs for name in (pair.ours, pair.kit)]
    log(f"extract {' '.join(names)}")
    try:
        paths = char.extract(names, CONFIG, build, cores, defines)
    except char.CharError as error:
        raise CompareError(str(error)) from None
    benches = {}
    for pair in pairs:
        benches[pair.ours] = char.library_cell(pair.ours, paths[pair.ours])
        ports = char.subckt_ports(paths[pair.kit], pair.kit)
        benches[pair.kit] = char.Cell(pair.kit, ports, dict(pair.functions), char.drive(pair.kit))

    # pin capacitance and leakage first, as the FO4 load needs the pin capacitance
    single = [bench(cell, (nominal_load(cell),)) for cell in benches.values()]
    log(f"pin capacitance and leakage: {len(single)} cells at {len(corners)} corners")
    cpin, seconds = char.characterise(single, corners, paths, build / "cpin", cores)
    log(f"  done in {seconds:.1f} s")
    runs = len(cpin)

    # FO4 and fixed loads, corner by corner, since the FO4 load differs with the corner
    loaded = {}
    for corner in corners:
        timed = []
        for cell in benches.values():
            if cell.arcs():
                load = fo4_load(cpin[(cell.name, corner.name)])
                log(f"  {cell.name} at {corner.name}: FO4 load {load * 1e3:.3f} fF")
                timed.append(bench(cell, (load, FIXED_LOAD)))
        if timed:
            log(f"FO4 and {FIXED_LOAD * 1e3:g} fF loads at {corner.name}: {len(timed)} cells")
            found, seconds = char.characterise(timed, [corner], paths, build / "loaded", cores)
            log(f"  done in {seconds:.1f} s")
            loaded.update(found)
            runs += len(found)
    return cpin, loaded, runs


def chosen(names):
    """The pairs of the named library cells, every pair where none is named."""
    known = {pair.ours: pair for pair in PAIRS}
    if unknown := [name for name in names if name not in known]:
        raise CompareError(f"no kit cell is paired with {' '.join(unknown)} (cells: {' '.join(known)})")
    return [pair for pair in PAIRS if not names or pair.ours in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.compare",
                                     description="Measure each library cell beside its nearest kit cell and write the comparison report.")
    parser.add_argument("cells", nargs="*", help=f"library cells to compare (default: {' '.join(pair.ours for pair in PAIRS)})")
    parser.add_argument("--build", default=BUILD, help=f"build folder (default {BUILD})")
    parser.add_argument("--report", default=REPORT, help=f"report to write (default {REPORT})")
    parser.add_argument("--cores", type=int, help="ngspice processes at once (default all cores)")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="set an entry of the sign-off configuration's [vars] for the extraction")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not pathlib.Path(CONFIG).is_file():
            raise CompareError(f"no {CONFIG} here, so run from the project's root")
        pairs = chosen(args.cells)
        run = {"ngspice": ngspice_version(), "signoff": signoff_version(), "commit": commit(),
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}
        corners = list(spice.corners().values())
        cpin, loaded, runs = measure(pairs, corners, args.build, args.cores, args.defines)

        tables = []
        for pair in pairs:
            areas = (our_area(pair.ours), kit_area(pair.kit))
            figures = {}
            for corner in corners:
                sides = [compared(cpin[(name, corner.name)], loaded.get((name, corner.name))) for name in (pair.ours, pair.kit)]
                figures[corner.name] = tuple(sides)
            tables.append((pair, rows(pair, areas, figures)))
    except (CompareError, char.CharError, char.MeasureError, spice.SpiceError) as error:
        print(f"scant.compare: {error}", file=sys.stderr)
        return 1

    names = [name for pair in pairs for name in (pair.ours, pair.kit)]
    defines = "".join(f" -D {define}" for define in args.defines)
    run.update(corners=[corner.name for corner in corners], runs=runs, cores=args.cores or os.cpu_count(),
               cpin_load=char.LOADS[char.NOMINAL[1]], extract=f"signoff extract {CONFIG}{defines} {' '.join(names)}",
               seconds=time.monotonic() - start)
    report = pathlib.Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(tables, run))
    say(f"wrote {report} in {run['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
