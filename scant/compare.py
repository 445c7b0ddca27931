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
NOT_SIMULATED = "not simulated"
# the corners between which a pair with corner_change gives each delay's change
TYPICAL, SLOW = "tt_025C_1v80", "ss_100C_1v60"


@dataclasses.dataclass(frozen=True)
class Stop:
    """A kit cell's run that ngspice is known to stop at BSIM4's parameter check of one device size."""
    corner: str
    model: str
    width: float  # um
    length: float  # um
    parameters: tuple


@dataclasses.dataclass(frozen=True)
class Pair:
    ours: str
    kit: str
    functions: dict
    note: str = ""
    latency_ns: float = 0.0  # added to every run of the kit cell
    corner_change: bool = False
    stops: tuple = ()


# each library cell beside its nearest kit cell
PAIRS = (
    Pair("CLKINV_1", "sky130_fd_sc_hd__clkinv_1", {"Y": "!A"}),
    Pair("CLKBUF_4", "sky130_fd_sc_hd__clkbuf_4", {"X": "A"}),
    Pair("TIEHL", "sky130_fd_sc_hd__conb_1", {"HI": "1", "LO": "0"},
         "TIEHL has no input, so only its area and leakage are compared. The kit's conb_1 ties HI and LO to the rails "
         "through poly resistors and holds no transistor, so the benches find no leakage path in it."),
    # The kit's delay cell gets DLY4's allowance, which also covers its Liberty delay of about 1.1 ns at ss. At ss, ngspice
    # stops it at BSIM4's parameter check, because the combined models' ss bin of its hvt P device at L 0.5 um is invalid.
    Pair("DLY4", "sky130_fd_sc_hd__dlygate4sd3_1", {"X": "A"},
         "DLY4 delays with two stages of three-high stacks at L 0.15 um, the kit's dlygate4sd3_1 with two stages of "
         "single devices at L 0.5 um. Both have a unit inverter at each end.",
         latency_ns=2.5, corner_change=True,
         stops=(Stop(SLOW, "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5, ("Dsub", "Pclm")),)),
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


def delay_change(typical, slow):
    """{label: percent} of every delay from the typical corner's compared() figures to the slow corner's, 100 (slow / typical - 1)."""
    found = {}
    for label, value in typical.items():
        if " delay, " not in label:
            continue
        if label not in slow:
            raise CompareError(f"the figures at {SLOW} have no {label}, which those at {TYPICAL} have")
        if not all(isinstance(item, (int, float)) and math.isfinite(item) for item in (value, slow[label])) or value <= 0:
            raise CompareError(f"no change of {label} from {value!r} at {TYPICAL} to {slow[label]!r} at {SLOW}")
        found[label.replace(" delay, ", " delay change, ").replace("(ps)", "(%)")] = 100 * (slow[label] / value - 1)
    if not found:
        raise CompareError(f"the figures at {TYPICAL} have no delay, so there is no change to {SLOW}")
    return found


def spice_number(word):
    """A SPICE number with its scale suffix (420000u gives 0.42)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.strip().lower())
    if not match:
        raise CompareError(f"'{word}' is not a SPICE number")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale[match.group(2)]


def stop_reason(log, netlist, stop):
    """The reason of a run that stopped exactly as the stop names, from its ngspice log and the cell's netlist; None
    where the log shows anything else."""
    checks = re.findall(r"^\s*Fatal error: detected during BSIM4\S* parameter checking for\s*\n\s*model (\S+) of device instance (\S+)\s*$",
                        log, re.MULTILINE | re.IGNORECASE)
    parameters = re.findall(r"^\s*Fatal: (\w+) = (\S+) (is [^\n]*?)\.?\s*$", log, re.MULTILINE)
    fatal = re.findall(r"^\s*fatal\b.*$", log, re.MULTILINE | re.IGNORECASE)
    first = spice.FAILURE.search(log)
    if not checks or not parameters or len(fatal) != len(checks) + len(parameters):
        return None
    if not first or not first.group(0).strip().lower().startswith("fatal"):
        return None
    if any(name not in stop.parameters for name, _, _ in parameters):
        return None

    # every instance that the check names must be the stop's device at its size
    for _, instance in checks:
        match = re.fullmatch(rf"m\.xdut\.(\w+)\.m{re.escape(stop.model)}", instance, re.IGNORECASE)
        if not match:
            return None
        line = re.search(rf"^{re.escape(match.group(1))}\s[^\n]*$", netlist, re.MULTILINE | re.IGNORECASE)
        if not line:
            return None
        sizes = dict(re.findall(r"\b([wl])=(\S+)", line.group(0).lower()))
        if set(sizes) != {"w", "l"} or stop.model not in line.group(0).split():
            return None
        if not (math.isclose(spice_number(sizes["w"]), stop.width) and math.isclose(spice_number(sizes["l"]), stop.length)):
            return None

    models = sorted({model.split(":")[-1] for model, _ in checks})
    found = [f"{name} = {value} {what}" for name, value, what in dict.fromkeys(parameters)]
    return (f"ngspice stops at BSIM4's parameter check of {stop.model} at W {stop.width:g} um, L {stop.length:g} um "
            f"(model {', '.join(models)}), where {', '.join(found[:-1]) + ' and ' if len(found) > 1 else ''}{found[-1]}")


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
    """(label, corner, ours, kit) rows of one pair from {corner: (ours, kit)} of compared() figures. A side that is
    the reason of a stopped run gives None in every row of its corner."""
    table = [("Area (um2)", "all", *areas)]
    labels = []
    for corner, sides in figures.items():
        ran = [side for side in sides if isinstance(side, dict)]
        if stray := [side for side in sides if not isinstance(side, (dict, str))]:
            raise CompareError(f"{pair.ours} and {pair.kit} at {corner}: {stray[0]!r} is neither figures nor a reason")
        if not ran:
            raise CompareError(f"neither {pair.ours} nor {pair.kit} was simulated at {corner}")
        ours, kit = sides
        if len(ran) == 2:
            if missing := [label for label in ours if label not in kit]:
                raise CompareError(f"{pair.kit} at {corner} has no {', '.join(missing)}, which {pair.ours} has")
            if missing := [label for label in kit if label not in ours]:
                raise CompareError(f"{pair.ours} at {corner} has no {', '.join(missing)}, which {pair.kit} has")
        labels += [label for label in ran[0] if label not in labels]
    for label in labels:
        for corner, sides in figures.items():
            table.append((label, corner, *(side[label] if isinstance(side, dict) else None for side in sides)))

    # change of every delay from tt to ss
    if pair.corner_change:
        if missing := [corner for corner in (TYPICAL, SLOW) if corner not in figures]:
            raise CompareError(f"{pair.ours} and {pair.kit} have no figures at {' or '.join(missing)}, so no change from {TYPICAL} to {SLOW}")
        changes = [delay_change(typical, slow) if isinstance(typical, dict) and isinstance(slow, dict) else None
                   for typical, slow in zip(figures[TYPICAL], figures[SLOW])]
        ran = [change for change in changes if change is not None]
        if len(ran) == 2 and ran[0].keys() != ran[1].keys():
            raise CompareError(f"{pair.ours} and {pair.kit} have different delays, so their changes can't be compared")
        for label in ran[0] if ran else ():
            table.append((label, f"{TYPICAL} to {SLOW}", *(change[label] if change else None for change in changes)))
    return table


def figure_text(value):
    return f"{value + 0.0:.4g}"


def table_text(pair, table):
    """The pair's table in Markdown, with the ratio ours/kit of every row."""
    lines = [f"| Figure | Corner | {pair.ours} | {pair.kit} | Ratio |", "|---|---|---|---|---|"]
    for label, corner, ours, kit in table:
        share = None if ours is None or kit is None else ratio(ours, kit)
        lines.append(f"| {label} | {corner} | {NOT_SIMULATED if ours is None else figure_text(ours)} | "
                     f"{NOT_SIMULATED if kit is None else figure_text(kit)} | {NOT_GIVEN if share is None else f'{share:.2f}'} |")
    return "\n".join(lines)


def report_text(tables, run, stopped=None):
    """The report from (pair, rows) tables, the facts of the run and the reasons of stopped runs by (cell, corner)."""
    stopped = stopped or {}
    blank = any(ratio(ours, kit) is None for _, table in tables for _, _, ours, kit in table if ours is not None and kit is not None)
    changes = [pair for pair, _ in tables if pair.corner_change]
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
             "The worst edge is the slower of the two delays, and the rise-fall difference is their difference without its sign." +
             (f" The delay change from {TYPICAL} to {SLOW} is 100 (ss / tt - 1) in percent, so 70 % means that the delay at "
              f"{SLOW} is 1.7 times the delay at {TYPICAL}." if changes else "")]
    for pair, table in tables:
        lines += ["", f"## {pair.ours} and {pair.kit}", ""]
        if pair.note:
            lines += [pair.note, ""]
        for (cell, corner), reason in stopped.items():
            if cell in (pair.ours, pair.kit):
                lines += [f"{cell} was not simulated at {corner}, because {reason}. Its figures at {corner}"
                          f"{f' and its delay change from {TYPICAL} to {SLOW}' if pair.corner_change else ''} say "
                          f"{NOT_SIMULATED}, and their ratio is {NOT_GIVEN}.", ""]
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


def characterise(cells, corner, paths, build, cores=None, stops=None, log=say):
    """The cells at one corner by char.characterise, but a run that a stop names runs alone and, where ngspice stops it
    exactly as named, gives its reason in place of figures; returns {(cell, corner): figures} and {(cell, corner): reason}."""
    stops = stops or {}
    watched = [cell for cell in cells if (cell.name, corner.name) in stops]
    found, stopped = {}, {}
    if rest := [cell for cell in cells if cell not in watched]:
        found.update(char.characterise(rest, [corner], paths, build, cores)[0])
    for cell in watched:
        try:
            found.update(char.characterise([cell], [corner], paths, build, 1)[0])
        except spice.SpiceError as error:
            log_path = pathlib.Path(build) / "char" / cell.name / corner.name / "deck.log"
            try:
                reason = stop_reason(log_path.read_text(), pathlib.Path(paths[cell.name]).read_text(), stops[(cell.name, corner.name)])
            except FileNotFoundError as missing:
                raise CompareError(f"{error}, and there is no {missing.filename} to tell whether it is the known stop") from None
            if reason is None:
                raise
            log(f"  {cell.name} at {corner.name}: not simulated, {reason}")
            stopped[(cell.name, corner.name)] = reason
    return found, stopped


def measure(pairs, corners, build, cores=None, defines=(), log=say):
    """Extract and run every cell of the pairs, giving the one-point and the loaded figures by (cell, corner), the count
    of runs and the reasons of the runs that stopped as their pair names."""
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
        benches[pair.kit] = char.Cell(pair.kit, ports, dict(pair.functions), char.drive(pair.kit), latency=pair.latency_ns * 1e-9)
    stops = {(pair.kit, stop.corner): stop for pair in pairs for stop in pair.stops}

    # pin capacitance and leakage first, as the FO4 load needs the pin capacitance
    single = [bench(cell, (nominal_load(cell),)) for cell in benches.values()]
    cpin, stopped = {}, {}
    for corner in corners:
        log(f"pin capacitance and leakage at {corner.name}: {len(single)} cells")
        start = time.monotonic()
        found, halted = characterise(single, corner, paths, build / "cpin", cores, stops, log)
        log(f"  done in {time.monotonic() - start:.1f} s")
        cpin.update(found)
        stopped.update(halted)
    runs = len(cpin) + len(stopped)

    # FO4 and fixed loads, corner by corner, since the FO4 load differs with the corner
    loaded = {}
    for corner in corners:
        timed = []
        for cell in benches.values():
            if cell.arcs() and (cell.name, corner.name) in cpin:
                load = fo4_load(cpin[(cell.name, corner.name)])
                log(f"  {cell.name} at {corner.name}: FO4 load {load * 1e3:.3f} fF")
                timed.append(bench(cell, (load, FIXED_LOAD)))
        if timed:
            log(f"FO4 and {FIXED_LOAD * 1e3:g} fF loads at {corner.name}: {len(timed)} cells")
            start = time.monotonic()
            found, halted = characterise(timed, corner, paths, build / "loaded", cores, stops, log)
            log(f"  done in {time.monotonic() - start:.1f} s")
            loaded.update(found)
            stopped.update(halted)
            runs += len(found) + len(halted)
    return cpin, loaded, runs, stopped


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
    parser.add_argument("--cores", type=int, help="ngspice processes at once (default the cores this process may use)")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="set an entry of the sign-off configuration's [vars] for the extraction")
    args = parser.parse_args(argv)
    cores = args.cores or len(os.sched_getaffinity(0))
    start = time.monotonic()
    try:
        if not pathlib.Path(CONFIG).is_file():
            raise CompareError(f"no {CONFIG} here, so run from the project's root")
        pairs = chosen(args.cells)
        run = {"ngspice": ngspice_version(), "signoff": signoff_version(), "commit": commit(),
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}
        corners = list(spice.corners().values())
        cpin, loaded, runs, stopped = measure(pairs, corners, args.build, cores, args.defines)

        tables = []
        for pair in pairs:
            areas = (our_area(pair.ours), kit_area(pair.kit))
            figures = {}
            for corner in corners:
                sides = [stopped.get((name, corner.name)) or compared(cpin[(name, corner.name)], loaded.get((name, corner.name)))
                         for name in (pair.ours, pair.kit)]
                figures[corner.name] = tuple(sides)
            tables.append((pair, rows(pair, areas, figures)))
    except (CompareError, char.CharError, char.MeasureError, spice.SpiceError) as error:
        print(f"scant.compare: {error}", file=sys.stderr)
        return 1

    names = [name for pair in pairs for name in (pair.ours, pair.kit)]
    defines = "".join(f" -D {define}" for define in args.defines)
    run.update(corners=[corner.name for corner in corners], runs=runs, cores=cores,
               cpin_load=char.LOADS[char.NOMINAL[1]], extract=f"signoff extract {CONFIG}{defines} {' '.join(names)}",
               seconds=time.monotonic() - start)
    report = pathlib.Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(tables, run, stopped))
    say(f"wrote {report} in {run['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
