"""Layout time bench."""

import argparse
import json
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from .. import cells
from . import blocks, generate, place, solve
from .form import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "layout"
# what is laid out, and its budget in seconds of placement and routing on one core
ITEMS = {
    "CLKINV_1": 15,
    "TIEHL": 15,
    "CLKBUF_4": 30,
    "DLY4": 90,
    "DELAY_CHAIN": 90,
    "BUF_8": 90,
    "CLKBUF_4_DRAW_1": 30,
    "CLKBUF_4_DRAW_2": 30,
    "CLKBUF_4_DRAW_3": 30,
    "DIV2": 180,
}
FLAT_CONFLICTS = 200_000


class BenchError(Exception):
    """A bench that could not run, or whose pending list does not match what it measured."""


def devices_of(item):
    """(name, devices, ports, outputs, unfolded, blocks, reasons, expected sites or None) of a cell or a case file."""
    if item in cells.DRAWN:
        module = cells.DRAWN[item]
        if hasattr(module, "layout"):
            raise BenchError(f"{item} is drawn without the placer and router, so it has no layout time")
        return (item, cells.devices(item, cells.read_sizes(item)), module.PORTS, module.OUTPUTS, getattr(module, "UNFOLDED", ()),
                getattr(module, "BLOCKS", None), getattr(module, "REASONS", None), None)
    path = CASES / f"{item}.toml"
    name, devices, ports = generate.read_case(path)
    expect = tomllib.loads(path.read_text()).get("expect", {})
    partition, reasons = generate.read_blocks(path)
    return name, devices, ports, (), generate.read_unfolded(path), partition, reasons, expect.get("sites")


def lay_out(item):
    """Lay one item out in this process and print one JSON line of what it cost, after a line for each solve."""
    name, devices, ports, outputs, unfolded, partition, reasons, expected = devices_of(item)
    runs = []

    def watch(cell, run):
        runs.append(run)
        print(run.progress(item), flush=True)

    solve.WATCHERS[:] = [watch]
    began, cpu = time.monotonic(), time.process_time()
    try:
        if partition:
            result = blocks.generate(name, devices, ports, partition, outputs, unfolded=unfolded, reasons=reasons)
        else:
            result = generate.generate(name, devices, ports, outputs, unfolded=unfolded)
    except LayoutError as error:
        # a layout that stops is a figure of the bench too: where it stopped and after how long
        record = {"item": item, "error": str(error), "seconds": time.monotonic() - began, "cpu": time.process_time() - cpu,
                  "expected": expected, "runs": [vars(run) for run in runs], "log": getattr(error, "log", [])}
        print("RESULT " + json.dumps(record), flush=True)
        return
    seconds, cpu = time.monotonic() - began, time.process_time() - cpu

    # the flat model's least width, for comparison only and outside the time; a cell of blocks has none, because
    # the flat model of such a cell is what the blocks stand in for
    solve.WATCHERS[:] = []
    flat_sites = None
    if not partition:
        pins = generate.signal_ports(ports)
        flat = place.Model(name, devices, pins, unfolded=[device.name for device in devices])
        solver, flat_runs = place.optimise(flat.model, "flat placement", flat.goals[:1], FLAT_CONFLICTS, name, place.LINEARIZATION, place.SEARCH)
        flat_sites = flat_runs[-1].objective if flat_runs[-1].status == "OPTIMAL" else None
    record = {"item": item, "sites": result.layout.sites, "expected": expected, "least": result.least,
              "placements": result.placements, "seconds": seconds, "cpu": cpu, "flat_sites": flat_sites,
              "blocks": bool(partition), "model": result.placement.model, "runs": [vars(run) for run in runs], "log": result.log}
    print("RESULT " + json.dumps(record), flush=True)


def run_item(item, python):
    """The record of one item, laid out in a process of its own, echoing its progress."""
    process = subprocess.Popen([python, "-m", "scant.layout.bench", "--one", item], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    record, tail = None, []
    for line in process.stdout:
        if line.startswith("RESULT "):
            record = json.loads(line[len("RESULT "):])
        else:
            print(line, end="", flush=True)
            tail = (tail + [line.rstrip()])[-5:]
    if process.wait() or record is None:
        raise BenchError(f"{item} was not laid out (exit code {process.returncode}): {' | '.join(tail)}")
    return record


def pending_rows(path):
    """{key: line} of the pending list."""
    rows = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows[line.split()[0]] = line
    return rows


def budget_key(item):
    return f"own:budget:layout_{item}"


def start_of(log):
    """How the last routing of an item began, from the note on the record of its first routing solve."""
    notes = [line.split("; ", 1)[1] for line in log if line.startswith("routing") and "; " in line]
    if not notes:
        return "no start"
    note = notes[-1]
    if "which the model accepts" in note:
        wire = re.search(r"wire (\d+)", note)
        return f"accepted, wire {wire.group(1)}" if wire else "accepted"
    if repaired := re.search(r"repaired by the model within ([0-9.]+) um", note):
        return f"repaired within {repaired.group(1)} um"
    return "none, searched from scratch"


def table(records):
    lines = ["| Cell or case | Width | Least proved | Flat model | Placements | Routing start | Least wire | Placement | Routing | "
             "Whole layout | Budget |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        runs = record["runs"]
        placing = sum(run["seconds"] for run in runs if run["what"].startswith(("placement", "start order")))
        routing = sum(run["seconds"] for run in runs if run["what"].startswith("routing"))
        verdict = "met" if record["seconds"] <= record["budget"] and "error" not in record else "missed"
        if "error" in record:
            lines.append(f"| {record['item']} | stopped: {record['error']} | | | | {start_of(record.get('log', []))} | | {placing:.1f} s | "
                         f"{routing:.1f} s | {record['seconds']:.1f} s | {record['budget']} s, {verdict} |")
            continue
        if record.get("blocks"):
            flat = "not solved, laid out by blocks"
        else:
            flat = f"{record['flat_sites']} sites" if record["flat_sites"] else f"not proved in {FLAT_CONFLICTS} conflicts"
        wire = [run["objective"] for run in runs if run["what"] == "routing wire" and run["status"] == "OPTIMAL"]
        lines.append(f"| {record['item']} | {record['sites']} sites | {'yes' if record['least'] else 'no'} | {flat} | "
                     f"{record['placements']} | {start_of(record.get('log', []))} | {wire[-1] if wire else ''} | {placing:.1f} s | "
                     f"{routing:.1f} s | {record['seconds']:.1f} s | {record['budget']} s, {verdict} |")
    return "\n".join(lines) + "\n"


def solves(records):
    lines = ["| Cell or case | Solve | Status | Time | Branches | Conflicts |", "|---|---|---|---|---|---|"]
    for record in records:
        for run in record["runs"]:
            lines.append(f"| {record['item']} | {run['what']} | {run['status']} | {run['seconds']:.2f} s | {run['branches']} | {run['conflicts']} |")
    return "\n".join(lines) + "\n"


def check_pending(records, rows):
    """The misses that the pending list lacks and the met budgets that it still lists."""
    problems = []
    for record in records:
        key = budget_key(record["item"])
        missed = record["seconds"] > record["budget"] or "error" in record
        if missed and key not in rows:
            problems.append(f"{record['item']} took {record['seconds']:.1f} s of its {record['budget']} s budget, and signoff/pending has no {key}")
        if not missed and key in rows:
            problems.append(f"{record['item']} took {record['seconds']:.1f} s, within its {record['budget']} s budget, but signoff/pending still lists {key}")
        if record["expected"] is not None and record.get("sites", record["expected"]) != record["expected"]:
            problems.append(f"{record['item']} took {record['sites']} sites where its case works out {record['expected']}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scant.layout.bench",
                                     description="Lay out the bench's cells and cases one after another, one process each, and time them.")
    parser.add_argument("items", nargs="*", help=f"cells or cases to lay out (default: {' '.join(ITEMS)})")
    parser.add_argument("--out", help="markdown report to write")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"), help="pending list that must name each missed budget")
    parser.add_argument("--one", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.one:
        try:
            lay_out(args.one)
        except (LayoutError, BenchError) as error:
            print(f"scant.layout.bench: {error}", flush=True)
            return 1
        return 0

    items = args.items or list(ITEMS)
    if unknown := [item for item in items if item not in ITEMS]:
        print(f"scant.layout.bench: no budget for {' '.join(unknown)} (bench items: {' '.join(ITEMS)})", file=sys.stderr)
        return 2
    records = []
    try:
        rows = pending_rows(args.pending)
        for item in items:
            print(f"== {item}: laying out, budget {ITEMS[item]} s on one core", flush=True)
            record = run_item(item, sys.executable)
            record["budget"] = ITEMS[item]
            records.append(record)
            if "error" in record:
                print(f"== {item}: stopped after {record['seconds']:.1f} s: {record['error']}", flush=True)
            else:
                print(f"== {item}: {record['sites']} sites after {record['placements']} placements in {record['seconds']:.1f} s "
                      f"({record['cpu']:.1f} s of processor time)", flush=True)
    except (BenchError, OSError) as error:
        print(f"scant.layout.bench: {error}", file=sys.stderr)
        return 1
    text = table(records) + "\n" + solves(records)
    print(text, end="")
    if args.out:
        pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.out).write_text(text)
    if problems := check_pending(records, rows):
        for problem in problems:
            print(f"scant.layout.bench: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
